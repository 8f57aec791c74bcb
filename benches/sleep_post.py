"""Figures of the sleep bench from sleep.dat (benches/sleep.sp)."""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pisco_meas as pm  # noqa: E402

PERIOD = 10e-6
WARMUP = 8                            # cycles 0..7 from the settled start (notes/sleep-warm-up.md)
STEADY = (8, 9)                       # the two readings before the first sleep
SLEEPS = (                            # (enable falls, enable rises), as the deck sets them
    ("reset", 106.5e-6, 162e-6),
    ("before_fall", 206.5e-6, 264.5e-6),
    ("integrate", 306.5e-6, 357e-6),
)
READS = 3                             # integrates read after each wake
TOL = 1e-3                            # 0.1 % of the 1.0 V full scale
CM_TOL = 0.050
WINDOW = 2 * PERIOD                   # the sleep current's mean: the last two periods
COLUMNS = ["outp", "outn", "vref", "isup", "iib", "slp", "trk", "ibias"]


def first_counted(t_rise, period=PERIOD):
    """The cycle whose integrate is the first one after a whole clk-high phase after
    enable rose: the next cycle's, whether enable rose in a reset or an integrate."""
    return math.floor(t_rise / period + 1e-9) + 1


def mean_over(t, y, t0, t1):
    sel = (t >= t0) & (t <= t1)
    if np.count_nonzero(sel) < 4:
        raise pm.MeasureError(f"too few samples from {t0:g} to {t1:g} s")
    return float(np.trapezoid(y[sel], t[sel]) / (t[sel][-1] - t[sel][0]))


def wake_cycles(readings, cms, ref, tol=TOL, cm_tol=CM_TOL):
    """Integrates counted from the first after wake until the reading is within tol of
    ref and the common mode within cm_tol, and stays so in every later one read;
    len(readings) + 1 when even the last is off (more than were read)."""
    if len(readings) != len(cms) or not readings:
        raise pm.MeasureError("wake: readings and common-mode samples do not pair")
    good = [abs(r - ref) <= tol and all(abs(c) <= cm_tol for c in cm)
            for r, cm in zip(readings, cms)]
    count = len(readings) + 1
    for k in range(len(good) - 1, -1, -1):
        if not good[k]:
            break
        count = k + 1
    return count


def figures(path, sleeps=SLEEPS, columns=COLUMNS):
    t, v = pm.read_wrdata(path, columns)
    vout = v["outp"] - v["outn"]
    cm = (v["outp"] + v["outn"]) / 2 - v["vref"]
    half = 0.5 * 2 * float(np.median(v["vref"]))          # vdd/2: the logic threshold
    idd = -v["isup"] + v["iib"]                             # into vdd and into ibias

    steady = [pm.sample(t, vout, pm.end_of_integrate(n, PERIOD)) for n in STEADY]
    ref = steady[-1]
    if ref < 0.2:
        raise pm.MeasureError(f"the steady reading is {ref:.3g} V: the channel is not integrating")
    settle_dm, settle_cm = pm.settle_change(t, vout, cm, PERIOD, WARMUP - 1)
    if max(v["slp"][(t >= STEADY[0] * PERIOD) & (t <= (STEADY[1] + 1) * PERIOD)]) > half:
        raise pm.MeasureError("slp is high in the steady cycles")

    figs = {"ref_v": ref, "steady_diff_mv": (steady[1] - steady[0]) * 1e3,
            "settle_dm_uv": settle_dm * 1e6, "settle_cm_uv": settle_cm * 1e6}
    idds, wakes, holds = [], [], []
    for name, t_fall, t_rise in sleeps:
        t0, t1 = t_rise - WINDOW, t_rise
        if t0 <= t_fall:
            raise pm.MeasureError(f"sleep {name} is shorter than its current window")
        sel = (t >= t0) & (t <= t1)
        if np.count_nonzero(sel) < 4:
            raise pm.MeasureError(f"too few samples in sleep {name}")
        if min(v["slp"][sel]) < half:
            raise pm.MeasureError(f"slp is not high through sleep {name}")
        c0 = first_counted(t_rise)
        rest = (t >= t_fall + 50e-9) & (t <= c0 * PERIOD + PERIOD / 2)
        if max(v["trk"][rest]) > half:
            raise pm.MeasureError(f"trk rose while the channel rested ({name})")
        idds.append(mean_over(t, idd, t0, t1))
        hold = max(np.max(np.abs(v["outp"][sel] - v["vref"][sel])),
                   np.max(np.abs(v["outn"][sel] - v["vref"][sel])))
        holds.append(float(hold))
        cycles = range(c0, c0 + READS)
        readings = [pm.sample(t, vout, pm.end_of_integrate(n, PERIOD)) for n in cycles]
        cms = [(pm.sample(t, cm, pm.end_of_reset(n, PERIOD)), pm.sample(t, cm, pm.end_of_integrate(n, PERIOD)))
               for n in cycles]
        w = wake_cycles(readings, cms, ref)
        if w > READS:
            print(f"sleep {name}: no reading within {TOL * 1e3:g} mV in the {READS} integrates read; "
                  f"{READS + 1} stands for more than {READS}")
        wakes.append(w)
        figs[f"wake_{name}_cycles"] = w
        figs[f"wake_{name}_first_mv"] = (readings[0] - ref) * 1e3
        figs[f"idd_sleep_{name}_ua"] = idds[-1] * 1e6
        figs[f"ibias_pin_{name}_v"] = float(np.mean(v["ibias"][sel]))
    figs["idd_sleep_ua"] = max(idds) * 1e6
    figs["wake_cycles"] = max(wakes)
    figs["hold_mv"] = max(holds) * 1e3
    return figs


def sleeps_run(env):
    """The sleeps of this run: all three, or the first alone when the row's `at` set
    sleeps = 1 (SIGNOFF_SLEEPS); any other count is refused."""
    text = env.get("SIGNOFF_SLEEPS", "3")
    try:
        n = float(text)
    except ValueError:
        raise pm.MeasureError(f"sleeps = {text!r} is not a number") from None
    if n not in (1.0, 3.0):
        raise pm.MeasureError(f"sleeps = {text}: the deck runs 1 or 3")
    return SLEEPS[:int(n)]


def main():
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    return pm.report("sleep", lambda: figures(os.path.join(run_dir, "sleep.dat"),
                                              sleeps_run(os.environ)))


if __name__ == "__main__":
    sys.exit(main())
