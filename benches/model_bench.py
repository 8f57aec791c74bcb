#!/usr/bin/env python3
"""model: the real-number model of the channel, its parameters from block simulations
at the corner, against one transistor channel at the same corner (command bench).

signoff runs this once per corner, from the project's root, with the SIGNOFF_*
environment of a command bench. Every deck includes $SIGNOFF_HEADER (the corner's
models, supply and temperature) and $SIGNOFF_NETLIST (the blocks, the drawn ones
extracted), and runs in $SIGNOFF_DIR. Nothing is shared with other benches or kept.
The run's range is SIGNOFF_RANGE (unset or 0: range low, 4 pC full scale; 1: range
high, 8 pC): the channel transient, the noise estimate, the OTA's input slope and the
model's readings are in that range; the network is read in both.

Block simulations, each a deck of its own:
  net    benches/model_net.sp: both sides' flip network, trim array, range switches
         and bank 2 held in integrate; at every code, in range low, cf (the capacitance
         from `out` to `in`: Cint and the flip's stray across it) and cin (the summing
         node's whole capacitance but the OTA's), and in range high what bank 2 adds to
         each (cf2, cin2); side N's test path in DC (its current gain and standing
         current). cf, cin, cf2 and cin2 are fitted as a code-0 value plus one value a
         bit, the form the model takes; the fit must hold every code within FIT_TOL.
  ota    benches/model_ota.sp: the OTA with its bias; its DC transfer with the outputs
         held (vid that holds each vod, inputs falling as in integrate by beta/2 of
         vod, beta at code 15 in the run's range) and its input capacitance.
  chan   the whole channel from its settled state (pisco_ac.Bench.settled_levels, in
         the run's range): six warm-up cycles at code 15, the last read as 0 pC, then
         4 pC. V0 gives the residual offset and common mode; (V4 - V0)/4 pC is the
         transistor gain.
  noise  the noise estimate at the same settled levels (noise_bench.estimate).
The parameters go to model_params.txt (the noise included) and model_params_quiet.txt
(vn_rms = 0: the transistor channel is noiseless in a transient); the model
(model/pisco_chan.sv) runs in Icarus through model/tb_read.sv on the quiet file.

The figures (defined where figures() returns them) are the model's, but for the
channel transient's settle figures; every other number goes to lines without '='
(info). Exits non-zero, with no figure, when a simulation fails, a result is missing
or garbled, or a block does not do what is measured.
"""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import noise_bench as nbench  # noqa: E402
import pisco_ac as ac  # noqa: E402
import pisco_meas as pm  # noqa: E402

Q_FS = 4e-12            # C: the transistor run's charge (4 uA for 1 us), in both ranges
GAIN_TARGET = 0.25e12   # V/C in range low; range high halves it
V_FS = 1.0              # V: full scale
# largest misfit of the per-bit form, relative to that code's value: tight for cf, which
# sets the gain; loose for cin, which enters only through beta in 1/(A beta), below 1e-3
# of a reading (at ss_cold one code's off units read 0.4 % low in cin: their plates'
# parking switches sit near their dead zone, and the operating point leaves one such
# plate partly floating)
FIT_TOL = {"cf": 2e-4, "cin": 2e-2, "cf2": 2e-4, "cin2": 2e-2}
# bank 2 is bank 1's copy: at code 15 what range high adds to cf must be within this of cf
BANK2_MATCH = 0.05
VID_MAX = 0.05          # V: the transfer table ends where the OTA needs more input than this
VOD_NEEDED = (-0.2, 1.1)  # V: the table must cover the channel's swing, full scale and more
INL_STEPS = 32
MARK = "* input common-mode slope, written in here by benches/model_bench.py"
KEYS = (["cf0"] + [f"cf_bit{i}" for i in range(5)] + ["cin0"] + [f"cin_bit{i}" for i in range(5)]
        + ["cf2_0"] + [f"cf2_bit{i}" for i in range(5)]
        + ["cin2_0"] + [f"cin2_bit{i}" for i in range(5)]
        + ["vos", "vcm", "vn_rms", "test_gain", "i_stand", "seed"])


class ModelError(Exception):
    """A block simulation or the model gave no usable result."""


ERRORS = ac.ERRORS + (ModelError, subprocess.SubprocessError)


# ---------------------------------------------------------------- reading results
def read_table(path, ncol):
    """Rows of a whitespace table of ncol numbers a row; fails on a missing file,
    a wrong column count, a value that is not a finite number, or no rows."""
    try:
        with open(path) as f:
            lines = [ln.split() for ln in f if ln.strip()]
    except OSError as exc:
        raise ModelError(f"no result file {path}: {exc}") from exc
    rows = []
    for k, parts in enumerate(lines):
        if len(parts) != ncol:
            raise ModelError(f"{path} line {k + 1}: {len(parts)} columns, expected {ncol}")
        try:
            row = [float(x) for x in parts]
        except ValueError as exc:
            raise ModelError(f"{path} line {k + 1}: not a number") from exc
        if not all(math.isfinite(x) for x in row):
            raise ModelError(f"{path} line {k + 1}: not finite")
        rows.append(row)
    if not rows:
        raise ModelError(f"{path}: no rows")
    return np.array(rows)


def fit_bits(codes, values, name, tol):
    """value(code) = v0 + sum_i bit_i(code) x vb_i by least squares over the codes
    given (every code 0..31 once); returns (v0, [vb0..vb4], the largest misfit).
    Fails when a code is missing or repeated, or when the fit misses a code by more
    than tol of it."""
    codes = [int(round(c)) for c in codes]
    if sorted(codes) != list(range(32)):
        raise ModelError(f"{name}: the codes read are not 0 to 31 once each")
    values = np.asarray(values, dtype=float)
    if not np.all(values > 0):
        raise ModelError(f"{name}: a capacitance is not positive")
    a = np.array([[1.0] + [float((c >> i) & 1) for i in range(5)] for c in codes])
    coef, *_ = np.linalg.lstsq(a, values, rcond=None)
    miss = float(np.max(np.abs(a @ coef - values) / values))
    if miss > tol:
        raise ModelError(f"{name}: a code-0 value plus one value a bit misses a code by "
                         f"{miss * 100:.3f} % (limit {tol * 100:.2f} %)")
    return float(coef[0]), [float(x) for x in coef[1:]], miss


def ota_table(vod, vid):
    """The OTA's transfer as the model takes it: (vod, vid - vid at vod = 0), kept
    from vod = 0 outwards while vid rises with vod and stays within VID_MAX of its
    value at 0. Fails when the sweep has no point at 0, vid falls next to 0, or the
    kept table does not cover VOD_NEEDED."""
    vod, vid = np.asarray(vod, float), np.asarray(vid, float)
    if len(vod) < 3 or np.any(np.diff(vod) <= 0):
        raise ModelError("the OTA sweep's vod does not rise")
    k0 = int(np.argmin(np.abs(vod)))
    if abs(vod[k0]) > 1e-9:
        raise ModelError("the OTA sweep has no point at vod = 0")
    x = vid - vid[k0]
    hi = k0
    while hi + 1 < len(vod) and x[hi + 1] > x[hi] and abs(x[hi + 1]) <= VID_MAX:
        hi += 1
    lo = k0
    while lo - 1 >= 0 and x[lo - 1] < x[lo] and abs(x[lo - 1]) <= VID_MAX:
        lo -= 1
    if hi == k0 or lo == k0:
        raise ModelError("the OTA's input does not rise with its output next to vod = 0")
    if vod[lo] > VOD_NEEDED[0] or vod[hi] < VOD_NEEDED[1]:
        raise ModelError(f"the OTA holds its output only from {vod[lo]:.3f} to {vod[hi]:.3f} V "
                         f"within {VID_MAX * 1e3:.0f} mV of input; the channel needs "
                         f"{VOD_NEEDED[0]} to {VOD_NEEDED[1]} V")
    return vod[lo:hi + 1], x[lo:hi + 1]


def gain_db_at(tvod, tvid, v):
    """The secant gain v / vid(v) in dB at v (the slope between the neighbours of 0 at
    v = 0), from the table."""
    if v == 0:
        k0 = int(np.argmin(np.abs(tvod)))
        a = (tvod[k0 + 1] - tvod[k0 - 1]) / (tvid[k0 + 1] - tvid[k0 - 1])
    else:
        a = v / float(np.interp(v, tvod, tvid))
    if not a > 0:
        raise ModelError(f"the OTA's gain at {v} V is not positive")
    return 20 * math.log10(a)


_READ = re.compile(r"^read path=(\w+) code=(\d+) q_pc=(\S+) v=(\S+)\s*$")


def parse_readings(text):
    """[(path, code, q in C, v in V)] from model/tb_read.sv's output; fails unless its
    last line `done readings=M` counts the readings, or on a garbled reading."""
    out, done = [], None
    for line in text.splitlines():
        if line.startswith("read "):
            m = _READ.match(line)
            if not m:
                raise ModelError(f"garbled reading: {line!r}")
            try:
                q, v = float(m.group(3)) * 1e-12, float(m.group(4))
            except ValueError:
                raise ModelError(f"garbled reading: {line!r}") from None
            if not (math.isfinite(q) and math.isfinite(v)):
                raise ModelError(f"reading not finite: {line!r}")
            out.append((m.group(1), int(m.group(2)), q, v))
        elif line.startswith("done readings="):
            done = int(line.split("=", 1)[1])
    if done is None:
        raise ModelError("the model's reading bench did not finish (no `done` line)")
    if done != len(out) or not out:
        raise ModelError(f"the model's reading bench counted {done} readings, {len(out)} read")
    return out


def step_charges(readings, qmax, steps):
    """The charges k/steps x qmax of a sweep's readings, exact (the reading bench prints
    them to 1e-6 pC, a rounding that would show in the INL); fails unless the
    readings are the steps in order, each printed within 1e-6 pC of its charge."""
    q = [k * qmax / steps for k in range(steps + 1)]
    if len(readings) != len(q) or any(abs(r[2] - x) > 1e-18 for r, x in zip(readings, q)):
        raise ModelError(f"the model's sweep did not read the {steps + 1} charges asked for")
    return q


def inl_pct(q, v):
    """Largest |v - the line through the first and last points|, in % of the span
    v[-1] - v[0], over charges q that rise; fails on fewer than 3 points, charges
    that do not rise, or a span that is not positive."""
    q, v = np.asarray(q, float), np.asarray(v, float)
    if len(q) < 3 or np.any(np.diff(q) <= 0):
        raise ModelError("INL needs at least three readings at rising charge")
    span = v[-1] - v[0]
    if not span > 0:
        raise ModelError(f"the transfer spans {span:.4g} V: not a transfer")
    line = v[0] + span * (q - q[0]) / (q[-1] - q[0])
    return float(np.max(np.abs(v - line)) / span * 100)


def agree_pct(g_model, g_tran):
    """Model gain against transistor gain, in %."""
    if not g_tran > 0 or not g_model > 0:
        raise ModelError(f"a gain is not positive (model {g_model}, transistors {g_tran})")
    return (g_model / g_tran - 1) * 100


def params_text(p, table, corner, quiet=False, rng=0):
    """The model's parameter file (model/pisco_chan.sv reads it), from a run in range rng."""
    lines = [f"# PISCO model parameters at corner {corner}, written by benches/model_bench.py",
             "# from block simulations (net, ota, chan, noise) at that corner",
             f"# run in range {'high' if rng else 'low'}: vos, vcm, vn_rms and the OTA's input "
             "slope are that range's; cf and cin (range low) and cf2 and cin2 (what range high "
             "adds) are both ranges'"]
    if quiet:
        lines.append("# vn_rms set to 0: compared with the noiseless transistor transient")
    for k in KEYS:
        val = 0.0 if (quiet and k == "vn_rms") else p[k]
        lines.append(f"{k} {int(val)}" if k == "seed" else f"{k} {val:.9e}")
    lines += [f"ota {a:.6f} {b:.9e}" for a, b in zip(*table)]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- simulations
def run_block(bench, name, deck, marks=None, awake=False):
    """Run a deck of benches/ with the header and the cells after its title; with awake,
    its phase generator started awake in integrate (pisco_ac.awake_start)."""
    with open(os.path.join(bench.root, "benches", deck)) as f:
        lines = f.read().splitlines()
    for mark, text in (marks or {}).items():
        hits = [k for k, ln in enumerate(lines) if ln.startswith(mark)]
        if len(hits) != 1:
            raise ModelError(f"benches/{deck}: expected one line '{mark}', found {len(hits)}")
        lines[hits[0]:hits[0] + 1] = [text]
    lines[1:1] = [f".include {bench.header}", f".include {bench.netlist}"]
    text = "\n".join(lines) + "\n"
    if awake:
        text = ac.awake_start(bench, f"{name}_start", text)
    bench.run(name, text)


def at_code(v0, bits, code):
    """A fitted value at a code: the code-0 value plus the bits' values."""
    return v0 + sum(b for i, b in enumerate(bits) if (code >> i) & 1)


def network(low, high):
    """The feedback network's fits from model_net.sp's tables, rows (frequency, code,
    cf_n, cf_p, cin_n, cin_p), in range low and in range high: cf and cin in range low,
    cf2 and cin2 what range high adds at the same code, each the mean of the sides as
    (code-0 value, [bit values]); their misfits and the sides' largest difference, in %.
    Fails when the tables' codes differ, a fit misses, Cint at code 15 is not the array
    (3 to 5 pF), or range high does not add a copy of it (cf2 within BANK2_MATCH of cf)."""
    low, high = np.asarray(low, float), np.asarray(high, float)
    if low.shape != high.shape or not np.array_equal(low[:, 1], high[:, 1]):
        raise ModelError("the network's range-low and range-high tables do not read the same codes")
    codes = low[:, 1]
    fits, miss = {}, {}
    for name, col in (("cf", 2), ("cin", 4)):
        lo = (low[:, col] + low[:, col + 1]) / 2
        hi = (high[:, col] + high[:, col + 1]) / 2
        for key, vals in ((name, lo), (f"{name}2", hi - lo)):
            v0, bits, m = fit_bits(codes, vals, key, FIT_TOL[key])
            fits[key] = (v0, bits)
            miss[key] = m * 100
    side = max(np.max(np.abs(t[:, 2] / t[:, 3] - 1)) for t in (low, high))
    c15 = at_code(*fits["cf"], 15)
    if not 3e-12 < c15 < 5e-12:
        raise ModelError(f"Cint at code 15 reads {c15 * 1e12:.3f} pF: not the array")
    add15 = at_code(*fits["cf2"], 15)
    if abs(add15 / c15 - 1) > BANK2_MATCH:
        raise ModelError(f"range high adds {add15 * 1e12:.3f} pF to Cint's {c15 * 1e12:.3f} pF at "
                         f"code 15: not bank 2 (within {BANK2_MATCH * 100:.0f} %)")
    return {**fits, "miss_pct": miss, "side_pct": side * 100}


def net_block(bench):
    run_block(bench, "net", "model_net.sp", awake=True)
    net = network(read_table(os.path.join(bench.dir, "net.dat"), 6),
                  read_table(os.path.join(bench.dir, "net_high.dat"), 6))
    i0, i4 = read_table(os.path.join(bench.dir, "test.dat"), 3)[0][1:]
    test_gain = (i4 - i0) / 4e-6
    if not 0.5 < test_gain < 1.5:
        raise ModelError(f"the test path passes {test_gain:.3g} of the tester's current: dead")
    return {**net, "test_gain": test_gain, "i_stand": i0}


def ota_block(bench, mcm):
    run_block(bench, "ota", "model_ota.sp", {MARK: f".param mcm={mcm:.6f}"})
    t = read_table(os.path.join(bench.dir, "ota_dc.dat"), 5)
    table = ota_table(t[:, 0], t[:, 1])
    cin = read_table(os.path.join(bench.dir, "ota_ac.dat"), 2)[0][1]
    if not 0 < cin < 5e-12:
        raise ModelError(f"the OTA's input capacitance reads {cin:.3g} F")
    return {"table": table, "cin_ota": cin, "icm_max": float(np.max(np.abs(t[:, 4]))),
            "idm_max": float(np.max(np.abs(t[:, 3])))}


def model_run(bench, vvp, params, code, steps, qmax, rng=0):
    args = ["vvp", "-n", vvp, f"+pisco_params={params}", f"+code={code}",
            f"+steps={steps}", f"+qmax_pc={qmax * 1e12:.9f}", f"+range={rng}"]
    proc = subprocess.run(args, cwd=bench.dir, capture_output=True, text=True, timeout=600)
    if proc.returncode != 0:
        said = (proc.stdout + proc.stderr).strip().splitlines()
        raise ModelError(f"the model failed (vvp exit {proc.returncode})"
                         + (f": {said[-1]}" if said else ""))
    return parse_readings(proc.stdout)


def compile_model(bench):
    vvp = os.path.join(bench.dir, "tb_read.vvp")
    src = [os.path.join(bench.root, "model", f) for f in ("pisco_chan.sv", "tb_read.sv")]
    proc = subprocess.run(["iverilog", "-g2012", "-o", vvp] + src, capture_output=True,
                          text=True, timeout=600)
    if proc.returncode != 0:
        raise ModelError("iverilog failed: " + (proc.stdout + proc.stderr).strip())
    return vvp


def params(net, ota, levels, noise, vdd):
    """The model's parameters (KEYS) from the block simulations; the OTA's input
    capacitance goes to cin0, once, in both ranges."""
    cm = (levels["integrate"]["outp"] + levels["integrate"]["outn"]) / 2 - vdd / 2
    p = {"cf0": net["cf"][0], "cin0": net["cin"][0] + ota["cin_ota"],
         "cf2_0": net["cf2"][0], "cin2_0": net["cin2"][0],
         "vos": levels["v0"], "vcm": cm, "vn_rms": noise["vn_uv"] * 1e-6,
         "test_gain": net["test_gain"], "i_stand": net["i_stand"], "seed": 1}
    for name in ("cf", "cin", "cf2", "cin2"):
        for i in range(5):
            p[f"{name}_bit{i}"] = net[name][1][i]
    return p


def param_fits(p):
    """The parameters' capacitances as fits {name: (code-0 value, [bit values])}."""
    return {n: (p["cf0" if n == "cf" else "cin0" if n == "cin" else f"{n}_0"],
                [p[f"{n}_bit{i}"] for i in range(5)]) for n in ("cf", "cin", "cf2", "cin2")}


def cint(fits, code, rng):
    """(Cf, Cin) at a code in range rng (0 or 1) from fits {name: (code-0 value, [bit
    values])}, as the model sums them: bank 2's cf2 and cin2 added in range high."""
    cf = at_code(*fits["cf"], code) + rng * at_code(*fits["cf2"], code)
    cin = at_code(*fits["cin"], code) + rng * at_code(*fits["cin2"], code)
    return cf, cin


def figures():
    bench = ac.Bench()
    rng = int(bench.range)
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    with ThreadPoolExecutor(max_workers=2) as pool:
        chan_f = pool.submit(bench.settled_levels, "chan")
        net = net_block(bench)
        cf_net, cin_net = cint(net, 15, rng)
        ota = ota_block(bench, cf_net / cin_net / 2)
        levels = chan_f.result()
    noise = nbench.estimate(bench, levels)

    p = params(net, ota, levels, noise, bench.vdd)
    table = ota["table"]
    full = os.path.join(bench.dir, "model_params.txt")
    quiet = os.path.join(bench.dir, "model_params_quiet.txt")
    with open(full, "w") as f:
        f.write(params_text(p, table, corner, rng=rng))
    with open(quiet, "w") as f:
        f.write(params_text(p, table, corner, quiet=True, rng=rng))

    vvp = compile_model(bench)
    r = model_run(bench, vvp, quiet, 15, 1, Q_FS, rng)
    if [x[2] for x in r] != [0.0, Q_FS]:
        raise ModelError("the model's gain run did not read 0 and 4 pC")
    g_model = (r[1][3] - r[0][3]) / Q_FS
    g_tran = (levels["v4"] - levels["v0"]) / Q_FS
    q_fs = Q_FS * V_FS / (r[1][3] - r[0][3])
    rs = model_run(bench, vvp, quiet, 15, INL_STEPS, q_fs, rng)
    inl = inl_pct(step_charges(rs, q_fs, INL_STEPS), [x[3] for x in rs])

    fits = param_fits(p)
    c15, cin15 = cint(fits, 15, rng)
    miss = net["miss_pct"]
    print(f"info: range {'high' if rng else 'low'}; transistors (the OTA, CMFB and flip extracted "
          f"where signoff gives them): V0 {levels['v0'] * 1e3:.4f} mV, V4 {levels['v4']:.6f} V, "
          f"gain {g_tran * 1e-12:.6f} V/pC")
    print(f"info: model: V0 {r[0][3] * 1e3:.4f} mV, V4 {r[1][3]:.6f} V, gain "
          f"{g_model * 1e-12:.6f} V/pC; Cf(15) {c15 * 1e12:.5f} pF, beta(15) {c15 / cin15:.4f}, "
          f"range high adds {cint(fits, 15, 1)[0] / cint(fits, 15, 0)[0] - 1:.4%} to Cf(15), "
          f"OTA input {ota['cin_ota'] * 1e12:.3f} pF, sides differ by {net['side_pct']:.4f} %, "
          f"per-bit fits miss by {miss['cf']:.4f} % (cf), {miss['cin']:.3f} % (cin), "
          f"{miss['cf2']:.4f} % (cf2) and {miss['cin2']:.3f} % (cin2), "
          f"test gain {net['test_gain']:.6f}, standing {net['i_stand'] * 1e9:.2f} nA, "
          f"vn {noise['vn_uv']:.1f} uV (estimate), "
          f"table {table[0][0]:.3f} to {table[0][-1]:.3f} V, "
          f"residual currents dm {ota['idm_max']:.2e} A cm {ota['icm_max']:.2e} A")
    print("# settle_dm_uv and settle_cm_uv are the channel transient's; every other figure "
          "below is from the real-number model (model/pisco_chan.sv in Icarus) with this "
          "corner's block-simulation parameters")
    return {
        **ac.settle_figures(levels),
        # gain_agree_pct: model gain (V4 - V0)/4 pC at code 15 against the transistors', in %
        "gain_agree_pct": agree_pct(g_model, g_tran),
        # inl_pct: the model's largest deviation from the line through its ends, 0 to full
        # scale (the charge that reads 1.0 V at code 15), INL_STEPS steps, in % of full scale
        "inl_pct": inl,
        # a0_db, a_fs_db: the model's A at vout = 0 and at 1.0 V (the OTA's DC transfer)
        "a0_db": gain_db_at(*table, 0),
        "a_fs_db": gain_db_at(*table, V_FS),
        # gain_err_pct: the model's gain at code 15 against 0.25 V/pC (range high 0.125), in %
        # (before trim)
        "gain_err_pct": (g_model / (GAIN_TARGET / (1 + rng)) - 1) * 100,
    }


def main():
    return pm.report("model", figures, ERRORS)


if __name__ == "__main__":
    sys.exit(main())
