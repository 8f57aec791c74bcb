"""Figures of the trimcap bench from trimcap.dat (benches/trimcap.sp): rows of code, cint
(F), the switch controls on4..on0 and the supply; no figure when a code is missing, a
control is not at its bit's level, or a code gives no capacitance."""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pisco_meas as pm  # noqa: E402

COLUMNS = ["frequency", "code", "cint", "on4", "on3", "on2", "on1", "on0", "vdd"]
CODES = range(32)
# the fixed plates alone are about 3.0 pF at cap low: below 1 pF the array is not
# connected between pa and pb
CINT_MIN = 1e-12


def read_table(path):
    """Rows of trimcap.dat as {code: (cint, [on4 .. on0], vdd)}, every code 0 to 31 once."""
    try:
        with open(path) as f:
            lines = [ln.split() for ln in f if ln.strip()]
    except OSError as exc:
        raise pm.MeasureError(f"no table {path}: {exc}") from exc
    if not lines or lines[0] != COLUMNS:
        raise pm.MeasureError(f"{path}: header is not {' '.join(COLUMNS)}")
    rows = {}
    for k, parts in enumerate(lines[1:], start=2):
        if len(parts) != len(COLUMNS):
            raise pm.MeasureError(f"{path} line {k}: {len(parts)} columns, expected {len(COLUMNS)}")
        try:
            vals = [float(x) for x in parts]
        except ValueError as exc:
            raise pm.MeasureError(f"{path} line {k}: not a number: {exc}") from exc
        if not all(math.isfinite(v) for v in vals):
            raise pm.MeasureError(f"{path} line {k}: a value is not finite")
        code = vals[1]
        if code != int(code) or int(code) not in CODES:
            raise pm.MeasureError(f"{path} line {k}: {code} is not a code of the array")
        code = int(code)
        if code in rows:
            raise pm.MeasureError(f"{path}: code {code} appears twice")
        rows[code] = (vals[2], vals[3:8], vals[8])
    missing = [c for c in CODES if c not in rows]
    if missing:
        raise pm.MeasureError(f"{path}: no row for codes {missing}")
    return rows


def check_controls(code, on, vdd):
    """Each switch control on4..on0 within 10 % of its rail, as the code's bit says."""
    if vdd <= 0:
        raise pm.MeasureError(f"code {code}: supply {vdd} V")
    for bit, level in zip((4, 3, 2, 1, 0), on):
        want = (code >> bit) & 1
        if want and level < 0.9 * vdd or not want and level > 0.1 * vdd:
            raise pm.MeasureError(f"code {code}: on{bit} at {level:.3g} V, bit {bit} is {want}")


def figures(path):
    rows = read_table(path)
    caps = []
    for code in CODES:
        cint, on, vdd = rows[code]
        check_controls(code, on, vdd)
        if cint < CINT_MIN:
            raise pm.MeasureError(f"code {code} gives no capacitance: {cint:.4g} F")
        caps.append(cint)
    steps = [b - a for a, b in zip(caps, caps[1:])]
    k_min = min(range(len(steps)), key=lambda k: steps[k])
    k_max = max(range(len(steps)), key=lambda k: steps[k])
    print(f"trimcap: smallest step from code {k_min} to {k_min + 1}, "
          f"largest from code {k_max} to {k_max + 1}")
    return {
        # c0_pf, c15_pf, c31_pf: Cint at codes 0, 15 and 31
        "c0_pf": caps[0] * 1e12,
        "c15_pf": caps[15] * 1e12,
        "c31_pf": caps[31] * 1e12,
        # unit_ff: (C31 - C0) / 31
        "unit_ff": (caps[31] - caps[0]) / 31 * 1e15,
        # step_min_ff, step_max_ff: the smallest and largest C(k+1) - C(k), k = 0 to 30
        "step_min_ff": steps[k_min] * 1e15,
        "step_max_ff": steps[k_max] * 1e15,
    }


def main():
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    return pm.report("trimcap", lambda: figures(os.path.join(run_dir, "trimcap.dat")))


if __name__ == "__main__":
    sys.exit(main())
