# OTA noise, attempt 1: the sinks' noise does not follow their gm, and their gates slow the start-up

Seen (schematic; `signoff/dev_h1N.toml` holds only `include = "signoff/pisco.toml"`):
pair 30 uA each (1080/0.15 um), output branches 10 uA, sinks 96/4 um at 40 uA (gm/Id
about 15, gate area 3.8 times the first cut's), NMOS cascodes 160/3 um at 10 uA.

| figure | first cut | attempt 1 | command |
|---|---|---|---|
| noise.vn_uv, tt | 381 uV | 263 uV (reset 189, integrate 178) | `signoff sim signoff/dev_h12.toml noise --corner tt --samples 0` |
| noise.vn_uv, ff_hot | 449 uV | 308 uV (reset 227, integrate 201): missed | same, `--corner ff_hot` |
| chan.start_cycles, ss_cold | 9 | 20 (the row's limit) | `signoff sim signoff/dev_h15.toml chan --corner ss_cold --samples 0` |

In the device split (noise_split.txt of the tt run) each sink still gave 111 uV of the
reset part, 107 of it thermal: its thermal power fell to 0.63 of the first cut's, not
to the 0.36 that the lever table's gm/Id and current levers together promised.

Cause:
1. The kit's nfet_01v8 channel noise follows the drain current, not gm: its models use
   BSIM4's `tnoimod = 1` (libs.tech/combined/continuous/models_fet.spice), and a sink's
   thermal noise current at 40 uA is nearly the same at gm/Id 20 (100/1 um) and at
   gm/Id 13 (40/2.5 um). So the lever "sinks at gm/Id about 12: thermal x 0.6" gives
   about x 0.8 in this kit, and a sink's thermal share of the output noise falls only as
   (sink current) / (pair gm). The pair's gm follows its current only: at 30 uA its gm/Id
   sits at its ceiling (about 14 at tt, 12.5 at ff_hot) for any W from 1080 to 1800 um.
2. The sinks' gates (2 x 384 um2 in moderate inversion, about 2 pF each) load vcmfb. From
   an empty start the CMFB charges that node only through its 0.1 pF Cs, a few tens of
   millivolts a cycle.

Fix (attempt 2, notes/ota-noise-attempt-2.md): sinks with a third of the gate area, the
band-limiting lever (2.5 pF MIM on each output) for the integrate part.
