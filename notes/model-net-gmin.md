# Model bench: the network deck in both ranges took 187 s of CPU at tt

Seen: with bank 2 and both sides' range switches added to benches/model_net.sp and its
loop run in range low and in range high (64 codes, two ac runs each), its ngspice run
took 187 s of CPU at tt (`signoff sim signoff/pisco.toml model --corner tt --samples 0`,
extracted OTA, CMFB and flip, working tree on 6c3ecda), against about 47 s for the range-low
deck without bank 2 in the same tree. The whole model bench took 4 min 25 s of CPU.

Cause: ngspice finds each ac run's operating point afresh, and 118 of the 131 operating
points of the run first spent the Newton attempt (100 iterations) and then fell back on
dynamic gmin stepping, which found them. Twice the codes and the bank's switches made
this the bench's longest part.

Fix: `.option noopiter` in model_net.sp: each operating point starts with gmin
stepping. The same deck then gave net.dat and net_high.dat identical to the byte and
test.dat within 1e-7, in 109 s of CPU (ngspice run alone on that run's netlist). Not
done: fewer codes in range high (the six that fix the per-bit form and a few to check
it), which would save about 45 s a corner more.
