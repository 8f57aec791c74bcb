# pisco_flip: the test cell's loop held no margin over 0 to 4 uA and 2 to 30 pF

Seen (schematic, scratch loop deck of pisco_flip alone with the bias block, tester
source 10 MOhm plus 2 or 30 pF and a DC sink of 0 or 4 uA, tsum steered to vref,
loop broken between xmamp's drain and xmcg's gate, not committed): the first cut's
loop (the zero of a 0.42/0.6 PMOS and a 30 x 30 um MIM on vg, no standing current)
gave 38.4 deg at ss_cold with 30 pF and no tester current, and 45.5 deg at ff_hot
with 2 pF and 4 uA; its cell header had claimed 39 deg or more from an earlier
scratch deck. The design review's R17 holds it to 45 deg at every corner.

Cause: with no tester current xmcg carries only the tester's 10 MOhm current, about
50 nA (xmcg's drain current in the same deck), so the itest node's pole, its
transconductance against the pin's capacitance, sits near 8 kHz with 30 pF and near
8 MHz with 4 uA and 2 pF. One common-source stage with about 40 dB of gain cannot
put its crossover in a good place at both ends of a thousandfold range.

Fix: a defined minimum current in xmcg and a zero retuned to the narrower range.
- Standing current: a 2/1 PMOS on vbp into a 1/4 NMOS diode, mirrored by a 1/4
  NMOS sink on itest, about 0.5 uA (`stab.ist_ua`); xmcg carries it all the time,
  so the itest pole moves over about 130 to 1 instead of 1000 to 1. The test window
  draws its charge from `in` in both trim readings, and the 0 pC reading with the
  same window cancels it. Off on the dummy side (vbp on vdd).
- Zero: 0.42/0.8 PMOS in series with the same 30 x 30 um MIM; xmcg 6/2 instead of
  10/2, for less gate capacitance on vg (its pole with the zero's resistor sets the
  margin at 2 pF and 4 uA).

Attempts on the way (scratch loop deck, worst of the four cases at the four corners):
- standing current alone, first-cut zero: 47 deg (ss_cold, 30 pF, 0 uA) and the
  ff_hot 2 pF cases unchanged near 46 deg.
- the retuned zero alone (0.42/0.5 and 40 x 40 um), no standing current: 39 deg at
  ss_cold, 30 pF, 0 uA; with the standing current 54 deg. That cell met the margin
  but missed the path error (notes/flip-test-path-droop.md).

Result (schematic; `signoff sim signoff/dev_h23.toml stab --corner C --samples 0`
for tt and ss_cold, `signoff/dev_h24.toml` for ss_hot and ff_hot): `stab.pm_test_deg`,
the bench's own double injection at the same break, in the channel, clock low,
test_en low, the worst of the four cases (2 pF 0 uA / 30 pF 0 uA / 2 pF 4 uA /
30 pF 4 uA):

| corner | pm_test_deg | the four cases, deg | ist_ua |
|---|---|---|---|
| tt | 60.3 | 69.1 / 60.3 / 61.7 / 72.5 | 0.470 |
| ss_cold | 51.0 | 81.3 / 51.0 / 74.4 / 69.1 | 0.466 |
| ss_hot | 58.7 | 74.2 / 58.7 / 66.7 / 73.8 | 0.427 |
| ff_hot | 49.0 | 49.0 / 71.4 / 49.4 / 74.6 | 0.469 |

The standing current's charge shows in a test_en window at zero tester current:
`chan.ten_zero_mv` 129.9 mV at tt (`signoff sim signoff/dev_h25.toml chan --corner
tt --samples 0`), about 0.47 uA x 1 us on Cint at code 15; `chan.idd_ua` 107.3 uA.
