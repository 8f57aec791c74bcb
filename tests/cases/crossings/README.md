Inputs of tests/test_crossings.py: logs in the form `make crossings` writes (the
output of one `signoff sim` and a line `exit N`), written for the tests.

- ota.ff_lowv_hot.log: figures and one missed row (ota_gain), exit 1.
- ota.sf_cold.log: figures, every row met, exit 0.
- ota.sf_hot.log: a garbled figure.
- ota.fs_cold.log: no figure line, exit 1.
- no log for the other corners.
- cycle.fs_hot.log: every block extracted (signoff's row lines without "on the
  schematic"), one missed row (settling), exit 1.
