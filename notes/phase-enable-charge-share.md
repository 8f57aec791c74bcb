# pisco_phase: enable rising woke the block at once

Seen: in a scratch deck of the block with lumped loads (tt, schematic), enable rising
3 ns after a clk fall ended the rest at once: slp fell at 105.005 us, 1 ns after
enable, in an integrate.

Cause: enable's nfet was at the head of the awake half's nfet stack, next to rest. The
stack's inner node, discharged while enable was low, took charge from rest when enable
rose, and rest, held high only by the weak 0.42/1 um hold, fell below the awake
inverter's threshold.

Fix: enable's nfet at the stack's foot (and ck_late, the last input to rise, at its
head), in both halves of the latch: no input but the set itself now connects an inner
node to rest or armed_b. The scratch deck and the phase bench pass at the four corners
and at sf_cold, sf_hot, fs_cold and fs_hot (the scratch deck).
