#!/usr/bin/env python3
"""records: the real-number model's long records, too long for CI (make inl, make
trimstats, make model-range).

  inl        at each corner, the transfer at code 15 from 0 to full scale (the charge
             that reads 1.0 V) in INL_STEPS steps; INL against the endpoint line
  trimstats  the production trim (trim/pisco_trim.py) on model dies whose integration
             capacitors spread as the kit's MIM model allows; the gain error after trim
  range      the table of the model bench's gain_agree_pct in range high at each corner,
             from the command logs of its runs (signoff sim ... model --at range=1)

inl and trimstats take every figure from the model (model/pisco_chan.sv in Icarus
through model/tb_read.sv) with parameter files of benches/model_bench.py, in range low.
Run from the project's root. Exits non-zero, with the failure in the record, when a
model run fails or its output is missing or garbled.
"""

import argparse
import glob
import math
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from types import SimpleNamespace

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)
import model_bench as mb  # noqa: E402
from trim import pisco_trim as pt  # noqa: E402

Q_FS = 4e-12           # C: the charge of the gain reading
V_FS = 1.0             # V: full scale
INL_CODE = 15
INL_STEPS = 4000
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")   # signoff/pisco.limits.toml, in its order

# the kit's MIM model, $PDK_ROOT/sky130A/libs.tech/combined/continuous/,
# models_capacitors.spice, sky130_fd_pr__cap_mim_m3_1:
#   C = ca (w + dw)(l + dw) (1 + AGAUSS(0,1) sw_mm_cmim / sqrt((w + dw)(l + dw) mult))
CA_NOM = 2.0e-15       # F/um2, sw_cap_mim_ca, parameters_cap_nom.spice
CA_LOW = -0.22e-15     # F/um2, its corner term, parameters_cap_low.spice
CA_HIGH = 0.23e-15     # F/um2, parameters_cap_high.spice
DW_NOM = 0.15          # um, sw_cap_mim_dw (1.5e-7 m), parameters_cap_nom.spice
DW_LOW = -0.095        # um, parameters_cap_low.spice
DW_HIGH = 0.095        # um, parameters_cap_high.spice
SW_MM_CMIM = 4.7e-3    # um, sw_mm_cmim, models_global.spice (mismatch_factor 1)
# Assumption (the kit gives corners, not a distribution): ca and dw are independent
# global normals whose corners are their -3 and +3 sigma points (ca's two sides with
# their own sigma), truncated at the corners. Each instance draws its own mismatch.
Z_MAX = 3.0

# the arrays, cells/pisco_trimcap.spice: two fixed plates, bit i of 2^i units, each an
# instance of its own; both sides of the channel alike
FIX_W, N_FIX = 29.0, 2       # um
UNIT_W, BITS = 4.32, 5       # um


class RecordError(Exception):
    """A model run, an input file or a measurement gave no usable result."""


ERRORS = (RecordError, mb.ModelError, OSError, subprocess.SubprocessError)


# the kit's MIM
def mim(w, l, ca, dw, z=0.0):
    """One cap_mim_m3_1 instance, F: w, l, dw in um, ca in F/um2, z its mismatch draw."""
    wc, lc = w + dw, l + dw
    return ca * wc * lc * (1 + z * mim_sigma(w, l, dw))


def mim_sigma(w, l, dw):
    """The relative mismatch sigma of one instance: sw_mm_cmim / sqrt(area)."""
    return SW_MM_CMIM / math.sqrt((w + dw) * (l + dw))


CFIX_KIT = N_FIX * mim(FIX_W, FIX_W, CA_NOM, DW_NOM)   # the nominal fixed part, F
UNIT_KIT = mim(UNIT_W, UNIT_W, CA_NOM, DW_NOM)         # the nominal unit, F


def globals_at(z_ca, z_dw):
    """ca (F/um2) and dw (um) z_ca and z_dw sigmas from nominal: the corners at -/+3."""
    ca = CA_NOM + z_ca / Z_MAX * (CA_HIGH if z_ca > 0 else -CA_LOW)
    dw = DW_NOM + z_dw / Z_MAX * (DW_HIGH if z_dw > 0 else -DW_LOW)
    return ca, dw


def side_caps(ca, dw, z):
    """One side's array: (Cfix, [capacitance of bit i]), F, from N_FIX + 31 mismatch draws
    (the plates, then the units of bit 0, 1, ...)."""
    z = list(z)
    if len(z) != N_FIX + 2 ** BITS - 1:
        raise RecordError(f"{len(z)} mismatch draws for one side, {N_FIX + 2 ** BITS - 1} needed")
    cfix = sum(mim(FIX_W, FIX_W, ca, dw, zk) for zk in z[:N_FIX])
    bits, k = [], N_FIX
    for i in range(BITS):
        bits.append(sum(mim(UNIT_W, UNIT_W, ca, dw, zk) for zk in z[k:k + 2 ** i]))
        k += 2 ** i
    return cfix, bits


@dataclass
class Die:
    ca: float        # F/um2
    dw: float        # um
    cfix: float      # F, the fixed plates, mean of the two sides
    bits: list       # F, bit i's units, mean of the two sides


def normal_truncated(rng):
    """A standard normal draw, drawn again beyond -/+Z_MAX."""
    while True:
        z = rng.standard_normal()
        if abs(z) <= Z_MAX:
            return z


def draw_die(rng):
    """One die: its global ca and dw, then each side's mismatch; the model takes the
    mean of the sides (the channel's gain follows it within a small share of their
    difference)."""
    ca, dw = globals_at(normal_truncated(rng), normal_truncated(rng))
    n = N_FIX + 2 ** BITS - 1
    sides = [side_caps(ca, dw, rng.standard_normal(n)) for _ in range(2)]
    return Die(ca, dw, (sides[0][0] + sides[1][0]) / 2,
               [(sides[0][1][i] + sides[1][1][i]) / 2 for i in range(BITS)])


def die_params(tt, die):
    """The die's model parameters from the tt file's: the capacitors move by the die's
    difference from the kit's nominal; strays, OTA, test path and offset stay, and so does
    bank 2 (cf2, cin2), which only range high reads and the records do not."""
    p = dict(tt)
    d_fix = die.cfix - CFIX_KIT
    d_bit = [die.bits[i] - 2 ** i * UNIT_KIT for i in range(BITS)]
    p["cf0"] = tt["cf0"] + d_fix
    for i in range(BITS):
        p[f"cf_bit{i}"] = tt[f"cf_bit{i}"] + d_bit[i]
    # every unit's top plate sits on the summing node whether its bit is on (plate B on
    # the output) or off (parked on vref): cin holds the whole array at every code, so
    # the plates' and all units' change goes to cin0 and none to the cin bits
    p["cin0"] = tt["cin0"] + d_fix + sum(d_bit)
    return p


# parameter files
def read_params(path):
    """(values by key, the ota lines as written) of a model parameter file; fails on a
    missing file, an unknown, repeated or missing key, or a value that is not a
    finite number."""
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as exc:
        raise RecordError(f"no parameter file {path}: {exc}") from exc
    p, ota = {}, []
    for n, line in enumerate(lines, 1):
        parts = line.split()
        if not parts or parts[0].startswith("#"):
            continue
        if parts[0] == "ota" and len(parts) == 3:
            try:
                ok = all(math.isfinite(float(x)) for x in parts[1:])
            except ValueError:
                ok = False
            if not ok:
                raise RecordError(f"{path}:{n}: not a number: {line!r}")
            ota.append(line.strip())
            continue
        if len(parts) != 2 or parts[0] not in mb.KEYS or parts[0] in p:
            raise RecordError(f"{path}:{n}: unreadable, unknown or repeated: {line!r}")
        try:
            p[parts[0]] = int(parts[1]) if parts[0] == "seed" else float(parts[1])
        except ValueError:
            raise RecordError(f"{path}:{n}: not a number: {line!r}") from None
        if not math.isfinite(p[parts[0]]):
            raise RecordError(f"{path}:{n}: not finite: {line!r}")
    missing = [k for k in mb.KEYS if k not in p]
    if missing or len(ota) < 3:
        raise RecordError(f"{path}: keys missing {missing}, {len(ota)} ota lines")
    return p, ota


def params_text(p, ota, head):
    lines = [f"# {h}" for h in head]
    lines += [f"{k} {p[k]}" if k == "seed" else f"{k} {p[k]:.9e}" for k in mb.KEYS]
    return "\n".join(lines + ota) + "\n"


# the model
def compile_model(out):
    os.makedirs(out, exist_ok=True)
    return mb.compile_model(SimpleNamespace(dir=out, root=ROOT))


def read_model(vvp, params, **plus):
    """The readings [(path, code, q in C, v)] of one tb_read run with these plusargs."""
    args = ["vvp", "-n", vvp, f"+pisco_params={os.path.abspath(params)}"]
    args += [f"+{k}={v}" for k, v in plus.items()]
    proc = subprocess.run(args, capture_output=True, text=True)
    if proc.returncode != 0:
        said = (proc.stdout + proc.stderr).strip().splitlines()
        raise RecordError(f"the model failed on {params} (vvp exit {proc.returncode})"
                          + (f": {said[-1]}" if said else ""))
    return mb.parse_readings(proc.stdout)


def pairs(readings, path, codes):
    """{code: (V0, V4)} from readings at 0 and Q_FS, each code of `codes` once each;
    fails on any other reading."""
    got = {}
    for p, code, q, v in readings:
        k = 0 if q == 0 else 1 if abs(q - Q_FS) < 1e-18 else None
        if p != path or code not in codes or k is None or (code, k) in got:
            raise RecordError(f"unexpected reading {path} code {code} q {q:.4g} C")
        got[code, k] = v
    if len(got) != 2 * len(codes):
        raise RecordError(f"{len(got)} readings for {len(codes)} codes at 0 and 4 pC")
    return {c: (got[c, 0], got[c, 1]) for c in codes}


def gain_err_pct(v0, v4):
    """(V4 - V0)/4 pC against 0.25 V/pC, in %."""
    return ((v4 - v0) / Q_FS / pt.GAIN_TARGET - 1) * 100


def deviations_pct(q, v):
    """Each reading's distance from the line through the ends, % of the span v[-1] - v[0]
    (the terms of benches/model_bench.inl_pct, which checks the inputs)."""
    q, v = np.asarray(q, float), np.asarray(v, float)
    inl = mb.inl_pct(q, v)
    dev = (v - v[0] - (v[-1] - v[0]) * (q - q[0]) / (q[-1] - q[0])) / (v[-1] - v[0]) * 100
    if abs(np.max(np.abs(dev)) - inl) > 1e-9:
        raise RecordError("the deviations disagree with model_bench.inl_pct")
    return dev


def worst(dev):
    """Index of the largest |deviation| (the first of equals)."""
    dev = np.asarray(dev, float)
    if len(dev) == 0 or not np.all(np.isfinite(dev)):
        raise RecordError("no deviations, or not finite")
    return int(np.argmax(np.abs(dev)))


def summary(errs):
    """min, mean, max, sigma (sample) of the errors, %; at least two needed."""
    e = np.asarray(errs, float)
    if len(e) < 2 or not np.all(np.isfinite(e)):
        raise RecordError(f"{len(e)} errors: at least two finite ones needed for a sigma")
    return float(np.min(e)), float(np.mean(e)), float(np.max(e)), float(np.std(e, ddof=1))


def share_within(errs, n_all, limit=1.0):
    """The share, %, of all n_all dies whose error is within -/+limit %; dies without an
    error (refused) count outside."""
    if n_all < 1 or len(errs) > n_all:
        raise RecordError(f"{len(errs)} errors of {n_all} dies")
    return sum(1 for e in errs if -limit <= e <= limit) / n_all * 100


def commit():
    """The checkout's short commit, -dirty if the tree differs from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, check=True,
                              capture_output=True, text=True).stdout.strip()
        st = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, check=True,
                            capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown (no git checkout)"
    return head + ("-dirty" if st else "")


def head_lines(args, what, inputs):
    return [what, "command: python3 model/records.py " + " ".join(args),
            f"model: model/pisco_chan.sv through model/tb_read.sv (Icarus), commit {commit()}",
            "parameters: " + ", ".join(inputs)]


# inl
def corner_dirs(runs):
    """The corner folders of `runs`, the limits file's corners first; fails when there
    is none."""
    try:
        names = [n for n in os.listdir(runs) if os.path.isdir(os.path.join(runs, n))]
    except OSError as exc:
        raise RecordError(f"no model runs in {runs}: {exc}") from exc
    names.sort(key=lambda n: (CORNERS.index(n) if n in CORNERS else len(CORNERS), n))
    if not names:
        raise RecordError(f"no corner folders in {runs}")
    return names


def inl_corner(vvp, params, out_csv, levels):
    """(INL %, worst charge C, full-scale charge C) at code 15; writes the transfer.
    Fails when a reading sits at the model's clip (levels)."""
    v0, v4 = pairs(read_model(vvp, params, path="pd", code=INL_CODE, steps=1), "pd",
                   [INL_CODE])[INL_CODE]
    if not v4 - v0 > 0:
        raise RecordError(f"{params}: 4 pC reads {v4 - v0:.4g} V above 0 pC: no transfer")
    qmax_pc = f"{Q_FS * 1e12 * V_FS / (v4 - v0):.9f}"
    r = read_model(vvp, params, path="pd", code=INL_CODE, steps=INL_STEPS, qmax_pc=qmax_pc)
    q = np.arange(INL_STEPS + 1) * float(qmax_pc) * 1e-12 / INL_STEPS   # the bench's charges
    if len(r) != len(q) or any(x[0] != "pd" or x[1] != INL_CODE for x in r) \
            or np.max(np.abs(np.array([x[2] for x in r]) - q)) > 0.6e-18:   # printed to 1e-6 pC
        raise RecordError(f"{params}: the transfer run did not read 0 to {qmax_pc} pC "
                          f"in {INL_STEPS} steps at code {INL_CODE}")
    v = np.array([x[3] for x in r])
    if clipped({0: v}, [0], levels):
        raise RecordError(f"{params}: the transfer reaches the model's clip at {levels} V")
    dev = deviations_pct(q, v)
    with open(out_csv, "w") as f:
        f.write("q_pc,v,dev_pct_fs\n")
        f.writelines(f"{a * 1e12:.6f},{b:.10f},{c:.6e}\n" for a, b, c in zip(q, v, dev))
    k = worst(dev)
    return float(np.max(np.abs(dev))), float(q[k]), float(q[-1])


def cmd_inl(a, argv):
    out = a.out
    os.makedirs(out, exist_ok=True)
    rows, fails, inputs = [], [], []
    try:
        corners = corner_dirs(a.runs)
        inputs = [os.path.join(a.runs, c, "model_params_quiet.txt") for c in corners]
        vvp = compile_model(out)
    except ERRORS as e:
        corners, fails = [], [f"FAILED: {e}"]
    for c, params in zip(corners, inputs):
        try:
            levels = clip_levels(read_params(params)[1])
            inl, qw, qfs = inl_corner(vvp, params, os.path.join(out, f"inl_{c}.csv"), levels)
            rows.append(f"{c:8s} {inl:9.6f} {qw * 1e12:11.6f} {qfs * 1e12:9.6f}")
        except ERRORS as e:
            fails.append(f"FAILED {c}: {e}")
    text = head_lines(argv, f"INL of the model at code {INL_CODE}, 0 to full scale (the charge "
                      f"that reads {V_FS} V) in {INL_STEPS} steps, endpoint line, % of full "
                      "scale; transfers in inl_CORNER.csv", inputs)
    text = [f"# {t}" for t in text] + ["corner   inl_pct   worst_q_pc  q_fs_pc"] + rows + fails
    with open(os.path.join(out, "inl.txt"), "w") as f:
        f.write("\n".join(text) + "\n")
    print("\n".join(text))
    return 1 if fails else 0


# trimstats
def clip_levels(ota):
    """The model's output clips at its OTA table's ends (model/pisco_chan.sv, clip)."""
    vod = [float(line.split()[1]) for line in ota]
    return min(vod), max(vod)


def clipped(readings_by_code, codes, levels):
    """The codes among `codes` with a reading at the model's clip (levels: its table's
    ends): there the model reads its table's end, not the die."""
    lo, hi = levels
    return [c for c in codes
            if any(v <= lo + 1e-9 or v >= hi - 1e-9 for v in readings_by_code[c])]


def trim_die(vvp, params, levels):
    """The tester's trim of one die, then its photodiode path: a dict of the CSV's
    fields; `refused` holds the procedure's reason if it refused the die, `clipped` the
    codes whose readings it used sit at the model's output clip."""
    test = pairs(read_model(vvp, params, path="test", codes="all", steps=1), "test",
                 list(range(32)))
    pd = {}

    def pd_err(code):
        if code not in pd:
            r = pairs(read_model(vvp, params, path="pd", code=code, steps=1), "pd", [code])
            used.extend(f"pd {c}" for c in clipped(r, [code], levels))
            pd[code] = gain_err_pct(*r[code])
        return pd[code]

    used = [f"test {c}" for c in clipped(test, [pt.CODE_A, pt.CODE_B], levels)]
    row = {"gain_err_pre_pct": pd_err(pt.CODE_A)}
    try:
        est = pt.estimate(test[pt.CODE_A], test[pt.CODE_B], pt.Q_TEST)
        row.update(est_cfix_pf=est.cfix * 1e12, est_cstep_ff=est.cstep * 1e15,
                   unclamped=est.unclamped)
        used += [f"test {c}" for c in clipped(test, est.to_read, levels)]
        code, _ = pt.close_out({c: test[c] for c in est.to_read}, pt.Q_TEST, est.code)
        row.update(code=code, gain_err_pct=pd_err(code))
    except pt.TrimError as e:
        row["refused"] = str(e)
    if used:
        row["clipped"] = "readings at the model's clip: " + ", ".join(sorted(set(used)))
    return row


CSV_COLS = ("die", "ca_ff_um2", "dw_um", "cfix_pf", "est_cfix_pf", "est_cstep_ff",
            "unclamped", "code", "gain_err_pre_pct", "gain_err_pct", "refused", "clipped")


def csv_field(v):
    if v is None:
        return ""
    if isinstance(v, str):
        return '"' + v.replace('"', "'") + '"'
    return str(v) if isinstance(v, int) else f"{v:.6g}"


def cmd_trimstats(a, argv):
    out, dies_dir = a.out, os.path.join(a.out, "dies")
    os.makedirs(dies_dir, exist_ok=True)
    for n in os.listdir(dies_dir):
        if n.startswith("die_") and n.endswith(".txt"):
            os.remove(os.path.join(dies_dir, n))
    t0 = time.monotonic()
    rows, text, fails = [], [], []
    try:
        if a.dies < 2:
            raise RecordError("--dies: at least 2")
        tt, ota = read_params(a.params)
        if tt["vn_rms"] != 0:
            raise RecordError(f"{a.params}: vn_rms is not 0: the quiet file is needed")
        levels = clip_levels(ota)
        vvp = compile_model(out)
        rng = np.random.default_rng(a.seed)
        for n in range(a.dies):
            die = draw_die(rng)
            path = os.path.join(dies_dir, f"die_{n:04d}.txt")
            with open(path, "w") as f:
                f.write(params_text(die_params(tt, die), ota, [
                    f"model die {n}, seed {a.seed}, written by model/records.py trimstats "
                    f"from {a.params}", f"ca {die.ca * 1e15:.6f} fF/um2, dw {die.dw:.6f} um"]))
            rows.append({"die": n, "ca_ff_um2": die.ca * 1e15, "dw_um": die.dw,
                         "cfix_pf": die.cfix * 1e12, **trim_die(vvp, path, levels)})
        # a die with a reading at the model's clip is not measured: listed, left out
        measured = [r for r in rows if "clipped" not in r]
        errs = [r["gain_err_pct"] for r in measured if "refused" not in r]
        lo, mean, hi, sd = summary(errs)
        pre = [r["gain_err_pre_pct"] for r in rows]
        text = [f"measured = {len(measured)}",
                f"refused = {sum('refused' in r for r in measured)}",
                f"trimmed = {len(errs)}",
                f"gain_err_pct_min = {lo:.4f}", f"gain_err_pct_mean = {mean:.4f}",
                f"gain_err_pct_max = {hi:.4f}", f"gain_err_pct_sigma = {sd:.4f}",
                f"within_1pct_share_pct = {share_within(errs, len(measured)):.2f}",
                f"gain_err_pre_pct_min = {min(pre):.4f}",
                f"gain_err_pre_pct_max = {max(pre):.4f}"]
        text += [f"refused die {r['die']}: {r['refused']}" for r in measured if "refused" in r]
        text += [f"not measured die {r['die']}: {r['clipped']}"
                 + (f"; refused: {r['refused']}" if "refused" in r else "")
                 for r in rows if "clipped" in r]
        if len(measured) < len(rows):
            fails.append(f"FAILED: {len(rows) - len(measured)} dies not measured: the "
                         f"model's output clips at {levels[1]:.3f} V (its OTA table's end) "
                         "below the tester's readings")
    except ERRORS as e:
        fails.append(f"FAILED: {e}")
    with open(os.path.join(out, "trimstats.csv"), "w") as f:
        f.write(",".join(CSV_COLS) + "\n")
        f.writelines(",".join(csv_field(r.get(k)) for k in CSV_COLS) + "\n" for r in rows)
    head = head_lines(argv, "the production trim (trim/pisco_trim.py) on model dies, then "
                      "the photodiode path's gain error at the kept code", [a.params])
    text = [f"# {t}" for t in head] + [
        "# dies: ca and dw global normals with the kit's corners at -/+3 sigma, truncated "
        "there; each MIM instance its own mismatch (sw_mm_cmim / sqrt(area)); the other "
        "parameters (OTA, test path, offset, strays) at their tt values (the tester trims "
        "at 1.8 V, 27 C). Errors after trim over the measured dies; the share within "
        "-/+1 % counts refused dies outside",
        f"seed = {a.seed}", f"dies = {a.dies}"] + text + fails
    text.append(f"# run time {time.monotonic() - t0:.0f} s")
    with open(os.path.join(out, "trimstats.txt"), "w") as f:
        f.write("\n".join(text) + "\n")
    print("\n".join(text))
    return 1 if fails else 0


# range
RANGE_FIGURE = "gain_agree_pct"
RANGE_SAYS = "info: range high;"   # model_bench.py's first info line in a range-high run


def range_figure(text, where):
    """gain_agree_pct from one model bench command log; fails unless the log says the
    run was in range high and gives the figure once, a finite number."""
    if not any(line.startswith(RANGE_SAYS) for line in text.splitlines()):
        raise RecordError(f"{where}: the run does not say '{RANGE_SAYS}': not a range-high run")
    hits = re.findall(rf"^{RANGE_FIGURE}\s*=\s*(\S+)\s*$", text, re.M)
    if len(hits) != 1:
        raise RecordError(f"{where}: {len(hits)} lines '{RANGE_FIGURE} = ...', one expected")
    try:
        value = float(hits[0])
    except ValueError:
        raise RecordError(f"{where}: {RANGE_FIGURE} '{hits[0]}' is not a number") from None
    if not math.isfinite(value):
        raise RecordError(f"{where}: {RANGE_FIGURE} is {value}")
    return value


def range_log(runs, corner):
    """The model bench's command log of the corner's run: RUNS/CORNER/spec/model/*/command.log,
    exactly one."""
    logs = glob.glob(os.path.join(runs, corner, "spec", "model", "*", "command.log"))
    if len(logs) != 1:
        raise RecordError(f"{len(logs)} model command logs in {os.path.join(runs, corner)}, "
                          "one expected")
    return logs[0]


def cmd_range(a, argv):
    rows, fails, inputs = [], [], []
    for c in CORNERS:
        try:
            log = range_log(a.runs, c)
            inputs.append(log)
            with open(log) as f:
                rows.append(f"{c:8s} {range_figure(f.read(), log):+.6f}")
        except (RecordError, OSError) as e:
            fails.append(f"FAILED {c}: {e}")
    head = [f"the model's gain against the transistors in range high (8 pC full scale), "
            f"{RANGE_FIGURE} of benches/model_bench.py at code 15, 4 pC, at each corner of "
            "signoff/pisco.limits.toml",
            "command: python3 model/records.py " + " ".join(argv),
            f"runs: signoff sim signoff/pisco.toml model --corner CORNER --samples 0 --at "
            f"range=1 --out {a.runs}/CORNER, commit {commit()}",
            "logs: " + ", ".join(inputs)]
    text = [f"# {t}" for t in head] + [f"corner   {RANGE_FIGURE}"] + rows + fails
    os.makedirs(a.out, exist_ok=True)
    with open(os.path.join(a.out, "range.txt"), "w") as f:
        f.write("\n".join(text) + "\n")
    print("\n".join(text))
    return 1 if fails else 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    ap = argparse.ArgumentParser(prog="records", description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    p = sub.add_parser("inl", help="INL at code 15 at each corner of --runs")
    p.add_argument("--runs", required=True, help="a folder with one sub-folder a corner")
    p.add_argument("--out", default="build/records")
    p = sub.add_parser("trimstats", help="the production trim on many model dies")
    p.add_argument("--params", required=True, help="the tt quiet parameter file")
    p.add_argument("--dies", type=int, default=1000)
    p.add_argument("--seed", type=int, default=1)
    p.add_argument("--out", default="build/records")
    p = sub.add_parser("range", help="gain_agree_pct in range high at each corner of --runs")
    p.add_argument("--runs", required=True, help="a folder with one model bench run a corner")
    p.add_argument("--out", default="build/records")
    a = ap.parse_args(argv)
    return {"inl": cmd_inl, "trimstats": cmd_trimstats, "range": cmd_range}[a.cmd](a, argv)


if __name__ == "__main__":
    sys.exit(main())
