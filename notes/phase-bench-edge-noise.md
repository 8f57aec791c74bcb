# phase bench: the gaps moved half a ns from edge to edge

Seen: with enable moved across the clk edges (eight sleeps, 180 us), the same gap,
phi opening to phe closing, read 4.46 to 5.18 ns from one edge to the next at tt with
the default reltol of 1e-3 (100 ns step bound; 4.46 to 5.27 ns with a 20 ns bound),
skew_ns 0.74 ns (scratch runs of the deck, schematic).

Cause: the time steps through each edge: at reltol 1e-3 the crossing of vdd/2 between
two accepted points was off by up to half a ns.

Fix: `.option reltol=3e-4` in the deck: 4.99 to 5.02 ns at every edge (reltol 1e-4:
4.980 ns at every edge, 75 s), skew_ns 0.15 ns, 41 to 57 CPU-seconds a corner with the
100 ns bound (`signoff sim signoff/pisco.toml phase --corner C`, the four corners).
