# CPU time of the benches in a CI run

The clean-clone `.ci/run` of commit 6223533 with an empty HOME (`/usr/bin/time -v bash
.ci/run`, 8 cores): exit 0, 26 minutes 11 s of wall time, 6963 s of user and 101 s of
system time, 117.7 CPU-minutes in all, against the budget of 30 minutes and 180
CPU-minutes. On a 2-core machine the same work comes to about an hour, inside CI's 120
minutes. Each bench run's time below is read from that run's folders
(`build/signoff/*/spec/BENCH/CORNER/` and `build/signoff/pisco/faults/*/run/spec/`): the
time from the first file that signoff wrote in the run's folder to the last. ngspice
runs on one thread, so that is the run's CPU time where it had a core to itself; with
more runs than cores at once it is more, which is why the column adds up to 132
minutes against the 118 of the whole run.

| bench | runs in the CI run | s a run (tt, ss_cold, ss_hot, ff_hot) | minutes in all |
|---|---|---|---|
| chan | 4 | 111, 113, 99, 120 | 7.4 |
| cycle | ss_cold, ss_hot and 40 samples at ss_cold: 42 | ss_cold 57, ss_hot 53, samples up to 120 | 46.3 |
| trim | 4 | 259, 258, 259, 273 | 17.5 |
| sleep | 4 | 143, 169, 162, 177 | 10.8 |
| sleep under the fault sleep_tail | 4 | 357, 357, 170, 321 | 20.1 |
| phase | 4 | 43, 41, 41, 50 | 2.9 |
| phase under the fault phase_gap | 4 | 63, 115, 172, 118 | 7.8 |
| model | 4 | 76, 81, 57, 54 | 4.5 |
| stab | 4 | 69, 59, 57, 60 | 4.1 |
| noise | 4 | 32, 35, 33, 36 | 2.3 |
| ota | 4 | 26, 26, 27, 27 | 1.7 |
| ota under the fault cascode_tap | 4 | 71, 40, 57, 64 | 3.9 |
| trimcap, and under the fault trim_bit | 4 and 4 | 1 to 5 | 0.3 |
| ota_alone, cmfb_alone, flip_alone | 4 each | 5 to 32 | 2.6 |
| sum of the runs | | | 132 |

Not in the table: the unit tests (pytest, about 20 s), `make model-tb`, the layouts and
their extraction (`make pex`, about 15 s), DRC and LVS of the drawn blocks (under a
minute each), signoff's set-up of each configuration and each fault's copy, and the
faults that rerun tests (trim_sign, trim_factor2, trim_garbled, model_x, a few seconds
each). The first clean-clone run with the settled start (commit 593bbeb) took 21
minutes and 95 CPU-minutes; it failed on one mismatch sample's settle check
(`notes/ci-cm-steps.md`), and the cycle bench's runs at reltol 1e-4 since then cost
about twice as much (23.9 minutes in all there, 46.3 here).

The clean-clone run of commit a37c337 (the same benches and cells; docs, notes and the
10 ms record's deck changed) also exited 0 with SIGNOFF PASS for every configuration
and a values.csv identical to 6223533's: 7090 s user and 112 s system, 120.0
CPU-minutes; its 30 minutes of wall time include 19 minutes in which `make sleep-long`
ran its two simulations beside it on the same 8 cores, so it is not a measure of CI
alone.

## Single runs while the settled start was built

Each bench's CPU time per run from single runs on this machine, one simulation at a
time: `signoff sim signoff/pisco.toml BENCH --corner C --samples 0` (cycle at ss_cold
also with `--samples 2 -j 1`; the drawn blocks' benches with `signoff/pisco_ota.toml`,
`pisco_cmfb.toml` or `pisco_flip.toml`), the OTA, CMFB and flip network extracted, in
scratch copies of the project whose cells were the working tree's before the phase
generator's rest latch, the trim and model benches run one simulation at a time. A run's
time is the bench's own (from its deck or command starting to its last file,
single-threaded), without signoff's set-up of each call (the drawn blocks' extraction
and netlists: about 8 s of CPU a call here, `/usr/bin/time` of the whole call less the
bench's time). The CI run's own figures are in the table above.
Before: the benches as they were, from the supply ramp
(`notes/ci-settled-start.md`).

| bench | runs in a CI run | s a run, before | s a run, now | min in a CI run, now | s a run, now, committed phase generator | min, the same |
|---|---|---|---|---|---|---|
| chan | 4 corners | (unchanged) | 57.0 tt, 71.2 ss_cold | 4.3 | 82.1 tt | 6.2 |
| cycle | ss_cold, ss_hot and 40 samples at ss_cold: 42 | 57.6 tt, 65.8 ss_cold, 64.5 a sample | 20.7 tt, 19.1 ss_cold, 20.0 ss_hot, 18.9 a sample | 13.3 | 26.8 tt, 29.6 ss_cold, 29.0 a sample | 20.3 |
| stab | 4 | 71.2 tt, 64.4 ss_cold | 34.2 tt, 44.3 ss_cold | 2.6 | 51.2 tt | 3.9 |
| noise | 4 | 54.4 tt, 59.8 ss_cold | 24.4 tt, 27.6 ss_cold | 1.7 | 35.6 tt | 2.5 |
| phase | 4, and 4 for the fault phase_gap | (unchanged) | 11.0 tt | 1.5 | 50.9 tt, the bench with `enable` | 6.8 |
| trim | 4 | 343.9 tt, 381.2 ss_cold | 161.9 tt, 162.0 ss_cold | 10.8 | 204.9 tt | 13.7 |
| ota | 4, and 4 for the fault cascode_tap | (unchanged) | 13.6 tt | 1.8 | 27.3 tt | 3.6 |
| model | 4 | 103.7 tt, 86.0 ss_cold | 50.7 tt, 45.9 ss_cold | 3.2 | 70.5 tt | 4.5 |
| trimcap | 4, and 4 for the fault trim_bit | (unchanged) | 1.7 tt | 0.2 | (no phase generator) | 0.2 |
| sleep (new) | 4, and 4 for its fault sleep_tail | | | | 81.6 tt, started settled | 10.9 |
| cmfb_alone, flip_alone, ota_alone | 4 each | (unchanged) | 12.4, 0.5, 2.4 tt | 1.0 | (no phase generator) | 1.0 |
| sum | | | | 40 without sleep | | 74 |

Corners not run take the mean of those run (chan, stab, noise, trim, model: ss_hot and
ff_hot; phase, ota, trimcap and the blocks' benches: tt for all four); in the last two
columns the corners not run scale as tt does against the column before. "Now" is the
phase generator before its rest latch; the committed one (the cells of commit 2ae4d58,
in scratch copies with the benches as now; cycle at ss_cold with the working tree's cell
of a quarter of an hour before the commit, a few devices apart) has more devices and a
latch whose operating point Newton's method must find, and costs the channel benches 30
to 50 % more, the ota bench twice as much (72.6 s at tt before its operating points
started from the generator's transient nets, `notes/ci-held-phase-rest.md`). The same
sum before, without sleep, and the generator before its latch: about 93 minutes (cycle
45, trim 24, model 6.3, stab 4.5, noise 3.8, chan 4.3, the rest 5). The phase row is the
bench before `enable` under "now" and the rebuilt bench with its post in the last
columns. The sleep row is a scratch copy of benches/sleep.sp started settled
(`tb_settled=1`, its three sleeps 240 us earlier, 370 us in all;
`notes/ci-settled-start.md`); the deck as it stands, from the ramp to 610 us, was not
timed here.

Not in the table and not measured here: the layouts and extraction (`make pex`), DRC and
LVS of the drawn blocks, signoff's set-up of each configuration and each fault's copy.
Not in the table, small: the unit tests (`python3 -m pytest -q -p no:cacheprovider
tests`, 22 s of CPU), `make model-tb` (1.5 s), and the reruns of the faults trim_sign,
trim_factor2, trim_garbled (pytest of tests/test_trim.py, under a second each) and
model_x (`make model-tb`). In the clean-clone CI runs of 048334a and 2321514 the
benches' runs took about 1.5 times their single-run time here (cycle 1.6 minutes a run
against 1.07, trim 9 minutes a corner against 6.0), eight of them sharing the cores; by
that, the benches above take about 110 of a CI run's CPU-minutes with the committed
phase generator and both new benches, against about 140 before (without sleep, the
generator before its latch); what the table leaves out took the rest of the 182 to 265
CPU-minutes of those runs and was not measured here.
