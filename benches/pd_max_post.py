"""Figures of the photodiode-current record (benches/pd_max.sp) from pd_max.dat."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pisco_meas as pm  # noqa: E402

PERIOD = 10e-6
WARMUP = 6                     # warm-up cycles 0..5 from the settled channel
ZERO = 6                       # the 0 pC cycle
WIDTHS = ((7, 1000e-9), (8, 500e-9), (9, 250e-9), (10, 125e-9))   # (cycle, pulse width)
FOLLOW_PCT = 0.1               # a reading within 0.1 % of the 1 us pulse's follows


def figures(path):
    t, v = pm.read_wrdata(path, ["outp", "outn", "vref", "pd", "qfs"])
    vout = v["outp"] - v["outn"]
    cm = (v["outp"] + v["outn"]) / 2 - v["vref"]
    settle_dm, settle_cm = pm.settle_change(t, vout, cm, PERIOD, WARMUP - 1)
    q_fs = float(v["qfs"][0])
    if not 1e-12 < q_fs < 20e-12:
        raise pm.MeasureError(f"full-scale charge {q_fs:g} C read back: not the bench's")
    v_zero = pm.sample(t, vout, pm.end_of_integrate(ZERO, PERIOD))
    reads = {w: pm.sample(t, vout, pm.end_of_integrate(n, PERIOD)) - v_zero for n, w in WIDTHS}
    ref = reads[WIDTHS[0][1]]
    if ref < 0.5:
        raise pm.MeasureError(f"the 1 us pulse reads {ref:.3g} V: not integrating")
    figs = {"settle_dm_uv": settle_dm * 1e6, "settle_cm_uv": settle_cm * 1e6,
            # fs_v: the 1 us pulse's reading less the 0 pC one
            "fs_v": ref}
    follow, following = 0.0, True
    for n, w in WIDTHS:
        amps = q_fs / w
        ns = round(w * 1e9)
        # err_NNNns_pct: the reading of the pulse of NNN ns against the 1 us pulse's
        err = (reads[w] / ref - 1) * 100
        figs[f"err_{ns}ns_pct"] = err
        # pd_dip_NNNns_mv: how far the summing node pd fell below its level at the
        # pulse's start, during that pulse's cycle
        sel = (t >= n * PERIOD + PERIOD / 2) & (t <= (n + 1) * PERIOD)
        start = pm.sample(t, v["pd"], (n + 1) * PERIOD - 1e-6 - w - 20e-9)
        figs[f"pd_dip_{ns}ns_mv"] = (start - float(np.min(v["pd"][sel]))) * 1e3
        # i_follow_ua: the largest pulse current, from 1 us down, whose reading and every
        # longer pulse's stays within FOLLOW_PCT of the 1 us pulse's
        following = following and abs(err) <= FOLLOW_PCT
        if following:
            follow = amps
    figs["i_follow_ua"] = follow * 1e6
    return figs


def main():
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    return pm.report("pd_max", lambda: figures(os.path.join(run_dir, "pd_max.dat")))


if __name__ == "__main__":
    sys.exit(main())
