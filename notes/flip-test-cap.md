# pisco_flip: test cell adds capacitance to `in` through the itest node

Seen: with the test path on (ten high), `in` carried 12.9 fF more than the dummy
side at tt with a 4/1 um common-gate device and 1 um steering switches, and 17.4 fF
at ff_hot with a 5/0.5 um device (scratch AC deck at 1 MHz, schematic), over the
15 fF budget (R1). With the itest node held by an ideal source the difference fell
to about 5 fF.

Cause: the common-gate device's drain couples to its source (short-channel charge
sharing), and the source sees the tester's impedance; the coupling shows at `in`
as capacitance. At ss_cold the steering switch saturates and hides tsum (1.9 fF).

Fix: L = 2 um for the common-gate device (10 um in two fingers, shared drain) and
minimum 0.42 um steering switches: 9.5 fF at tt, 14.2 fF at ff_hot, 0 with ten low.

Since then: 1 um steering switches (notes/flip-itest-regulation.md), xmcg 6/2 and the
standing current (notes/flip-test-loop-margin.md, notes/flip-test-path-droop.md).
Scratch AC deck (not committed: the cell alone with the bias block, `in` at
vref - 0.07 V, integrate switches closed, side N with ten high and the tester's
10 MOhm, 2 or 30 pF and 0 or 4 uA, against side P's wiring), difference of the
capacitance on `in`, schematic:
- 100 kHz: 7.6 / 7.6 / 11.1 / 9.9 fF at tt (2 pF 0 uA / 2 pF 4 uA / 30 pF 0 uA /
  30 pF 4 uA), 8.5 / 12.1 / 12.2 / 21.9 fF at ss_cold, 7.1 / 6.9 / 11.1 / 9.1 fF at
  ff_hot; the cell before the standing current, same deck, tt: 9.9 / 9.6 / 19.7 /
  12.0 fF.
- 1 MHz, where the 30 pF cases are near the test loop's crossover and the loop's
  own response shows at `in`: 9.4 / 9.6 / 19.6 / 55 fF at tt (before: 10.8 / 11.8 /
  10.6 / 63 fF).
Over the 15 fF budget: 30 pF with 4 uA at ss_cold (1.62 V, where the tester does not
read the test path), and the 1 MHz figures at 30 pF, which are not a capacitance.
The trim bench's path_err_pct holds the effect where the tester reads (1.8 V, 27 C).
