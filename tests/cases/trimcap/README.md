Inputs of tests/test_trimcap.py: tables in the form that benches/trimcap.sp writes
with ngspice 45's `wrdata` (a header of vector names, then one row per code), for an
array of 3.4 pF plus 40 fF a code, each with one fault.

- garbled.dat: code 12's capacitance printed as a garbled number.
- missing_code.dat: no row for code 20.
- duplicate_code.dat: code 5 twice, code 6 absent.
- dead_code.dat: code 9 gives 0 F.
- nan.dat: code 9 gives nan.
- wrong_control.dat: code 8 with every switch control low.
- no_header.dat: the header line missing.
- short_row.dat: code 3's row one column short.
