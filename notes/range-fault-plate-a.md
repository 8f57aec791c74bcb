# Range fault: bank 2's plate A switch left closed was no clean catch

The first planted fault for the range was the one that the plan names: in
`pisco_range`, plate A's transmission gate tied closed (nfet gate on vdd, pfet gate on
vss) while the range is low. Run on a copy (`signoff sim signoff/pisco.toml noise
--corner ff_hot` and `tt`, `chan --corner tt` and `ff_hot`, schematic blocks but the
drawn three):

- The noise bench refused at tt and ff_hot: its settled start did not settle, the
  common mode moving 68 and 123 uV over the last warm-up cycle (bound 50 uV). With
  plate A closed, bank 2's parking switch on pa2 also ties pa to vref, a resistive path
  from the summing node (and, in reset, from the output) to vref.
- The chan bench refused at tt: the output common mode was still outside -/+50 mV after
  30 cycles.

Each run ended without a figure, which signoff reports as "not measured", and a crash is
no catch. The fault in `tests/faults/range_inverted.patch` is the other slip that the
issue names, the range line inverted (the buffer's two stages swapped): bank 2 joins in
range low, the 4 pC reading at code 15 falls to 0.499 V at tt, and the row function_tt
(0.95 to 1.05 V) misses with a measured figure. The chan bench at tt is one run.
