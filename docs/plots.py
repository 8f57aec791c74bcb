"""The datasheet's plots, each from the run or record it names.

    python3 docs/plots.py --run RUN --records RECORDS --out doc/plots [--noise-corner tt]
                          [--run-label TEXT]

RUN is a signoff run's spec folder (build/signoff/pisco/spec), RECORDS the folder of
`make inl` and `make trimstats` (build/records). Writes, at 640 x 400 px:
  settling.png      cycle bench at ss_cold (RUN/cycle/ss_cold/cycle.dat): vout after the
                    reset edge that follows full scale and after the flip into the 0 pC
                    cycle, with the 0.1 % band and the settling time as cycle_post
                    measures it, against the specification's settling row
  settling_range.png  the same in range high (RUN/cycle/ss_cold_range_1/cycle.dat), against
                    the project's row range_settling
  noise.png         noise bench at one corner (RUN/noise/CORNER): the integrate-phase
                    output spectrum and the reset-phase summing-node spectrum, each total
                    with its four largest devices, named as in the schematic
  transfer_inl.png  the model's transfer at code 15 and its INL at each corner that
                    RECORDS/inl.txt lists (RECORDS/inl_CORNER.csv), against the INL row
  trim_hist.png     the model dies' gain error after trim and before it, at code 15
                    (RECORDS/trimstats.csv and .txt), against the gain-error row
  wake.png          sleep bench at ss_cold (RUN/sleep/ss_cold/sleep.dat): the outputs
                    through the first sleep and its wake, and each integrate's reading
                    against the steady one, with the bench's own wake count
Each picture names, in a corner, the folder or record it was made from and whether
its source is the model or the transistors (and which blocks were extracted).

The readers (everything but the draw_* functions) need numpy only and raise
PlotError, never return a default, on a missing or garbled input: no plot is made
from nothing.
"""

import argparse
import csv
import math
import os
import re
import sys
import tomllib

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import cycle_post  # noqa: E402
import sleep_post  # noqa: E402
import netlist_devices as nd  # noqa: E402
import noise_bench as nb  # noqa: E402
import pisco_meas as pm  # noqa: E402

LIMITS = os.path.join(ROOT, "signoff", "pisco.limits.toml")
PROJECT = "signoff/pisco.toml"   # the project's own rows (range_settling)
SETTLE_CORNER = "ss_cold"
RANGE_RUN = "_range_1"        # signoff's folder suffix for a row's at = {range = 1}
WINDOW = 2e-6                 # s shown after each edge
CHAN = "xchan"                # the channel's instance in the benches (benches/pisco_tb.inc)
MOS_MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
TOP_DEVICES = 4
INL_CODE = 15
SIZE_IN, DPI = (6.4, 4.0), 100
PALETTE = 96
HIST_BIN = 0.25               # %, one bin width for both histograms


class PlotError(Exception):
    """An input of a plot is missing, garbled or does not show what is plotted."""


ERRORS = (PlotError, pm.MeasureError, nd.NetlistError)


def _read(path, what):
    try:
        with open(path) as f:
            return f.read()
    except OSError as exc:
        raise PlotError(f"no {what} {path}: {exc}") from exc


# limits and provenance
def _limits_table(limits_path, key):
    """The entries `key` ("spec" or "corner") of the locked limits file."""
    try:
        with open(limits_path, "rb") as f:
            return tomllib.load(f).get(key, [])
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise PlotError(f"cannot read the limits {limits_path}: {exc}") from exc


def limit(limits_path, row, key):
    """The bound `key` (min or max) of the specification row `row` in the locked limits."""
    rows = [r for r in _limits_table(limits_path, "spec") if r.get("name") == row]
    if len(rows) != 1:
        raise PlotError(f"{limits_path}: expected one row {row}, found {len(rows)}")
    value = rows[0].get(key)
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise PlotError(f"{limits_path}: row {row} has no numeric {key}")
    return float(value)


def corner_text(limits_path, name):
    """A corner of the locked limits as the plots name it: `ss_cold: ss, 1.62 V, 0 C, cap high`."""
    rows = [c for c in _limits_table(limits_path, "corner") if c.get("name") == name]
    if len(rows) != 1 or not all(k in rows[0] for k in ("process", "vdd", "temp")):
        raise PlotError(f"{limits_path}: no single corner {name} with process, vdd and temp")
    c = rows[0]
    text = f"{name}: {c['process']}, {c['vdd']:g} V, {c['temp']:g} C"
    return text + (f", cap {c['cap']}" if "cap" in c else "")


def run_blocks(cells_path):
    """(extracted, schematic) block names of a run, from the cells file signoff wrote
    for it: each block opens with a comment `* NAME` or `* NAME, extracted by ...`."""
    text = _read(cells_path, "netlist of the run")
    defined = {m.lower() for m in re.findall(r"^\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)}
    marked = []
    for m in re.finditer(r"^\*\s+(\w+)(,\s*extracted\b.*)?\s*$", text, re.MULTILINE):
        if m.group(1).lower() in defined:
            marked.append((m.group(1), bool(m.group(2))))
    if not marked:
        raise PlotError(f"{cells_path}: no block comment before any .subckt; "
                        "not a netlist that signoff wrote")
    extracted = list(dict.fromkeys(n for n, e in marked if e))
    schematic = list(dict.fromkeys(n for n, e in marked if not e and n not in extracted))
    return extracted, schematic


def source_text(cells_path):
    ext, sch = run_blocks(cells_path)
    if not ext:
        return "transistors, schematic"
    text = "transistors: " + ", ".join(ext) + " extracted"
    if sch:
        text += "; " + ", ".join(sch) + " schematic"
    return text


def run_root(path):
    """The project that a run's folder lies in: the nearest folder above it that holds
    signoff/pisco.toml (the project itself, or a clean clone that CI ran in)."""
    d = os.path.abspath(path)
    while True:
        if os.path.isfile(os.path.join(d, "signoff", "pisco.toml")):
            return d
        up = os.path.dirname(d)
        if up == d:
            raise PlotError(f"{path} lies in no PISCO project, so the picture cannot name its run")
        d = up


def run_commit(root):
    """The commit checked out in the run's project (git), abbreviated."""
    import subprocess
    try:
        out = subprocess.run(["git", "-C", root, "rev-parse", "--short", "HEAD"],
                             capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as exc:
        raise PlotError(f"no commit for the run in {root}: {exc}") from exc
    if not re.fullmatch(r"[0-9a-f]{7,40}", out):
        raise PlotError(f"no commit for the run in {root}: git said {out!r}")
    return out


def shown_path(path, with_commit=True):
    """A path as the picture names it: relative to its run's project, never the machine's
    folders, with that project's commit: 'commit abc1234, build/signoff/...' (records
    name their own commit, so they take with_commit=False)."""
    root = run_root(path)
    rel = os.path.relpath(os.path.abspath(path), root)
    return f"commit {run_commit(root)}, {rel}" if with_commit else rel


# 1: settling
def settling_series(dat_path):
    """The two settling edges of the cycle bench's run 2 (benches/cycle.sp).

    Returns a list of two dicts, the reset after full scale and the flip into the 0 pC
    cycle's integrate, each with t_us (from its clk edge, WINDOW long), err_mv (vout
    minus its value at the end of that phase), final_v, ts_us (cycle_post's settling
    time of that edge) and the edge time in us.
    """
    figs = cycle_post.figures(dat_path)
    t, v = pm.read_wrdata(dat_path, ["outp", "outn", "vref"])
    vout = v["outp"] - v["outn"]
    period = cycle_post.PERIOD
    edges = [
        ("reset after full scale (clk rises)", (cycle_post.FS + 1) * period,
         pm.end_of_reset(cycle_post.ZERO, period), figs["ts_reset_us"]),
        ("integrate of 0 pC (clk falls)", cycle_post.ZERO * period + period / 2,
         pm.end_of_integrate(cycle_post.ZERO, period), figs["ts_flip_us"]),
    ]
    out = []
    for name, t_edge, t_end, ts_us in edges:
        if t_edge + WINDOW > t[-1]:
            raise PlotError(f"{dat_path}: the run ends before {WINDOW * 1e6:g} us after the edge at "
                            f"{t_edge * 1e6:g} us")
        final = pm.sample(t, vout, t_end)
        sel = (t >= t_edge) & (t <= t_edge + WINDOW)
        if np.count_nonzero(sel) < 20:
            raise PlotError(f"{dat_path}: {np.count_nonzero(sel)} samples in the {WINDOW * 1e6:g} us "
                            f"after the edge at {t_edge * 1e6:g} us, too few to draw")
        out.append({"name": name, "edge_us": t_edge * 1e6, "t_us": (t[sel] - t_edge) * 1e6,
                    "err_mv": (vout[sel] - final) * 1e3, "final_v": final, "ts_us": ts_us,
                    "tol_mv": cycle_post.TOL * 1e3})
    return out


# 2: noise
def read_split(path):
    """noise_bench's noise_split.txt: ({"reset": uV, "integrate": uV} part totals,
    {device: {"reset": uV, "integrate": uV}}), the whole-device columns."""
    text = _read(path, "noise split")
    m = re.search(r"^# part totals: reset ([0-9.eE+-]+) uV, integrate ([0-9.eE+-]+) uV\s*$",
                  text, re.MULTILINE)
    if not m:
        raise PlotError(f"{path}: no line of part totals")
    try:
        totals = {"reset": float(m.group(1)), "integrate": float(m.group(2))}
    except ValueError as exc:
        raise PlotError(f"{path}: garbled part totals: {exc}") from exc
    lines = [ln for ln in text.splitlines() if ln.strip() and not ln.startswith("#")]
    head = lines[0].split("\t") if lines else []
    if not head or head[0] != "device" or "reset_uv" not in head or "int_uv" not in head:
        raise PlotError(f"{path}: no header line device, reset_uv, ..., int_uv")
    k_rst, k_int = head.index("reset_uv"), head.index("int_uv")
    rows = {}
    for ln in lines[1:]:
        cells = ln.split("\t")
        if len(cells) != len(head):
            raise PlotError(f"{path}: {len(cells)} columns in {ln!r}, expected {len(head)}")
        try:
            r, i = float(cells[k_rst]), float(cells[k_int])
        except ValueError as exc:
            raise PlotError(f"{path}: not a number in {ln!r}") from exc
        if not (math.isfinite(r) and math.isfinite(i)) or r < 0 or i < 0:
            raise PlotError(f"{path}: a negative or infinite noise in {ln!r}")
        if cells[0] in rows:
            raise PlotError(f"{path}: device {cells[0]} twice")
        rows[cells[0]] = {"reset": r, "integrate": i}
    if not rows:
        raise PlotError(f"{path}: no device rows")
    for part, total in totals.items():
        if not (math.isfinite(total) and total > 0):
            raise PlotError(f"{path}: {part} part total {total}")
    return totals, rows


def largest(rows, part, n=TOP_DEVICES):
    """The n devices with the largest noise in `part`, largest first (ties by name)."""
    if len(rows) < n:
        raise PlotError(f"{len(rows)} devices, {n} asked for")
    return sorted(rows, key=lambda d: (-rows[d][part], d))[:n]


def cells_dir_of(deck_path):
    """The cells folder of the checkout that ran a deck: the folder of the
    pisco_chan.spice that the deck includes."""
    text = _read(deck_path, "noise deck")
    hits = re.findall(r"^\.include\s+\"?(\S+?pisco_chan\.spice)\"?\s*$", text,
                      re.MULTILINE | re.IGNORECASE)
    if len(hits) != 1:
        raise PlotError(f"{deck_path}: expected one .include of pisco_chan.spice, found {len(hits)}")
    return os.path.dirname(os.path.join(os.path.dirname(os.path.abspath(deck_path)), hits[0]))


def _subckts(text):
    """{name: (ports, body lines)} of every .subckt in a netlist, lower case."""
    out, cur = {}, None
    for ln in nd.logical_lines(text):
        tok = ln.lower().split()
        if tok[0] == ".subckt":
            cur = tok[1]
            out[cur] = ([t for t in tok[2:] if "=" not in t], [])
        elif tok[0] == ".ends":
            cur = None
        elif cur is not None:
            out[cur][1].append(ln)
    return out


def flat_mosfets(text, subckt, depth=0):
    """(model, name, drain, gate, source) of every MOSFET in SUBCKT, its instances of
    the netlist's other subcircuits flattened: a device in instance xa is named
    xa.xm1, and a net inside xa that is not a port is named xa_net, as Magic names it
    in an extraction."""
    subs = _subckts(text)
    if subckt.lower() not in subs:
        raise PlotError(f"no .subckt {subckt} in the netlist")
    if depth > 8:
        raise PlotError(f"{subckt}: subcircuits nested too deep")
    out = []
    for ln in subs[subckt.lower()][1]:
        tok = [t for t in ln.lower().split() if "=" not in t]
        if not tok or tok[0][0] != "x":
            continue
        if len(tok) == 6 and tok[5] in MOS_MODELS:
            out.append((tok[5], tok[0], tok[1], tok[2], tok[3]))
        elif tok[-1] in subs:
            ports = subs[tok[-1]][0]
            nets = tok[1:-1]
            if len(nets) != len(ports):
                raise PlotError(f"{tok[0]} connects {len(nets)} nets to {tok[-1]}'s {len(ports)} ports")
            net = dict(zip(ports, nets))
            for model, name, d, g, s in flat_mosfets(text, tok[-1], depth + 1):
                d, g, s = (net.get(n, f"{tok[0]}_{n}") for n in (d, g, s))
                out.append((model, f"{tok[0]}.{name}", d, g, s))
    return out


def device_names(run_cells_path, cells_dir):
    """Schematic names of a run's extracted devices.

    The run's netlist holds each drawn block extracted, its devices named X0, X1, ...;
    each is matched to the devices of cells/<block>.spice with the same model, gate net
    and unordered pair of drain and source nets. Returns {noise label: name}, e.g.
    {"xchan.xota.x4": "xota.xmsink_p (X4)"}; a device that matches none or several
    keeps its extracted name and says so.
    """
    run_text = _read(run_cells_path, "netlist of the run")
    extracted, _ = run_blocks(run_cells_path)
    chan = _read(os.path.join(cells_dir, "pisco_chan.spice"), "channel netlist")
    insts = {}
    for ln in nd.subckt_body(chan, "pisco_chan"):
        tok = [t for t in ln.lower().split() if "=" not in t]
        if tok and tok[0].startswith("x"):
            insts.setdefault(tok[-1], []).append(tok[0])
    names = {}
    for block in extracted:
        sch_text = _read(os.path.join(cells_dir, block + ".spice"), "schematic of " + block)
        sch = flat_mosfets(sch_text, block)
        ext = flat_mosfets(run_text, block)
        if not ext:
            raise PlotError(f"{run_cells_path}: extracted {block} holds no transistor")
        for model, name, d, g, s in ext:
            ends = sorted((d, s))
            hits = [h[1] for h in sch if h[0] == model and h[3] == g and sorted((h[2], h[4])) == ends]
            for inst in insts.get(block.lower(), []):
                if len(hits) == 1:
                    shown = f"{inst}.{hits[0]} ({name.upper()})"
                elif not hits:
                    shown = f"{inst}.{name} (extracted, no schematic device)"
                else:
                    shown = f"{inst}.{name} (extracted, matches {' and '.join(hits)})"
                names[f"{CHAN}.{inst}.{name}"] = shown
    return names


def shown_device(label, names):
    """The name a device carries in the plot: its schematic name if mapped, else the
    noise label without the channel's instance."""
    if label in names:
        return names[label]
    return label[len(CHAN) + 1:] if label.startswith(CHAN + ".") else label


def noise_series(corner_dir):
    """Both noise spectra of one corner of the noise bench, each part's total and its
    TOP_DEVICES largest devices: {"integrate": part, "reset": part}, each part a dict
    of freq (Hz), total (V/sqrt(Hz)), total_uv (the part at the output, from
    noise_split.txt) and devices, a list of (name, uV at the output, V/sqrt(Hz))."""
    totals, rows = read_split(os.path.join(corner_dir, nb.SPLIT_FILE))
    cells_dir = cells_dir_of(os.path.join(corner_dir, "noise_integrate.sp"))
    names = device_names(os.path.join(corner_dir, "cells.spice"), cells_dir)
    out = {}
    for part in ("integrate", "reset"):
        freq, spectra = nb.read_raw_ascii(os.path.join(corner_dir, f"noise_{part}.raw"))
        if nb.TOTAL not in spectra:
            raise PlotError(f"noise_{part}.raw has no {nb.TOTAL}")
        gens = nb.generators(spectra)
        devices = []
        for label in largest(rows, part):
            if label not in gens:
                raise PlotError(f"{label} of {nb.SPLIT_FILE} is not in noise_{part}.raw")
            devices.append((shown_device(label, names), rows[label][part], spectra[gens[label]["all"]]))
        out[part] = {"freq": freq, "total": spectra[nb.TOTAL], "total_uv": totals[part],
                     "devices": devices}
    return out


# 3 and 4: model records
INL_COLS = ("q_pc", "v", "dev_pct_fs")
TRIM_COLS = ("die", "gain_err_pre_pct", "gain_err_pct", "refused")


def _csv_rows(path, what, need):
    """The rows of a CSV with a header line as dicts; fails unless every column of
    `need` is in the header and every row has the header's length."""
    text = _read(path, what)
    rows = list(csv.reader(ln for ln in text.splitlines() if ln.strip()))
    if not rows or any(c not in rows[0] for c in need):
        raise PlotError(f"{path}: the header does not hold {', '.join(need)}")
    head = rows[0]
    for r in rows[1:]:
        if len(r) != len(head):
            raise PlotError(f"{path}: {len(r)} fields in {r}, the header has {len(head)}")
    return [dict(zip(head, r)) for r in rows[1:]]


def _num(text, path, what):
    try:
        x = float(text)
    except ValueError:
        raise PlotError(f"{path}: {what} {text!r} is not a number") from None
    if not math.isfinite(x):
        raise PlotError(f"{path}: {what} is not finite")
    return x


def read_inl(path):
    """An inl_CORNER.csv of model/records.py: (charge in pC, vout in V, deviation from
    the endpoint line in % of full scale) arrays, at least three readings at rising
    charge."""
    rows = _csv_rows(path, "INL record", INL_COLS)
    if len(rows) < 3:
        raise PlotError(f"{path}: {len(rows)} readings, at least 3 needed")
    a = np.array([[_num(r[c], path, c) for c in INL_COLS] for r in rows])
    if np.any(np.diff(a[:, 0]) <= 0):
        raise PlotError(f"{path}: the charge does not rise")
    return a[:, 0], a[:, 1], a[:, 2]


def _record_head(text, path):
    """The commit a records summary names, and its FAILED lines."""
    m = re.search(r"^# model: .*commit (\S+)\s*$", text, re.MULTILINE)
    if not m:
        raise PlotError(f"{path}: no line naming the model's commit")
    return m.group(1), [ln for ln in text.splitlines() if ln.startswith("FAILED")]


def read_inl_summary(path):
    """inl.txt of model/records.py: ({corner: INL in %}, commit). Fails on a FAILED
    line (a corner's record is missing or partial) or on no corner row."""
    text = _read(path, "INL summary")
    commit, failed = _record_head(text, path)
    if failed:
        raise PlotError(f"{path}: the record failed: {failed[0]}")
    lines = [ln for ln in text.splitlines() if ln.strip() and not ln.startswith("#")]
    if not lines or lines[0].split()[:2] != ["corner", "inl_pct"]:
        raise PlotError(f"{path}: no table of corners")
    inl = {}
    for ln in lines[1:]:
        parts = ln.split()
        if len(parts) != 4 or parts[0] in inl:
            raise PlotError(f"{path}: garbled or repeated corner row {ln!r}")
        inl[parts[0]] = _num(parts[1], path, "inl_pct")
    if not inl:
        raise PlotError(f"{path}: no corner row")
    return inl, commit


def inl_records(records_dir):
    """({corner: (q_pc, v, dev_pct)}, commit): every corner that inl.txt lists, each
    transfer's largest |deviation| checked against the INL inl.txt gives for it."""
    inl, commit = read_inl_summary(os.path.join(records_dir, "inl.txt"))
    out = {}
    for corner, pct in inl.items():
        path = os.path.join(records_dir, f"inl_{corner}.csv")
        q, v, dev = read_inl(path)
        if abs(float(np.max(np.abs(dev))) - pct) > 1e-5 + 1e-4 * abs(pct):
            raise PlotError(f"{path}: largest deviation {np.max(np.abs(dev)):.6f} %, inl.txt "
                            f"says {pct:.6f} %: not the same record")
        out[corner] = (q, v, dev)
    return out, commit


def worst_inl(records):
    """(corner, charge in pC, deviation in %) of the largest |deviation| over all."""
    best = None
    for corner, (q, _, dev) in records.items():
        k = int(np.argmax(np.abs(dev)))
        if best is None or abs(dev[k]) > abs(best[2]):
            best = (corner, float(q[k]), float(dev[k]))
    if best is None:
        raise PlotError("no INL record")
    return best


def read_trimstats(records_dir):
    """trimstats.csv and trimstats.txt of model/records.py: a dict of after (the gain
    errors after trim of the dies trimmed, %), pre (every die's error before trim at
    code 15, %), refused ([(die, reason)]), dies, seed and commit. Fails on a FAILED
    line, or when the CSV's rows or refusals differ from the summary's counts."""
    txt = os.path.join(records_dir, "trimstats.txt")
    path = os.path.join(records_dir, "trimstats.csv")
    text = _read(txt, "trim record summary")
    commit, failed = _record_head(text, txt)
    if failed:
        raise PlotError(f"{txt}: the record failed: {failed[0]}")
    counts = {}
    for key in ("seed", "dies", "refused", "trimmed"):
        m = re.search(rf"^{key} = (\d+)\s*$", text, re.MULTILINE)
        if not m:
            raise PlotError(f"{txt}: no line {key} = N")
        counts[key] = int(m.group(1))
    rows = _csv_rows(path, "trim record", TRIM_COLS)
    after, pre, refused = [], [], []
    for r in rows:
        if r.get("clipped", "").strip():
            raise PlotError(f"{path}: die {r['die']} not measured: {r['clipped'].strip()}")
        pre.append(_num(r["gain_err_pre_pct"], path, "gain_err_pre_pct"))
        if r["refused"].strip():
            refused.append((r["die"], r["refused"].strip()))
        else:
            after.append(_num(r["gain_err_pct"], path, "gain_err_pct"))
    if len(rows) != counts["dies"] or len(refused) != counts["refused"] \
            or len(after) != counts["trimmed"]:
        raise PlotError(f"{path}: {len(rows)} dies, {len(refused)} refused, {len(after)} trimmed; "
                        f"{txt} says {counts['dies']}, {counts['refused']}, {counts['trimmed']}")
    if len(after) < 2:
        raise PlotError(f"{path}: {len(after)} dies trimmed, too few for a histogram")
    return {"after": np.array(after), "pre": np.array(pre), "refused": refused,
            "dies": counts["dies"], "seed": counts["seed"], "commit": commit}


def share_within(errs, n_all, lo, hi):
    """The share, %, of all n_all dies whose error lies within [lo, hi]; dies without
    an error (refused) count outside."""
    if n_all < 1 or len(errs) > n_all:
        raise PlotError(f"{len(errs)} errors of {n_all} dies")
    return sum(1 for e in errs if lo <= e <= hi) / n_all * 100


# 5: wake
WAKE_CORNER = "ss_cold"
WAKE_SPAN = (-2, 6)          # cycles around the first sleep: from its fall to after its wake


def wake_series(dat_path):
    """The first sleep of the sleep bench (benches/sleep.sp) and its wake: the outputs
    against time, the sleep and rest intervals, and each integrate's reading against the
    steady one (mV) with the bench's own wake count. Fails as the bench's post does."""
    figs = sleep_post.figures(dat_path)
    t, v = pm.read_wrdata(dat_path, sleep_post.COLUMNS)
    name, t_fall, t_rise = sleep_post.SLEEPS[0]
    c0 = sleep_post.first_counted(t_rise)
    n_fall = int(t_fall // sleep_post.PERIOD)
    t0 = (n_fall + WAKE_SPAN[0]) * sleep_post.PERIOD
    t1 = (c0 + sleep_post.READS) * sleep_post.PERIOD
    sel = (t >= t0) & (t <= t1)
    vout = v["outp"] - v["outn"]
    cycles = list(range(n_fall + WAKE_SPAN[0], c0 + sleep_post.READS))
    reads = [(pm.sample(t, vout, pm.end_of_integrate(n, sleep_post.PERIOD)) - figs["ref_v"]) * 1e3
             for n in cycles]
    return {"t_us": t[sel] * 1e6, "outp": v["outp"][sel], "outn": v["outn"][sel],
            "vref": v["vref"][sel], "fall_us": t_fall * 1e6, "rise_us": t_rise * 1e6,
            "wake_us": c0 * sleep_post.PERIOD * 1e6, "cycles": cycles, "reads_mv": reads,
            "counted": c0, "wake_cycles": figs[f"wake_{name}_cycles"],
            "idd_ua": figs[f"idd_sleep_{name}_ua"], "tol_mv": sleep_post.TOL * 1e3}


# drawing
def _figure(ncols=1, nrows=1, **kw):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 7, "axes.titlesize": 7.5, "axes.labelsize": 7,
                         "legend.fontsize": 6, "xtick.labelsize": 6.5, "ytick.labelsize": 6.5,
                         "lines.linewidth": 1.0})
    fig, axes = plt.subplots(nrows, ncols, figsize=SIZE_IN, dpi=DPI, **kw)
    return plt, fig, axes


def _save(plt, fig, png, stamp):
    fig.text(0.995, 0.004, stamp, ha="right", va="bottom", fontsize=5, color="0.35",
             linespacing=1.1)
    import io
    from PIL import Image
    buf = io.BytesIO()
    fig.savefig(buf, format="png", dpi=DPI)
    plt.close(fig)
    # a palette of PALETTE colours keeps the picture small (the datasheet's limit is 80 kB)
    buf.seek(0)
    Image.open(buf).convert("RGB").quantize(colors=PALETTE).save(png, optimize=True)


SYMLOG_TICKS = [-1000, -100, -10, -1, 0, 1, 10, 100, 1000]


def _volts(v):
    return f"{v * 1e3:.3f} mV" if abs(v) >= 1e-3 else f"{v * 1e6:.2f} uV"


def draw_settling(series, limit_us, corner, png, stamp):
    plt, fig, axes = _figure(2, 1, sharey=True)
    from matplotlib.ticker import FixedLocator, FuncFormatter, NullLocator
    for ax, s in zip(axes, series):
        tol = s["tol_mv"]
        ax.axhspan(-tol, tol, color="tab:green", alpha=0.18, lw=0, label=f"-/+{tol:g} mV (0.1 % of FS)")
        ax.plot(s["t_us"], s["err_mv"], color="tab:blue", label="vout - vout(end of phase)")
        ax.axvline(s["ts_us"], color="tab:green", ls="--", lw=0.9,
                   label=f"settled: {s['ts_us']:.3f} us")
        ax.axvline(limit_us, color="tab:red", ls=":", lw=1.1, label=f"limit {limit_us:g} us")
        ax.set_yscale("symlog", linthresh=2 * tol, linscale=1.0)
        ax.yaxis.set_major_locator(FixedLocator(SYMLOG_TICKS))
        ax.yaxis.set_major_formatter(FuncFormatter(lambda y, _: f"{y:g}"))
        ax.yaxis.set_minor_locator(NullLocator())
        ax.set_xlim(0, WINDOW * 1e6)
        ax.set_xticks(np.arange(0, WINDOW * 1e6 + 0.01, 0.5))
        ax.set_title(f"{s['name']} at {s['edge_us']:g} us\nvout at the end of the phase: "
                     f"{_volts(s['final_v'])}")
        ax.set_xlabel("time from the clk edge (us)")
        ax.grid(True, which="major", lw=0.3, color="0.8")
        ax.legend(loc="upper right", frameon=False)
    axes[0].set_ylabel("vout - final (mV, linear within -/+2 mV)")
    fig.suptitle(f"Settling after full scale, cycle bench at {corner}", fontsize=8)
    fig.subplots_adjust(left=0.1, right=0.98, top=0.82, bottom=0.16, wspace=0.08)
    _save(plt, fig, png, stamp)


def draw_noise(series, corner, png, stamp):
    plt, fig, axes = _figure(2, 1, sharey=True)
    titles = {"integrate": "integrate: output v(outp,outn)",
              "reset": "reset: summing node v(pd,dmy)"}
    styles = [("tab:red", "-"), ("tab:orange", "--"), ("tab:green", "-"), ("tab:purple", "--")]
    for ax, part in zip(axes, ("integrate", "reset")):
        s = series[part]
        ax.loglog(s["freq"], s["total"], color="k", lw=1.3, label=f"total: {s['total_uv']:.1f} uV")
        for (name, uv, spec), (col, ls) in zip(s["devices"], styles):
            ax.loglog(s["freq"], spec, color=col, ls=ls, lw=0.9, label=f"{name}: {uv:.1f} uV")
        ax.set_title(titles[part])
        ax.set_xlabel("frequency (Hz)")
        ax.set_xlim(s["freq"][0], s["freq"][-1])
        ax.grid(True, which="major", lw=0.3, color="0.8")
        ax.legend(loc="lower left", frameon=False, title="uV rms of the part at the output",
                  title_fontsize=6)
    axes[0].set_ylabel("noise density (V/sqrt(Hz))")
    fig.suptitle(f"Noise spectra at {corner}; .noise with the clock held (an estimate)", fontsize=8)
    fig.subplots_adjust(left=0.1, right=0.98, top=0.88, bottom=0.15, wspace=0.06)
    _save(plt, fig, png, stamp)


def draw_transfer_inl(records, limit_pct, png, stamp):
    plt, fig, axes = _figure(1, 2, sharex=True, gridspec_kw={"height_ratios": [3, 2]})
    for corner, (q, v, dev) in records.items():
        line, = axes[0].plot(q, v, label=f"{corner}: INL {np.max(np.abs(dev)):.4f} %")
        axes[1].plot(q, dev, color=line.get_color())
    for y in (-limit_pct, limit_pct):
        axes[1].axhline(y, color="tab:red", ls=":", lw=1.1)
    axes[1].text(0.99, limit_pct, f"stretch limit -/+{limit_pct:g} % of FS",
                 transform=axes[1].get_yaxis_transform(), ha="right", va="bottom",
                 color="tab:red", fontsize=6)
    top = 1.25 * max([limit_pct] + [float(np.max(np.abs(d))) for _, _, d in records.values()])
    axes[1].set_ylim(-top, top)
    axes[0].set_ylabel("vout = outp - outn (V)")
    axes[1].set_ylabel("deviation from the\nendpoint line (% of FS)")
    axes[1].set_xlabel("photodiode charge (pC); each corner to the charge that reads 1.0 V")
    axes[0].legend(loc="upper left", frameon=False)
    for ax in axes:
        ax.grid(True, lw=0.3, color="0.8")
    fig.suptitle(f"Transfer and INL at trim code {INL_CODE}, real-number model", fontsize=8)
    fig.subplots_adjust(left=0.12, right=0.98, top=0.93, bottom=0.13, hspace=0.08)
    _save(plt, fig, png, stamp)


def draw_trim_hist(stats, lo, hi, png, stamp):
    plt, fig, ax = _figure()
    after, pre = stats["after"], stats["pre"]
    span = max(abs(lo), abs(hi), float(np.max(np.abs(pre))), float(np.max(np.abs(after))))
    edge = math.ceil(span / HIST_BIN) * HIST_BIN + HIST_BIN
    bins = np.arange(-edge, edge + HIST_BIN / 2, HIST_BIN)
    ax.hist(pre, bins=bins, histtype="stepfilled", color="0.82",
            label=f"before trim, code {INL_CODE}: {len(pre)} dies")
    ax.hist(after, bins=bins, color="tab:blue", alpha=0.9,
            label=f"after trim: {len(after)} dies, sigma {np.std(after, ddof=1):.3f} %")
    # the outline of the errors before trim over the bars after it, so that both show
    ax.hist(pre, bins=bins, histtype="step", color="0.35", lw=0.7)
    for x in (lo, hi):
        ax.axvline(x, color="tab:red", ls=":", lw=1.1)
    ax.text(hi, ax.get_ylim()[1] * 0.98, " limits", color="tab:red", va="top", fontsize=6)
    share = share_within(after, stats["dies"], lo, hi)
    ax.legend(loc="upper right", framealpha=0.85, edgecolor="none", title_fontsize=6,
              alignment="left",
              title=f"{stats['dies']} model dies, seed {stats['seed']}, "
                    f"{len(stats['refused'])} refused (not drawn)\n"
                    f"after trim: {after.min():+.3f} to {after.max():+.3f} %\n"
                    f"{share:.1f} % of all dies within {lo:g} to +{hi:g} %")
    ax.set_xlabel(f"gain error against 0.25 V/pC (%), bins of {HIST_BIN:g} %")
    ax.set_ylabel("dies")
    ax.grid(True, axis="y", lw=0.3, color="0.8")
    fig.suptitle("Gain error after the production trim, real-number model dies "
                 "(1.8 V, 27 C; MIM spread of the kit)", fontsize=8)
    fig.subplots_adjust(left=0.1, right=0.98, top=0.92, bottom=0.12)
    _save(plt, fig, png, stamp)


def draw_wake(s, corner, png, stamp):
    plt, fig, axes = _figure(1, 2, sharex=False, gridspec_kw={"height_ratios": [3, 2]})
    ax = axes[0]
    ax.axvspan(s["fall_us"], s["rise_us"], color="0.85", lw=0, label="enable low")
    ax.axvspan(s["rise_us"], s["wake_us"], color="0.93", lw=0, label="resting to the clk rise")
    ax.plot(s["t_us"], s["outp"], color="tab:blue", label="outp")
    ax.plot(s["t_us"], s["outn"], color="tab:orange", label="outn")
    ax.plot(s["t_us"], s["vref"], color="0.4", ls=":", lw=0.8, label="vref")
    lo = min(np.min(s["outp"]), np.min(s["outn"]))
    hi = max(np.max(s["outp"]), np.max(s["outn"]))
    ax.set_ylim(lo - 0.05, hi + 0.45 * (hi - lo))
    ax.set_ylabel("output (V)")
    ax.set_xlabel("time (us)")
    ax.legend(loc="upper center", framealpha=0.9, edgecolor="none", ncol=5)
    ax.set_title(f"Sleep and wake, 0.8 uA of ambient light, {corner}: {s['idd_ua']:.3f} uA asleep, "
                 f"valid in integrate {s['wake_cycles']}")
    ax = axes[1]
    x = [c - s["counted"] + 1 for c in s["cycles"]]
    ax.axhspan(-s["tol_mv"], s["tol_mv"], color="tab:green", alpha=0.18, lw=0,
               label=f"-/+{s['tol_mv']:g} mV")
    ax.plot(x, s["reads_mv"], "o-", color="tab:blue", ms=3, label="reading - steady reading")
    ax.set_yscale("symlog", linthresh=2 * s["tol_mv"])
    ax.set_xlabel("integrate, counted from the first after a whole reset after enable rose")
    ax.set_ylabel("mV")
    ax.legend(loc="lower right", framealpha=0.85, edgecolor="none")
    ax.grid(True, lw=0.3, color="0.8")
    fig.subplots_adjust(left=0.1, right=0.98, top=0.93, bottom=0.17, hspace=0.5)
    _save(plt, fig, png, stamp)


# command
def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--run", required=True, help="a signoff run's spec folder")
    ap.add_argument("--records", required=True, help="the folder of make inl and make trimstats")
    ap.add_argument("--out", required=True, help="folder of the PNG files")
    ap.add_argument("--noise-corner", default="tt")
    ap.add_argument("--run-label", default="",
                    help="what the run was (e.g. a CI run of a commit), printed before its folder")
    ap.add_argument("--limits", default=LIMITS)
    ap.add_argument("--only", nargs="*", choices=["settling", "settling_range", "noise", "transfer_inl",
                                                  "trim_hist", "wake"],
                    help="make these plots only")
    args = ap.parse_args(argv)
    want = args.only or ["settling", "settling_range", "noise", "transfer_inl", "trim_hist", "wake"]
    label = args.run_label + ": " if args.run_label else ""
    try:
        jobs = []
        if "settling" in want:
            d = os.path.join(args.run, "cycle", SETTLE_CORNER)
            series = settling_series(os.path.join(d, "cycle.dat"))
            lim = limit(args.limits, "settling", "max")
            stamp = (f"{label}{shown_path(os.path.join(d, 'cycle.dat'))}\n"
                     f"{source_text(os.path.join(d, 'cells.spice'))}")
            corner = corner_text(args.limits, SETTLE_CORNER)
            jobs.append(("settling.png", draw_settling, (series, lim, corner), stamp))
        if "settling_range" in want:
            # the same bench in range high: the run of the row range_settling (at range=1)
            d = os.path.join(args.run, "cycle", SETTLE_CORNER + RANGE_RUN)
            series = settling_series(os.path.join(d, "cycle.dat"))
            lim = limit(PROJECT, "range_settling", "max")
            stamp = (f"{label}{shown_path(os.path.join(d, 'cycle.dat'))}\n"
                     f"{source_text(os.path.join(d, 'cells.spice'))}")
            corner = corner_text(args.limits, SETTLE_CORNER) + ", range high (8 pC)"
            jobs.append(("settling_range.png", draw_settling, (series, lim, corner), stamp))
        if "noise" in want:
            d = os.path.join(args.run, "noise", args.noise_corner)
            series = noise_series(d)
            stamp = (f"{label}{shown_path(d)}: noise_split.txt, noise_*.raw\n"
                     f"{source_text(os.path.join(d, 'cells.spice'))}")
            corner = corner_text(args.limits, args.noise_corner)
            jobs.append(("noise.png", draw_noise, (series, corner), stamp))
        if "wake" in want:
            d = os.path.join(args.run, "sleep", WAKE_CORNER)
            series = wake_series(os.path.join(d, "sleep.dat"))
            stamp = (f"{label}{shown_path(os.path.join(d, 'sleep.dat'))}\n"
                     f"{source_text(os.path.join(d, 'cells.spice'))}")
            corner = corner_text(args.limits, WAKE_CORNER)
            jobs.append(("wake.png", draw_wake, (series, corner), stamp))
        if "transfer_inl" in want:
            records, commit = inl_records(args.records)
            lim = limit(args.limits, "inl_stretch", "max")
            stamp = (f"{shown_path(os.path.join(args.records, 'inl.txt'), False)} and inl_*.csv "
                     f"(commit {commit}); model: model/pisco_chan.sv")
            jobs.append(("transfer_inl.png", draw_transfer_inl, (records, lim), stamp))
        if "trim_hist" in want:
            stats = read_trimstats(args.records)
            lo, hi = limit(args.limits, "gain_trim", "min"), limit(args.limits, "gain_trim", "max")
            stamp = (f"{shown_path(os.path.join(args.records, 'trimstats.csv'), False)} "
                     f"(commit {stats['commit']}); model: model/pisco_chan.sv")
            jobs.append(("trim_hist.png", draw_trim_hist, (stats, lo, hi), stamp))
    except ERRORS as exc:
        print(f"plots: {exc}", file=sys.stderr)
        return 1
    os.makedirs(args.out, exist_ok=True)
    for name, draw, a, stamp in jobs:
        png = os.path.join(args.out, name)
        draw(*a, png, stamp)
        print(f"wrote {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
