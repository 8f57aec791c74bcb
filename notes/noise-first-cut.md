# Noise: the first cut estimates 384 to 449 uV against 300 uV

Seen (schematic, `signoff sim signoff/pisco.toml noise --corner C`, estimate from
`.noise` in the held reset and integrate configurations):

| corner | vn_uv | vn_int_uv | vn_rst_uv | vn_ktc_uv | beta_int |
|---|---|---|---|---|---|
| tt | 381 | 264 | 271 | 46 | 0.28 |
| ss_cold | 384 | 300 | 235 | 41 | 0.30 |
| ss_hot | 387 | 282 | 261 | 46 | 0.30 |
| ff_hot | 449 | 306 | 325 | 52 | 0.26 |

(tt from `signoff sim signoff/pisco.toml noise --corner tt` after the DC paths
became 100 Mohm; the others from the same command before the test cell's change.
The CI run named in README.md gives 381, 384, 387 and 449 uV.)

Cause (not yet split by device; from the design): the plan's budget of about
230 uV assumed an OTA noise factor of about 4 with a weak-inversion input pair at
gm/Id 20 to 22. The kit's pfet threshold forced a short-channel pair at gm/Id 15
(notes/ota-input-pair.md), which lowers the pair's gm relative to the sinks',
whose gm/Id is 20 at twice the pair's current, so the sinks and sources add more
than planned; both the reset sample (times 1/beta, about 3.4 to 3.9) and the end
sample carry it.

Fix: the noise bench now writes the device split (noise_split.txt in its run
folder); the split confirmed the sinks as about 80 % of the power, and the OTA was
redesigned against it in three attempts (notes/ota-noise-attempt-1.md,
notes/ota-noise-attempt-2.md, notes/ota-noise-split.md, which holds the split before
and after and the figures at the four corners).
