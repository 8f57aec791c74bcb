"""Tests of the photodiode-current record's figures (benches/pd_max_post.py) on waveforms
written here."""

import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import pd_max_post as pp  # noqa: E402
import pisco_meas as pm  # noqa: E402

T = pp.PERIOD
VREF = 0.9


def waves(reads, q_fs=8e-12, dip_v=0.2):
    """Eleven cycles: vout holds 0 but for each cycle of pp.WIDTHS, where it ramps to
    reads[k] over the integrate; pd dips by dip_v during each pulse."""
    t = np.arange(0, 110e-6 + 1e-12, 2.5e-9)
    n = np.floor(t / T + 1e-9)
    phase = t - n * T
    vout = np.zeros_like(t)
    pd = np.full_like(t, VREF)
    for k, (cyc, w) in enumerate(pp.WIDTHS):
        sel = (n == cyc) & (phase >= T / 2)
        vout[sel] = np.clip((phase[sel] - T / 2) / 1e-6, 0, 1) * reads[k]
        t_end = (cyc + 1) * T - 1e-6
        pulse = (t > t_end - w) & (t < t_end)
        pd[pulse] = VREF - dip_v
    outp, outn = VREF + vout / 2, VREF - vout / 2
    return t, [outp, outn, np.full_like(t, VREF), pd, np.full_like(t, q_fs)]


def write(tmp_path, t, cols):
    path = tmp_path / "pd_max.dat"
    np.savetxt(path, np.column_stack([x for c in cols for x in (t, c)]), fmt="%.12e")
    return str(path)


def test_known_answer_every_pulse_follows(tmp_path):
    figs = pp.figures(write(tmp_path, *waves([1.0, 1.0005, 0.9995, 1.0])))
    assert figs["fs_v"] == pytest.approx(1.0)
    assert figs["err_500ns_pct"] == pytest.approx(0.05, abs=1e-6)
    assert figs["err_250ns_pct"] == pytest.approx(-0.05, abs=1e-6)
    # 8 pC in 125 ns: 64 uA
    assert figs["i_follow_ua"] == pytest.approx(64.0)
    assert figs["pd_dip_250ns_mv"] == pytest.approx(200.0, abs=1e-6)


def test_a_miss_ends_the_following_whichever_side(tmp_path):
    # the 250 ns pulse reads 0.2 % low: 8 pC in 500 ns, 16 uA, is the last followed
    figs = pp.figures(write(tmp_path, *waves([1.0, 1.0, 0.998, 1.0])))
    assert figs["i_follow_ua"] == pytest.approx(16.0)
    assert figs["err_250ns_pct"] == pytest.approx(-0.2, abs=1e-6)
    # 0.2 % high at 500 ns: only the 1 us pulse, 8 uA, even though the shorter ones agree
    figs = pp.figures(write(tmp_path, *waves([1.0, 1.002, 1.0, 1.0])))
    assert figs["i_follow_ua"] == pytest.approx(8.0)
    # range low: 4 pC in 1 us is 4 uA
    figs = pp.figures(write(tmp_path, *waves([1.0, 0.99, 1.0, 1.0], q_fs=4e-12)))
    assert figs["i_follow_ua"] == pytest.approx(4.0)


def test_dead_channel_and_bad_charge_fail(tmp_path):
    with pytest.raises(pm.MeasureError):
        pp.figures(write(tmp_path, *waves([0.01, 0.01, 0.01, 0.01])))
    with pytest.raises(pm.MeasureError):
        pp.figures(write(tmp_path, *waves([1.0] * 4, q_fs=0.0)))


def test_missing_and_garbled_input_fail(tmp_path):
    with pytest.raises(pm.MeasureError):
        pp.figures(str(tmp_path / "none.dat"))
    path = write(tmp_path, *waves([1.0] * 4))
    with open(path, "a") as f:
        f.write("1.1e-4 nan 1 2 3\n")
    with pytest.raises(pm.MeasureError):
        pp.figures(path)
