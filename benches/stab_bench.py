"""stab: phase margins of the PISCO channel's loops (command bench).

Loop gain by a voltage and a current injection at one break point
(Middlebrook's double injection, the result Tian's method gives): the break
is between each OTA output and its net, so the differential loop (through the
flip network and the integration capacitors to the OTA inputs) and the
common-mode loop (through the CMFB's Cc to the sinks' gates) both pass through
it. Antisymmetric injection on the two sides gives the differential loop,
symmetric injection the common-mode loop.

Configurations, with the clock held at DC so the phase generator holds the
switches: reset (clk high: unity-gain short, beta = 1) and integrate (clk low:
the capacitor flipped across the OTA, the CMFB in its integrate phase, only Cc
in the common-mode loop). The operating point is held by the DC paths of
pisco_ac and must match the settled transient within 5 mV (R2). The figures are
defined where figures() and itest_figures() compute them.

The test cell's regulation loop (R17): a break inside pisco_flip's test cell on
side N, between the amplifier's drain (vg: xmamp, its load and the compensation
branch) and the common-gate device's gate (xmcg), in a bench copy of the cells
as signoff gives them (probe_flip). One held deck per case, clock low
(integrate, the phase of the test window), test_en low so that tsum has its DC
path to vref, the tester's DC current through its 10 Mohm and 2 or 30 pF (the
deck reads the capacitance back); the deck's operating point must match the
settled transient within 5 mV, and xmcg must carry the tester's current, the
10 Mohm's and the cell's own standing current, that last within IST_MIN_A to
IST_MAX_A (standing_current).
"""

import copy
import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import netlist_devices as nd  # noqa: E402
import pisco_ac as ac  # noqa: E402
import pisco_meas as pm  # noqa: E402

FSTART, FSTOP, PPD = 10, 1e9, 20
RUNS = {  # name: (vprbp, vprbn, iinjp, iinjn) AC magnitude and phase
    "dmv": ((1, 0), (1, 180), (0, 0), (0, 0)),
    "dmi": ((0, 0), (0, 0), (1, 0), (1, 180)),
    "cmv": ((1, 0), (1, 0), (0, 0), (0, 0)),
    "cmi": ((0, 0), (0, 0), (1, 0), (1, 0)),
}
VECS = ["v(xchan.ota_outp)", "v(xchan.ota_outn)", "v(outp)", "v(outn)",
        "i(v.xchan.vprbp)", "i(v.xchan.vprbn)"]


def deck(bench, chan_file, config, levels):
    clk_dc = "{vdd}" if config == "reset" else "0"
    text = bench.deck_head(f"PISCO stab: loop gain in {config}", chan_file, clk_dc, "1e15")
    text += "Ipd pd 0 0\n"
    text += ac.dc_paths(levels)
    ctl = [".control"] + ac.op_lines(f"op_{config}.txt")
    for run, srcs in RUNS.items():
        for (mag, ph), src in zip(srcs, ["v.xchan.vprbp", "v.xchan.vprbn",
                                         "i.xchan.iinjp", "i.xchan.iinjn"]):
            ctl.append(f"alter @{src}[acmag] = {mag}")
            ctl.append(f"alter @{src}[acphase] = {ph}")
        ctl.append(f"ac dec {PPD} {FSTART} {FSTOP}")
        cols = []
        for k, vec in enumerate(VECS):
            ctl.append(f"let re{k} = real({vec})")
            ctl.append(f"let im{k} = imag({vec})")
            cols += [f"re{k}", f"im{k}"]
        ctl.append(f"wrdata {config}_{run}.dat " + " ".join(cols))
    ctl += [".endc", ".end", ""]
    return text + "\n".join(ctl)


def read_run(path):
    names = []
    for k in range(len(VECS)):
        names += [f"re{k}", f"im{k}"]
    f, v = pm.read_wrdata(path, names)
    return f, [v[f"re{k}"] + 1j * v[f"im{k}"] for k in range(len(VECS))]


def loop_gains(bench, config):
    """(f, T_dm, T_cm) of one configuration from its four runs."""
    out = {}
    for run in RUNS:
        f, (vap, van, vbp, vbn, iprbp, iprbn) = read_run(
            os.path.join(bench.dir, f"{config}_{run}.dat"))
        out[run] = (f, vap, van, vbp, vbn, iprbp, iprbn)
    f = out["dmv"][0]
    # probe current i(vprb) flows from the net (b) to the OTA output (a): i_sent = -i
    _, vap, van, vbp, vbn, _, _ = out["dmv"]
    _, _, _, _, _, ip, inn = out["dmi"]
    t_dm = pm.middlebrook_loop_gain((vap - van) / 2, (vbp - vbn) / 2, -(ip - inn) / 2)
    _, vap, van, vbp, vbn, _, _ = out["cmv"]
    _, _, _, _, _, ip, inn = out["cmi"]
    t_cm = pm.middlebrook_loop_gain((vap + van) / 2, (vbp + vbn) / 2, -(ip + inn) / 2)
    return f, t_dm, t_cm


def figures():
    bench = ac.Bench()
    levels = bench.settled_levels()
    chan_file = os.path.join(bench.dir, "pisco_chan_probe.spice")
    with open(os.path.join(bench.root, "cells", "pisco_chan.spice")) as f:
        probed = ac.probe_chan(f.read())
    with open(chan_file, "w") as f:
        f.write(probed)
    figs = {}
    op_err = 0.0
    for config in ("reset", "integrate"):
        text = deck(bench, chan_file, config, levels[config])
        op_err = max(op_err, ac.run_held(bench, f"stab_{config}", text, config, levels[config]))
        f, t_dm, t_cm = loop_gains(bench, config)
        pm_dm, fc_dm = pm.phase_margin(f, t_dm)
        tag = "rst" if config == "reset" else "int"
        # pm_dm_rst_deg, pm_dm_int_deg, fc_dm_rst_mhz, fc_dm_int_mhz: the differential
        # loop's phase margin and crossover in each configuration
        figs[f"pm_dm_{tag}_deg"] = pm_dm
        figs[f"fc_dm_{tag}_mhz"] = fc_dm / 1e6
        if config == "integrate":
            pm_cm, fc_cm = pm.phase_margin(f, t_cm)
            # pm_cm_deg, fc_cm_mhz: the common-mode loop's, CMFB held in its integrate phase
            figs["pm_cm_deg"] = pm_cm
            figs["fc_cm_mhz"] = fc_cm / 1e6
            # t0_dm_int_db: loop gain at 10 Hz in integrate (the finite-gain error's)
            figs["t0_dm_int_db"] = 20 * math.log10(abs(t_dm[0]))
    # pm_dm_deg: the worse differential phase margin of reset and integrate
    figs["pm_dm_deg"] = min(figs["pm_dm_rst_deg"], figs["pm_dm_int_deg"])
    # the test cell's loop only in range low: the production trim runs there, and its
    # loop (itest's node and the cell) does not see the second bank
    test_op_err = 0.0
    if bench.range == 0:
        test_figs, test_op_err = itest_figures(bench, levels["integrate"])
        figs.update(test_figs)
    # op_err_mv: the worst operating-point mismatch against the settled transient
    figs["op_err_mv"] = max(op_err, test_op_err) * 1e3
    figs.update(ac.settle_figures(levels))
    return figs


# ---------------------------------------------------------------- test cell loop
# (tag, tester's source capacitance, tester's DC current in A)
TEST_CASES = [("2p_0u", "2p", 0.0), ("30p_0u", "30p", 0.0),
              ("2p_4u", "2p", 4e-6), ("30p_4u", "30p", 4e-6)]
R_TESTER = 10e6      # the tester's source resistance (benches/pisco_tb.inc, Ritest)
# the cell's standing current in xmcg: its design gives about 0.5 uA over the
# corners; outside this window the cell is not the one designed
IST_MIN_A, IST_MAX_A = 0.2e-6, 1.5e-6
FLIP_PRB = "xchan.xflipn"
TEST_VECS = [f"v({FLIP_PRB}.vg)", f"v({FLIP_PRB}.vg_prb)", f"i(v.{FLIP_PRB}.vprbt)"]
# xmcg, the common-gate device, by its nets: the extracted netlist renumbers it and
# may draw it as parallel pieces
NFET = "sky130_fd_pr__nfet_01v8"
XMCG = (NFET, "vg", ("tsum", "itest"))


def id_cg(insts):
    """The drain-current parameters of xmcg's pieces on side N."""
    return [f"@m.{FLIP_PRB}.{i}.m{NFET}[id]" for i in insts]


def probe_flip(text):
    """(the cells with a loop-gain probe in pisco_flip's test cell, xmcg's pieces).

    In the one `.subckt pisco_flip` block, every piece of xmcg (an nfet with its
    gate on vg between tsum and itest, found by netlist_devices) gets its gate on
    vg_prb, and before the block's .ends go a series voltage probe from vg
    (xmamp's drain, the driving side) to vg_prb (v(vg_prb) - v(vg), + at xmcg's
    gate) and a current injector into vg, both at zero AC until a run alters
    them. Fails unless exactly one such subcircuit holds such a device, and on
    two device lines of one name.
    """
    try:
        insts = nd.find(text, "pisco_flip", *XMCG)
    except nd.NetlistError as exc:
        raise ac.SimError(f"test cell probe: {exc}") from exc
    if len(set(insts)) != len(insts):
        raise ac.SimError(f"two device lines of one name among xmcg's pieces: {insts}")
    lines = text.splitlines()
    k0 = [k for k, ln in enumerate(lines)
          if re.match(r"\s*\.subckt\s+pisco_flip\s", ln, re.IGNORECASE)][0]
    k1 = [j for j in range(k0 + 1, len(lines)) if re.match(r"\s*\.ends\b", lines[j], re.IGNORECASE)][0]
    done = 0
    for j in range(k0 + 1, k1):
        parts = lines[j].split()
        if parts and parts[0].lower() in insts:
            if parts[2].lower() != "vg":
                raise ac.SimError(f"xmcg's piece {parts[0]}: gate not on its own line as vg")
            parts[2] = "vg_prb"
            lines[j] = " ".join(parts)
            done += 1
    if done != len(insts):
        raise ac.SimError("xmcg's device lines are continued over lines; the probe cannot rewire them")
    lines[k1:k1] = [
        "* loop-gain probe of the test cell (bench only): series voltage source and current injector",
        "vprbt vg_prb vg dc 0 ac 0",
        "iinjt 0 vg dc 0 ac 0",
    ]
    return "\n".join(lines) + "\n", insts


def itest_deck(bench, chan_file, levels, tag, cap, amps, insts):
    """One case of the test cell's loop: clock low, test_en low, tester's DC current."""
    text = bench.deck_head(f"PISCO stab: test cell loop, {tag}", chan_file, "0", "1e15")
    text += "Ipd pd 0 0\n"
    text += ac.dc_paths(levels)
    ctl = [".control",
           f"alter citest = {cap}",
           f"alter @iitest[dc] = {amps:g}"]
    ctl += ac.op_lines(f"op_test_{tag}.txt")
    ctl.append(f"print {' '.join(id_cg(insts))} v(itest) @citest[capacitance] > cur_test_{tag}.txt")
    for run, (vmag, imag) in (("v", (1, 0)), ("i", (0, 1))):
        ctl += [f"alter @v.{FLIP_PRB}.vprbt[acmag] = {vmag}",
                f"alter @i.{FLIP_PRB}.iinjt[acmag] = {imag}",
                f"ac dec {PPD} {FSTART} {FSTOP}"]
        cols = []
        for k, vec in enumerate(TEST_VECS):
            ctl += [f"let re{k} = real({vec})", f"let im{k} = imag({vec})"]
            cols += [f"re{k}", f"im{k}"]
        ctl.append(f"wrdata test_{tag}_{run}.dat " + " ".join(cols))
    ctl += [".endc", ".end", ""]
    return text + "\n".join(ctl)


def read_test_currents(path):
    """(xmcg's drain current, the sum of its pieces, v(itest), the tester's
    capacitance) from a `print` of them."""
    vals = {}
    try:
        with open(path) as f:
            for line in f:
                m = re.match(r"\s*(\S+)\s*=\s*(\S+)\s*$", line)
                if m:
                    vals[m.group(1).lower()] = float(m.group(2))
    except (OSError, ValueError) as exc:
        raise ac.SimError(f"test cell currents not readable from {path}: {exc}") from exc
    id_key = [k for k in vals if k.endswith("[id]")]
    if not id_key or "v(itest)" not in vals or "@citest[capacitance]" not in vals:
        raise ac.SimError(f"{path}: xmcg's current, v(itest) or the tester's capacitance missing")
    return sum(vals[k] for k in id_key), vals["v(itest)"], vals["@citest[capacitance]"]


def standing_current(i_cg, i_tester, v_itest, r_tester=R_TESTER):
    """The cell's standing current in xmcg: its drain current less the tester's
    current and the tester's resistor's. Fails (MeasureError) unless it lies within
    IST_MIN_A to IST_MAX_A: xmcg must carry the intended current."""
    vals = [float(i_cg), float(i_tester), float(v_itest)]
    if not all(math.isfinite(v) for v in vals):
        raise pm.MeasureError("test cell current or itest voltage not finite")
    ist = vals[0] - vals[1] - vals[2] / r_tester
    if not IST_MIN_A <= ist <= IST_MAX_A:
        raise pm.MeasureError(
            f"xmcg carries {vals[0] * 1e6:.3f} uA with {vals[1] * 1e6:.3f} uA from the tester: "
            f"standing current {ist * 1e6:.3f} uA, not within {IST_MIN_A * 1e6:g} to "
            f"{IST_MAX_A * 1e6:g} uA")
    return ist


def worst_margin(margins):
    """(tag, margin) of the smallest phase margin of {tag: degrees}; fails on an
    empty or non-finite input."""
    if not margins:
        raise pm.MeasureError("no phase margins to pick from")
    for tag, v in margins.items():
        if not math.isfinite(v):
            raise pm.MeasureError(f"phase margin of {tag} is not finite")
    tag = min(margins, key=lambda k: margins[k])
    return tag, margins[tag]


def itest_loop_gain(bench, tag):
    """(f, T) of one test-cell case from its voltage and current runs."""
    names = []
    for k in range(len(TEST_VECS)):
        names += [f"re{k}", f"im{k}"]
    runs = {}
    for run in ("v", "i"):
        f, v = pm.read_wrdata(os.path.join(bench.dir, f"test_{tag}_{run}.dat"), names)
        runs[run] = (f, [v[f"re{k}"] + 1j * v[f"im{k}"] for k in range(len(TEST_VECS))])
    f, (va, vb, _) = runs["v"]
    fi, (_, _, iprb) = runs["i"]
    if len(fi) != len(f) or np.any(fi != f):
        raise pm.MeasureError(f"test {tag}: the two runs' frequencies differ")
    # the probe current flows from vg_prb (b) to vg (a): the current sent into b is -i
    return f, pm.middlebrook_loop_gain(va, vb, -iprb)


def itest_figures(bench, levels):
    """The test cell's loop figures (docstring above)."""
    with open(bench.netlist) as f:
        probed, insts = probe_flip(f.read())
    tb = copy.copy(bench)
    tb.netlist = os.path.join(bench.dir, "cells_test_probe.spice")
    with open(tb.netlist, "w") as f:
        f.write(probed)
    chan = os.path.join(bench.root, "cells", "pisco_chan.spice")
    figs, margins, op_err = {}, {}, 0.0
    for tag, cap, amps in TEST_CASES:
        text = itest_deck(tb, chan, levels, tag, cap, amps, insts)
        op_err = max(op_err, ac.run_held(tb, f"stab_test_{tag}", text, f"test_{tag}", levels))
        i_cg, v_itest, c_itest = read_test_currents(os.path.join(bench.dir, f"cur_test_{tag}.txt"))
        if abs(c_itest / (float(cap.rstrip("p")) * 1e-12) - 1) > 1e-3:
            raise ac.SimError(f"test {tag}: the tester's capacitance is {c_itest:g} F, not {cap}")
        ist = standing_current(i_cg, amps, v_itest)
        if tag == "2p_0u":
            # ist_ua: the cell's standing current in xmcg, tester at 0 uA, 2 pF
            figs["ist_ua"] = ist * 1e6
        f, t = itest_loop_gain(bench, tag)
        margins[tag], _ = pm.phase_margin(f, t)
    # pm_test_2p_0u_deg ... pm_test_30p_4u_deg: each case's margin; pm_test_deg the worst
    for tag, _, _ in TEST_CASES:
        figs[f"pm_test_{tag}_deg"] = margins[tag]
    figs["pm_test_deg"] = worst_margin(margins)[1]
    return figs, op_err


def main():
    return pm.report("stab", figures, ac.ERRORS)


if __name__ == "__main__":
    sys.exit(main())
