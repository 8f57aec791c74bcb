# PISCO: photocurrent integrator with single-capacitor CDS

PISCO is one channel of a photocurrent integrator for a wearable pulse-oximetry and
near-infrared monitor chip. It integrates 0 to 4 pC of photodiode charge into 0 to
+1.0 V differential for the chip's ADC, fully differential, with correlated double
sampling done by a single capacitor: during reset the OTA is in unity-gain feedback
and each integration capacitor stores the output level, offset and slow noise
included; for integration the capacitor is flipped across the OTA, which cancels
them with no separate CDS capacitor (the scheme of "Low-Power and Compact CMOS APS
Circuits for Hybrid Cryogenic Infrared Fast Imaging", Serra-Graells et al., sections
III-A and III-B). SKY130 1.8 V devices only (nfet_01v8, pfet_01v8, cap_mim_m3_1),
1.62 to 1.98 V, 0 to 70 C. A power-down input (`enable`) takes the channel to
under 0.1 uA between light pulses, and its first integrate after a wake reads as in
steady operation. A range input (`range`) doubles the full scale to 8 pC for bright
light: a second capacitor bank on each side, on the same trim code, joins the first,
and the code that the production trim finds in the 4 pC range holds in the 8 pC one. Every block is a hand-written SPICE subcircuit in `cells/`, and every one is
drawn in Magic from the kit's device generators (`layout/`), passes DRC and LVS, and
is simulated from its extracted netlist in every bench of the channel. The wiring
between the blocks is still an estimate in `cells/pisco_chan.spice`, until the top
level is drawn.

## Block diagram

```
              ibias (10 uA in)                    vref (vdd/2, chip buffer)
                |                                   |
          +-----v-----+ vbp vbpc vbnc               |      +------------------+
 slp ---->| pisco_bias|---------------------------->|      |    pisco_cmfb    |
          +-----------+ vbn_ref ----------------------------->| SC: Cs, Cc       |
                                                    |      +--^--------+------+
  test_en  itest (regulated common-gate cell)       |         |outp outn| vcmfb
     |       |   +----------+ pa,pb +--------------+ |         v
     +-------+-->|pisco_flip|<----->|pisco_trimcap | |  +-------------------+
  pd ----------->| side N   |       | 3.40p + 5 bit| |  |    pisco_ota      |--> outp --+-- ADC switch + 2 pF
  (10 pF PD)     +----------+       +--------------+ |  | folded cascode,   |
  dmy ---------->+----------+       +--------------+ |  | PMOS input pair   |--> outn --+-- ADC switch + 2 pF
  (10 pF dummy)  |pisco_flip|<----->|pisco_trimcap | |  +-------------------+
                 | side P   |       +--------------+          ^ inn = pd, inp = dmy
                 +----------+   trim4..trim0 -> pisco_trimdec -> bit lines to all four arrays
  range -> pisco_range (each side): pa, pb <-> pa2, pb2 of bank 2, a second
           pisco_trimcap on the same code; range low parks pa2 and pb2 on vref
  clk, enable -> pisco_phase -> phe pheb phr phrb phi phib (to flips, cmfb)
                             -> trk (pin: the ADC's track signal)
                             -> slp slpb (sleep: to the bias and pisco_hold, which
                                holds outp and outn on vref)
```

Side N: flip `in` = OTA `inn` = `pd`, `out` = `outp`. Side P: `in` = `inp` = `dmy`,
`out` = `outn`. Charge drawn out of `pd` drives `outp` up and `outn` down:
`vout = outp - outn = +Q/Cint`.

In sleep (`enable` low) the phase generator rests in reset at once, with its gaps,
and leaves the rest state only at the first `clk` rise after `enable` rises, so that
the channel wakes in reset. While it rests, the bias block opens its `ibias` input,
pulls the OTA's bias lines off and holds `vbn_ref` on its filter capacitor;
`vcmfb` is never driven and keeps the CMFB's level on its own charge; `pisco_hold`
keeps both outputs, and through the closed reset short both summing nodes, on `vref`,
so ambient light is drawn from `vref` and not integrated.

With `range` high each side's `pisco_range` closes a transmission gate from plate A
(`pa`) and one from plate B (`pb`) to the second bank, so Cint doubles and the gain
halves to 0.125 V/pC, up to the two banks' mismatch. With `range` low both of the
bank's plates leave the summing node and the output and sit on `vref`, and the
4 pC range keeps its noise gain. `range` is static: its switches never move inside
a cycle.

The OTA runs its input pair at 30 uA a device over 10 uA output branches, so the
NMOS sinks' noise current, which in this kit follows their drain current, falls
against the pair's gm; 2.5 pF of MIM on each output limits the integrate phase's
noise band (`notes/ota-noise-split.md`). The test cell keeps a standing current of
about 0.5 uA of its own in its common-gate device, so its regulation loop holds its
phase margin down to zero tester current; the 0 pC test reading, taken with the same
window, cancels that charge.

## Results

Figures from the channel with its OTA, CMFB and flip network extracted from their
layouts (capacitance only, signoff's extraction with parallel fingers merged) and
the bias block, the trim arrays, the range switches and the phase generator schematic, at the
specification's four corners (tt: 1.8 V, 27 C; ss_cold: ss, 1.62 V, 0 C, cap high;
ss_hot: ss, 1.62 V, 70 C, cap high; ff_hot: ff, 1.98 V, 70 C, cap low) and, for the
mismatch rows, 40 fixed seeds at ss_cold. The Status column is signoff's own, which
says "on the schematic" for any run in which one block is still simulated from its
schematic; every row below was run with every block extracted. Noise
figures are estimates from `.noise` (ngspice has no periodic noise analysis),
labelled so. A row that misses stands in `signoff/pending` with its figure (only the
noise stretch goal does, which gates nothing); signoff's verdict for the channel's
configuration in this run is SIGNOFF PASS.

<!-- results:begin -->
<!-- generated by docs/results.py from the run's spec/table.md; do not edit by hand -->
Run: `.ci/run` (`make test`: `signoff run` on each configuration in `signoff/`) on a clean clone of commit ce3827a with an empty HOME, 2026-12-21, 17 minutes on 8 cores and 100 CPU-minutes; verdict SIGNOFF PASS for `signoff/pisco.toml` and for each drawn block. Every block is extracted from its layout in every row, the wiring between the blocks from the estimates in `cells/pisco_chan.spice`; the model rows are from the real-number model with its parameters from block simulations of the same netlists.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential output for a 4 pC photodiode charge, trim code 15, untrimmed; the bench starts from a supply ramp (schematic or extracted as configured) | at least 0.95, at most 1.05 | 0.98776 | V | tt | 0.98776 | 0.98776 | met |
| Differential output for a 4 pC photodiode charge, trim code 15, untrimmed, at every corner; the window holds the MIM capacitor's untrimmed tolerance | at least 0.8, at most 1.2 | 0.87659 | V | ss_cold | 0.87659 | 1.1213 | met |
| Clock cycles from the supply ramp until the output common mode stays within 50 mV of the reference; the CMFB starts with empty capacitors | at most 20 | 14 | cycles | ss_cold | 13 | 14 | met |
| Gain error after trim, the corner's 27 C, 1.8 V code held over supply and temperature (extracted) | at least -1, at most 1 | 0.3168 | % | ss_cold | -0.2106 | 0.3168 | met |
| Gain error before trim, trim code 15 (reported) | no limit | -1.2378 | % | tt | -12.351 | 12.087 | measured (stretch) |
| Residual differential output offset after CDS, no offset trim, mean -/+ 3 sigma of 40 mismatch runs at 1.62 V, slow, 0 C (extracted) | at least -6, at most 6 | 0.080682 | mV | ss_cold, 3sigma of 40 samples | -0.078315 | 0.080682 | met |
| Integrated differential output noise, an estimate from .noise with CDS weighting plus sampled kT/C (extracted) | at most 300 | 281.08 | uV | ff_hot | 213.04 | 281.08 | met |
| Integrated differential output noise, estimate, stretch goal | at most 200 | 281.08 | uV | ff_hot | 213.04 | 281.08 | missed (stretch) |
| Output settles to 0.1% of full scale within this time of each phase edge, 1.62 V, slow, 0 C and 70 C (extracted) | at most 1.5 | 0.75427 | us | ss_cold | 0.58116 | 0.75427 | met |
| Phase margin of the differential loop, the worse of the reset and integrate configurations (extracted) | at least 55 | 74.665 | deg | tt | 74.665 | 75.355 | met |
| Phase margin of the common-mode loop, CMFB held in its integrate phase (extracted) | at least 55 | 78.62 | deg | ff_hot | 78.62 | 87.025 | met |
| Settling in each of the 40 mismatch runs of the offset row (extracted) | at most 1.5 | 0.9498 | us | ss_cold sample 20 | 0.63673 | 0.9498 | met |
| Output common mode from the reference, in each of the 40 mismatch runs of the offset row (extracted) | at least -50, at most 50 | -5.6188 | mV | ss_cold sample 16 | -5.6188 | 5.1095 | met |
| Supply current, vdd pin plus bias input, averaged over a clock cycle of a transient (schematic) | at most 130 | 105.61 | uA | tt | 105.61 | 105.61 | met |
| Gain of the real-number model against the transistors, at each corner (model) | at least -0.5, at most 0.5 | -0.034527 | % | ff_hot | -0.034527 | 0.0017071 | met |
| INL over full scale, from the real-number model (model), stretch goal | at most 0.05 | 0.011521 | % | ss_hot | 0.0017805 | 0.011521 | met (stretch) |
| Supply current asleep, vdd plus the ibias pin, mean of the last two clock periods of a 50 us sleep with clk running, the bias source on behind a kit mirror's compliance, 0.8 uA of ambient light (P3) | at most 1 | 0.085341 | uA | ff_hot sleeps=1 | 0.01686 | 0.085341 | met |
| Integrates after a wake, from the first after a whole clk-high phase, until the full-scale reading is within 1 mV of the steady one and the common mode within 50 mV; the worst of enable rising in a reset, 0.5 us before clk falls and in an integrate (P2, P5) | at most 2 | 1 | cycles | tt | 1 | 1 | met |
| Shortest phase pulse (phe, phr, phi or trk closed) with enable moved across both clk edges, against a gap (P5) | at least 3 | 4.9745 | ns | ff_hot | 4.9745 | 9.6142 | met |
| Range high (8 pC full scale): output settles to 0.1% of full scale within this time of each phase edge, without mismatch; the specification's 1.5 us less the 0.14 us by which the 40 seeds spread in range low (P4) | at most 1.3 | 0.8837 | us | ss_hot range=1 | 0.82444 | 0.8837 | met |
| Range high: phase margin of the differential loop, the worse of the reset and integrate configurations | at least 55 | 78.273 | deg | ff_hot range=1 | 78.273 | 80.847 | met |
| Range high: integrated differential output noise, an estimate from .noise with CDS weighting plus sampled kT/C | at most 300 | 185.83 | uV | ff_hot range=1 | 152.51 | 185.83 | met |
| Range high: photodiode-path gain against 0.125 V/pC, one 8 pC cycle at the code that the trim kept in range low at 1.8 V, 27 C, held over supply and temperature (P6: no second trim pass) | at least -1, at most 1 | 0.5189 | % | ss_cold | -0.0091 | 0.5189 | met |
| Shortest non-overlap gap between the switch phases, at any edge (R13) | at least 3 | 3.8326 | ns | ff_hot | 3.8326 | 7.4458 | met |
| Test-path gain against photodiode-path gain at code 15, 1.8 V, 27 C (R1) | at least -0.1, at most 0.1 | -0.0438 | % | tt | -0.0438 | -0.0279 | met |
| OTA open-loop differential gain, outputs at the common mode (the gain-error budget, R11) | at least 73 | 74.493 | dB | ff_hot | 74.493 | 77.431 | met |
| OTA input common-mode margin: the tail device's distance from leaving saturation, inputs at vref + 20 mV (R6) | at least 0 | 56.726 | mV | ss_cold | 56.726 | 590.69 | met |
| OTA output headroom margin: the smallest Vds - Vdsat of the output stack, outputs at vref -/+ 0.5 V, against the architecture's stated 40 mV bias margin (R7) | at least 40 | 51.254 | mV | ss_hot | 51.254 | 65.66 | met |
| The ADC's track signal trk rises this long after phi has closed (second plan review, case 1) | at least 3 | 4.1604 | ns | ff_hot | 4.1604 | 7.6513 | met |
| The ADC's track signal trk falls this long before phi opens (second plan review, case 1) | at least 3 | 3.9581 | ns | ff_hot | 3.9581 | 7.4076 | met |
| Smallest step of the trim array between consecutive codes, 0 to 31, against half a 40 fF unit (R5) | at least 20 | 34.159 | fF | ff_hot | 34.159 | 46.575 | met |
| Largest step of the trim array between consecutive codes, 0 to 31, against one and a half 40 fF units (R5) | at most 60 | 48.205 | fF | ss_cold | 35.802 | 48.205 | met |
| A 2 pC pulse read on top of 0.2 uA of steady ambient light, against the same pulse without it (R16) | at least -0.1, at most 0.1 | -0.062768 | % | ss_cold | -0.062768 | 0.013327 | met |
| Phase margin of the test cell's regulation loop, the worst of the tester at 2 and 30 pF and 0 and 4 uA (R17) | at least 45 | 47.752 | deg | ff_hot | 47.752 | 59.809 | met |
<!-- results:end -->

The model rows come from the real-number model (`model/pisco_chan.sv`), whose
parameters the command bench `model` (`benches/model_bench.py`) takes at each
corner from block simulations of the feedback network, the OTA with its bias, a
channel transient and the noise estimate, and which it compares with that
transient's transistor gain. The ten planted faults of the channel (trim bit 3 drawn with 4
units; the phase generator's non-overlap delay removed; the bias block's `vbn_ref`
and `vbnc` ports swapped, so that the OTA's NMOS cascodes take the sinks' tap and
the OTA's and the model's gain fall; the model left unknown after power-up; a
swapped sign, a factor of 2 and an accepted garbled reading in the trim procedure;
a finger of the OTA's input pair wired to the other side's gate; the bias block's
sleep pull-up on `vbp` left out; and the range switches' buffer with its stages
swapped, so that the second bank joins in range low; each of these circuit faults
patches the block's cell and its layout script alike and extracts it again) and the
six layout faults of the new drawn blocks (a unit of the Cint bank's bit 4 wired to
bit 3; the bias block's `vbp` pull-up on the wrong sleep line; half of a hold gate
left off `vref`; a range switch's nfet on its pfet's gate; the phase generator's reset
NOR on the wrong delay tap; a decoder inverter on the wrong bit, each caught by LVS)
are patches in `tests/faults/`, each planted by `signoff run` in a copy of the
project. The
datasheet, [`docs/datasheet.md`](docs/datasheet.md), gives the characteristics with
minimum, typical and maximum, the model, the main curves and the records made
outside CI.

## Layout

Each drawn block has a configuration of its own (`signoff/pisco_ota.toml`,
`pisco_cmfb.toml`, `pisco_flip.toml`, `pisco_bias.toml`, `pisco_trimcap.toml`,
`pisco_trimdec.toml`, `pisco_phase.toml`, `pisco_hold.toml`, `pisco_range.toml`) in
which `signoff run` checks DRC (the kit's KLayout deck and Magic's full rules), LVS
against the block's schematic, one or two rows measured on the block alone from its
extracted netlist, and a planted layout fault. The channel's configuration simulates
the same layouts from signoff's extraction with each device's parallel fingers merged
into one (`make pex`, `layout/pex_merge.py`), which runs as fast as the schematic
(`notes/pex-finger-merge.md`), and with the metal4-over-metal3 overlap that Magic
counts across every MIM taken out: the capm, on the top plate's net, screens it, and
the kit's model already holds the whole plate capacitance (84 aF/um2, about 4 % of
every MIM; `notes/layout-mim-overlap.md`, review L6). Every other extracted capacitor
stays.

<!-- drawn:begin -->
<!-- generated by docs/drawn.py from the runs' report.json and spec/table.md; do not edit by hand -->
Run: `.ci/run` on a clean clone of commit ce3827a (the same run as the table of results); each block passed with SIGNOFF PASS, its rows measured on its extracted netlist at the four corners and its planted layout fault caught.

| Block | Area (um2) | Wiring (fF) | DRC | LVS | Rows of the block alone (extracted) | Limit | Worst | Faults | Verdict |
|---|---|---|---|---|---|---|---|---|---|
| pisco_ota | 13057 | 1610 | pass | pass | Open-loop DC gain of the OTA alone, outputs at vref + 20 mV, bias from a bench replica (the channel's row ota_gain) | at least 73 | 74.28 dB (ff_hot) | pass | PASS |
| pisco_cmfb | 949 | 112 | pass | pass | Output common-mode error that the CMFB alone puts into the loop, outputs held at full scale (vref -/+ 0.5 V), a fifth of the channel's 50 mV window | at least -10, at most 10 | 6.9497 mV (ff_hot) | n/a | PASS |
| pisco_flip | 3510 | 409 | pass | pass | Current that the test path delivers to in against what the tester draws, 4 uA, after the 0 pC reading (the channel's row trim_path) | at least -0.1, at most 0.1 | -0.0033873 % (ss_hot) | n/a | PASS |
| pisco_bias | 4380 | 348 | pass | pass | Vds - Vdsat that vbnc leaves a bench copy of an OTA sink under its NMOS cascode, the sink at vbn_ref carrying its 40 uA; at least the architecture's 40 mV bias margin (the channel's row ota_out_margin) | at least 40 | 59.638 mV (ff_hot) | pass | PASS |
| pisco_trimcap | 7188 | 572 | pass | pass | Smallest step of the bank between consecutive codes, 0 to 31, its switch lines from bench sources (no decoder), against half a 40 fF unit: the trim must move the gain at every code (the channel's row trim_step_min, R5) | at least 20 | 35.457 fF (ff_hot) | pass | PASS |
| | | | | | Largest step of the bank between consecutive codes, 0 to 31, its switch lines from bench sources (no decoder), against one and a half 40 fF units: no code may skip the trim's half-code resolution (the channel's row trim_step_max, R5) | at most 60 | 49.503 fF (ss_cold) | | |
| pisco_trimdec | 339 | 57 | pass | pass | Supply current of the decoder alone with its code static, the largest over the 32 codes: it stays powered in sleep, and its share of the channel's 1 uA sleep budget (row sleep_idd) is a tenth; pfets at L = 0.15 um instead of 0.25 um would leak about 120 nA at ff_hot (notes/phase-sleep-leakage.md) | at most 100 | 0.12889 nA (ff_hot) | pass | PASS |
| pisco_phase | 3715 | 586 | pass | pass | Shortest non-overlap gap between the switch phases at any edge, the generator alone with its lines on kit capacitors of the channel's switch gates and wires (the channel's row phase_gap, R13) | at least 3 | 3.8589 ns (ff_hot) | pass | PASS |
| pisco_hold | 102 | 23 | pass | pass | Held output's distance from vref asleep, 0.8 uA of ambient current through each gate (the sleep bench's hold_mv); within the wake row's 50 mV common-mode window, so the first reset after a wake starts inside it | at most 50 | 18.112 mV (ss_cold) | pass | PASS |
| pisco_range | 546 | 117 | pass | pass | Plate B gate's resistance in range high, the largest over the output's swing (0.31 to 1.31 V): with bank 2 at code 31 (4.64 pF) a time constant of at most 20 ns, under 2 % of the range-high settling row's 1.3 us | at most 4300 | 2990.2 ohm (ss_cold) | pass | PASS |
<!-- drawn:end -->

The OTA (left) is mirrored about its vertical axis, side p left and side n right:
tail source, the input pair as one common-centroid row (ABBA fifteen times, 60
fingers of 18 um a side, two dummy fingers at each end), the pair cascodes and the
sinks, the NMOS cascodes, the PMOS sources and cascodes, and the output MIMs. The
CMFB (top right) is mirrored about `vcmfb`, which stays on the axis between the two
Cc. The flip network (bottom right) is one cell, used for both sides of the channel:
the switch row with `out`, `vref`, `pa` and `pb`, and `in` as straight tracks, the
test cell, the `test_en` logic above it and the test loop's 30 x 30 um MIM.

<img src="doc/layout/pisco_ota.png" height="480"> <img src="doc/layout/pisco_cmfb.png" width="420"><br>
<img src="doc/layout/pisco_flip.png" width="800">

The Cint bank (`pisco_trimcap`, 53 x 136 um; one cell for side N's and side P's banks
and for bank 2 of each): the 31 units of 4.32 um in four columns by eight rows, each
bit's units in pairs mirrored through the array's centre (bit 0 beside it, its mirror
slot a dummy), a ring of 28 dummy units with both plates on vss, the two 29 um fixed
plates above and below with their centres mirrored through the same centre, the top
plates joined on metal4 and metal5 to `pa` at the top edge, and the bit switches in
one row a bit on the west side. The bias block (`pisco_bias`, 78 x 56 um): its NMOS
replicas in one row and its PMOS replicas in another, each in the finger width and
direction of the OTA device it copies, with the `vbn_ref` filter (the 0.5/10 um
nfet, its hold switch and the 10 um MIM) at the right and each sleep pull beside its
node. The phase generator (`pisco_phase`, 63 x 59 um): five rows on shared rails, the
inputs and the rest latch at the bottom, the logic, two rows of long-channel delay
pairs, and the four phase drivers along the top edge, where the nine lines leave on
metal4. The trim decoder (`pisco_trimdec`, 34 x 10 um), the output hold
(`pisco_hold`, 5 x 21 um, its two gates mirrored about `vref`) and the range switches
(`pisco_range`, 28 x 19 um, one row: plate A's and plate B's gates, their parking
switches and the buffer).

<img src="doc/layout/pisco_trimcap.png" height="480"> <img src="doc/layout/pisco_bias.png" width="420"><br>
<img src="doc/layout/pisco_phase.png" width="380"> <img src="doc/layout/pisco_trimdec.png" width="200">
<img src="doc/layout/pisco_hold.png" height="160"> <img src="doc/layout/pisco_range.png" width="200">

The pictures are made from the built GDS by `docs/layout_png.py` (`make pictures`).

Beyond the four corners, each block's shortest bench was run once, outside CI, at
seven crossings of the specification's ranges (fast and hot at 1.62 V, the MIM
capacitors against the transistors, the skewed processes at 1.62 V, cold and hot),
with the drawn blocks extracted: no row missed there (`doc/crossings.rst`, which
names each run).

## Interface

| pin | kind | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| pd | analog in | photodiode cathode; photocurrent flows out of the pin; full scale (4 pC, or 8 pC in range high) is read in full at code 15 from pulses of 125 ns and longer, up to 32 uA (range low) and 64 uA (range high), the shortest run (record `make pd-max`) |
| dmy | analog in | matched 10 pF dummy |
| outp, outn | analog out | to the ADC's 2 pF sampling capacitors; `outp - outn = +Q/Cint` |
| trk | digital out | the ADC's track signal, inside the integrate phase |
| vref | analog in | reference and output common mode, vdd/2 |
| ibias | analog in | 10 uA into the pin |
| clk | digital in | high: reset, low: integrate |
| enable | digital in | high: active; low: sleep, asynchronous to `clk`; the first integrate after a whole `clk`-high phase after it rises reads as in steady operation |
| test_en, itest | digital in, analog in | the tester's test path: a known charge through the channel |
| trim4..trim0 | digital in | static code: Cint = 3.40 pF + code x 40 fF, in each bank |
| range | digital in | static full scale: low 4 pC (one bank), high 8 pC (both banks); changed only while `clk` is high, a whole cycle before the integrate that uses it |

The datasheet, [`docs/datasheet.md`](docs/datasheet.md), gives each pin's full
function and the light's timing contract, the phases and their timing diagram, the
test path and the production trim (`trim/pisco_trim.py`), the characteristics with
minimum, typical and maximum over the corners, the real-number model, the main
curves and the records made outside CI.

## Running it

- `make sim`: the whole channel at typical (`chan`, `cycle`, `stab`, `noise`, `phase`,
  `ota`, `trimcap` and `sleep` benches, no mismatch samples), printing their figures; it runs
  every bench and exits non-zero when a row at typical is missed or a run fails.
- `make crossings`: each block's shortest bench (`ota`, `phase`, `trimcap`, `cycle`)
  at the seven corners of `signoff/dev_crossings.toml`, once, outside CI; it writes
  the table in `doc/crossings.rst`.
- `make layout`: the nine drawn blocks' GDS in `build/gds/`, one Magic script each
  (`layout/CELL.tcl`; the six blocks drawn last share their drawing procs, vias, ports
  and gate bars, in `layout/draw.tcl`); `make pex`: their extracted netlists, fingers merged and the
  MIM overlap counted twice taken out, in `build/pex/`; `make pictures`: the layout
  pictures in `doc/layout/`.
- `make model-tb`: the real-number model's self-checking testbench in Icarus Verilog.
- `make sleep-long`: a 10 ms sleep at ss_hot and ff_hot (70 C), outside CI: the floating
  nodes' droop and the wake after it (`signoff/dev_records.toml`).
- `make cycle-range`: the cycle bench's 40 mismatch seeds at ss_cold in range high,
  outside CI (settling and common mode in each seed); `make pd-max`: the largest
  photodiode current that the output follows, full scale in pulses of 1 us down to
  125 ns, at the four corners in both ranges (`signoff/dev_records.toml`).
- `make model-params`: the model bench at the four corners, its parameter files in
  `build/model/params/`; then, outside CI, `make inl` (the model's transfer over full
  scale in 4000 steps at each corner), `make trimstats` (the production trim on 1000
  model dies whose capacitors spread as the kit's MIM corners and mismatch allow) and
  `make fault-model` (the model bench at tt with the fault `cascode_tap` planted in a
  copy); `make plots`: the datasheet's curves in `doc/plots/` from a sign-off run and
  those records.
- `make test`: the project's tests (`pytest`: the trim procedure, the benches'
  measurements, the model bench, the finger merge, the table generators), the model's
  testbench, the layouts and their extraction, then `signoff run` on every
  configuration in `signoff/` side by side (with the planted faults of
  `tests/faults/`), then `signoff/pending`. `.ci/run` installs what it needs and calls
  `make test`.

Tools needed: ngspice 45, Magic and Netgen, KLayout (its Python module for the
pictures), Icarus Verilog 13, Python 3 with numpy and pytest (matplotlib for
`make plots`), the SKY130 kit under `$PDK_ROOT`, and
`signoff`, the sign-off command of this machine (`signoff help`),
which runs every bench at every corner and holds each figure to its row. Its last
line is the verdict: only SIGNOFF PASS is signed off; SIGNOFF OPEN means every
failing item stands in `signoff/pending`.

## Repository

`cells/` the blocks (`pisco_chan.spice` is the top level); `layout/` the drawn
blocks' Magic scripts, their shared drawing procs and the extraction step; `benches/` ngspice decks and command
benches (`pisco_tb.inc` is the chip around the channel: sources with their
impedances, photodiode and dummy models, the ADC's switches and 2 pF); `trim/` the
production trim; `model/` the real-number model, its testbench and reading bench,
and the records' script; `signoff/` the sign-off configurations (the channel's and one for
each drawn block), the copy of the locked limits, the pending list and the crossings
configuration (`dev_crossings.toml`, never run by CI); `tests/` unit tests, their
cases and the planted faults; `docs/` the datasheet and the generators of its
tables and curves, of the README's tables, of the crossing table and of the layout
pictures; `doc/layout/` and `doc/plots/` the pictures;
`doc/design_review.rst` the review table (every finding, its severity, fix and
covering test), `doc/crossings.rst` the crossing runs; `notes/` design failures,
each with its cause and fix.
