"""Small-signal benches of the PISCO channel: the part that `stab` and `noise` share.

A switched-capacitor channel has no DC operating point in its integrate phase:
the OTA inputs and the CMFB's `vcmfb` touch only capacitors (R2). So each
small-signal bench

1. runs the whole channel in a transient from the supply ramp (30 warm-up cycles
   at code 15, no light) and reads the settled node voltages at the end of the
   reset and of the integrate phase of cycle 29;
2. builds the small-signal deck: the same channel with the clock held at a DC
   level (high: reset; low: integrate), so the phase generator itself holds the
   switches, and bench-only noiseless DC paths (100 Mohm with a source at the
   settled voltage, `noisy=0`) across each integration capacitor and each CMFB
   sense capacitor Cc; the photodiode's 10 Gohm leakage is left out of this
   deck, since the DC paths could not hold the input against it;
3. refuses to go on unless the deck's operating point matches the settled
   transient within 5 mV on every node it holds.

Commands run ngspice in $SIGNOFF_DIR with one thread, include $SIGNOFF_HEADER
(models, corner, seed, temperature, vdd) and $SIGNOFF_NETLIST (the leaf cells),
and print only `name = number` lines on standard output; everything else goes
to log files there.
"""

import os
import re
import subprocess

import pisco_meas as pm

PERIOD = 10e-6
WARMUP = 30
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
        except (KeyError, ValueError) as exc:
            raise SimError(f"not run by signoff as a command bench: {exc}") from exc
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
        """Node voltages at the end of reset and of integrate of cycle 29, and
        vout of a 4 pC cycle (cycle 30) for the integration capacitance.

        Also returns v0 and v4, the differential output at the end of integrate
        of cycle 29 (no charge) and of cycle 30 (4 pC): the model bench's transistor
        gain is (v4 - v0)/4 pC."""
        chan = os.path.join(self.root, "cells", "pisco_chan.spice")
        text = self.deck_head("PISCO settled levels for a small-signal bench", chan, 0, "10g")
        text += "\n".join([
            "* 4 pC in cycle 30, ending 1 us before clk rises",
            "Ipd pd 0 pwl(0 0 308u 0 308.01u 4u 309u 4u 309.01u 0)",
            "* Gear integration: the trapezoidal rule rings on switched-capacitor nodes",
            ".option method=gear",
            ".tran 5n 310u 0 250n uic",
            ".save " + " ".join(NODES.values()),
            ".control",
            "run",
            "wrdata settle.dat " + " ".join(NODES.values()),
            ".endc",
            ".end",
            "",
        ])
        self.run(name, text)
        t, v = pm.read_wrdata(os.path.join(self.dir, "settle.dat"), list(NODES))
        reset = {k: pm.sample(t, v[k], pm.end_of_reset(LEVEL_CYCLE, PERIOD)) for k in NODES}
        integ = {k: pm.sample(t, v[k], pm.end_of_integrate(LEVEL_CYCLE, PERIOD)) for k in NODES}
        vout = v["outp"] - v["outn"]
        v4 = pm.sample(t, vout, pm.end_of_integrate(WARMUP, PERIOD))
        v0 = pm.sample(t, vout, pm.end_of_integrate(LEVEL_CYCLE, PERIOD))
        q_read = v4 - v0
        if q_read < 0.2:
            raise SimError(f"the channel gives {q_read:.3g} V for 4 pC: not integrating")
        return {"reset": reset, "integrate": integ, "cint": 4e-12 / q_read, "v0": v0, "v4": v4}


def dc_paths(levels):
    """Bench-only noiseless DC paths at the settled levels (step 2 above)."""
    lv = levels
    lines = ["* bench-only noiseless DC paths at the settled transient's levels (R2)"]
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
    """Control lines that write the operating point of the checked nodes."""
    vecs = " ".join(NODES[k] for k in CHECKED)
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
    for k in CHECKED:
        if NODES[k] not in vals:
            raise SimError(f"operating point of {NODES[k]} missing from {path}")
        out[k] = vals[NODES[k]]
    return out


def op_error(op, levels):
    """Largest deviation of the deck's operating point from the settled levels."""
    return max(abs(op[k] - levels[k]) for k in CHECKED)


def run_held(bench, name, text, config, levels):
    """Run a held-configuration deck (written with op_lines(f"op_{config}.txt")) and
    return its operating point's deviation from the settled transient; refuse
    (SimError) when it exceeds 5 mV, since the analysis would be of another
    circuit (R2)."""
    bench.run(name, text)
    op = read_op(os.path.join(bench.dir, f"op_{config}.txt"))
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
