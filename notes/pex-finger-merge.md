# Extracted channel runs slowed by per-finger devices

Seen: with the OTA's first drawn cut extracted by `signoff extract`, the netlist held
220 devices against the schematic's 14 (every finger of the 60-finger input pair is a
device of its own). `signoff sim ... chan --corner tt` took 7 min 21 s against
3 min 19 s for the schematic on the same loaded machine, and with the flips drawn too
the CI run would have grown from 32 minutes to well over an hour.

Cause: Magic extracts each finger of a generator's multi-finger device as a device;
ngspice then evaluates the model once per finger.

Fix: `make pex` runs `signoff extract` and then layout/pex_merge.py, which writes
each group of fingers with one model, length, gate, body and drain-source pair as one
device (widths and junction areas added, nf the finger count, so the model's width bin
is the drawn finger's) and copies every parasitic capacitor unchanged (since the Cint
banks were drawn, but for the MIM overlap that Magic counts twice:
notes/layout-mim-overlap.md).
signoff/pisco.toml names the merged netlists in its `extracted` keys, so signoff
checks them against the schematic and against Magic's capacitance. The same chan run
on the merged netlist took 2 min 59 s, and its figures agreed with the unmerged run to
within 0.02 mV on fs_v and 0.0003 % on amb_err_pct. The drawn blocks' own
configurations (signoff/pisco_ota.toml and the others) keep Magic's netlist as it is.
