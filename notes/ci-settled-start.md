# Settled start of the channel benches: figures before and after

What changed: every channel transient that does not measure start-up (cycle and its
mismatch runs, trim, and the settling transient of stab, noise and model,
benches/pisco_ac.py) starts from the settled channel instead of the supply ramp with 30
warm-up cycles. With `tb_settled=1` (benches/pisco_tb.inc) the supplies, reference, bias
current and enable are flat from t = 0, the clock starts high (reset), and the transient
runs without uic from an operating point in which a bench-only servo holds `xchan.vcmfb`
at vbn_ref + (vcm - vref), the CMFB's steady state (Cs holds the same charge in reset as
in integrate); the servo is a B source whose current is zero for t > 0. Every node but
`vcmfb` and the CMFB's `csb` has a DC path in reset, the sample's mismatch is in the
operating point, and only nets of pisco_chan are touched, so the same lines serve the
schematic and the extracted netlists. Six warm-up cycles follow (seven in the trim
bench; the first moves the common mode by about 0.1 mV, falling 25 % a cycle), and no
figure is printed unless vout and the common mode moved by at most 10 uV and 50 uV over
the last of them, at the end of each phase (benches/pisco_meas.py, warmup_change: 1 % of
the settling row's 1 mV band and 0.1 % of the common-mode rows' 50 mV); each bench
prints the two changes as settle_dm_uv and settle_cm_uv. chan keeps its supply ramp.
With the servo removed (a scratch copy, cycle at tt) the operating point put both
outputs at 1.80 V and the deck stopped at its run-1 check of a dead channel.

Also: the trim bench reads a cycle straight after a change of code or of the tester's
source (the change 1 us into that cycle's reset, as before) instead of after a cycle
that only settled, and steps up to 250 ns instead of 100 ns; the cycle bench's run 1
(the full-scale scaling) reads 0 and 2 pC in the first two cycles after its operating
point.

Runs: `signoff sim signoff/pisco.toml BENCH --corner C --samples 0` (cycle at ss_cold
with `--samples 2 -j 1`), the three drawn blocks extracted unless marked schematic, in
scratch copies of the project holding the same cells (the working tree's cells before
the phase generator's rest latch), one with the benches before and one after. "Ref" is a
scratch copy of the new cycle deck with 20 warm-up cycles from the settled start (cycles
20 and 21 measured), the fully settled value.

cycle (before, after, ref):

| run | vos_mv | ts_us | cm_mv | swing_v |
|---|---|---|---|---|
| tt | -0.000163, -0.000156, -0.000157 | 0.48242, 0.48243, 0.48241 | 6.320, 5.850, 5.911 | 0.99995, 1.00003, 1.00003 |
| ss_cold | -0.000067, -0.000058, -0.000062 | 0.74707, 0.74625, 0.74629 | 5.147, 4.619, 4.647 | 0.99787, 0.99993, 0.99993 |
| ss_cold sample 1 | -0.01961, -0.01971, -0.01969 | 0.69953, 0.69838, 0.69853 | 6.289, 5.667, 5.742 | 0.99343, 0.99992, 0.99992 |
| ss_cold sample 2 | -0.01751, -0.01678, -0.01686 | 0.76915, 0.76756, 0.76774 | 4.032, 3.394, 3.456 | 1.00063, 0.99992, 0.99992 |
| tt, schematic | 0.000173, 0.000170 | 0.47191, 0.47192 | 5.804, 5.340 | 0.99993, 1.00001 |

After: settle_cm_uv 35.5 (tt), 18.7 (ss_cold), 30.9 and 27.3 (samples 1, 2), 19.4
(ss_hot), 5.8 (tt, schematic); settle_dm_uv at most 0.06. The old bench had not settled:
its common mode still fell 0.17 mV a cycle at cycle 29 (tt) and read 0.41 to 0.58 mV
above the reference in cm_mv, and its run 1, six cycles from the ramp, read the 0 pC
cycle up to 2 mV off (sample 1), so its full-scale swing missed 1.0 V by up to 0.7 % and
ts_us moved with it by up to 1.4 ns. After, cm_mv lies 0.03 to 0.08 mV below the
reference (the remaining start, 25 % a cycle), ts_us within 0.2 ns and vos_mv within 0.1
uV of it, the swing within 0.01 %.

stab and noise (before, after):

| corner | pm_dm_deg | pm_cm_deg | pm_test_deg | op_err_mv | vn_uv | vn_int_uv, vn_rst_uv |
|---|---|---|---|---|---|---|
| tt | 74.605, 74.607 | 79.183, 79.177 | 60.743, 60.743 | 0.196, 0.196 | 235.13, 235.11 | 139.11, 139.10; 184.04, 184.02 |
| ss_cold | 74.701, 74.728 | 86.824, 86.797 | 51.562, 51.562 | 0.202, 0.202 | 213.10, 212.98 | 133.17, 133.00; 161.28, 161.26 |

model (before, after): gain_agree_pct -0.008616, -0.008582 (tt) and 0.003230, 0.003268
(ss_cold); inl_pct, a0_db, a_fs_db and gain_err_pct unchanged to the digits printed. Its
parameter vcm (the settling transient's output common mode) moved from 4.59 to 3.96 mV
(tt) and from 0.66 to -0.04 mV (ss_cold), the old start's residue; vos by under 0.02 uV.

trim (before, after, with seven warm-up cycles): tt code 15 and 15 for both sources,
gain_err_pct -0.3868 and -0.3870, gain_err_pre_pct -0.3868 and -0.3870, path_err_pct
-0.0281 and -0.0280 (2 pF), -0.0456 and -0.0452 (30 pF); ss_cold code 4 and 4,
gain_err_pct -0.4361 and -0.4360, gain_err_pre_pct -11.6712 and -11.6712, path_err_pct
-0.0442 and -0.0442 (2 pF), -0.0705 and -0.0707 (30 pF). The readings of the three
transients agree within 4.7 uV at tt and, but for one of 30 (the close-out's first 4 pC
read at code 3, 1.13 V: 31 uV), within 8.2 uV at ss_cold. Apart, at tt with six warm-up
cycles: the settled start without the settling cycles, with 100 ns steps, against the
old bench, within 3.2 uV; 250 ns steps against 100 ns, within 6 uV; and the same deck
with one measure more (ngspice adds a source for a `par()` measure), within 7.9 uV: the
readings' own numerical spread.

Bench time of these runs (seconds of the bench's own run, single-threaded, excluding
signoff's set-up of about 8 s a call; `notes/ci-cpu-time.md`), at tt: cycle 57.6 to
20.7, stab 71.2 to 34.2, noise 54.4 to 24.4, model 103.7 to 50.7, trim 343.9 to 161.9;
trim at ss_cold 381.2 to 162.0.

At ff_hot, after: cycle settle_cm_uv 29.0 (vos_mv 0.000300, ts_us 0.55083, cm_mv 8.086,
swing_v 0.99981), noise 29.0 (vn_uv 280.75, the clean-clone CI run of 2321514 280.84),
trim 24.2 with six warm-up cycles (code 29, gain_err_pct -0.2737, gain_err_pre_pct
13.183; that CI run -0.2739 and 13.183).

With the phase generator's rest latch (the cells of commit 2ae4d58, the benches as now,
scratch copies): cycle at tt settle_cm_uv 12.5 (vos_mv -0.000151, ts_us 0.48387, cm_mv
5.182); stab at tt within 0.01 degrees of the runs above (pm_dm_deg 74.608, pm_cm_deg
79.175); model at tt gain_agree_pct -0.00855 once the held decks started from the
generator's transient nets (`notes/ci-held-phase-rest.md`); ota at tt as before (a0_db
75.925, pm_ugf_deg 64.732); the trim bench at tt 18.4 uV over its seventh warm-up cycle
(code 15, gain_err_pct -0.3867, path_err_pct -0.0277 and -0.0450). With earlier versions
of the working tree's latch, within the hour before the commit: cycle at ss_cold 5.4 and
samples 1 and 2 at 1.9 and 10.5 (other draws: the new cell's devices move the mismatch
sequence), noise at tt 235.10 uV, and the trim bench at tt 40.3 uV over its sixth
warm-up cycle, which is why it runs seven. The sleep bench's deck (benches/sleep.sp) in
a scratch copy, started settled (tb_settled=1, its sleeps 240 us earlier, 370 us in
all), found the generator awake and the bias on at its operating point and printed its
figures in 81.6 s (steady_diff_mv -0.0000028).

Not run: stab, noise, model and trim at ss_hot, mismatch samples of any bench but cycle
(two), the full 40 samples.
