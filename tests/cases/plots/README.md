Inputs of tests/test_plots.py, written for the tests in the forms that the runs and
records have (noise_bench.py's split and raw files, signoff's cells file, model/records.py's
records).

- cells/: a channel with a drawn block pisco_blk (two instances, xblk1 and xblk2) and a
  schematic block pisco_sch; pisco_blk holds a subcircuit (xinv) and two devices on the
  same nets (xmpar1, xmpar2).
- noise_tt/: one corner of the noise bench. cells.spice has pisco_blk extracted: X0 is
  xmn1 with drain and source swapped, X1 xmp1, X2 matches both xmpar devices, X3 and X4
  are xinv.xmn and xinv.xmp, X5 xmsw, X6 a dummy with no schematic device, X7 a MIM.
  noise_split.txt lists five devices out of order (reset 50, 40, 30, 20, 10 uV and
  integrate 10, 20, 40, 50, 35 uV for xblk1.x0, xblk2.x0, xsch.xm1, xadc_s, xblk1.x1);
  the two raw files (.raw.txt, copied to .raw by the tests) give each device a flat
  density over 1, 10 and 100 Hz. noise_integrate.sp includes ../cells/pisco_chan.spice.
- records/: inl.txt with tt (INL 0.03 %, its worst -0.03 % at 1 pC) and ss_cold (0.05 %
  at 1.8 pC) and their transfers; trimstats.txt and .csv of five dies, die 3 refused,
  errors after trim 0.1, -0.2, 0.3 and 1.5 %, before trim -2, 5, 1, 9.5 and -7 %.
- limits.toml: a row with no bound and a row given twice.
