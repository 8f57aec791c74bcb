# OTA noise: the device split before and after the redesign

All figures are from the schematic, estimates from `.noise` (benches/noise_bench.py).
The split is the bench's file noise_split.txt in the run folder
(build/signoff/CONFIG.sim.noise/spec/noise/CORNER/): every ngspice noise generator
squared and integrated over its part's band and weights, uV rms at the output; the
devices' squares add to each part within 1 % or the bench fails. The configurations
named below (signoff/dev_h12.toml) hold only `include = "signoff/pisco.toml"`.

## Before: the first cut

`signoff sim signoff/dev_h12.toml noise --corner tt --samples 0` on commit 482ce4f
(OTA and bias of the first cut): vn_uv 381 (reset 271, integrate 264, kT/C 46).

| device (one of each pair) | reset uV | thermal | flicker | integrate uV | thermal | flicker |
|---|---|---|---|---|---|---|
| NMOS sink xmsink_p | 170 | 135 | 103 | 163 | 122 | 108 |
| PMOS source xmsrc_p | 55 | 55 | 10 | 50 | 49 | 10 |
| input device xminn | 41 | 40 | 8 | 37 | 36 | 9 |
| NMOS cascode xmncas_p | 36 | 36 | 3 | 43 | 43 | 2 |
| PMOS cascode xmpcas_p | 19 | 19 | 0 | 23 | 23 | 0 |
| pair cascode xmpc_inn | 9 | 9 | 1 | 10 | 10 | 1 |
| all flip-switch devices, both sides | 48 | | | 52 | | |

The two sinks carried 79 % of the reset part's power and 76 % of the integrate part's.

## What moved it

- Output branches below the pair current: pair 30 uA a device (tail 60 uA), branches
  10 uA, sinks 40 uA. In this kit the sinks' channel noise follows their current, not
  their gm (notes/ota-noise-attempt-1.md), so their thermal share falls as sink current
  over pair gm: each sink's reset-part thermal noise went from 135 to 101 uV at tt. The
  PMOS sources' share falls with the branch current (55 to 33 uV).
  Supply current is unchanged (80 uA in the OTA).
- Sinks at gm/Id about 15 (72/3 um, Vdsat 0.11 to 0.13 V) with 2.2 times the first
  cut's gate area: each sink's flicker noise went from 103 to 36 uV (reset part, tt).
  More area slows the CMFB's start-up.
- Band-limiting: 2.5 pF MIM on each output (1.5 times the 5.5 pF load): the integrate
  part's thermal noise falls as the load rises; the reset part hardly moves, since its
  band is set by the whole reset node (output, Cint and the photodiode's 10 pF).

## After: attempt 3, the design in cells/pisco_ota.spice

`signoff sim signoff/dev_h12.toml noise --corner C --samples 0`, working tree with the
new cells/pisco_ota.spice and cells/pisco_bias.spice:

| corner | vn_uv | vn_rst_uv | vn_int_uv | vn_ktc_uv | beta_int |
|---|---|---|---|---|---|
| tt | 238.1 | 184.1 | 144.0 | 45.5 | 0.272 |
| ss_cold | 218.6 | 161.3 | 141.8 | 40.9 | 0.292 |
| ss_hot | 238.0 | 181.6 | 146.9 | 45.8 | 0.292 |
| ff_hot | 284.3 | 220.9 | 171.3 | 51.9 | 0.253 |

Split at tt (ff_hot in brackets), one of each pair:

| device | reset uV | thermal | flicker | integrate uV | thermal | flicker |
|---|---|---|---|---|---|---|
| NMOS sink xmsink_p | 107 (131) | 101 (125) | 36 (42) | 87 (106) | 79 (97) | 36 (42) |
| input device xminn | 39 (48) | 39 (47) | 7 (8) | 31 (37) | 30 (36) | 7 (8) |
| PMOS source xmsrc_p | 33 (40) | 33 (40) | 5 (6) | 26 (31) | 25 (30) | 5 (6) |
| NMOS cascode xmncas_p | 33 (40) | 33 (39) | 2 (2) | 24 (24) | 24 (24) | 1 (2) |
| PMOS cascode xmpcas_p | 11 (13) | 11 (13) | 0 (0) | 9 (9) | 9 (9) | 0 (0) |
| pair cascode xmpc_inn | 8 (11) | 8 (11) | 1 (2) | 7 (8) | 6 (8) | 1 (2) |
| all flip-switch devices, both sides | 53 (52) | | | 26 (22) | | |

The row (at most 300 uV at every corner) is met on the schematic; the aim of 250 uV
is met at tt, ss_cold and ss_hot and missed at ff_hot (284 uV). The sinks still carry
68 % (tt) to 71 % (ff_hot) of the reset part's power, almost all of it thermal.

The other rows at the four corners (tt / ss_cold / ss_hot / ff_hot), the same working
tree, `signoff sim signoff/dev_h1N.toml BENCH --corner C --samples 0`:

| bench | figure | tt | ss_cold | ss_hot | ff_hot | row |
|---|---|---|---|---|---|---|
| ota | a0_db | 75.9 | 77.2 | 76.0 | 74.2 | at least 73 |
| ota | in_margin_mv | 286 | 54.5 | 244 | 588 | at least 0 |
| ota | out_margin_mv | 59.6 | 64.1 | 51.7 | 55.1 | at least 40 |
| stab | pm_dm_deg | 74.8 | 75.0 | 75.3 | 75.5 | at least 55 |
| stab | pm_cm_deg | 78.7 | 87.2 | 81.4 | 77.6 | at least 55 |
| cycle | ts_us (reset / flip) | 0.45 (0.28 / 0.45) | 0.73 (0.36 / 0.73) | 0.54 (0.36 / 0.54) | 0.51 (0.22 / 0.51) | at most 1.5 |
| cycle | cm_mv | 6.6 | 5.2 | 3.7 | 8.1 | within 50 |
| chan | start_cycles | 13 | 15 | 13 | 13 | at most 20 |
| chan | idd_ua | 107.3 | 103.7 | 105.0 | 111.0 | at most 130 |
| chan | fs_v | 1.000 | 0.886 | 0.886 | 1.137 | 0.8 to 1.2 |

With the branches below the pair current, a fully steered pair (60 uA) outruns its
sink (40 uA) and cuts that side's NMOS cascode off while an edge slews; ts_reset_us and
ts_flip_us above are measured through that and include the recovery.

## Why the levers stop here

- The sinks' thermal share is floored at (pair + branch current) / pair current times
  the pair's own share; the branch cannot fall much below 10 uA, since while the 4 uA
  photocurrent flows the rising output must source it plus its load's charging current
  (about 8 uA with the added MIM) from its PMOS source, or its NMOS cascode cuts off.
- The pair's gm/Id is at its ceiling at L = 0.15 um; more width buys none.
- More sink area slows the CMFB's start-up (15 cycles at ss_cold now, 20 with 384 um2
  sinks, against at most 20).
- More load capacitance than 1.5 times lowers the integrate part only and costs settling.

The flip's integrate switches were widened after these runs (notes/flip-ambient-switch-drop.md).
The CI run named in README.md, with them, gives vn_uv 214.9 to 282.5 uV over the four
corners (282.5 at ff_hot); the split above was not rerun.
