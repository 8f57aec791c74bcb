# pisco_phase: the rest latch woke at a clk fall

Seen: with the first rest latch (armed half open while ck_b was high, awake half set by
ck and armed), enable rising 3 ns after a clk rise ended the rest at the following clk
fall instead of the next clk rise: in the phase bench's second sleep slp fell at
55.0014 us, and an integrate began at once (`signoff sim signoff/pisco.toml phase
--corner tt`, schematic, scratch run t1). The same happened with the armed half on a
plain inverter of ck (run t2).

Cause: at clk falling ck_b (or not ck) rises while ck is still partly high, so for a
fraction of a ns both halves of the latch are open and armed, set at once by enable,
runs through to awake.

Fix: the armed half opens on ck_low = not (ck or ck_late), ck_late being ck an L = 1
pair later, so it opens only after the awake half has closed; the awake half is set by
ck and ck_late both high. Each enable rise in the bench (3 ns before and after either
clk edge, inside a reset and an integrate, and with clk's rise) now ends the rest at
the first clk rise after it, or at the next one for a rise within a few ns of a clk
rise, at the four corners.
