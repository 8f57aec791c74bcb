# pisco_phase layout: the drawn delay pairs ran 40 % slow

Seen: the first drawn generator (delay pairs at L = 1 and 2 um, as the schematic) read
longer gaps than its schematic in every run. The channel's phase bench at tt
(`signoff sim build/h_pisco_phase/x.toml phase --corner tt`, pisco_phase extracted,
against `signoff sim signoff/pisco.toml phase --corner tt`, schematic) gave gap_ns
6.93 against 4.93 and pulse_min_ns 8.93 against 5.81; at ss_cold gap_ns 10.17 against
7.15.

Cause: the wiring on the pairs' own nodes. Drawn, each pair's middle node carries about
3.5 to 5 fF (the drops from two stripes and two gate contacts, a track, the gate
contact pads of the long devices), against about 7 fF of gate charge on the second
inverter at L = 1 um; each pair's output carries 5 to 15 fF of track and metal4 climb
to its load, which the weak long-channel inverter drives slowly. Runs of the generator
alone (`signoff sim` of benches/phase_alone.sp at tt on configurations whose
`extracted` netlist had parts of the capacitance taken out; the last two below by
ngspice on that run's deck, since signoff refuses a netlist with under half of Magic's
capacitance) split the 2 ns: gap_ns 6.93 with all of it, 5.87 without the middle
nodes', 5.28 without the pairs' outputs' as well, 4.99 with none, and 4.94 with the
schematic in its place.
Moving the pairs that the phase lines drive next to the drivers' row lengthened the
middle nodes' wiring and read 7.24 ns: the wiring is mostly the drawn devices' own
pads and drops, not the distance between rows.

Fix: the pairs are drawn at L = 0.8 and 1.6 um, in the schematic and the layout alike
(pisco_phase_dly_short and pisco_phase_dly_long, the reason beside the devices); the
delay goes about as L^2, and the wiring's share stays. The generator alone, extracted,
then read gap_ns 5.04 at tt, 7.44 at ss_cold and 3.86 at ff_hot (`signoff run
signoff/pisco_phase.toml`), against 4.94 and 7.14 for the 1 and 2 um schematic alone
on the same decks, and 3.97 at ff_hot for that schematic in the channel (the README's
CI run).
