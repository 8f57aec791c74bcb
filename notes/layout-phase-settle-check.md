# pisco_phase layout: the settled start's common mode still creeping at ff_hot

Seen: with the drawn generator extracted (`signoff sim build/h_pisco_phase/x.toml`,
x.toml including signoff/pisco.toml with pisco_phase's extracted netlist), the sleep
bench at ff_hot with one sleep and the cycle bench at ff_hot stopped on their settle
check: over the last warm-up cycle the common mode moved 66.2 uV (sleep; 53.8 uV with
the phase lines leaving at the right edge) and 55.1 uV (cycle; 58.0 uV in range high),
against the bound of 50 uV, so rows sleep_idd, wake and settling had no figure there.
The same sleep run on the schematic read 40.2 uV. The phase rows at tt, ss_cold and
ff_hot and the chan bench at tt were met on the extracted generator.

Cause, as far as the runs show: the bound is near the schematic's own reading. At the
end of each integrate of the six warm-up cycles the common mode read, in uV above
vref, 12566, 12697, 12795, 12876, 12929, 12969 (schematic) and 12614, 12794, 12931,
13032, 13109, 13175 (extracted): both creep toward a steady state some 0.3 to 0.6 mV
above the settled start's, shrinking about a fifth a cycle, and the extracted one
starts further from it. With the phase lines' own wiring taken out of the extraction
the sleep run read 39.9 uV; with the wiring of the delay pairs' nodes taken out
instead, 55.7 uV; with the lines' complements loaded to match the lines, 58.3 uV. No
line or node of the generator alone carries it.

Not fixed in the generator. The settled start's servo target, or more warm-up cycles
in the benches that check settling, would take the creep under the bound (at a fifth a
cycle, two more cycles take 66 uV to about 42 uV); those are the benches', not this
block's.
