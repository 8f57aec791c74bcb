# Range: the second bank's simulation cost, and one trim decoder for four banks

## What was seen

With bank 2 and its range switches in the channel (commit b3cdc53), every channel bench
slowed by about 30 %: the cycle bench at ss_cold took 98 s against 75 s for the channel of
6c3ecda, the two run side by side on this machine (`signoff sim signoff/pisco.toml cycle
--corner ss_cold --samples 0`, run folders' first to last file). The channel had grown
from 352 to 456 transistors: each of the two new pisco_trimcap instances brought its
own ten static bit inverters (20 transistors) besides its 20 bit switches, and each
pisco_range 12. ngspice evaluates every transistor at every Newton iteration, static or
not, so the time follows the count.

Scaled from the clean-clone CI run of 6223533 (26 minutes, 118 CPU-minutes), that would
have put CI at about 36 minutes and 170 CPU-minutes with the range rows added: over the
30 minutes, and near the 180 CPU-minutes, of the budget (P6).

## Fix

1. One decoder for the channel. The trim code is static, so one set of bit buffers,
   `pisco_trimdec` (ten minimum inverters, pfets at L = 0.25 um for leakage in sleep),
   drives the bit lines of all four banks (about 0.1 pF of switch gate on bit 4's lines,
   turned in a few ns). `pisco_trimcap` takes the decoded lines on4..on0 and on4_b..on0_b.
   The channel has 396 transistors; the cycle bench at ss_cold took 94 s against 83 s
   for 6c3ecda's channel, side by side (+13 %), with the same figures (settling 0.7503
   against 0.7480 us, vos -0.027 against -0.030 uV).
2. The row sleep_idd reads the sleep bench run with its first sleep alone (`at =
   {sleeps = 1}`: 180 us instead of 370 us); the three wake times stay the row wake's.
   In CI the fault sleep_tail reruns that row alone, and its run under the fault was the
   longest chain of the faults' phase (two rounds of about 6 minutes each in the run of
   6223533).

The CI run's times are in `notes/ci-cpu-time.md`.
