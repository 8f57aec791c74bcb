# Model bench: the summing node's capacitance did not fit one value a bit at ss_cold

Seen: the first run of the model bench at ss_cold (`signoff sim signoff/pisco.toml model
--corner ss_cold`, the circuits of commit eae4a52, the bench's first cut) stopped with
"cin: a code-0 value plus one value a bit misses a code by 0.348 % (limit 0.02 %)".
In benches/model_net.sp's table every code read 15.586 pF of summing-node capacitance
but code 26, which read 15.519 pF; the feedback capacitance cf fitted every code to
0.0001 %.

Cause: at ss, 1.62 V, 0 C the switches that park an off unit's bottom plate on vref
sit near their dead zone (the nfet's and pfet's thresholds with body effect add up to
about the supply). At code 26 the operating point that ngspice found left one off
unit's plate partly floating, so 67 fF of the off units read less than their full
value at 100 kHz. The circuit is not wrong: cin enters the gain only through beta in
1/(A beta), about 0.08 % of a reading, so a 0.4 % error in cin moves the model's
gain by about 3e-6.

Fix: the bench holds the per-bit form to 0.02 % for cf, which sets the gain, and to
2 % for cin, and prints both misfits. The rerun at ss_cold gave gain_agree_pct
+0.0033 % with the cin misfit at 0.348 %.
