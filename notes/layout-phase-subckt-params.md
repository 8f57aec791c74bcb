# pisco_phase layout: netgen read the gates' sizes from the subcircuits' defaults

Seen: before drawing, netgen 1.5.321 (the LVS that signoff runs) compared a two-device
inverter with the schematic's form of pisco_phase's, `xi a y vdd vss pisco_phase_inv
wn=0.84 wp=2.02` into `.subckt pisco_phase_inv a y vdd vss wn=0.42 wp=1.01` with
`w={wn}`: "Netlists match uniquely with property errors", w 0.84 against 0.42 and
2.02 against 1.01.

Cause: netgen evaluates the brace expressions with the subcircuit's default
parameters and does not take an instance's overrides. Every gate and delay pair of
pisco_phase that sets wn, wp or ll on its line would have been compared at the
default size, so LVS of the drawn block could never match.

Fix: cells/pisco_phase.spice has one subcircuit a size, with the same devices:
pisco_phase_inv (0.84/2.02 um, clk's buffers and the clock gate's inverter),
pisco_phase_inv_small (0.42/1.01 um, enable's), pisco_phase_inv_trk (1/2.4 um, trk's
output) and the delay pairs pisco_phase_dly_short and pisco_phase_dly_long (then at
L = 1 and 2 um; notes/layout-phase-delay-wiring.md for their drawn lengths).
The drawn block then matched (`signoff extract signoff/pisco_phase.toml pisco_phase`).
