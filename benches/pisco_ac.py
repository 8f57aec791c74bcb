"""Small-signal benches of the PISCO channel: the part that `stab` and `noise` share.

A switched-capacitor channel has no DC operating point in its integrate phase:
the OTA inputs and the CMFB's `vcmfb` touch only capacitors (R2). So each
small-signal bench

1. runs the whole channel in a transient from its settled state (tb_settled in
   benches/pisco_tb.inc: six warm-up cycles at code 15, no light, the last two of
   which must agree within pisco_meas's settle bounds) and reads the node voltages
   at the end of the reset and of the integrate phase of the last warm-up cycle;
2. builds the small-signal deck: the same channel with the clock held at a DC
   level (high: reset; low: integrate), so the phase generator itself holds the
   switches, and bench-only noiseless DC paths (100 Mohm with a source at the
   settled voltage, `noisy=0`) across each integration capacitor and each CMFB
   sense capacitor Cc; the photodiode's 10 Gohm leakage is left out of this
   deck, since the DC paths could not hold the input against it;
3. starts each held deck's operating point from the phase generator's nets in the
   settled transient (.nodeset): with the clock at DC its rest latch holds either
   state; and refuses to go on unless the operating point matches the settled
   transient within 5 mV on every node it holds and every phase line is at the held
   clock's level.

Commands run ngspice in $SIGNOFF_DIR with one thread, include $SIGNOFF_HEADER
(models, corner, seed, temperature, vdd) and $SIGNOFF_NETLIST (the leaf cells),
and print only `name = number` lines on standard output; everything else goes
to log files there.
"""

import os
import re
import subprocess

import netlist_devices as nd
import pisco_meas as pm

PERIOD = 10e-6
WARMUP = 6               # warm-up cycles from the settled channel, 0..5
OP_MATCH_V = 5e-3
# DC path resistance: 100 Mohm, not the plan's 1 Tohm, which junction and gate
# leakage and ngspice's gmin outweigh (the operating point then drifts by volts at
# 1 Tohm and by 6.7 mV at 1 Gohm at 70 C; notes/stab-dc-path.md). Its corners with
# Cc (0.3 pF) and Cint (4 pF) are 5 kHz and 0.4 kHz, more than two decades below the
# loops' crossovers (MHz); it makes no noise (noisy=0), and the CDS weight at 5 kHz
# is 0.025, so the noise it reshapes is negligible.
RDC = 1e8
LEVEL_CYCLE = WARMUP - 1
# channel nodes held or checked, as the transient names them
NODES = {
    "outp": "v(outp)",
    "outn": "v(outn)",
    "pd": "v(pd)",
    "dmy": "v(dmy)",
    "vcmfb": "v(xchan.vcmfb)",
    "pa_n": "v(xchan.pa_n)",
    "pb_n": "v(xchan.pb_n)",
    "pa_p": "v(xchan.pa_p)",
    "pb_p": "v(xchan.pb_p)",
}
CHECKED = ["outp", "outn", "pd", "dmy", "vcmfb"]
# the phase lines that the held clock must set, high (1) or low (0) in reset and in
# integrate; slp low: the phase generator awake, since its rest latch can hold either
# state with the clock at DC, and at rest the hold keeps the outputs within mV of the
# levels while the channel is another circuit
PHASES = {"v(xchan.phr)": (1, 0), "v(xchan.phe)": (1, 0), "v(xchan.phi)": (0, 1),
          "v(xchan.slp)": (0, 0)}


class SimError(Exception):
    """A simulation failed or its result cannot be read."""


class Bench:
    """The environment that signoff gives a command bench."""

    def __init__(self):
        try:
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.dir = os.environ["SIGNOFF_DIR"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            # range of the run: a row's `at = {range = 1}`, else range low
            self.range = float(os.environ.get("SIGNOFF_RANGE", "0"))
        except (KeyError, ValueError) as exc:
            raise SimError(f"not run by signoff as a command bench: {exc}") from exc
        if self.range not in (0.0, 1.0):
            raise SimError(f"range {self.range:g}: the channel has range 0 (4 pC) and 1 (8 pC)")
        self.root = os.getcwd()
        with open(os.path.join(self.dir, ".spiceinit"), "w") as f:
            f.write("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")

    def deck_head(self, title, chan_file, clk_dc, rleak):
        return "\n".join([
            title,
            f".include {self.header}",
            f".include {self.netlist}",
            f".include {chan_file}",
            ".param tb_citest=2p",
            f".include {os.path.join(self.root, 'benches', 'pisco_tb.inc')}",
            "* after the fixture, so that these win over its defaults",
            f".param tb_clk_dc={clk_dc} tb_rleak={rleak}",
            f".param range={self.range:g}",
            "* code 15 = 01111",
            "Vb4 b4_src 0 0",
            "Vb3 b3_src 0 {vdd}",
            "Vb2 b2_src 0 {vdd}",
            "Vb1 b1_src 0 {vdd}",
            "Vb0 b0_src 0 {vdd}",
            "Vten ten_src 0 0",
            "Iitest itest 0 0",
            "",
        ])

    def run(self, name, text):
        """Write DECK name.sp in the run folder and run ngspice on it."""
        deck = os.path.join(self.dir, name + ".sp")
        log = os.path.join(self.dir, name + ".log")
        with open(deck, "w") as f:
            f.write(text)
        with open(log, "w") as out:
            proc = subprocess.run(["ngspice", "-b", deck], cwd=self.dir, stdout=out,
                                  stderr=subprocess.STDOUT, timeout=1800)
        if proc.returncode != 0:
            raise SimError(f"ngspice failed on {name}.sp (exit {proc.returncode}); see {log}")
        with open(log) as f:
            for line in f:
                if re.search(r"\berror\b", line, re.IGNORECASE) and "Simulation executed" not in line:
                    raise SimError(f"ngspice reported an error on {name}.sp: {line.strip()}")
        return log

    # ---------------------------------------------------------- settled levels
    def settled_levels(self, name="settle"):
        """Node voltages at the end of reset and of integrate of the last warm-up
        cycle, and vout of a 4 pC cycle after it for the integration capacitance.

        Also returns v0 and v4, the differential output at the end of integrate
        of the last warm-up cycle (no charge) and of the 4 pC cycle: the model bench's
        transistor gain is (v4 - v0)/4 pC; and settle_dm, settle_cm, the change of vout
        and of the common mode over the last warm-up cycle (pisco_meas.settle_change,
        which fails beyond its bounds)."""
        chan = os.path.join(self.root, "cells", "pisco_chan.spice")
        text = self.deck_head("PISCO settled levels for a small-signal bench", chan, 0, "10g")
        t4 = WARMUP * PERIOD * 1e6 + 8
        with open(self.netlist) as f:
            phase = [f"v(xchan.xphase.{n})" for n in phase_nets(f.read())]
        vecs = list(NODES.values()) + ["v(vref)"] + phase
        text += "\n".join([
            ".param tb_settled=1",
            f"* 4 pC in cycle {WARMUP}, ending 1 us before clk rises",
            f"Ipd pd 0 pwl(0 0 {t4:g}u 0 {t4 + 0.01:g}u 4u {t4 + 1:g}u 4u {t4 + 1.01:g}u 0)",
            "* Gear integration: the trapezoidal rule rings on switched-capacitor nodes",
            ".option method=gear",
            f".tran 5n {(WARMUP + 1) * PERIOD * 1e6:g}u 0 250n",
            ".save " + " ".join(vecs),
            ".control",
            "run",
            "wrdata settle.dat " + " ".join(vecs),
            ".endc",
            ".end",
            "",
        ])
        self.run(name, text)
        t, v = pm.read_wrdata(os.path.join(self.dir, "settle.dat"), list(NODES) + ["vref"] + phase)
        settle_dm, settle_cm = pm.settle_change(t, v["outp"] - v["outn"],
                                                (v["outp"] + v["outn"]) / 2 - v["vref"],
                                                PERIOD, LEVEL_CYCLE)
        reset = {k: pm.sample(t, v[k], pm.end_of_reset(LEVEL_CYCLE, PERIOD)) for k in list(NODES) + phase}
        integ = {k: pm.sample(t, v[k], pm.end_of_integrate(LEVEL_CYCLE, PERIOD)) for k in list(NODES) + phase}
        vout = v["outp"] - v["outn"]
        v4 = pm.sample(t, vout, pm.end_of_integrate(WARMUP, PERIOD))
        v0 = pm.sample(t, vout, pm.end_of_integrate(LEVEL_CYCLE, PERIOD))
        q_read = v4 - v0
        if q_read < 0.2:
            raise SimError(f"the channel gives {q_read:.3g} V for 4 pC: not integrating")
        return {"reset": reset, "integrate": integ, "cint": 4e-12 / q_read, "v0": v0, "v4": v4,
                "settle_dm": settle_dm, "settle_cm": settle_cm}


def settle_figures(levels):
    """settle_dm_uv, settle_cm_uv: the settling transient's change over its last warm-up
    cycle (settled_levels)."""
    return {"settle_dm_uv": levels["settle_dm"] * 1e6, "settle_cm_uv": levels["settle_cm"] * 1e6}


def phase_nets(text):
    """The nets of `.subckt pisco_phase` but its ports, in the netlist that signoff gives
    (its schematic: its nets keep their names); fails unless there are some."""
    try:
        body = nd.subckt_body(text, "pisco_phase")
    except nd.NetlistError as exc:
        raise SimError(f"phase generator: {exc}") from exc
    head = [ln for ln in nd.logical_lines(text)
            if re.match(r"\.subckt\s+pisco_phase(\s|$)", ln, re.IGNORECASE)][0]
    ports = {p.lower() for p in head.split()[2:] if "=" not in p}
    nets = []
    for ln in body:
        tokens = ln.lower().split()
        if not tokens or tokens[0][0] in ".*":
            continue
        plain = [tok for tok in tokens[1:] if "=" not in tok]
        nodes = plain[:-1] if tokens[0][0] == "x" else plain[:2]
        nets += [n for n in nodes if n not in ports and n not in nets and n != "0"]
    if not nets:
        raise SimError("the phase generator has no nets of its own")
    return nets


def phase_nodesets(levels, instance="xchan.xphase"):
    """`.nodeset` of every net of the phase generator at its level in a transient
    (levels' keys v(INSTANCE.NET)): with the clock at DC its rest latch holds either
    state, and the operating point takes the transient's."""
    sets = [f"{k}={v:.6g}" for k, v in levels.items() if k.startswith(f"v({instance}.")]
    if not sets:
        raise SimError("no phase generator levels to start the operating point from")
    lines = ["* the phase generator's nets at the settled transient's levels (initial guess only)"]
    lines += [".nodeset " + " ".join(sets[k:k + 6]) for k in range(0, len(sets), 6)]
    return lines


def awake_start(bench, name, deck):
    """A block deck that holds pisco_phase's clock low (`Vclk clk_src 0 0`, instance
    `xphase`) with `.nodeset` lines inserted before its `.control`: the nets of the phase
    generator at the end of a 12 us transient of the generator alone (NAME.sp: enable
    high, its clock through 1 kohm rising at 1 us and falling at 6 us), awake in
    integrate whatever state its own operating point found. The nets sit at logic levels
    that the deck's loads do not move; they only start the deck's operating points."""
    lines = deck.splitlines()
    clk = [k for k, ln in enumerate(lines) if re.fullmatch(r"\s*vclk\s+clk_src\s+0\s+0\s*", ln, re.I)]
    ctl = [k for k, ln in enumerate(lines) if re.match(r"\s*\.control\b", ln, re.I)]
    inst = [ln for ln in lines if re.match(r"\s*xphase\s", ln, re.I) and ln.split()[-1] == "pisco_phase"]
    if len(clk) != 1 or len(ctl) != 1 or clk[0] > ctl[0] or len(inst) != 1:
        raise SimError("expected one `Vclk clk_src 0 0` and one xphase ... pisco_phase before "
                       "one .control in the deck")
    with open(bench.netlist) as f:
        cells = f.read()
    nets = phase_nets(cells)
    head = [ln for ln in nd.logical_lines(cells)
            if re.match(r"\.subckt\s+pisco_phase(\s|$)", ln, re.IGNORECASE)][0]
    ports = [p.lower() for p in head.split()[2:] if "=" not in p]
    pins = {"enable": "vdd", "vss": "0"}
    vecs = [f"v(xphase.{n})" for n in nets]
    run = [f"PISCO phase generator alone, awake in integrate for {name}",
           f".include {bench.header}", f".include {bench.netlist}",
           "Vsup vdd 0 {vdd}",
           "Vclk clk_src 0 pwl(0 0 1u 0 1.002u {vdd} 6u {vdd} 6.002u 0)",
           "Rclk clk_src clk 1k",
           "xphase " + " ".join(pins.get(p, p) for p in ports) + " pisco_phase",
           ".save " + " ".join(vecs), ".control", "tran 10n 12u",
           f"wrdata {name}.dat " + " ".join(vecs), ".endc", ".end", ""]
    bench.run(name, "\n".join(run))
    t, v = pm.read_wrdata(os.path.join(bench.dir, f"{name}.dat"), vecs)
    sets = phase_nodesets({k: float(v[k][-1]) for k in vecs}, "xphase")
    return "\n".join(lines[:ctl[0]] + sets + lines[ctl[0]:]) + "\n"


def dc_paths(levels):
    """Bench-only noiseless DC paths at the settled levels (step 2 above), and the phase
    generator's nodesets."""
    lv = levels
    lines = phase_nodesets(levels)
    lines.append("* bench-only noiseless DC paths at the settled transient's levels (R2)")
    for side in ("n", "p"):
        v = lv[f"pa_{side}"] - lv[f"pb_{side}"]
        lines.append(f"Rdc_ci{side} xchan.pa_{side} dc_ci{side} {RDC:g} noisy=0")
        lines.append(f"Vdc_ci{side} dc_ci{side} xchan.pb_{side} dc {v:.9g}")
    for out in ("outp", "outn"):
        v = lv[out] - lv["vcmfb"]
        lines.append(f"Rdc_cc{out} {out} dc_cc{out} {RDC:g} noisy=0")
        lines.append(f"Vdc_cc{out} dc_cc{out} xchan.vcmfb dc {v:.9g}")
    return "\n".join(lines) + "\n"


def op_lines(fname):
    """Control lines that write the operating point of the checked nodes and phases."""
    vecs = " ".join([NODES[k] for k in CHECKED] + list(PHASES))
    return ["op", f"print {vecs} > {fname}"]


def read_op(path):
    """Read `print` output of the checked nodes: lines `v(x) = number`."""
    vals = {}
    try:
        with open(path) as f:
            for line in f:
                m = re.match(r"\s*(v\([^)]*\))\s*=\s*(\S+)", line)
                if m:
                    vals[m.group(1)] = float(m.group(2))
    except (OSError, ValueError) as exc:
        raise SimError(f"operating point not readable from {path}: {exc}") from exc
    out = {}
    for k, vec in [(k, NODES[k]) for k in CHECKED] + [(vec, vec) for vec in PHASES]:
        if vec not in vals:
            raise SimError(f"operating point of {vec} missing from {path}")
        out[k] = vals[vec]
    return out


def phase_check(op, clock, vdd):
    """Fail (SimError) unless every phase line of PHASES lies within 10 % of vdd of its
    level for the held clock ('reset' or 'integrate')."""
    col = 0 if clock == "reset" else 1
    for vec, levels in PHASES.items():
        want = levels[col] * vdd
        if abs(op[vec] - want) > 0.1 * vdd:
            raise SimError(f"{clock}: {vec} is {op[vec]:.3g} V, not {want:.3g} V: the phase "
                           "generator does not hold the configuration (at rest?)")


def op_error(op, levels):
    """Largest deviation of the deck's operating point from the settled levels."""
    return max(abs(op[k] - levels[k]) for k in CHECKED)


def run_held(bench, name, text, config, levels):
    """Run a held-configuration deck (written with op_lines(f"op_{config}.txt")) and
    return its operating point's deviation from the settled transient; refuse
    (SimError) when it exceeds 5 mV or a phase line is not at the level of the held
    clock (config 'reset', else integrate), since the analysis would be of another
    circuit (R2)."""
    bench.run(name, text)
    op = read_op(os.path.join(bench.dir, f"op_{config}.txt"))
    phase_check(op, "reset" if config == "reset" else "integrate", bench.vdd)
    err = op_error(op, levels)
    if err > OP_MATCH_V:
        raise SimError(f"{config}: operating point differs from the settled transient by "
                       f"{err * 1e3:.1f} mV (limit 5 mV): the analysis would be of another circuit")
    return err


ERRORS = (SimError, pm.MeasureError, OSError, ValueError)


def probe_chan(text):
    """The channel with a loop-gain probe between the OTA's outputs and the rest.

    Renames the OTA instance's output nodes (its third and fourth) to
    ota_outp/ota_outn and adds, inside the subcircuit, a series voltage probe
    from each OTA output to its net (v(out) - v(ota_out), + at the net) and a
    current injector into each OTA output, all with zero AC magnitude until a
    run alters them. Fails unless exactly one `xota ... pisco_ota` line with
    outputs outp and outn is found.
    """
    lines = text.splitlines()
    hits = [k for k, ln in enumerate(lines)
            if re.match(r"\s*xota\s", ln, re.IGNORECASE) and ln.split()[-1] == "pisco_ota"]
    if len(hits) != 1:
        raise SimError(f"expected one xota ... pisco_ota line in the channel, found {len(hits)}")
    k = hits[0]
    parts = lines[k].split()
    if parts[3:5] != ["outp", "outn"]:
        raise SimError(f"the OTA's outputs are {parts[3:5]}, not outp outn")
    parts[3:5] = ["ota_outp", "ota_outn"]
    lines[k] = " ".join(parts)
    probe = [
        "* loop-gain probe (bench only): series voltage sources and current injectors",
        "vprbp outp ota_outp dc 0 ac 0",
        "vprbn outn ota_outn dc 0 ac 0",
        "iinjp 0 ota_outp dc 0 ac 0",
        "iinjn 0 ota_outn dc 0 ac 0",
    ]
    ends = [j for j, ln in enumerate(lines) if re.match(r"\s*\.ends\b", ln, re.IGNORECASE)]
    if len(ends) != 1:
        raise SimError("expected one .ends in the channel file")
    lines[ends[0]:ends[0]] = probe
    return "\n".join(lines) + "\n"
