"""Figures of the chan bench from chan.dat (benches/chan.sp)."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pisco_meas as pm  # noqa: E402

PERIOD = 10e-6
IBIAS = 10e-6          # the bench's bias current into the ibias pin
WARMUP = 30            # cycles 0..29


def figures(path):
    t, v = pm.read_wrdata(path, ["outp", "outn", "vref", "isup"])
    vout = v["outp"] - v["outn"]
    cm = (v["outp"] + v["outn"]) / 2 - v["vref"]
    read = {n: pm.sample(t, vout, pm.end_of_integrate(n, PERIOD)) for n in (30, 31, 32, 33, 35, 36)}
    half = read[32] - read[30]
    if half < 0.1:
        raise pm.MeasureError(f"2 pC reads {half:.3g} V: the channel is not integrating")
    sel = (t >= 29 * PERIOD) & (t <= 30 * PERIOD)
    if np.count_nonzero(sel) < 10:
        raise pm.MeasureError("too few samples in the supply-current cycle")
    idd = -np.trapezoid(v["isup"][sel], t[sel]) / PERIOD
    return {
        # fs_v: vout(4 pC) - vout(0 pC) at the end of integrate, code 15, photodiode path
        "fs_v": read[31] - read[30],
        # half_v: vout(2 pC) - vout(0 pC)
        "half_v": half,
        # zero_mv: vout at the end of the 0 pC integrate
        "zero_mv": read[30] * 1e3,
        # idd_ua: the mean vdd-pin current over settled cycle 29 plus the ibias input
        "idd_ua": (idd + IBIAS) * 1e6,
        # start_cycles: cycles from the ramp until the output common mode stays within
        # -/+50 mV of vref, sampled at the end of each phase of cycles 0..29
        "start_cycles": pm.start_cycles(t, cm, PERIOD, WARMUP, 0.050),
        # ten_zero_mv: vout of the cycle with test_en toggled and no tester current against
        # the 0 pC cycle: the test cell's own standing current (about 0.5 uA) over the 1 us
        # window and no more; a steering switch that joined pd to vref would read far
        # beyond it (R10)
        "ten_zero_mv": (read[33] - read[30]) * 1e3,
        # amb_err_pct: 2 pC read on top of steady ambient light against the same 2 pC
        # without it, (v36 - v35)/(v32 - v30) - 1 (R16)
        "amb_err_pct": ((read[36] - read[35]) / half - 1) * 100,
        # amb_v: the ambient charge's own reading, v35 - v30
        "amb_v": read[35] - read[30],
    }


def main():
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    return pm.report("chan", lambda: figures(os.path.join(run_dir, "chan.dat")))


if __name__ == "__main__":
    sys.exit(main())
