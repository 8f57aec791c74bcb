# MIM capacitance counted twice in the extraction (review L6)

Seen: signoff's extraction of the drawn CMFB put 13.8 fF between vcmfb and each output
beside the 12.1 um Cc, and 4.9 fF across each 6.92 um Cs; the OTA's outputs each
carried 120 fF to vss, the flip's vz 83 fF. With the Cint banks drawn, the same term
sits across every plate of the gain path.

Measured: lone MIMs drawn by the kit's generator (`sky130::sky130_fd_pr__cap_mim_m3_1`,
its defaults, contact coverage 100 %), each with its plates labelled, extracted by
`signoff extract` (build/l6, commands in this note's history; nothing else in the
cell). Capacitance between the two plates, beside the device line:

| w x l (um) | Cw across (fF) |
|---|---|
| 4.32 x 4.32 | 2.004 |
| 6.92 x 6.92 | 4.757 |
| 10 x 10 | 9.487 |
| 12.1 x 12.1 | 13.627 |
| 20 x 20 | 35.838 |
| 24.89 x 24.89 | 54.842 |
| 29 x 29 | 73.923 |
| 10 x 20 | 18.833 |
| 29 x 4.32 | 11.453 |

A least-squares fit a w l + b w + c l gives a = 0.0842 fF/um2 (every size within
0.03 fF): the area term is the tech file's metal4-over-metal3 overlap,
`defaultoverlap allm4 metal4 allm3 metal3 84.03` (aF/um2, sky130A.tech). The
generator's capm is 0.2 um inside the metal3 bottom plate and its top-plate metal4
0.195 um inside the capm, covered by via3.

Cause: Magic's sky130A tech file puts capm (`mimcap`) on the metal3 plane, so the
metal4 over a plate counts as metal4 over metal3 and couples to the bottom plate's
net. In the drawn stack the capm is on the top plate's net and stands between that
metal4 and the metal3: no field crosses, and the kit's model
(sky130_fd_pr__cap_mim_m3_1: camimc times the plate area plus cpmimc times its
perimeter, fit to measured plates) already holds the whole plate-to-plate
capacitance. The overlap term is counted twice: 4.2 % of each plate's area
capacitance at tt (84 aF against 2 fF per um2), about 4 % of Cint once the banks are
drawn, some four codes of the trim.

Fix: `layout/pex_merge.py` (the step of `make pex` that writes the netlists signoff/pisco.toml
simulates) takes 84.03 aF/um2 x (w - 0.39) x (l - 0.39) out of the capacitance
between each MIM's two plate nets, and fails when that capacitance is smaller than
what it would take out (a plate not drawn as the generator draws it, or a changed
tech file). The edge terms of the fit (b and c: the metal4 plate's fringe and its
sidewall toward the bottom plate's metal4 strip, about 5 fF on a 29 um plate) stay:
part of them is real coupling between the two metal4 shapes, so keeping them errs on
the high side by at most 0.3 % of a plate. Tests: tests/test_pex_merge.py (the
29 um plate's figures above as the known answer, units in parallel in either order,
a shorted dummy, and five refused inputs).

Taken out of the drawn blocks (make pex, this commit's layouts): OTA 201.8 fF (the
four 24.89 um output loads), CMFB 30.2 fF, flip 73.7 fF.

Not done: the drawn blocks' own configurations (signoff/pisco_ota.toml and the
others) simulate signoff's own extraction, which keeps the overlap; their rows
(CMFB cm_err, a ratio of two MIMs; the OTA's gain; the flip's test gain) do not
depend on an absolute MIM value.

Also seen: signoff refuses a project netlist that holds under half of Magic's
capacitance. A lone 29 um MIM with all 73.9 fF across its plates taken out held
20.3 fF of 94.22 fF and was refused ("is not an extraction of this cell"); the
blocks, whose wiring is most of their capacitance, keep well over half.

With the banks drawn and the overlap taken out (the clean-clone CI run of ce3827a), the
trim bench's unclamped codes were 13.76 at tt, 3.21 at ss_cold and ss_hot (cap high)
and 27.12 at ff_hot (cap low): 3.2 codes from the bottom of the range and 3.9 from the
top; the schematic banks of the run of 4afc114 had read 14.58, 3.59 and 28.66. If the
edge terms that stay (about 11 fF on the fixed plates and 0.7 fF a unit, 33 fF in a
bank) were counted twice as well, Cint would read about 0.8 % high and the codes would
move by under one code, still inside the range at every corner. The signoff check was
met: the bank's netlist keeps 392 of Magic's 570 fF once 178 fF are taken out.

