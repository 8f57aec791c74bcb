# Settle servo: an unbounded servo found a dead bias at the operating point

Seen: the first cut of the settled start (benches/pisco_tb.inc, tb_settled) drove
`xchan.vcmfb` with a bench-only current of 1 mS times (vcm - vref) at the operating
point, with nothing to bound it. In a scratch deck of the cycle bench at tt (extracted)
the operating point came out with `vcmfb` at -0.90 V, `vbn_ref` at -0.77 V, `ibias` at
-0.11 V, `vbp` at 1.77 V and both outputs at 0.23 V: the bias block off, and the
servo's 0.67 mA drawn through the forward-biased junctions of the CMFB's switches.

Cause: the bias block's mirrors have a zero-current solution, which a plain operating
point does not pick (the ota bench's does not), but a servo that can pull a node far
below vss opens a path for the 10 uA reference current through `xmrref`, the hold
switch and the CMFB's switches into `vcmfb`, and Newton's method settles there.

Fix: the servo is 1 kohm from `vcmfb` to a target held within 0.2 to 1.2 V, and its
target is the CMFB's steady state, vbn_ref + (vcm - vref), rather than vcm = vref: Cs
then holds the same charge in reset as in integrate. The same deck then found the bias
live (`vbp` 0.777 V, `ibias` 0.658 V) and vcm 0.9 mV above vref, and the first cycles
moved the common mode by 95 uV and falling (25 % a cycle) instead of the 1.3 mV that
a servo to vcm = vref left (`notes/ci-settled-start.md`).
