Inputs of tests/test_phase_post.py that must fail: `garbled.dat` has a value that is
not a number, `short_row.dat` a row with one vector short (22 columns for 12 vectors);
the test also reads `missing.dat`, which does not exist.
