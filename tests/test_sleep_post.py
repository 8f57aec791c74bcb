"""Tests of the sleep bench's figures (benches/sleep_post.py) on waveforms written here."""

import os
import re
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import pisco_meas as pm  # noqa: E402
import sleep_post as sp  # noqa: E402

T = sp.PERIOD
VDD = 1.8
VREF = 0.9


def waves(first_off_mv=None, idd_sleep_ua=(0.3, 0.3, 0.3), trk_in_rest=False, reading=1.0,
          cm_after_wake_mv=0.0):
    """A channel as the bench sees it: full-scale readings, three sleeps; the first
    reading after each wake off by first_off_mv[i] mV (None: on target)."""
    t = np.arange(0, 390e-6 + 1e-12, 25e-9)
    n = np.floor(t / T + 1e-9)
    phase = t - n * T
    asleep = np.zeros_like(t, dtype=bool)
    resting = np.zeros_like(t, dtype=bool)
    isup = np.full_like(t, -107e-6)
    iib = np.full_like(t, 10e-6)
    off = np.zeros_like(t)
    cm = np.zeros_like(t)
    for k, (_, fall, rise) in enumerate(sp.SLEEPS):
        c0 = sp.first_counted(rise)
        asleep |= (t >= fall + 40e-9) & (t < c0 * T)
        resting |= (t >= fall) & (t < c0 * T + T / 2)
        sel = (t >= fall + 40e-9) & (t <= rise)
        isup[sel] = -(idd_sleep_ua[k] - 0.01) * 1e-6
        iib[sel] = 0.01e-6
        if first_off_mv and first_off_mv[k] is not None:
            off[(n == c0)] = first_off_mv[k] * 1e-3
        cm[(n >= c0) & (n < c0 + 1)] = cm_after_wake_mv * 1e-3
    integ = phase >= T / 2
    # the integrate ramps to its reading 100 ns before clk rises and holds it; the reset
    # returns to zero within its first 100 ns
    ramp = np.clip((phase - T / 2) / (T / 2 - 100e-9), 0.0, 1.0) * reading
    vout = np.where(integ & ~resting, ramp, 0.0) + np.where(integ, off, 0.0)
    early = (phase < 100e-9) & (n > 0)
    prev = np.interp(t - phase - 50e-9, t, vout)
    vout = np.where(early, prev * (1 - phase / 100e-9), vout)
    outp = VREF + cm + vout / 2
    outn = VREF + cm - vout / 2
    trk = np.where(integ & ~resting & (phase > T / 2 + 10e-9), VDD, 0.0)
    if trk_in_rest:
        bad = (n == sp.first_counted(sp.SLEEPS[0][2]) - 1) & integ
        trk[bad] = VDD
    slp = np.where(asleep, VDD, 0.0)
    ibias = np.where(asleep, 1.79, 0.7)
    return t, [outp, outn, np.full_like(t, VREF), isup, iib, slp, trk, ibias]


def write(tmp_path, t, cols, name="sleep.dat"):
    path = tmp_path / name
    data = np.column_stack([x for c in cols for x in (t, c)])
    np.savetxt(path, data, fmt="%.9e")
    return str(path)


def test_deck_and_post_agree_on_the_sleeps():
    text = open(os.path.join(HERE, "..", "benches", "sleep.sp")).read()
    for k, (_, fall, rise) in enumerate(sp.SLEEPS, start=1):
        # the second and third are set only when the run has three sleeps
        f = re.search(rf"tb_en_fall{k}=(?:\{{sleeps==3 \? )?([0-9.]+)u", text)
        r = re.search(rf"tb_en_rise{k}=(?:\{{sleeps==3 \? )?([0-9.]+)u", text)
        assert f and r, f"sleep {k} missing in the deck"
        assert float(f.group(1)) * 1e-6 == pytest.approx(fall, abs=1e-12)
        assert float(r.group(1)) * 1e-6 == pytest.approx(rise, abs=1e-12)


def test_first_counted_after_a_whole_reset():
    assert sp.first_counted(382e-6) == 39      # inside the reset of cycle 38
    assert sp.first_counted(384.5e-6) == 39    # 0.5 us before clk falls
    assert sp.first_counted(387e-6) == 39      # inside the integrate of cycle 38
    assert sp.first_counted(380e-6) == 39      # at the clk rise itself: that reset is not whole


def test_wake_cycles_known_answers():
    ok = (0.0, 0.0)
    assert sp.wake_cycles([1.0, 1.0, 1.0], [ok] * 3, 1.0) == 1
    assert sp.wake_cycles([1.005, 1.0, 1.0], [ok] * 3, 1.0) == 2
    assert sp.wake_cycles([1.005, 1.002, 1.0], [ok] * 3, 1.0) == 3
    assert sp.wake_cycles([1.005, 1.002, 1.002], [ok] * 3, 1.0) == 4
    # a good reading followed by a bad one does not count as woken
    assert sp.wake_cycles([1.0, 1.005, 1.0], [ok] * 3, 1.0) == 3
    # the common mode counts too, either phase's sample, either sign
    assert sp.wake_cycles([1.0, 1.0, 1.0], [(0.06, 0.0), ok, ok], 1.0) == 2
    assert sp.wake_cycles([1.0, 1.0, 1.0], [(0.0, -0.06), ok, ok], 1.0) == 2
    assert sp.wake_cycles([0.9995, 1.0, 1.0], [ok] * 3, 1.0) == 1
    with pytest.raises(pm.MeasureError):
        sp.wake_cycles([1.0, 1.0], [ok], 1.0)


def test_figures_of_a_clean_wake(tmp_path):
    figs = sp.figures(write(tmp_path, *waves()))
    assert figs["wake_cycles"] == 1
    assert figs["idd_sleep_ua"] == pytest.approx(0.3, rel=1e-3)
    assert figs["ref_v"] == pytest.approx(1.0, abs=1e-3)
    assert figs["hold_mv"] == pytest.approx(0.0, abs=1e-6)


def test_worst_wake_and_current_in_both_orders(tmp_path):
    a = sp.figures(write(tmp_path, *waves(first_off_mv=(5.0, None, None), idd_sleep_ua=(0.9, 0.2, 0.3)), "a.dat"))
    b = sp.figures(write(tmp_path, *waves(first_off_mv=(None, None, 5.0), idd_sleep_ua=(0.2, 0.3, 0.9)), "b.dat"))
    for figs in (a, b):
        assert figs["wake_cycles"] == 2
        assert figs["idd_sleep_ua"] == pytest.approx(0.9, rel=1e-3)
    assert a["wake_reset_cycles"] == 2 and a["wake_integrate_cycles"] == 1
    assert b["wake_reset_cycles"] == 1 and b["wake_integrate_cycles"] == 2
    assert a["wake_reset_first_mv"] == pytest.approx(5.0, abs=0.01)


def test_current_counts_the_ibias_pin(tmp_path):
    t, cols = waves(idd_sleep_ua=(0.3, 0.3, 0.3))
    cols[4] = np.where(cols[5] > 0.9, 2e-6, cols[4])      # 2 uA still into ibias in sleep
    figs = sp.figures(write(tmp_path, t, cols))
    assert figs["idd_sleep_ua"] == pytest.approx(0.29 + 2.0, rel=1e-3)


def test_common_mode_after_wake_counts(tmp_path):
    figs = sp.figures(write(tmp_path, *waves(cm_after_wake_mv=-60.0)))
    assert figs["wake_cycles"] == 2


def test_dead_channel_fails(tmp_path):
    with pytest.raises(pm.MeasureError, match="not integrating"):
        sp.figures(write(tmp_path, *waves(reading=0.05)))


def test_trk_in_the_rest_state_fails(tmp_path):
    with pytest.raises(pm.MeasureError, match="trk rose"):
        sp.figures(write(tmp_path, *waves(trk_in_rest=True)))


def test_slp_missing_in_sleep_fails(tmp_path):
    t, cols = waves()
    cols[5] = np.zeros_like(t)
    with pytest.raises(pm.MeasureError, match="slp is not high"):
        sp.figures(write(tmp_path, t, cols))


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(pm.MeasureError):
        sp.figures(str(tmp_path / "none.dat"))
    bad = tmp_path / "bad.dat"
    bad.write_text("0 1 0 1\n1e-6 x 1e-6 2\n")
    with pytest.raises(pm.MeasureError):
        sp.figures(str(bad))


def test_unsettled_warm_up_fails(tmp_path):
    t, cols = waves()
    n = np.floor(t / T + 1e-9)
    drift = np.where(n <= sp.WARMUP - 1, (sp.WARMUP - 1 - n) * 0.2e-3, 0.0)   # 0.2 mV a cycle
    cols[0] = cols[0] + drift
    cols[1] = cols[1] + drift
    with pytest.raises(pm.MeasureError, match="not settled"):
        sp.figures(write(tmp_path, t, cols))


def test_sleeps_of_the_run():
    assert sp.sleeps_run({}) == sp.SLEEPS
    assert sp.sleeps_run({"SIGNOFF_SLEEPS": "3.0"}) == sp.SLEEPS
    assert sp.sleeps_run({"SIGNOFF_SLEEPS": "1"}) == sp.SLEEPS[:1]
    assert sp.sleeps_run({"SIGNOFF_SLEEPS": "1.0"})[0][0] == "reset"
    for bad in ("2", "0", "three", ""):
        with pytest.raises(pm.MeasureError):
            sp.sleeps_run({"SIGNOFF_SLEEPS": bad})


def test_deck_runs_one_or_three_sleeps():
    text = open(os.path.join(HERE, "..", "benches", "sleep.sp")).read()
    assert re.search(r"^\.param sleeps=3$", text, re.M)
    assert re.search(r"^\.param tstop=\{sleeps==3 \? 390u : 200u\}$", text, re.M)
    # one sleep: the first wake's last reading ends before the stop time
    c0 = sp.first_counted(sp.SLEEPS[0][2])
    assert (c0 + sp.READS) * T <= 200e-6 + 1e-12
