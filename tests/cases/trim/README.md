Inputs of tests/test_trim.py: ngspice batch-mode logs, written for the tests
in the form ngspice 45 prints `.meas` results and failures.

- ngspice_ok.log: three measures with known values (and one not asked for).
- ngspice_failed_meas.log: v31_t0 reported failed (out of interval).
- ngspice_garbled.log: v15_t4 printed as a garbled number.
- ngspice_missing.log: v31_t0 absent.
- ngspice_settle.log: the settle measures of a transient's last two warm-up cycles
  (cycles 5 and 6): vout moves +3 uV at the end of reset and -1 uV at the end of
  integrate, the common mode +20 uV and -40 uV.
