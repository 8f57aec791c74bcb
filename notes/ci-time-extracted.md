# CI time with the drawn blocks extracted

Seen: the first clean-clone `.ci/run` with the OTA, CMFB and flip network extracted
(commit acccb3f) took 44 minutes on 8 cores, 317 CPU-minutes of user time, against
32 minutes and 238 CPU-minutes for the schematic (commit 0be8a06). All rows were met.

Cause: the extracted netlists, with their parallel fingers merged, cost about 10 % more
per transient than the schematic when run alone (`signoff sim ... cycle --corner
ss_cold`: 176 s against 157 s), and more when eight or more runs share the machine.
Most of the CPU time is two benches that the specification's rows need at every corner
or every seed: the 40 mismatch runs of `cycle` (each about 3 minutes) and the trim
bench at four corners (five transients of 36 to 45 cycles each).

Fix, in part:
- The trim bench reads the tester's 30 pF and 2 pF sources in one transient per stage
  (t1, then the close-out t2), with the extra 28 pF on the tester's relay, which opens
  in a settling cycle; three transients a corner instead of five, about 30 % fewer
  simulated cycles. At tt and ss_hot it kept the same codes and gave the same
  gain_err_pct (-0.3867 % and -0.4574 %) and path_err_pct within 0.0006 % of the
  CI run of acccb3f (`signoff sim ... trim --corner tt`, `--corner ss_hot`).
- The cycle bench's 20 ns time grid covers 2.1 us after each measured edge instead of
  the whole last cycle: 168 s against 185 s a run, the same figures within 0.1 ns of
  ts_us and about 1 nV of vos_mv (`signoff sim ... cycle --corner ss_cold`, both decks run
  side by side).

The next clean-clone `.ci/run` (commit d83c850) took 26 minutes and 186 CPU-minutes,
every row met as before. The two changes account for about 30 CPU-minutes by the
single-run figures above; the rest of the drop was not analysed (the trim bench now
also runs at most two ngspice processes at a time instead of three, so fewer
processes shared the eight cores).

Tried and dropped: one transient for the cycle bench's scaling and measured cycles,
stopped at 80 us to set the full-scale charge and resumed (ngspice's `stop` and
`resume`), which gave the same figures but ran 13 % slower; KLU as the solver, 5 %
faster, not worth a second solver in the benches. The remaining time is the 30
warm-up cycles that every channel bench runs (R4) times the runs that the rows need.

With the model bench (issue of the real-number model): the clean-clone `.ci/run` of
commit 2321514 took 38 minutes and 265 CPU-minutes (696 % of one core), against 35
minutes and 243 CPU-minutes for eae4a52 and 26 minutes and 186 CPU-minutes for
d83c850, whose circuits and benches were the same but for the model. The model bench
runs 210 to 340 s a corner (its channel transient of 31 cycles, the feedback network
at 32 codes, the OTA's DC transfer, the noise estimate and the model), about 16
CPU-minutes at the four corners; the fault cascode_tap reruns the ota bench at four
corners. That run is CPU-bound (265 CPU-minutes over 8 cores is 33 minutes), 8 minutes over
the 30-minute aim. The next clean-clone run (commit 048334a, which changed only the
datasheet, the README's tables, the pending list and the plots) took 26 minutes and
182 CPU-minutes with an identical values.csv. Nothing else heavy ran on the machine
during either run as far as this session started it; the spread in CPU time between
runs of the same benches (here 182 to 265 CPU-minutes, before 186 to 243) was not
analysed. Not done: the stab, noise and model benches
each run the same 31-cycle settling transient at each corner (benches share no
results), about 26 CPU-minutes in all; the 40 mismatch runs of the cycle bench are
the largest part (about 140 CPU-minutes).
