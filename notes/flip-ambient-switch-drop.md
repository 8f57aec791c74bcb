# pisco_flip: a reading on top of ambient light moved with the flip switches' Ron

Seen (schematic, `signoff sim signoff/dev_m1.toml chan --corner ss_cold --samples 0`,
the configuration holding only `include = "signoff/pisco.toml"`): `chan.amb_err_pct`
-0.113 % against the project's -/+0.1 % (tt 0.001 %, ss_hot -0.016 %, ff_hot -0.007 %,
same command at those corners).

Cause: ambient light keeps flowing when the ADC samples, so a current of about 0.13 uA
runs through side N's integration capacitor and its two integrate switches (pa-in and
pb-out) at the reading, and the output reads high by that current times their Ron. A
copy of the chan deck that also wrote pb, pa, pd and dmy (scratch, ss_cold) gave
outp - pb_n = 0.393 mV with 0.2 uA of ambient alone, where outp sits at 0.92 V in the
pb-out gate's dead zone (3 kohm), and 0.028 mV with 2 pC on top, where outp is at
1.15 V; pa_n - pd 0.086 and 0.031 mV. The switch drops of both sides changed by
0.45 mV between the two cycles, 0.10 % of the 0.443 V that 2 pC gives at ss_cold.

Fix: pb-out pfet 80 to 200 um (it carries near 0.92 V), then its nfet 80 to 120 um and
the pa-in nfet 40 to 80 um. Same scratch deck: -0.071 % after the first step, -0.058 %
after the second. The phase bench at ff_hot (`signoff sim signoff/dev_m5.toml phase
--corner ff_hot --samples 0`) gave gap_ns 4.14 with the heavier phi and phib lines
(3.96 before).
