# Phase generator: minimum-length pfets leaked the sleep current away

Seen: the first sleep runs with the rest state built (`signoff sim signoff/pisco.toml
sleep --corner ff_hot`, schematic phase generator and bias, drawn blocks extracted)
read 1.31 uA in sleep against the 1 uA limit (8 nA at ss_cold). An operating point of
the channel asleep at ff_hot (clk high, enable low) put 1.25 uA of the 1.29 uA into
vdd in pisco_phase: each driver's off output device and the off pfets of its gates.

Cause: the kit's pfet_01v8 at L = 0.15 um leaks 29 nA per um of width off at ff,
70 C, 1.98 V (Vgs = 0, Vds = 1.98 V), against 1.2 nA at 0.18 um and under 1 pA at
0.25 um; its nfet leaks 23 pA per um at 0.15 um. The phase lines' drivers alone carry
about 60 um of short pfet, and in the rest state half of them are off with the whole
supply across them. The same leak, smaller, sat in the trim arrays' bit inverters
(104 nA each) and in the bias block's input switch (78 nA into ibias).

Fix: every short pfet of pisco_phase is L = 0.18 um at 1.2 times its width (the
drivers 9.6 um, the gates 1.01 to 3.02 um), the trim arrays' inverter pfets L = 0.25 um
(their bits are static), and the bias input's transmission gate L = 0.5 um. The same
sleep run at ff_hot then read 0.069 uA, with every wake valid in the first integrate.
The phase bench's rows stayed met with the longer pfets (`signoff sim signoff/pisco.toml
phase --corner C`, schematic): gap 5.09, 7.32, 7.39 and 3.98 ns and shortest pulse 5.87,
8.25, 8.73 and 4.74 ns at tt, ss_cold, ss_hot and ff_hot, against 4.99, 7.21, 7.24 and
3.93 ns of gap with 0.15 um pfets. The flips' test logic (21 nA each) was left as
drawn.
