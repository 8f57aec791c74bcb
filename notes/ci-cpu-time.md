# CPU time of the benches in a CI run

The clean-clone `.ci/run` of commit 4afc114 with an empty HOME (`/usr/bin/time -v bash
.ci/run`, 8 cores, nothing else running): exit 0, 25 minutes 17 s of wall time, 9068 s of
user and 146 s of system time, 153.6 CPU-minutes in all, against the budget of 30 minutes
and 180 CPU-minutes. On a 2-core machine the same work comes to about 77 minutes, inside
CI's 120. Each bench run's time below is read from that run's folders
(`build/signoff/*/spec/BENCH/CORNER/` and `build/signoff/pisco/faults/*/run/spec/`): the
time from the first file that signoff wrote in the run's folder to the last. ngspice
runs on one thread, so that is the run's CPU time where it had a core to itself; with
more runs than cores at once it is more, which is why the column adds up to 162
minutes against the 154 of the whole run.

| bench | runs in the CI run | s a run (tt, ss_cold, ss_hot, ff_hot) | minutes in all |
|---|---|---|---|
| chan | 4 | 180, 147, 167, 171 | 11.1 |
| cycle | ss_cold and ss_hot in both ranges, and 40 samples at ss_cold: 44 | ss_cold 80, ss_hot 73; range high 71, 64; samples up to 112 | 55.8 |
| trim (with its range-high transient) | 4 | 375, 366, 353, 356 | 24.2 |
| sleep, three sleeps (row wake) | 4 | 176, 170, 165, 191 | 11.8 |
| sleep, first sleep alone (row sleep_idd) | 4 | 99, 117, 109, 98 | 7.0 |
| sleep under the fault sleep_tail (one sleep) | 4 | 203, 203, 97, 197 | 11.7 |
| phase | 4 | 48, 51, 42, 42 | 3.0 |
| phase under the fault phase_gap | 4 | 80, 40, 90, 100 | 5.1 |
| model | 4 | 128, 133, 126, 126 | 8.6 |
| stab, range low | 4 | 96, 83, 80, 85 | 5.7 |
| stab, range high (no test-cell loop) | 4 | 39, 47, 36, 35 | 2.6 |
| noise, range low | 4 | 38, 33, 38, 36 | 2.4 |
| noise, range high | 4 | 40, 29, 30, 35 | 2.3 |
| ota | 4 | 32, 36, 29, 27 | 2.1 |
| ota under the fault cascode_tap | 4 | 60, 30, 66, 83 | 4.0 |
| chan under the fault range_inverted | 1 (row function_tt, tt) | 122 | 2.0 |
| trimcap, and under the fault trim_bit | 4 and 4 | 1 to 5 | 0.3 |
| ota_alone, cmfb_alone, flip_alone | 4 each | 1 to 36 | 2.8 |
| sum of the runs | | | 162 |

The run's phases: the specification's rows from 0 to 17.6 minutes after signoff
started, then the faults to 24.4 minutes, the longest chain of which was the fault
sleep_tail's four runs, two at a time. Not in the table: the unit tests (pytest, about
25 s), `make model-tb`, the layouts and their extraction (`make pex`, about 15 s), DRC
and LVS of the drawn blocks (under a minute each), signoff's set-up of each
configuration and each fault's copy, and the faults that rerun tests (trim_sign,
trim_factor2, trim_garbled, model_x, a few seconds each).

The clean-clone run of commit a3322b7 (docs, tests and a cell comment changed since
4afc114) also exited 0 with SIGNOFF PASS for every configuration and a values.csv
identical to 4afc114's: 24 minutes 51 s, 8885 s user and 140 s system, 150.4
CPU-minutes. So did the run of a2b8aae (the range cells' comments moved beside their
devices, the two fault patches regenerated): 24 minutes 6 s, 8644 s user and 137 s
system, 146.4 CPU-minutes, values.csv identical.

What the range added, against the run of 6223533 (26 minutes, 118 CPU-minutes, the
table that this one replaces): the second bank and its switches in every channel run
(about 13 % more time a run with one trim decoder for the four banks, 30 % with a
decoder in each bank; `notes/range-sim-cost.md`); the range-high runs of cycle (2),
stab (4) and noise (4), about 9 minutes; the trim bench's range-high transient, about
1 minute a corner; the model bench's network deck in both ranges, about 1 minute a
corner; the row sleep_idd's own runs with one sleep, 7 minutes, which shortened the
fault sleep_tail from about 20 to 12 minutes of runs and its chain from 11.4 to 6.8
minutes of wall time; the fault range_inverted, 2 minutes. Earlier CI runs: 6223533
and a37c337, 118 and 120 CPU-minutes, values identical (the table of 6223533 is in
this file's history).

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
