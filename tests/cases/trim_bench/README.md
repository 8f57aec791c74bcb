Inputs of tests/test_trim_bench.py: ngspice batch-mode logs, written for the tests
in the form ngspice 45 prints `.meas` results.

- range_high.log: a range-high transient at one code (benches/trim_bench.py,
  plan_range): 0 pC reads outp - outn = 3.0 mV (cycle 7), 8 pC reads 1.0044 V
  (cycle 8), so (V8 - V0)/8 pC = 0.125175 V/pC, +0.14 % against 0.125 V/pC; the
  warm-up's settle measures (cycles 5 and 6) from a settled channel, the common
  mode moving 17.6 uV at the end of reset.
