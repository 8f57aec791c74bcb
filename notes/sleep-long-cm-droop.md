# Wake after a 10 ms sleep at 70 C: the common mode starts outside its window

Seen: `make sleep-long` on a clean clone of commit 2ae4d58 (the 10 ms sleep at 70 C,
0.8 uA of ambient light, the drawn blocks extracted, the rest schematic). The first
integrate after the wake read within 0.14 mV (ss_hot) and 0.007 mV (ff_hot) of the
steady reading, but the output common mode sat 43 and 50 mV (ss_hot) and 57 and 66 mV
(ff_hot) above vref at the end of that cycle's reset and integrate, and then fell by
about a quarter a cycle: wake_cycles 2 at ss_hot and 3 at ff_hot, against 1 after
the sleep bench's 50 us sleeps. Sleep current 0.010 and 0.069 uA.

Cause: vcmfb floats in sleep (P1) and lost 11.5 mV (ss_hot) and 11.7 mV (ff_hot) over
the 10 ms, linearly, about 5 pA onto the node's 4 pF (Cc, Cs and the OTA's 432 um2 of
sink gate): the same at both corners, so the temperature's junction and gate leakage
rather than a channel's. After the wake the outputs move until the sinks are back at
their current, which takes the node's whole capacitance over the two Cc, about seven
times vcmfb's loss. vbn_ref drooped 107 and 183 mV through its hold switch, which
costs nothing: it is restored through its filter within the first reset, and the
CMFB's refresh switch stays strongly off in sleep.

Not fixed: the planned budget holds the wake row for a 50 us sleep, which is met with
one integrate at every corner; for long sleeps at 70 C the readings are valid in the
first integrate and the common mode enters its -/+50 mV window in the second (ss_hot)
or third (ff_hot). A fix would restore vcmfb in the first reset after a wake (which
the plan forbids in sleep, P1) or enlarge Cc against the sink gates (a redraw of the
CMFB, with the common-mode loop's margin to check); it stays open in the datasheet.

## The record's deck after the settled start

On the clean clone of commit 6223533, with the record moved to the settled start and
reltol 1e-4 but its steps still bounded at 1 us, `make sleep-long` failed at both
corners: at ss_hot the settle check (vout moved 12.8 uV over the last warm-up cycle,
against 10 uV), at ff_hot "trk rose while the channel rested": slp fell and trk rose at
the clk fall after enable rose, a cycle early. A 1 ms sleep at ff_hot with the latch's
nets saved (scratch decks) showed the latch's awake half set at that clk fall with
steps up to 1 us, and at the next clk rise, as designed, with steps up to 250 ns; the
sleep bench and the phase bench, which bound their steps at 250 ns and 100 ns, never
showed it. The record's deck now bounds its steps at 250 ns, as the sleep bench does.
On a clean clone of commit a37c337 the record, steps bounded at 250 ns, passed its
checks at both corners and read as the ramp-start run did: vcmfb -11.5 and -11.7 mV,
first reading -0.117 and 0.011 mV, common mode 43.6, 50.5 mV (ss_hot) and 58.7, 68.5 mV
(ff_hot) at the end of the first counted cycle's reset and integrate, wake_cycles 2
and 3, sleep current 0.0102 and 0.0682 uA (docs/datasheet.md, Records outside CI).
