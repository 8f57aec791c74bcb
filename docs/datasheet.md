# PISCO datasheet

PISCO is one channel of a photocurrent integrator for a wearable pulse-oximetry and
near-infrared monitor chip, on SKY130 1.8 V devices (nfet_01v8, pfet_01v8,
cap_mim_m3_1), for 1.62 to 1.98 V and 0 to 70 C. It integrates 0 to 4 pC of
photodiode charge into 0 to +1.0 V differential for the chip's ADC, with correlated
double sampling done by the integration capacitor itself: in reset the OTA is in
unity-gain feedback and the capacitor stores the output level, offset and slow noise
included; for integration it is flipped across the OTA, which cancels them.

Every figure in this sheet says where it comes from: the **extracted** channel (every
block simulated from its drawn layout, the wiring between the blocks from the
estimates in `cells/pisco_chan.spice`), or the real-number **model**
(`model/pisco_chan.sv`), and
names the run that made it. `signoff` is the project's sign-off command; only its
last line SIGNOFF PASS is signed off (SIGNOFF OPEN means that every failing item
stands in `signoff/pending`). In the run named below it gave SIGNOFF PASS for the
channel's configuration and for each drawn block.

- Gain 0.25 V/pC (1.0 V for 4 pC) after a one-time 5-bit trim of the integration
  capacitor, 1 % steps, from a test path built into the channel
- A second range of 8 pC full scale (0.125 V/pC) on the same trim code, for bright
  light
- Residual offset after CDS within -/+0.12 mV (mean and 3 sigma of 40 mismatch runs)
- Settling to 0.1 % within 0.75 us at 1.62 V, slow, 0 and 70 C (0.92 us on the worst
  of 40 mismatch runs); 0.86 us in range high
- About 107 uA from 1.8 V with the 10 uA bias input; under 0.1 uA asleep, with the
  first integrate after a wake reading as in steady operation
- A real-number SystemVerilog model whose parameters come from block simulations at
  each corner, agreeing with the transistors on gain

## Design

```
 ibias -> pisco_bias --vbp vbpc vbnc--> pisco_ota (folded cascode, PMOS pair) --> outp, outn
                      --vbn_ref-------> pisco_cmfb (switched capacitor) --vcmfb--^
 pd  (10 pF photodiode) -> pisco_flip N <-> pisco_trimcap N (3.40 pF + 5 bits of 40 fF)
                                         <-> pisco_range N <-> pisco_trimcap N2 (range high)
 dmy (10 pF dummy)      -> pisco_flip P <-> pisco_trimcap P
                                         <-> pisco_range P <-> pisco_trimcap P2
 clk, enable -> pisco_phase -> phe phr phi (and complements) to the flips and the CMFB;
                trk (pin); slp, slpb to the bias block and pisco_hold (outp, outn on vref)
 test_en, itest -> the test cell in pisco_flip N (regulated common gate)
 trim4..trim0 -> pisco_trimdec -> bit lines to all four banks; range -> pisco_range N, P
```

| Block | File | What it is |
|---|---|---|
| pisco_ota | cells/pisco_ota.spice (drawn: layout/pisco_ota.tcl) | fully differential folded cascode: PMOS input pair at 30 uA a device, L = 0.15 um, 60 fingers of 18 um in one common-centroid row; 10 uA output branches; NMOS sinks gated by `vcmfb`; 2.5 pF MIM on each output to narrow the noise band |
| pisco_cmfb | cells/pisco_cmfb.spice (drawn) | switched-capacitor CMFB: Cc = 0.30 pF from each output to `vcmfb`, Cs = 0.10 pF refreshed between `vref` and `vbn_ref` in integrate, in parallel with Cc in reset |
| pisco_flip | cells/pisco_flip.spice (drawn) | one side's switches: the unity-gain short, the capacitor's four switches, and on side N the test cell that steers the tester's current onto the summing node |
| pisco_trimcap | cells/pisco_trimcap.spice (drawn) | one bank of the integration capacitor: two 29 um MIM plates (3.40 pF) and 31 units of 4.32 um (40 fF), bit k with 2^k units and its switches; an off unit's plate B is parked on `vref`. Four instances: each side's bank and, in range high, its second |
| pisco_trimdec | cells/pisco_trimdec.spice (drawn) | the trim code's bit lines and their complements, one set of minimum inverters for all four banks |
| pisco_bias | cells/pisco_bias.spice (drawn) | cascode mirrors from the 10 uA input: replicas of the OTA's devices give `vbp`, `vbpc`, `vbnc`, and `vbn_ref` for the CMFB; in sleep its input opens, its lines are pulled off and `vbn_ref` is held on its filter capacitor |
| pisco_phase | cells/pisco_phase.spice (drawn) | non-overlapping phases from `clk` (cross-coupled NOR pair with long-L delay pairs), the ADC's track signal `trk`, and the rest latch of sleep with the sleep lines `slp`, `slpb` |
| pisco_hold | cells/pisco_hold.spice (drawn) | a transmission gate from each output to `vref`, closed in sleep |
| pisco_range | cells/pisco_range.spice (drawn) | one side's range switches: transmission gates from plate A (`pa`, 40 um n, 20 um p) and plate B (`pb`, 60 um n, 100 um p) to the second bank, a second pisco_trimcap on the same code; in range low both open and the bank's plates are parked on `vref` |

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
| pd | analog in | photodiode cathode (anode at vss); photocurrent flows out of the pin. Signal light flows only during integrate (`clk` low) and ends at least 1 us before `clk` rises; ambient light may flow all the time, and its charge over integrate counts in the full scale (4 pC, or 8 pC in range high; 0.2 uA over 5 us leaves 3 pC of the 4 for the signal). The output follows the light's current: full scale in a pulse as short as 125 ns (32 uA in range low, 64 uA in range high) reads within 0.09 % of the same charge over 1 us at code 15 (untrimmed), at every corner (record `make pd-max`, below); shorter pulses were not run. At a trimmed code, where full scale reaches 1.0 V, a 125 ns pulse of 64 uA in range high at ss_hot fails this bound, and the record's 0.1 % too |
| dmy | analog in | the matched 10 pF dummy input |
| outp, outn | analog out | to the ADC's 2 pF sampling capacitors; common mode at `vref` |
| trk | digital out | the ADC's track signal: high only while `phi` is closed, rising at least 3 ns after `phi` closes and falling at least 3 ns before it opens; the ADC holds when it falls |
| vref | analog in | reference and output common mode, vdd/2, from the chip's buffer; driven in sleep too, when it carries the photodiode's ambient current (up to 0.8 uA) |
| ibias | analog in | 10 uA into the pin from the chip's reference current; the pin opens in sleep and rises to its source's compliance, so the source may stay on |
| clk | digital in | high: reset; low: integrate (100 kHz, 50 % in every bench); may keep running in sleep |
| enable | digital in | high: active; low: sleep. Asynchronous to `clk`. The first integrate after a whole `clk`-high phase after it rises reads as in steady operation |
| test_en | digital in | high: the test cell draws the tester's current, and its own standing current of about 0.5 uA, from the summing node; low: from `vref` |
| itest | analog in | the tester's precision current sink, held at a fixed voltage by the test cell |
| trim4..trim0 | digital in | static code: Cint = 3.40 pF + code x 40 fF, in each bank |
| range | digital in | full scale: low 4 pC (0.25 V/pC), high 8 pC (0.125 V/pC, the second bank joined on the same code). Static: changed only while `clk` is high, at least one whole cycle before the integrate that uses it |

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

Sleep. `enable` low puts the channel to sleep at once: the phase generator opens
`phi` (an integrate in progress ends there), closes `phe` and `phr` with the usual
gaps, drops `trk`, and only then raises `slp`. The bias block then opens its `ibias`
input, pulls `vbp` and `vbpc` to `vdd` and `vbnc` to `vss`, which turns off the OTA's
tail, sources and cascodes and the test cell, and holds `vbn_ref` on its 0.2 pF
filter capacitor behind a small switch. `vcmfb` is never driven: it floats on Cc, Cs
and the sink gates and keeps the CMFB's level. `pisco_hold` keeps both outputs on
`vref`, and through the closed reset short both summing nodes, so ambient light flows
from `vref` and keeps the photodiode reverse-biased. `clk` may keep running and
moves no phase. The channel leaves the rest state only at the first `clk` rise after
`enable` rises, so it wakes in reset, and the bias has that whole reset to settle:

```
clk      ‾‾‾‾‾‾|_______|‾‾‾‾‾‾‾|_______|‾‾‾‾‾‾‾|_______|‾‾‾‾‾‾‾|_______   high: reset
enable   ‾‾‾‾‾‾‾‾‾‾|_______________________|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾   asynchronous
phi      _______|‾‾‾|___________________________________________|‾‾‾‾‾‾   integrate
phe, phr ‾‾‾‾‾‾|_____|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|_______   reset
slp      _____________|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|______________   rest: bias off, outputs held
                                                                ^ first valid integrate
```

Range. `range` high closes each side's `pisco_range` switches: plate A of the second
bank joins `pa` and its plate B joins `pb`, so both banks flip together and Cint
doubles, with the same code in both. The gain halves up to the banks' mismatch and
the strays that they do not share, so the code that the production trim finds in
range low holds in range high (no second trim). With `range` low both switches are
open and both of the second bank's plates sit on `vref`: the bank is neither on the
summing node nor on the output, so the 4 pC range keeps its noise gain. The switches
never move inside a cycle: `range` changes only while `clk` is high, at least a whole
cycle before the integrate that uses it. In range high the photodiode's summing node
falls by 0.21 to 0.24 V during a 1 us full-scale pulse (0.14 to 0.15 V in range low;
record `make pd-max`), and the reset after full scale returns twice the charge.

No phase pulse is shorter than a gap, whichever `clk` level or edge `enable` changes
near: an integrate that has just begun goes on until `phi` and `trk` have been
closed for a gap before the rest is entered. The photodiode's contract is the same
in sleep; ambient charge in sleep is not integrated.

## Characteristics

<!-- characteristics:begin -->
<!-- generated by docs/characteristics.py from the run's spec/values.csv; do not edit by hand -->
Run: `.ci/run` on a clean clone of commit ce3827a with an empty HOME, 2026-12-21 (17 minutes on 8 cores, 100 CPU-minutes; SIGNOFF PASS for `signoff/pisco.toml` and each drawn block).

| Characteristic | Conditions | Min | Typ | Max | Limit | Unit | Source |
|---|---|---|---|---|---|---|---|
| Output for 4 pC, code 15, untrimmed | each corner | 0.8766 | 0.9878 | 1.121 | 0.8 to 1.2 | V | extracted (1) |
| Gain error before trim, code 15 | each corner, against 0.25 V/pC | -12.35 | -1.238 | 12.09 | reported | % | extracted (1) |
| Gain error after trim | code found at 1.8 V, 27 C, held over supply and temperature | -0.2106 | -0.2106 | 0.3168 | -1 to 1 | % | extracted (1) |
| Residual output offset after CDS, mean -/+ 3 sigma | 40 mismatch runs, ss, 1.62 V, 0 C | -0.07832 |  | 0.08068 | -6 to 6 | mV | extracted (1) |
| Integrated output noise (estimate from .noise and kT/C) | each corner | 213 | 235.4 | 281.1 | <= 300 | uV | extracted (1) |
| Settling to 0.1 % of full scale after each phase edge | ss, 1.62 V, 0 C and 70 C | 0.5812 |  | 0.7543 | <= 1.5 | us | extracted (1) |
| Settling, each mismatch run | 40 mismatch runs, ss, 1.62 V, 0 C | 0.6367 |  | 0.9498 | <= 1.5 | us | extracted (1) |
| Output common mode from vref, each mismatch run | 40 mismatch runs, ss, 1.62 V, 0 C | -5.619 |  | 5.11 | -50 to 50 | mV | extracted (1) |
| Phase margin, differential loop | each corner, worse of reset and integrate | 74.66 | 74.66 | 75.35 | >= 55 | deg | extracted (1) |
| Phase margin, common-mode loop | each corner, CMFB held in integrate | 78.62 | 79.49 | 87.03 | >= 55 | deg | extracted (1) |
| Phase margin, test cell's loop | tester at 2 and 30 pF, 0 and 4 uA | 47.75 | 59.81 | 59.81 | >= 45 | deg | extracted (1) |
| Start-up, cycles to a settled common mode | from the supply ramp | 13 | 13 | 14 | <= 20 | cycles | extracted (1) |
| Supply current, vdd pin plus ibias | tt, 1.8 V, 27 C, cycle average | 105.6 | 105.6 | 105.6 | <= 130 | uA | extracted (1) |
| Supply current asleep, vdd pin plus ibias | each corner, clk running, 0.8 uA of ambient light | 0.01686 | 0.01999 | 0.08534 | <= 1 | uA | extracted (1) |
| Integrates after a wake to a valid reading | each corner, worst of three wake times, 0.8 uA of ambient light | 1 | 1 | 1 | <= 2 | cycles | extracted (1) |
| 2 pC reading on 0.2 uA of ambient light | each corner, against no ambient | -0.06277 | 0.01333 | 0.01333 | -0.1 to 0.1 | % | extracted (1) |
| Test path against photodiode path, code 15 | 1.8 V, 27 C | -0.0438 |  | -0.0279 | -0.1 to 0.1 | % | extracted (1) |
| OTA open-loop gain | outputs at vref + 20 mV, with its bias | 74.49 | 76.19 | 77.43 | >= 73 | dB | extracted OTA and bias |
| Trim step, smallest | codes 0 to 31 | 34.16 | 40.05 | 46.57 | >= 20 | fF | extracted (trim array) |
| Trim step, largest | codes 0 to 31 | 35.8 | 41.69 | 48.2 | <= 60 | fF | extracted (trim array) |
| Non-overlap gap of the phases | each corner | 3.833 | 5.025 | 7.446 | >= 3 | ns | extracted (phase generator) |
| trk rise after phi closes | each corner | 4.16 | 5.199 | 7.651 | >= 3 | ns | extracted (phase generator) |
| trk fall before phi opens | each corner | 3.958 | 5.003 | 7.408 | >= 3 | ns | extracted (phase generator) |
| Shortest phase pulse | each corner, enable moved across both clk edges | 4.974 | 6.434 | 9.614 | >= 3 | ns | extracted (phase generator) |
| Range high: gain error | 8 pC, the range-low trim code held over supply and temperature | -0.0091 | -0.0091 | 0.5189 | -1 to 1 | % | extracted (1) |
| Range high: settling to 0.1 % of full scale | ss, 1.62 V, 0 C and 70 C | 0.8244 |  | 0.8837 | <= 1.3 | us | extracted (1) |
| Range high: phase margin, differential loop | each corner, worse of reset and integrate | 78.27 | 78.47 | 80.85 | >= 55 | deg | extracted (1) |
| Range high: integrated output noise (estimate) | each corner | 152.5 | 158.6 | 185.8 | <= 300 | uV | extracted (1) |
| Model gain against the transistors, code 15 | each corner | -0.03453 | -0.01272 | 0.001707 | -0.5 to 0.5 | % | model |
| INL over full scale, code 15 (32 steps) | each corner | 0.00178 | 0.00208 | 0.01152 | <= 0.05 (stretch) | % | model |

(1) Every block extracted from its layout (make pex); the wiring between the blocks from the estimates in cells/pisco_chan.spice.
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

    vout = Q / Cf(code, range) x (1 - 1/(A(vout) beta(code, range))) + vos + vn
    beta(code, range) = Cf(code, range) / Cin(code, range),   A(v) = v / vx(v)
    Cf(code, 1) = Cf(code, 0) + Cf2(code),   Cin(code, 1) = Cin(code, 0) + Cin2(code)
    outp, outn = vref + vcm -/+ vout/2

with `vn` drawn once a phase from a seeded generator (the parameter file's seed;
never the clock or the time). Its parameters come, at each corner, from block
simulations that the command bench `model` (benches/model_bench.py) runs through
the same netlists as every other bench:

| Parameter | Block simulation |
|---|---|
| Cf(code) = cf0 + sum of the bits' cf_bit | benches/model_net.sp: both sides' flip network and trim array held in integrate, the charge from `out` to `in` at 100 kHz at every code (Cint and the flip's stray capacitance across it), fitted as one value a bit within 0.02 % |
| Cin(code) | the same deck with `in` driven: the summing node's whole capacitance (Cint, the off units, the switches, the photodiode's 10 pF, wiring), plus the OTA's input capacitance from benches/model_ota.sp |
| Cf2(code), Cin2(code) | the same deck with both sides' range switches and second banks wired as in the channel, run in range low (bank 2 parked) and in range high: what range high adds to Cf and to Cin at every code, fitted in the same form; the bench refuses a range high that does not add about a copy of bank 1 |
| vx(v), the OTA's DC transfer | benches/model_ota.sp: the OTA with its bias, outputs held at vref -/+ v/2, the differential input that leaves no output current, inputs falling with the output as in integrate |
| test_gain, i_stand | benches/model_net.sp: side N's test path in DC, tester at 0 and 4 uA |
| vos, vcm | a transient of the whole channel: the 0 pC reading after six warm-up cycles from the settled channel |
| vn | the noise estimate at the same settled levels (benches/noise_bench.py) |

Range: the model reads an integrate in the range that `range` holds when the reset
before it ends; a change of `range` during an integrate, or an unknown `range`, gives
that integrate unknown outputs. It does not model the whole cycle that the transistor
channel wants between a change and the integrate that uses it.

Sleep: `enable` low ends an integrate as a `clk` rise would (`trk` falls, then
integration ends), after which both outputs sit on `vref` with `trk` low and nothing
is integrated; the supply alone keeps them defined. The rest ends at the first `clk`
rise after `enable` rises, the model wakes in reset, and the integrate after that
whole `clk`-high phase reads in full, as the transistors do (row `wake`). The
parameter `WAKE_CYCLES` (default 0, one less than the sleep bench's count) makes that
many integrates after a wake read as 0 pC ones; an unknown `enable` gives unknown
outputs.

The bench then runs the model in Icarus Verilog (`model/tb_read.sv`) with its noise
set to zero and compares its gain at code 15, (V4 - V0)/4 pC, with the same
transient's transistor gain (row `model_gain`, within -/+0.5 % at every corner), and
reads the model's INL over full scale (the charge that reads 1.0 V) in 32 steps
(row `inl_stretch`). `make model-tb` runs the model's self-checking testbench
(`model/tb_pisco_chan.sv`: known answers from given parameters, gain falling with the
code, the 0 pC reading, clipping, seeded noise, the sleep and the wake after
`enable` rises in a reset, 0.5 us before `clk` falls and in an integrate, range high
at codes 0, 15 and 16 through the photodiode and the test path with its gain against
range low, a range change in a reset taking effect and one inside an integrate giving
an unknown reading, and a reset test that fails on an unknown output after power-up
and after a sleep and wake). The model bench runs in the range of its run
(`SIGNOFF_RANGE`): in CI in range low; `make model-range` runs it in range high at the
four corners, a record below.

## Curves

Made by `docs/plots.py` (`make plots RUN=... RUN_LABEL=...`); each picture names
the run or record it was drawn from in its corner.

Transfer and INL at code 15, from the model (`make inl` on the model bench's
parameter files of the clean-clone CI run of commit 2321514, every corner to the charge that reads 1.0 V in 4000
steps):

<img src="../doc/plots/transfer_inl.png" width="640">

Settling after full scale at 1.62 V, ss, 0 C (extracted; the cycle bench of the clean-clone CI run of commit ce3827a
at ss_cold): the output's distance from its final value after the reset edge that
follows a full-scale cycle, and after the flip into a 0 pC integrate while the ADC's
capacitors still hold full scale, against the 0.1 % band and the 1.5 us limit:

<img src="../doc/plots/settling.png" width="640">

The same in range high (8 pC full scale; the run of the row `range_settling` in the same
CI run), against its 1.3 us limit: the reset returns twice the charge, so the output
slews for about 0.6 us before it settles:

<img src="../doc/plots/settling_range.png" width="640">

The two noise spectra at tt (extracted; the noise bench of the clean-clone CI run of commit ce3827a): the integrate
phase's differential output and the reset phase's summing node, each with its four
largest devices, named as in the schematic (the extracted devices are matched to
it by their nets):

<img src="../doc/plots/noise.png" width="640">

Sleep and wake at 1.62 V, ss, 0 C (extracted; the sleep bench of the clean-clone CI run of
commit ce3827a at ss_cold): the outputs through the first of its three sleeps, which
begins 1.5 us into an integrate and ends with `enable` rising inside a reset, and each
integrate's reading against the steady one, counted from the first integrate after a
whole reset after the wake; every integrate asleep reads nothing, since the outputs
sit on `vref`:

<img src="../doc/plots/wake.png" width="640">

The gain error after the production trim on 1000 model dies whose integration
capacitors spread as the kit's MIM corners and mismatch allow (`make trimstats`), and
before trim at code 15:

<img src="../doc/plots/trim_hist.png" width="640">

The nine drawn blocks (`make pictures`, from the GDS that `make layout` builds): the
OTA, the CMFB and the flip network; the Cint bank (53 x 136 um, one cell for all four
banks: 31 units of 4.32 um in a common-centroid array of four columns by eight rows
with a ring of 28 dummy units, the two 29 um fixed plates above and below it, the bit
switches on the west side), the bias block (78 x 56 um), the phase generator
(63 x 59 um), the trim decoder (34 x 10 um), the output hold (5 x 21 um) and the range
switches (28 x 19 um).

<img src="../doc/layout/pisco_ota.png" height="420"> <img src="../doc/layout/pisco_cmfb.png" width="360"><br>
<img src="../doc/layout/pisco_flip.png" width="720"><br>
<img src="../doc/layout/pisco_trimcap.png" height="420"> <img src="../doc/layout/pisco_bias.png" width="360"><br>
<img src="../doc/layout/pisco_phase.png" width="340"> <img src="../doc/layout/pisco_trimdec.png" width="180">
<img src="../doc/layout/pisco_hold.png" height="140"> <img src="../doc/layout/pisco_range.png" width="180">

## Records outside CI

Every record below names the run it was made from; all were made before the bias
block, the trim arrays, the phase generator and the small cells were drawn, and none
was run again with every block extracted.

Each record was made once, on the clean clone of commit 2321514 after its CI run,
from that run's model-bench parameter files (build/signoff/pisco/spec/model/CORNER/);
all three exited 0. They are not part of CI.

INL of the model at code 15, 0 to the charge that reads 1.0 V in 4000 steps, against
the endpoint line (`make inl MODEL_RUNS=build/signoff/pisco/spec/model`, that is
`python3 model/records.py inl --runs build/signoff/pisco/spec/model`):

| Corner | INL (% of full scale) | Worst point (pC) | Full scale (pC) |
|---|---|---|---|
| tt | 0.002148 | 2.709 | 4.0155 |
| ss_cold | 0.004372 | 3.283 | 4.5285 |
| ss_hot | 0.011769 | 3.397 | 4.5290 |
| ff_hot | 0.001844 | 2.296 | 3.5341 |

Trim statistics (`make trimstats MODEL_RUNS=build/signoff/pisco/spec/model`, that is
`python3 model/records.py trimstats --params build/signoff/pisco/spec/model/tt/model_params_quiet.txt`;
seed 1, 1000 dies, 365 s). Each die's MIM capacitors follow the kit's model
(C = ca (w + dw)(l + dw) with its per-instance mismatch of 4.7e-3 / sqrt(area)); ca
and dw are taken as independent normal spreads whose cap_low and cap_high corners are
their -/+3 sigma points, truncated there, which is an assumption: the kit gives
corners, not a distribution. The other parameters (OTA, test path, offset, strays)
stay at their tt values, as the tester trims at 1.8 V and 27 C. All 1000 dies were
measured and none was refused; the gain error after trim is -0.511 to +0.543 %,
mean +0.021 %, sigma 0.286 %, and every die is within -/+1 %; before trim, at code
15, -9.94 to +11.27 %. A first run of this record, with the OTA's transfer table
ending at 1.2 V, failed: 35 dies read the test path's 4.52 pC (4 pC and the test
cell's standing charge) past the table's end (`notes/records-trim-model-clip.md`);
the model bench's OTA sweep now reaches -/+1.6 V.

The fault that moves a figure of the model (`make fault-model`: the model bench at tt
in a copy of the project with `tests/faults/cascode_tap.patch` applied, the bias
block's `vbn_ref` and `vbnc` ports swapped, so that the OTA's NMOS cascodes take the
sinks' reference tap). Against the CI run's model bench at tt:

| Figure (model bench, tt) | Without the fault | With the fault |
|---|---|---|
| a0_db, the model's A at vout = 0 (dB) | 75.89 | 56.47 |
| a_fs_db, the model's A at 1.0 V (dB) | 75.28 | 56.13 |
| gain_err_pct, the model's gain at code 15 against 0.25 V/pC (%) | -0.386 | -0.922 |
| transistor gain at code 15 (V/pC, info line) | 0.249055 | 0.247849 |
| gain_agree_pct (%) | -0.0085 | -0.0622 |

The model follows the transistors with the fault in place too. In CI the fault is
caught by the ota bench's row `ota_gain` (at least 73 dB), the shortest bench that
sees it.

The 10 ms sleep at 70 C (`make sleep-long`, that is `signoff sim
signoff/dev_records.toml sleep_long --corner C` at ss_hot and ff_hot, on a clean clone
of commit a37c337; 24 minutes, 40.6 CPU-minutes for both; exit 0). The channel starts
settled as the sleep bench does, sleeps from 1.5 us into an integrate for 10.0 ms with
`clk` running and 0.8 uA of ambient light, and wakes inside a reset; the figures follow
the sleep bench's rules (benches/sleep_long_post.py):

| Figure | ss_hot | ff_hot |
|---|---|---|
| Supply current asleep, vdd and ibias, last two clock periods (uA) | 0.0102 | 0.0682 |
| vcmfb's droop over the sleep (mV) | -11.5 | -11.7 |
| vbn_ref's droop over the sleep (mV) | -107.5 | -182.8 |
| First reading after the wake against the steady one (mV) | -0.117 | 0.011 |
| Output common mode, end of that cycle's reset and integrate (mV) | 43.6, 50.5 | 58.7, 68.5 |
| Integrates to a valid reading and common mode (the row's count) | 2 | 3 |

The readings are valid in the first integrate after a long sleep too; the common mode
enters its -/+50 mV window one or two integrates later, because vcmfb, which floats
in sleep, loses about 1.15 mV a millisecond at 70 C to leakage and the outputs move
about seven times that before the sinks are back at their current
(`notes/sleep-long-cm-droop.md`). The row `wake` is held for the 50 us sleeps of the
sleep bench. An earlier run of the record from a supply ramp (clean clone of commit
2ae4d58) read the same droops and wake counts; a run with steps bounded at 1 us failed
on the simulator's account, as the note says.

Range high, three records on the clean clone of commit 4afc114 after its CI run (each
exited 0; the bias block, the trim arrays and their decoder, the range switches, the
phase generator and the output hold schematic, the OTA, the CMFB and the flip network
extracted; not run again since every block was drawn):

The cycle bench's 40 mismatch seeds at 1.62 V, ss, 0 C in range high (`make
cycle-range`, that is `signoff sim signoff/pisco.toml cycle --corner ss_cold --samples 40
--at range=1`, the seeds of the offset row), each seed's full scale scaled to 1.0 V as in
range low, held to the specification's rows:

| Figure, range high, 40 seeds at ss_cold | Least | Greatest | Limit |
|---|---|---|---|
| Settling to 0.1 % after each phase edge, each seed (us) | 0.7535 | 0.8315 | <= 1.5 (<= 1.3 without mismatch: 0.7943) |
| Output common mode from vref, each seed (mV) | -4.398 | 9.005 | -50 to 50 |
| Residual offset, mean -/+ 3 sigma (mV) | -0.06167 | 0.05410 | -6 to 6 |

The seeds spread by 0.078 us in settling, against 0.33 us in range low (0.595 to
0.921 us in the CI run of 4afc114; 0.637 to 0.950 us with every block extracted, CI run
of ce3827a): in range high the reset after full scale is mostly
slewing, which mismatch moves little. The worst seed settles 0.67 us inside the
specification's 1.5 us, where the plan's estimate (P4) was about 1.4 us.

The model's gain in range high against the transistors (`make model-range`, that is
the model bench with `--at range=1` at each corner and `python3 model/records.py range`),
4 pC at code 15 in both, the model's parameters from the same corner's block
simulations in range high:

| Corner | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Model gain against the transistors, range high (%) | +0.0031 | +0.0160 | +0.0092 | +0.0012 |

The largest photodiode current that the output follows (`make pd-max`, that is
`signoff sim signoff/dev_records.toml pd_max --corner C --samples 0 --at range=0,1` at the
four corners; benches/pd_max.sp, post benches/pd_max_post.py): from the settled
channel at code 15, full scale (4 or 8 pC) in pulses of 1000, 500, 250 and 125 ns, each
ending 1 us before `clk` rises, each reading against the 1 us pulse's:

| Figure | Range low | Range high |
|---|---|---|
| Largest error of the 500, 250 and 125 ns pulses, any corner (%) | 0.082 (tt, 125 ns) | 0.050 (ss_hot, 125 ns) |
| Current of the shortest pulse, read within 0.1 % at code 15, at every corner (uA) | 32 | 64 |
| Fall of the summing node `pd` during a 1 us full-scale pulse (mV) | 139 to 154 | 213 to 244 |
| The same during the 125 ns pulse (mV) | 249 to 267 | 440 to 475 |

The charge is read in full even at 125 ns: what the output cannot follow at once
waits on the photodiode's 10 pF and is taken once the pulse ends. Shorter pulses were
not run; the record's shortest pulse, not the channel, sets the 32 and 64 uA.

## Verification

`signoff run` on each configuration in `signoff/` (`make test`, which `.ci/run`
calls): `pisco.toml`, the channel at the specification's four corners (tt: 1.8 V,
27 C; ss_cold: ss, 1.62 V, 0 C, cap high; ss_hot: ss, 1.62 V, 70 C, cap high;
ff_hot: ff, 1.98 V, 70 C, cap low) with 40 fixed mismatch seeds at ss_cold, and
`pisco_ota.toml`, `pisco_cmfb.toml`, `pisco_flip.toml`, `pisco_bias.toml`,
`pisco_trimcap.toml`, `pisco_trimdec.toml`, `pisco_phase.toml`, `pisco_hold.toml` and
`pisco_range.toml`, each drawn block alone with DRC, LVS, one or two rows on its
extracted netlist and a planted layout fault that LVS catches. The chan bench starts from a supply ramp
with every node at zero, since it measures start-up; every other channel bench starts
from the settled channel (`tb_settled` in benches/pisco_tb.inc: flat supplies, `clk`
high, an operating point in which a bench-only source, gone for t > 0, gives the CMFB
its steady charge and starts the phase generator awake), runs six warm-up cycles
(seven in the trim bench, eight in the sleep bench) and
gives no figure unless the output and its common mode moved by at most 10 and 50 uV
over the last of them. Planted faults, each a patch in
`tests/faults/` that signoff applies to a copy of the project and that must be
caught: a trim bit drawn with half its units (row `trim_step_min`), the phase
generator's non-overlap delay removed (`phase_gap`), the bias block's ports
`vbn_ref` and `vbnc` swapped so that the OTA's NMOS cascodes take the sinks' tap
(`ota_gain`; it moves the model's A, see the records), the model left unknown after
power-up (its reset test), a swapped sign, a factor of 2 and a garbled reading in
the trim procedure (its tests), a finger of the OTA's input pair wired to the
other side (LVS of `pisco_ota`), the bias block's sleep pull-up on `vbp` left out,
so that the tail's current keeps flowing in sleep (`sleep_idd`), and the range
switches' buffer with its two stages swapped, so that the second bank joins in range
low and leaves in range high (`function_tt`: the 4 pC reading halves); each circuit
fault patches its block's cell and layout script alike and extracts the block again.
The new drawn blocks each carry a layout fault that their LVS catches: a unit of the
Cint bank's bit 4 wired to bit 3, the bias block's `vbp` pull-up on the wrong sleep
line, half of a hold gate left off `vref`, a range switch's nfet on its pfet's gate,
the phase generator's reset NOR on the wrong delay tap, and a decoder inverter on the
wrong bit. The sleep bench
(benches/sleep.sp) starts from a settled channel with 0.8 uA of ambient light
throughout, puts the channel to sleep three times, each from inside an integrate for
50 to 58 us with `clk` running, and wakes it inside a reset, 0.5 us before `clk`
falls and inside an integrate; the bias source is a mirror of kit devices on its own
supply, and the sleep current is the mean of `vdd` and the `ibias` pin over each
sleep's last two clock periods; the row `sleep_idd` reads it from the same deck run
with its first sleep alone (the parameter `sleeps` = 1, to 200 us), the row `wake`
from all three. The range-high rows run the cycle, stab and noise benches with the
parameter `range` = 1 (a row's `at`: the same decks, the fixture's `range` pin high),
and the trim bench reads one range-high cycle, 0 and 8 pC, at the code that its
range-low close-out kept, at each corner's supply and temperature (no second trim).

## Open points

- Range high is held to the rows `range_gain`, `range_settling`, `range_pm` and
  `range_noise` and to the records below. Not run in range high: the ambient-light row
  (`amb_err`, in range low the switch drop of steady ambient current when the ADC
  samples; in range high half of that current also crosses the second bank's plate-B
  switch), the sleep and wake benches, the mismatch offset in CI (the 40 seeds are a
  record), and a change of `range` between cycles: the whole cycle that the pin's
  contract asks between a change and the integrate that uses it is the plan's
  allowance, not a measured figure.
- After a 10 ms sleep at 70 C the first reading is valid but the output common mode
  starts 50 to 69 mV off and needs one or two more integrates to enter its -/+50 mV
  window (the record above): `vcmfb` floats in sleep and leaks about 1.15 mV a
  millisecond at 70 C.
- The phase generator's rest latch has two stable states with `enable` high and
  `clk` held, so a DC operating point may find it resting: a bench that holds `clk` at
  a level sets the latch's nets (`notes/phase-dc-rest-state.md`).

- Every block is extracted in every row, but the wiring between the blocks is an
  estimate in `cells/pisco_chan.spice` until the top level is drawn.
- Magic counts metal4-over-metal3 overlap across every MIM, which the capm screens
  and the kit's model already holds; `make pex` takes it out (84 aF/um2 of the top
  plate's metal4) and keeps the plates' edge terms, which may be partly counted twice
  too (at most about 0.3 % of a plate; `notes/layout-mim-overlap.md`, review L6). The
  drawn blocks' own configurations simulate signoff's extraction with it left in.
- The phase generator's delay pairs are drawn at L = 0.8 and 1.6 um so that the
  extracted gaps read as designed; its schematic alone now reads the gaps short
  (2.66 ns at ff_hot against 3.83 ns extracted), so it is judged on its extraction
  only (review L7).
- The bias block's schematic keeps its wide devices in one or two fingers; the layout
  draws them in the finger of the OTA device each copies (xmcin in 8, xmnc1 in 4, the
  40 um pfets in 2). LVS merges the fingers; simulated from the extraction, the OTA's
  tail reads 59.5 uA at tt against 60.8 uA on the schematic (the ota bench, run apart
  while the block was drawn).
- The model's INL comes from the OTA's DC transfer alone: its capacitances are
  linear (the kit's MIM model has no voltage coefficient), and the flip switches'
  junctions, which are not linear, enter at the start-of-integrate levels of the
  network's block simulation. No transistor run measures INL over full scale; the
  model bench compares the transistors with the model on gain at code 15 only.
- The model's timing (phase and `trk` delays) is nominal, not taken from the phase
  generator's simulation; its OTA, test path and offset are those of each corner,
  while `make trimstats` keeps them at tt for every die.
