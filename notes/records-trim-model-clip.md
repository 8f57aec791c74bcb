# trimstats: the model clips the tester's reading of low-capacitance dies

Seen: `make trimstats` (model/records.py trimstats, seed 1, 1000 dies, on the tt quiet
file of a `make model-params` run whose OTA table ended at 1.2 V) kept a wrong code on
some dies whose capacitors sit well below nominal. Die 4 (ca 1.820 fF/um2) got an
estimated step of 27.4 fF where its units are about 34 fF. The procedure kept code 24,
which read +0.78 % after trim, outside the half step of about 0.5 % that bounds every
other die.

Cause: on the test path the tester integrates its 4 pC plus the test cell's standing
current (0.52 uA for the 1 us window, 0.52 pC). At code 15 a die with Cint(15) below
about 3.77 pF therefore reads above 1.2 V, and at the cap_low corner it reads up to
(4.52 pC)/(3.53 pF) = 1.28 V. The model's OTA table stopped at 1.2 V, where
benches/model_ota.sp ended its sweep (model_bench's VOD_NEEDED asks for 1.1 V), and
model/pisco_chan.sv clips its output at the table's end. The code-15 reading came out
at 1.2 V, so the estimate's step was too small and the close-out read the wrong three
codes. The transistor channel reads these levels: the trim bench meets its row at
ff_hot, whose test-path readings are those of a cap_low die.

Fix: records.py checks every reading that the procedure and the gain error use
against the table's ends. A die with a reading there is not measured: it is listed,
left out of the figures, and the record fails. That run listed 35 of 1000 dies.
benches/model_ota.sp now sweeps to -/+1.6 V (working tree on 9c8034d). With it,
`make model-params` and then `make trimstats` measured all 1000 dies, and no reading
reached the clip. Die 4 now keeps code 25 and reads -0.13 %.
