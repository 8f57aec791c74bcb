# pisco_phase: a runt opening of phe at the wake

Seen: at the clk rise that ends a rest, phe opened for about 0.5 ns (80.0014 to 80.0018
us and 110.0013 to 110.0019 us at tt, `signoff sim signoff/pisco.toml phase --corner
tt`, schematic, scratch run t2; 60.0013 to 60.0019 us at ff_hot in a scratch deck of the
block with lumped loads).

Cause: the wake released the force on the NOR pair's clock (ckg = not (ck_b and
force_b)) two gates after ck rose, about one gate after ck_b, the first inverter of
clk's 2 ns edge, had fallen: too close, and ckg dipped with the reset NOR's output.

Fix: the awake half of the rest latch is set by ck and ck_late (ck an L = 1 pair later)
both high, so the force is released about a ns after ck_b is low. The bench's eight
wakes now move no phase at the four corners.
