# PISCO datasheet

PISCO is one channel of a photocurrent integrator for a wearable pulse-oximetry and
near-infrared monitor chip, on SKY130 1.8 V devices (nfet_01v8, pfet_01v8,
cap_mim_m3_1), for 1.62 to 1.98 V and 0 to 70 C. It integrates 0 to 4 pC of
photodiode charge into 0 to +1.0 V differential for the chip's ADC, with correlated
double sampling done by the integration capacitor itself: in reset the OTA is in
unity-gain feedback and the capacitor stores the output level, offset and slow noise
included; for integration it is flipped across the OTA, which cancels them.

Every figure in this sheet says where it comes from: the **extracted** channel (the
OTA, the CMFB and the flip network simulated from their drawn layouts, the bias
block, the trim arrays and the phase generator from their schematics), a
**schematic** block, or the real-number **model** (`model/pisco_chan.sv`), and
names the run that made it. `signoff` is the project's sign-off command; only its
last line SIGNOFF PASS is signed off, and the channel's configuration ends with
SIGNOFF OPEN while any item stands in `signoff/pending`.

- Gain 0.25 V/pC (1.0 V for 4 pC) after a one-time 5-bit trim of the integration
  capacitor, 1 % steps, from a test path built into the channel
- Residual offset after CDS below 0.1 mV (mean and 3 sigma of 40 mismatch runs)
- Settling to 0.1 % within 0.9 us at 1.62 V, slow, 0 and 70 C
- About 107 uA from 1.8 V with the 10 uA bias input
- A real-number SystemVerilog model whose parameters come from block simulations at
  each corner, agreeing with the transistors on gain

## Design

```
 ibias -> pisco_bias --vbp vbpc vbnc--> pisco_ota (folded cascode, PMOS pair) --> outp, outn
                      --vbn_ref-------> pisco_cmfb (switched capacitor) --vcmfb--^
 pd  (10 pF photodiode) -> pisco_flip N <-> pisco_trimcap N (3.40 pF + 5 bits of 40 fF)
 dmy (10 pF dummy)      -> pisco_flip P <-> pisco_trimcap P
 clk -> pisco_phase -> phe phr phi (and complements) to the flips and the CMFB; trk (pin)
 test_en, itest -> the test cell in pisco_flip N (regulated common gate)
```

| Block | File | What it is |
|---|---|---|
| pisco_ota | cells/pisco_ota.spice (drawn: layout/pisco_ota.tcl) | fully differential folded cascode: PMOS input pair at 30 uA a device, L = 0.15 um, 60 fingers of 18 um in one common-centroid row; 10 uA output branches; NMOS sinks gated by `vcmfb`; 2.5 pF MIM on each output to narrow the noise band |
| pisco_cmfb | cells/pisco_cmfb.spice (drawn) | switched-capacitor CMFB: Cc = 0.30 pF from each output to `vcmfb`, Cs = 0.10 pF refreshed between `vref` and `vbn_ref` in integrate, in parallel with Cc in reset |
| pisco_flip | cells/pisco_flip.spice (drawn) | one side's switches: the unity-gain short, the capacitor's four switches, and on side N the test cell that steers the tester's current onto the summing node |
| pisco_trimcap | cells/pisco_trimcap.spice (schematic) | the integration capacitor: two 29 um MIM plates (3.40 pF) and 31 units of 4.32 um (40 fF), bit k with 2^k units; an off unit's plate B is parked on `vref` |
| pisco_bias | cells/pisco_bias.spice (schematic) | cascode mirrors from the 10 uA input: replicas of the OTA's devices give `vbp`, `vbpc`, `vbnc`, and `vbn_ref` for the CMFB |
| pisco_phase | cells/pisco_phase.spice (schematic) | non-overlapping phases from `clk` (cross-coupled NOR pair with long-L delay pairs) and the ADC's track signal `trk` |

Side N: the flip's `in` is the OTA's `inn` and `pd`, its `out` is `outp`. Side P: `in`
= `inp` = `dmy`, `out` = `outn`. Charge drawn out of `pd` drives `outp` up and `outn`
down: `vout = outp - outn = +Q/Cint`. The block files carry the reason for each
device's size beside it; `notes/` holds each design failure met on the way, with its
cause and fix, and `doc/design_review.rst` every review finding with its fix and the
test or run that covers it.

## Pins

| Pin | Kind | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| pd | analog in | photodiode cathode (anode at vss); photocurrent flows out of the pin. Signal light flows only during integrate (`clk` low) and ends at least 1 us before `clk` rises; ambient light may flow all the time, and its charge over integrate counts in the 4 pC full scale (0.2 uA over 5 us leaves 3 pC for the signal) |
| dmy | analog in | the matched 10 pF dummy input |
| outp, outn | analog out | to the ADC's 2 pF sampling capacitors; common mode at `vref` |
| trk | digital out | the ADC's track signal: high only while `phi` is closed, rising at least 3 ns after `phi` closes and falling at least 3 ns before it opens; the ADC holds when it falls |
| vref | analog in | reference and output common mode, vdd/2, from the chip's buffer |
| ibias | analog in | 10 uA into the pin from the chip's reference current |
| clk | digital in | high: reset; low: integrate (100 kHz, 50 % in every bench) |
| test_en | digital in | high: the test cell draws the tester's current, and its own standing current of about 0.5 uA, from the summing node; low: from `vref` |
| itest | analog in | the tester's precision current sink, held at a fixed voltage by the test cell |
| trim4..trim0 | digital in | static code: Cint = 3.40 pF + code x 40 fF |

## Operation and timing

```
clk   ‾‾‾‾‾‾‾‾‾‾‾‾|__________________________|‾‾‾‾‾‾‾‾‾‾   high: reset, low: integrate
phe   ‾‾‾‾‾‾‾‾‾‾‾‾‾|____________________________|‾‾‾‾‾‾‾   plate B off vref, opens first
phr   ‾‾‾‾‾‾‾‾‾‾‾‾‾‾|___________________________|‾‾‾‾‾‾‾   short and plate A, >= 3 ns later
phi   _______________|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|________   closes >= 3 ns after phr opens
trk   ________________|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|_________   inside phi by >= 3 ns each side
pd light                     |‾‾‾‾‾|                    ends >= 1 us before clk rises
```

Reset (`clk` high): the OTA is in unity-gain feedback through the short; each
integration capacitor has plate A on its output and plate B on `vref`, and stores
the output's level, the OTA's offset and its slow noise with it. The CMFB's Cs sit in
parallel with Cc. Flip: `phe` takes plate B off `vref` while the short on `phr` still
closes the loop (the capacitor is sampled in closed loop), then `phr` opens the short
and plate A's switch, and `phi` puts plate A on the OTA's input and plate B on its
output. The output starts at `vref` with the offset cancelled. Integrate (`clk` low):
the photodiode's (or the tester's) charge flows onto Cint; the summing nodes fall by
`Q/(2 Cint + Cpd + Cdmy + ...)`, about 0.13 V at full scale, which is why the two
inputs must see matched capacitance. The ADC tracks while `trk` is high and holds when
it falls, before `phi` opens.

Test path and trim. The tester drives a known charge through the channel itself:
`test_en` high for a 1 us window while its precision sink draws 4 uA from `itest`,
and the same window at zero current for the 0 pC reading, which also cancels the test
cell's standing current. The production trim (`trim/pisco_trim.py`) runs once per die
at 1.8 V and 27 C: it reads 0 and 4 pC through the test path at codes 15 and 31,
solves for the fixed and the unit capacitance, derives the code for 0.25 V/pC, and
closes out at that code and its neighbours, keeping the one whose reading is nearest.
It refuses a missing, non-numeric or out-of-range reading, a difference of the wrong
sign and a code outside -0.5 to 31.5.

## Characteristics

<!-- characteristics:begin -->
<!-- characteristics:end -->

Not met, plainly: the specification's stretch goal of 200 uV rms of noise is missed
at every corner (the binding row, 300 uV, is met). The OTA was sized for the binding
row; the OTA's devices carry most of the noise (see the noise curve's split), and
the sizing steps and their splits are in `notes/ota-noise-attempt-1.md`,
`notes/ota-noise-attempt-2.md` and `notes/ota-noise-split.md`. Every other row of the
table is met in the run named above. The noise figures are estimates: ngspice has no periodic noise analysis and
its devices are silent in a transient, so the noise of this clocked circuit is the
integrate phase's `.noise` with the CDS weighting, the reset phase's sample times the
noise gain, and the kT/C that plate B's switch freezes (benches/noise_bench.py). The
ADC's own kT/C on 2 pF (64 uV) is not included.

## Real-number model

`model/pisco_chan.sv` has the pins of `pisco_chan` as real and logic ports (currents
for `pd`, `dmy`, `itest` and `ibias`, voltages for the supply, `vref` and the
outputs, logic for `clk`, `test_en`, the trim code and `trk`). In each integrate
phase it integrates the input current into Q and gives

    vout = Q / Cf(code) x (1 - 1/(A(vout) beta(code))) + vos + vn
    beta(code) = Cf(code) / Cin(code),   A(v) = v / vx(v)
    outp, outn = vref + vcm -/+ vout/2

with `vn` drawn once a phase from a seeded generator (the parameter file's seed;
never the clock or the time). Its parameters come, at each corner, from block
simulations that the command bench `model` (benches/model_bench.py) runs through
the same netlists as every other bench:

| Parameter | Block simulation |
|---|---|
| Cf(code) = cf0 + sum of the bits' cf_bit | benches/model_net.sp: both sides' flip network and trim array held in integrate, the charge from `out` to `in` at 100 kHz at every code (Cint and the flip's stray capacitance across it), fitted as one value a bit within 0.02 % |
| Cin(code) | the same deck with `in` driven: the summing node's whole capacitance (Cint, the off units, the switches, the photodiode's 10 pF, wiring), plus the OTA's input capacitance from benches/model_ota.sp |
| vx(v), the OTA's DC transfer | benches/model_ota.sp: the OTA with its bias, outputs held at vref -/+ v/2, the differential input that leaves no output current, inputs falling with the output as in integrate |
| test_gain, i_stand | benches/model_net.sp: side N's test path in DC, tester at 0 and 4 uA |
| vos, vcm | a transient of the whole channel: the 0 pC reading after 30 warm-up cycles |
| vn | the noise estimate at the same settled levels (benches/noise_bench.py) |

The bench then runs the model in Icarus Verilog (`model/tb_read.sv`) with its noise
set to zero and compares its gain at code 15, (V4 - V0)/4 pC, with the same
transient's transistor gain (row `model_gain`, within -/+0.5 % at every corner), and
reads the model's INL over full scale (the charge that reads 1.0 V) in 32 steps
(row `inl_stretch`). `make model-tb` runs the model's self-checking testbench
(`model/tb_pisco_chan.sv`: known answers from given parameters, gain falling with the
code, the 0 pC reading, clipping, seeded noise, and a reset test that fails on an
unknown output after power-up).

## Curves

<!-- curves:begin -->
<!-- curves:end -->

## Records outside CI

<!-- records:begin -->
<!-- records:end -->

## Verification

`signoff run` on each configuration in `signoff/` (`make test`, which `.ci/run`
calls): `pisco.toml`, the channel at the specification's four corners (tt: 1.8 V,
27 C; ss_cold: ss, 1.62 V, 0 C, cap high; ss_hot: ss, 1.62 V, 70 C, cap high;
ff_hot: ff, 1.98 V, 70 C, cap low) with 40 fixed mismatch seeds at ss_cold, and
`pisco_ota.toml`, `pisco_cmfb.toml`, `pisco_flip.toml`, each drawn block alone with
DRC, LVS and one row on its extracted netlist. Planted faults, each a patch in
`tests/faults/` that signoff applies to a copy of the project and that must be
caught: a trim bit drawn with half its units (row `trim_step_min`), the phase
generator's non-overlap delay removed (`phase_gap`), the bias block's ports
`vbn_ref` and `vbnc` swapped so that the OTA's NMOS cascodes take the sinks' tap
(`ota_gain`; it moves the model's A, see the records), the model left unknown after
power-up (its reset test), a swapped sign, a factor of 2 and a garbled reading in
the trim procedure (its tests), and a finger of the OTA's input pair wired to the
other side (LVS of `pisco_ota`).

## Open points

- signoff's Status column says "on the schematic" for every row of the channel's
  configuration, since the bias block, the trim arrays and the phase generator are
  still simulated from their schematics; the three drawn blocks are extracted in
  every row of it.
- Magic's extraction adds each MIM's plate fringe to the model's own perimeter term,
  so a drawn MIM reads a few per cent high (`doc/design_review.rst`, L6); no gain
  row depends on it while the trim arrays stay schematic.
- The model's timing (phase and `trk` delays) is nominal, not taken from the phase
  generator's simulation; its OTA, test path and offset are those of each corner,
  while `make trimstats` keeps them at tt for every die.
