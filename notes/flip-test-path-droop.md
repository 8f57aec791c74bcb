# pisco_flip: a slower test-cell loop lost the 30 pF test reading to itest's droop

Seen (schematic, `signoff sim signoff/dev_h22.toml trim --corner tt --samples 0`):
with the first mend of the test loop (standing current about 0.5 uA, zero of a
0.42/0.5 PMOS and a 40 x 40 um MIM, xmcg 10/2; 54 deg or more in the scratch loop
deck), `trim.path_err_pct` went from -0.075 % to -0.115 % at 30 pF (-0.047 % at
2 pF), over the project's 0.1 % at tt.

Cause: during the 4 pC window `in` falls about 0.14 V and tsum with it; xmcg's
finite gm ro asks for vg to rise about 1 mV, and the loop gets vg there only
through an error at itest. Scratch steering deck (the cell alone at tt, `in` a
29 pF node, the window and the tester's sink as in the trim bench, not
committed): itest 131 uV low at the end of the window with the 40 x 40 um MIM
against 76 uV with the first cut's 30 x 30 um; 30 pF x 131 uV = 3.9 fC, about 0.1 %
of 4 pC, charge the pin gives instead of `in`, paid back from vref after the
window. A larger compensation capacitor lowers the loop gain over the window's
frequencies (about 1/(1 us)) by the same factor as it helps the 30 pF, no-current
margin.

Tried and dropped (same scratch decks):
- more standing current (1.8 to 2.6 uA) to raise the slowest pole, with smaller
  MIMs: the worst margin stayed at 45 to 49 deg and the droop grew (xmcg's output
  conductance grows with its current): -0.15 to -0.25 % at 30 pF.
- xmcg 20/4: more Cgd from tsum into vg, -0.18 %; 5/1: half the gm ro, -0.23 %.
- the MIM from vz to itest instead of vss (Miller compensation round xmamp): the
  droop halved, but the margin fell to 17 to 39 deg.

Fix: the first cut's 30 x 30 um MIM with a 0.42/0.8 PMOS, and xmcg 6/2 (less gate
capacitance on vg, so the zero's resistor can be larger): scratch loop deck
49.7 deg worst, scratch steering deck -0.094 % at 30 pF. The trim bench
(`signoff sim signoff/dev_h22.toml trim --corner tt --samples 0`): path_err_pct
-0.0365 % at 2 pF and -0.0846 % at 30 pF, code 15 kept, gain_err_pct -0.0449 %;
run again with the OTA and bias of the tree at 23:33 UTC (their edits for the noise
row, not yet committed; `stab.t0_dm_int_db` 74.5 dB at tt against 72.2): -0.0295 % and
-0.0699 %, code 15, gain_err_pct -0.0256 %.

Not taken: a few fF from `out` (which rises as `in` falls) to vz would supply vg's
ramp and cancel most of the droop (scratch steering deck, an ideal 5 fF:
-0.046 % at 30 pF), but it rests on the ratio of the output swing to the fall of
`in`, which the trim code and the capacitor corners move.
