# Sleep bench: the common mode still creeping after six warm-up cycles at ff_hot

Seen: with every leaf extracted (`make signoff` on the working tree before this change),
the sleep bench at ff_hot gave no figure in either of its runs (rows sleep_idd and
wake): "not settled: over the last warm-up cycle vout moved 0.05 uV (bound 10) and the
common mode 51.17 uV (bound 50)". At tt, ss_cold and ss_hot the same check read 17.3,
27.8 and 0.5 uV; the schematic's run at ff_hot had read 40.2 uV.

Cause: the settled start (notes/ci-settled-start.md) sets the CMFB's charge for the
common mode that the switches would hold with no charge injected; the drawn phase
generator's lines, with their extracted wiring, inject a little differently, and the
steady common mode sits some 0.3 to 0.6 mV from the start (notes/layout-phase-settle-check.md).
The common mode closes on it by about a quarter a cycle (the CMFB's Cs against Cc), so
the sixth cycle still moves it by about 50 uV at ff_hot.

Fix: the sleep bench runs eight warm-up cycles instead of six before its two steady
readings (cycles 8 and 9); every sleep and the stop time move 20 us later
(benches/sleep.sp, sleep_post.py; the 10 ms record's deck and post alike). At a quarter
a cycle the check at ff_hot reads about 51 x 0.75^2 = 29 uV. The bound stays 50 uV. The
runs grow 20 us: 11 % for the first sleep alone (row sleep_idd and the fault
sleep_tail), 5 % for the three sleeps (row wake). The cycle, stab, noise, model and
trim benches' own checks were met at every corner they run in the same sign-off
(settle_cm_uv at most 35 uV), so they keep six (seven in the trim bench).
