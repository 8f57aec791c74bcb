# pisco_flip: the test cell's itest node moved with the tester's current

Seen: `trim.path_err_pct` -0.47 % (2 pF) and -0.67 % (30 pF) at tt with the plain
common-gate cell (gate on vbt): itest sat at 0.290 V with no current and 0.110 V at
4 uA, so the tester's 10 MOhm drew 18 nA less during the 4 pC reading only
(notes/trim-path-error.md).

Cause: a common-gate device in weak inversion moves its Vgs by n Ut ln(I2/I1),
180 mV from 45 nA to 4 uA. The further part at 30 pF: while `in` falls 0.14 V in
the 4 pC window, tsum follows it, xmcg's drain conductance asks for a higher vg, and
whatever itest droops before vg gets there is charge taken from the pin's 30 pF
instead of from `in`.

Fix: a regulated cascode. A common-source NMOS (40/1, 1.6 uA from a 12/1 PMOS on
vbp) senses itest and drives xmcg's gate, so itest sits at that device's Vgs
(0.45 to 0.54 V) and moves 1.4 mV from 0 to 4 uA.

First sizings that failed (scratch loop and steering decks, schematic, tt):
- Amplifier with a plain capacitor on vg: the loop's two poles, itest (2 to 30 pF
  against xmcg's 1 to 130 uS) and vg, cross somewhere over 0 to 4 uA whatever the
  capacitor; phase margin 11 deg at 4 uA with 2 pF, 15 to 20 deg at 30 pF. Fixed by
  a zero: 0.42/0.6 PMOS in triode in series with 1.8 pF MIM on vg (39 deg or more,
  every corner and current; short of R17's 45 deg with 30 pF and no tester current,
  mended by a standing current in xmcg, notes/flip-test-loop-margin.md).
- A triode-PMOS load (0.42/12, gain 25 to 40): 30 pF path error -0.12 %; vg followed
  the tsum ramp too slowly (its 1.8 pF must be charged by the amplifier). A current
  source load on vbp (gain about 100, 1.6 uA) brought it to -0.09 % in the scratch
  deck.
- Longer xmcg (10/4, 10/6, 20/4): worse (-0.15 to -0.19 %): more Cgd couples the
  tsum ramp into vg.
- 0.42 um steering switches: at 1.62 V, ss, 0 C the on switch saturates and holds
  tsum at 0.565 V with `in` at vref - 0.14 V, under itest + Vdsat: xmcg in triode,
  and 68 fF more on `in` with ten high. 1 um switches (what the NOR gates were sized
  for) hold tsum at 0.64 V.

Result (schematic, `signoff sim signoff/dev_b2.toml trim --corner tt`): path_err_pct
-0.040 % (2 pF) and -0.072 % (30 pF). With the standing current, xmcg 6/2 and the
zero's PMOS at 0.42/0.8 (`signoff sim signoff/dev_h22.toml trim --corner tt
--samples 0`): -0.0365 % and -0.0846 % (notes/flip-test-path-droop.md).
