# pisco_bias layout: two metal3 drops from the facing rows met in the channel

Seen: the first `signoff run signoff/pisco_bias.toml --only lvs,drc` on
`layout/pisco_bias.tcl` (Magic's and KLayout's DRC clean) failed LVS: 10 nfets in the
layout against 11 in the schematic and one net fewer, `ibias_i` unmatched, `vbnc`
carrying three more nfet gates and source/drains; xmoff_in and xmoff_bnc had merged
as one device.

Cause: `ibias_i` and `vbnc` were shorted in the channel. Every node that leaves a row
drops on metal3 to its line in the channel, nmos drops downwards and pmos drops upwards;
xmcin's `ibias_i` drop left its first drain stripe and xmpnk's `vbnc` drop its centre
stripe, 0.12 um apart in x, and both crossed the lines between 14.4 and 15.1 um, where
their metal3 overlapped. Same-layer overlap is no DRC error, so only LVS saw it.

Fix: each device's drop leaves the last stripe of its net (xmcin's seventh, 11 um
further right, clear of the pmos row), and the script was checked again with LVS; the
match then held.
