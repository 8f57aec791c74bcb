# Channel transients: the output common mode steps at 135 us and 275 us

Seen: in transients of the cycle bench run for 32 cycles (`signoff sim
signoff/pisco.toml cycle`, extracted, scratch copies of the deck with 30 warm-up cycles
from the settled start, at tt and at ss_cold with samples 1 and 2), the common mode at
the end of integrate stepped by -0.01 to -0.40 mV at the flip of cycle 13 (135 us) and
by -0.03 to -0.09 mV at that of cycle 27 (275 us), and came back within two or three
cycles, in every run at the same two cycles; vout did not move (within 0.02 uV). The
bench from the supply ramp shows a step at cycle 27 too (tt: about +0.25 mV against its
trend).

Cause: numerical, not the circuit: no source has an edge there but the clock's, and
with `.options reltol=1e-4` the same deck at tt moved by at most 3 uV a cycle from
cycle 12 on. At the default reltol the step sequence through one flip differs from
the others', and the switches' charge through the common-mode spike of the flip
(-17 mV for a few ns) integrates differently.

Fix: none in the benches, which stay at the default reltol (1e-4 doubles the cycle
bench's time). The settled benches run 6 warm-up cycles and read by 80 us, before the
first step; the trim bench's transients pass 135 us but read vout, which the steps do
not move. A common-mode figure read after 135 us carries up to 0.4 mV of this (the
old cycle bench's cm_mv, read after the cycle-27 step, among them).

In the first clean-clone CI run with the settled start (commit 593bbeb), mismatch sample
8 of the cycle bench at ss_cold gave no figure: its common mode at the end of the
integrate fell 506, 447, 406, 375 and 353 uV over warm-up cycles 0 to 4 and stepped to
480 uV in cycle 5, so the settle check read 127 uV against its 50 uV bound; the rows
offset, settling_mc and cm_mc failed on that one run. The cycle bench now runs at
reltol 1e-4, as the sleep bench does: samples 0 to 8 at ss_cold then changed by 1.7 to
16.7 uV over the last warm-up cycle (`signoff sim signoff/pisco.toml cycle --corner
ss_cold --samples 9`), at 64 CPU-s a run against about 30.
