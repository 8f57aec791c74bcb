# OTA noise, attempt 2: short sinks lost the open-loop gain

Seen (schematic; `signoff/dev_h11.toml` holds only `include = "signoff/pisco.toml"`):
attempt 1 with the sinks at 60/2.5 um (gate area 150 um2, W/L 24 as before) and 2.5 pF of
MIM on each output. `signoff sim signoff/dev_h11.toml ota --samples 0`: a0_db 72.8 at
ff_hot, against the row's 73 dB (74.5 to 75.7 at the other corners).

Cause: at L = 2.5 um and Vds 0.17 to 0.20 V the sinks' output resistance is about half
that of the 96/4 um sinks; with the branches at 10 uA the fold node's resistance, and so
the gain, is set by the sink's ro times the NMOS cascode's gm*ro.

Fix: sinks 72/3 um (216 um2) and NMOS cascodes 186/3.5 um (W/L kept, so the bias block's
replicas keep their current density): 74.2 dB at ff_hot (attempt 3, the design in
cells/pisco_ota.spice; figures in notes/ota-noise-split.md). On the way, NMOS cascodes
of 212/4 um with the 60/2.5 um sinks gave 74.6 dB but 296 uV of noise at ff_hot, their
larger gate adding to the fold node's capacitance and to their own noise; the 72/3 um
sinks with 160/3 um cascodes gave only 73.2 dB at ff_hot (same ota command, and
`signoff sim signoff/dev_h12.toml noise --corner ff_hot --samples 0`).
