# Model: rest or'ed into the old phase process left trk high in sleep

Seen: a first form of the model's sleep logic, the rest state or'ed into the clock of
the phase process as it stood (`case (clk | rest)`, each phase set by a delayed
nonblocking assignment), was run on a scratch copy against model/tb_pisco_chan.sv and
failed it: "FAIL sleep: at 185100.000 ns trk 1, outp 0.900000000 V, outn
0.900000000 V, not low on vref" and "enable rising inside an integrate, 2.5 us into it:
1 trk rises asleep". That is the case where enable falls 2 ns after clk falls.

Cause: a delayed nonblocking assignment is a transport delay. clk's fall scheduled
trk's rise 10 ns later; enable's fall 2 ns after it scheduled trk's fall 5 ns later,
at 7 ns, so the rise at 10 ns came last and trk stayed high through the sleep. The
transistor generator makes no phase shorter than a gap, whichever clk level enable
changes in.

Fix: each phase follows the level `phase_level` (not clk, held in reset by rest) in
its own process that waits its delay or a change of that level, whichever comes
first (fork, join_any, disable fork): a level that lasts less than its delay makes no
phase. Enable falling 2 ns after clk falls now starts no integrate and no trk pulse;
make model-tb passes, the earlier known answers and tb_read's readings unchanged.
