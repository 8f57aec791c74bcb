# CPU time of the benches in a CI run

The clean-clone `.ci/run` of commit ce3827a with an empty HOME (`/usr/bin/time -v bash
.ci/run`, 8 cores, nothing else running that this session started), every leaf block
drawn and extracted: exit 0, 16 minutes 57 s of wall time, 5867 s of user and 108 s of
system time, 99.6 CPU-minutes in all, against the budget of 30 minutes and 180
CPU-minutes. On a 2-core machine the same work comes to about 50 minutes, inside CI's
120. Each bench run's time below is read from that run's folders
(`build/signoff/*/spec/BENCH/CORNER/` and `build/signoff/pisco/faults/*/run/spec/`): the
time from the first file that signoff wrote in the run's folder to the last. ngspice
runs on one thread, so that is the run's CPU time where it had a core to itself; with
more runs than cores at once it is more.

| bench | runs in the CI run | s a run (tt, ss_cold, ss_hot, ff_hot) | minutes in all |
|---|---|---|---|
| chan | 4 | 90, 86, 84, 97 | 6.0 |
| cycle | ss_cold and ss_hot in both ranges, and 40 samples at ss_cold: 44 | ss_cold 45, ss_hot 42; range high 41, 39; samples up to 71 | 33.3 |
| trim (with its range-high transient) | 4 | 204, 202, 199, 207 | 13.5 |
| sleep, three sleeps (row wake) | 4 | 113, 122, 113, 117 | 7.8 |
| sleep, first sleep alone (row sleep_idd) | 4 | 70, 74, 65, 67 | 4.6 |
| sleep under the fault sleep_tail (one sleep) | 4 | 147, 147, 69, 136 | 8.3 |
| phase | 4 | 29, 30, 29, 30 | 2.0 |
| phase under the fault phase_gap | 4 | 58, 58, 61, 61 | 4.0 |
| model | 4 | 80, 81, 61, 73 | 4.9 |
| stab, range low | 4 | 57, 62, 63, 63 | 4.1 |
| stab, range high (no test-cell loop) | 4 | 29, 30, 31, 31 | 2.0 |
| noise, range low | 4 | 24, 23, 22, 24 | 1.5 |
| noise, range high | 4 | 23, 24, 21, 24 | 1.5 |
| ota | 4 | 43, 40, 42, 45 | 2.8 |
| ota under the fault cascode_tap | 4 | 42, 92, 95, 93 | 5.4 |
| chan under the fault range_inverted | 1 (row function_tt, tt) | 72 | 1.2 |
| trimcap, and under the fault trim_bit | 4 and 4 | 1 to 3 | 0.2 |
| ota_alone, cmfb_alone, flip_alone | 4 each | 2 to 29 | 2.5 |
| bias_alone, trimcap_alone, trimdec_alone, phase_alone, hold_alone, range_alone | 4 each | 1 to 33 | 3.3 |
| sum of the runs | | | 109 |

The run's phases: the specification's rows from 0 to about 11.3 minutes after signoff
started, then the faults to about 16.2 minutes, the longest chain of which was the
fault sleep_tail's four runs, two at a time (the circuit faults now also rebuild and
extract their block in the copy, `make -B`, a few seconds each). Not in the table: the
unit tests (pytest, about 25 s), `make model-tb`, the nine layouts and their extraction
(`make pex`, about 40 s), DRC and LVS of the drawn blocks (DRC 5 to 20 s each), the six
new layout faults (LVS reruns, under 10 s each), signoff's set-up of each configuration
and each fault's copy, and the faults that rerun tests (trim_sign, trim_factor2,
trim_garbled, model_x, a few seconds each).

Against the run of 4afc114 (25 minutes, 153.6 CPU-minutes, with only the OTA, the CMFB
and the flip network drawn; the table that this one replaces, in this file's history),
the same benches ran 20 to 45 % faster a run here although every leaf is now
extracted: chan 84 to 97 s against 147 to 180 s, the trim bench 199 to 207 s against
353 to 375 s, the cycle bench's samples up to 71 s against 112 s. The sleep bench's two
more warm-up cycles (notes/sleep-warm-up.md) add 20 us to each of its runs. Single runs
of chan at tt, schematic against each new block extracted, in the blocks' own
sessions, took 5 to 15 % longer extracted (65.4 against 72.0 to 75.7 s). The drop
between the two CI runs was not analysed: the machine may have been loaded by other
work during the earlier ones (their own notes say nothing else that the session
started was running), and the runs of the same benches have spread this much before
(182 to 265 CPU-minutes, this file's history). A full `make signoff` on the working
tree just before (d29f528's circuits, without the sleep bench's change) gave the same
per-run times within about 10 %.

The clean-clone run of commit 828bcfa (the docs, the plots, this table and a printed comment
of the trim bench changed since ce3827a) also exited 0 with SIGNOFF PASS for all ten
configurations and a values.csv identical to ce3827a's: 16 minutes 50 s, 5834 s user and
105 s system, 99.0 CPU-minutes.
The clean-clone run of commit b0e8edc (comments moved in the decks and cells, the six
scripts' shared drawing procs in layout/draw.tcl with the same GDS geometry, the fault
patches regenerated) exited 0 with SIGNOFF PASS for all ten configurations and a
values.csv identical to ce3827a's: 17 minutes 57 s, 6194 s user and 110 s system, 105.1
CPU-minutes (the sum of its bench runs read as above: 112 minutes).
The clean-clone run of commit e4c62e0 (four places in the datasheet, the README and
the design review changed; no cell, bench or configuration) exited 0 with SIGNOFF PASS for
all ten configurations: 19 minutes 19 s, 6862 s user and 117 s system, 116.3 CPU-minutes
(the sum of its bench runs read as above: 126 minutes). Its spec/table.md and values.csv,
put through docs/results.py and docs/characteristics.py under the committed run labels,
leave the README's and the datasheet's tables unchanged. The same benches ran up to 37 %
longer a run than in the table's run of ce3827a (chan 97 to 123 s against 84 to 97 s,
trim 242 to 277 s against 199 to 207 s, the cycle bench's samples up to 82 s against
71 s), with the same circuits and decks; the cause was not analysed.
The clean-clone run of commit 10604e1 (this note alone changed since e4c62e0) exited 0
with SIGNOFF PASS for all ten configurations and a values.csv identical to e4c62e0's run:
20 minutes 50 s, 7277 s user and 120 s system, 123.3 CPU-minutes.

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
