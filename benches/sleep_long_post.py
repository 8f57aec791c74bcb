"""Figures of the 10 ms sleep record (benches/sleep_long.sp), by the sleep bench's rules."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pisco_meas as pm  # noqa: E402
import sleep_post as sp  # noqa: E402

SLEEPS = (("long", 106.5e-6, 10.112e-3),)
COLUMNS = sp.COLUMNS + ["vcmfb", "vbn_ref"]


def droop(t, y, t_fall, t_rise):
    """A floating node's move over the sleep: its value 1 us before the wake less its
    value 10 us after the entry (mV)."""
    return (pm.sample(t, y, t_rise - 1e-6) - pm.sample(t, y, t_fall + 10e-6)) * 1e3


def figures(path):
    figs = sp.figures(path, SLEEPS, COLUMNS)
    t, v = pm.read_wrdata(path, COLUMNS)
    _, t_fall, t_rise = SLEEPS[0]
    figs["vcmfb_droop_mv"] = droop(t, v["vcmfb"], t_fall, t_rise)
    figs["vbn_ref_droop_mv"] = droop(t, v["vbn_ref"], t_fall, t_rise)
    return figs


def main():
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    return pm.report("sleep_long", lambda: figures(os.path.join(run_dir, "sleep_long.dat")))


if __name__ == "__main__":
    sys.exit(main())
