Inputs of tests/test_noise.py: ngspice ASCII raw files of a noise plot (noise1).

- two_generators.spice.txt: a transistor xa.xm1 (thermal 3, flicker 4, whole 5 uV/sqrt(Hz))
  and a resistor xb.r1 (12 uV/sqrt(Hz), all thermal), total 13 uV/sqrt(Hz), flat
  from 1 to 21 Hz: over the band with weight 1 the device squares add to the total.
- count_mismatch.spice.txt: the header names 4 points, the file holds 3.
- garbled.spice.txt: one entry is not a number.
- no_values.spice.txt: the Values section is missing.
- freq_back.spice.txt: the frequency scale goes back.
