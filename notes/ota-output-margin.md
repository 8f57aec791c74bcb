# OTA output margin against gain: the sinks' Vds

Seen (schematic, ota bench): with the sinks at Vds 0.21 to 0.24 V (for their output
resistance) the open-loop gain was 74 to 76 dB, but at ss, 70 C the NMOS cascode had
-12 to +17 mV left above Vdsat with the output at vref - 0.5 V = 0.31 V.

Cause: weak-inversion sinks at Vds 0.13 V (the planned 0.085 V Vdsat plus 40 mV) have
gm*ro of only 15 to 30; the gain needs Vds near 0.2 V, which the 0.31 V floor can hold
only with a wide, long NMOS cascode (Vdsat 0.07 V).

Fix: sinks at Vds 0.18 to 0.20 V (bias triode device 1.8/2), NMOS cascode 160/3 um,
PMOS sources at Vsd 0.15 V (2.4/1). Gain 72.9 to 74.2 dB; output margin 64 to 68 mV,
except 38 mV at ss, 70 C (the stated 40 mV is missed by 2 mV there).

Redesign for noise (notes/ota-noise-split.md): the sinks are now 72/3 um at 40 uA
(gm/Id about 15, Vdsat 0.11 to 0.13 V) and the NMOS cascodes 186/3.5 um at 10 uA (Vdsat
0.06 to 0.07 V); the bias block's triode device (2.3/2 um) puts the sinks at Vds 0.17 to
0.20 V. `signoff sim signoff/dev_h11.toml ota --samples 0` (that configuration holds only
`include = "signoff/pisco.toml"`): out_margin_mv 59.6 (tt), 64.1 (ss_cold), 51.7 (ss_hot,
the NMOS cascode at outn = 0.31 V), 55.1 (ff_hot); a0_db 75.9, 77.2, 76.0, 74.2: both rows
met on the schematic.
