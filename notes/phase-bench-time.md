# phase bench: a 2 ns step bound over 40 us made it the slowest short bench

Seen (`.ci/run` on a clean clone of commit d7e352d): each phase run took 165 to 175 s,
and the planted phase_gap fault, which reruns it at the four corners two at a time,
held the fault check for 582 s of the 48-minute run.

Cause: `.tran 50p 40u 0 2n` forced at least 20,000 time points, most of them in the
quiet microseconds between clock edges, each through the two flips, two trim arrays
and the CMFB that load the phase lines.

Fix: a 20 ns bound; the edges set their own small steps. Scratch copies of the deck
(`signoff sim` at tt and ff_hot, schematic): 28 s instead of 157 s at tt; gap_ns 5.07
against 5.06 and 4.14 against 4.14, early_ns, trk_lead_ns and trk_lag_ns within
0.02 ns; at ss_cold and ss_hot (`signoff sim signoff/pisco.toml phase --corner C`)
within 0.1 ns of the CI run named above. The two supply-current figures (idd_phase_ua,
idd_sw_ua) could not follow: with the coarser steps the integral of the switch
blocks' spiky current read -0.07 uA at tt. They held no row, and the channel's supply is measured by chan, so
the bench no longer prints them.

With enable (eight sleeps over 180 us, the bias block and the hold on slp and slpb),
the bound is 100 ns: 4014 points and 34 s at tt against 77 s with 20 ns, the run's
figures within 0.01 ns of the 20 ns run's once the first edge after the ramp had left
the measured window (scratch copies of the deck, schematic); both moved by up to half a
ns from edge to edge at the default reltol (notes/phase-bench-edge-noise.md).
