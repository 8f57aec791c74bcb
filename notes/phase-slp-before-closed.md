# pisco_phase: slp rose before phr's line had crossed

Seen: entering the rest from an integrate at ff_hot, slp crossed vdd/2 at 45.03168 us
and phr at 45.03180 us (phrb at 45.03159 us): slp rose 0.12 ns before phr was fully
closed (`signoff sim signoff/pisco.toml phase --corner ff_hot`, schematic, scratch run
t3), and the bench's post refused the run.

Cause: slp was a nor of force_b, pheb and phrb through a phase driver; phr's line,
about 0.5 pF, crosses a fraction of a ns after its complement.

Fix: an L = 1 delay pair between the nor and slp's driver: slp now rises 1.4 to 3.0 ns
after both switches have closed and falls 2.4 to 4.5 ns after the clk rise that ends
the rest (`signoff sim signoff/pisco.toml phase --corner C`, the four corners,
schematic).
