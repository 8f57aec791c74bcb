"""Figures of the cycle bench from cycle.dat, its run 2 (benches/cycle.sp)."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pisco_meas as pm  # noqa: E402

PERIOD = 10e-6
WARMUP = 6               # warm-up cycles 0..5 from the settled channel
FS, ZERO = 6, 7          # the full-scale cycle and the 0 pC cycle after it
TOL = 1e-3               # 0.1 % of the 1.0 V full scale


def figures(path):
    t, v = pm.read_wrdata(path, ["outp", "outn", "vref"])
    vout = v["outp"] - v["outn"]
    cm = (v["outp"] + v["outn"]) / 2 - v["vref"]
    # settle_dm_uv, settle_cm_uv: the change of vout and of the common mode over the
    # last warm-up cycle; no figure unless within pisco_meas's bounds
    settle_dm, settle_cm = pm.settle_change(t, vout, cm, PERIOD, WARMUP - 1)
    v_fs = pm.sample(t, vout, pm.end_of_integrate(FS, PERIOD))
    v_zero = pm.sample(t, vout, pm.end_of_integrate(ZERO, PERIOD))
    # ts_reset_us: from clk rising after full scale to the last entry into -/+1 mV of
    # vout at the end of cycle ZERO's reset
    t_rst = (FS + 1) * PERIOD
    ts_reset = pm.settle_time(t, vout, t_rst, pm.end_of_reset(ZERO, PERIOD), TOL)
    # ts_flip_us: the same from clk falling into cycle ZERO's 0 pC integrate, the ADC's
    # capacitors still holding full scale, to its end
    t_flip = ZERO * PERIOD + PERIOD / 2
    ts_flip = pm.settle_time(t, vout, t_flip, pm.end_of_integrate(ZERO, PERIOD), TOL)
    ends = []
    for n in (FS, ZERO):
        ends.append(pm.sample(t, cm, pm.end_of_reset(n, PERIOD)))
        ends.append(pm.sample(t, cm, pm.end_of_integrate(n, PERIOD)))
    return {
        "settle_dm_uv": settle_dm * 1e6,
        "settle_cm_uv": settle_cm * 1e6,
        # vos_mv: vout at the end of the 0 pC integrate after full scale
        "vos_mv": v_zero * 1e3,
        # ts_us: the longer of the two settling times
        "ts_us": max(ts_reset, ts_flip) * 1e6,
        "ts_reset_us": ts_reset * 1e6,
        "ts_flip_us": ts_flip * 1e6,
        # cm_mv: the larger-magnitude signed (outp+outn)/2 - vref at the ends of the
        # phases of cycles FS and ZERO
        "cm_mv": pm.worst_signed(ends) * 1e3,
        # swing_v: vout(full scale) - vout(0 pC), the swing that run 1's scaling reached
        "swing_v": v_fs - v_zero,
    }


def main():
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    return pm.report("cycle", lambda: figures(os.path.join(run_dir, "cycle.dat")))


if __name__ == "__main__":
    sys.exit(main())
