# cycle: the full-scale scaling read a clipped output at cap low and 1.62 V

Seen (schematic, `make crossings`, `signoff sim signoff/dev_crossings.toml cycle
--corner ss_cold_caplow --samples 0`): `cycle.swing_v` 1.131 V where the bench means
to drive exactly 1.0 V (R8); 1.025 to 1.048 V at the skewed corners sf_cold, sf_hot,
fs_cold and fs_hot, and 1.006 V at ss_cold.

Cause: the bench's first run read the gain from 4 pC at code 15 after only six
warm-up cycles. At cap low, code 15 is 3.5 pF, so 4 pC asks for 1.14 V differential,
past the output range at 1.62 V, and the reading clipped near 1.0 V; the charge
scaled from it then overdrove the measured cycle. At the skewed corners the still
settling common mode put one output nearer its rail, which compressed the reading
less strongly.

Fix: the first run reads 2 pC and scales from it. Same commands: swing_v 0.997 to
1.001 V at all seven crossings, 0.998 V at ss_cold (`signoff sim signoff/dev_m6.toml
cycle --corner ss_cold --samples 0`, a configuration holding only `include =
"signoff/pisco.toml"`).
