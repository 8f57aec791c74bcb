"""Short tests of the channel benches' measurements (benches/pisco_meas.py).

Known answers tight enough to catch a factor of 2, a swapped sign or edge;
unequal values in both orders where a worst is picked; missing and garbled
inputs that must fail.
"""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import pisco_meas as pm  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "meas")
T = 10e-6


def test_read_wrdata_known_file():
    t, v = pm.read_wrdata(os.path.join(CASES, "two_vectors.dat"), ["a", "b"])
    assert list(t) == [0.0, 1e-6, 2e-6]
    assert list(v["a"]) == [0.1, 0.2, 0.3]
    assert list(v["b"]) == [-1.0, -2.0, -3.0]


@pytest.mark.parametrize("name", ["garbled.dat", "short_row.dat", "time_back.dat", "one_row.dat"])
def test_read_wrdata_refuses_garbled(name):
    with pytest.raises(pm.MeasureError):
        pm.read_wrdata(os.path.join(CASES, name), ["a", "b"])


def test_read_wrdata_missing_file():
    with pytest.raises(pm.MeasureError):
        pm.read_wrdata(os.path.join(CASES, "no_such_file.dat"), ["a"])


def test_sample_outside_run_fails():
    t = np.array([0.0, 1.0])
    y = np.array([0.0, 2.0])
    assert pm.sample(t, y, 0.25) == pytest.approx(0.5)
    with pytest.raises(pm.MeasureError):
        pm.sample(t, y, 1.5)


def _cm_wave(settle_cycle, ncycles):
    """Common mode 100 mV off until settle_cycle, then 10 mV, sampled finely."""
    t = np.linspace(0, ncycles * T, ncycles * 200 + 1)
    cm = np.where(t < settle_cycle * T, 0.100, 0.010)
    return t, cm


def test_start_cycles_known_answer():
    t, cm = _cm_wave(7, 20)
    assert pm.start_cycles(t, cm, T, 20, 0.050) == 7


def test_start_cycles_counts_a_late_excursion():
    t, cm = _cm_wave(3, 20)
    # one excursion below -50 mV at the end of cycle 11's integrate
    bad = (t > 11.8 * T) & (t < 12.05 * T)
    cm = np.where(bad, -0.080, cm)
    assert pm.start_cycles(t, cm, T, 20, 0.050) == 12


def test_start_cycles_never_settles_fails():
    t, cm = _cm_wave(25, 20)
    with pytest.raises(pm.MeasureError):
        pm.start_cycles(t, cm, T, 20, 0.050)


# settled start
def test_warmup_change_picks_the_largest_of_each_in_both_orders():
    a = ((0.001000, 0.0050), (0.001004, 0.00502))    # vout +4 uV, cm +20 uV
    b = ((0.002000, 0.0010), (0.001998, 0.00096))    # vout -2 uV, cm -40 uV
    for pairs in ([a, b], [b, a]):
        dm, cm = pm.warmup_change(pairs)
        assert dm == pytest.approx(4e-6, rel=1e-6)
        assert cm == pytest.approx(40e-6, rel=1e-6)


@pytest.mark.parametrize("last", [(0.001012, 0.005), (0.000988, 0.005),
                                  (0.001, 0.00506), (0.001, 0.00494)])
def test_warmup_change_fails_beyond_its_bounds(last):
    # vout -/+12 uV (bound 10) or the common mode -/+60 uV (bound 50)
    with pytest.raises(pm.MeasureError, match="not settled"):
        pm.warmup_change([((0.001, 0.005), last)])


@pytest.mark.parametrize("pairs", [[], [((0.001, float("nan")), (0.001, 0.005))],
                                   [((0.001, 0.005), (float("inf"), 0.005))]])
def test_warmup_change_refuses_no_or_garbled_samples(pairs):
    with pytest.raises(pm.MeasureError):
        pm.warmup_change(pairs)


def test_settle_change_reads_the_last_warm_up_cycle():
    # the common mode falls 30 uV a cycle and vout rises 2 uV a cycle; cycle 5 against 4
    t = np.linspace(0, 6 * T, 6001)
    cyc = np.floor(t / T)
    cm = 0.004 - 30e-6 * cyc
    vout = 1e-4 + 2e-6 * cyc
    dm, dcm = pm.settle_change(t, vout, cm, T, 5)
    assert dm == pytest.approx(2e-6, rel=1e-6)
    assert dcm == pytest.approx(30e-6, rel=1e-6)
    with pytest.raises(pm.MeasureError):          # cycle 6 lies outside the run
        pm.settle_change(t, vout, cm, T, 6)


def test_settle_time_exponential():
    tau = 100e-9
    t0 = 1e-6
    t = np.linspace(0, 6e-6, 60001)
    y = np.where(t < t0, 0.0, 1.0 - np.exp(-(t - t0) / tau))
    ts = pm.settle_time(t, y, t0, 5e-6, 1e-3)
    # last entry into 1 mV of the final value: tau ln(1000) = 0.691 us
    assert ts == pytest.approx(tau * math.log(1000), rel=0.01)


def test_settle_time_falling_edge_and_wrong_edge():
    tau = 200e-9
    t = np.linspace(0, 6e-6, 60001)
    y = np.where(t < 1e-6, 1.0, np.exp(-(t - 1e-6) / tau))
    assert pm.settle_time(t, y, 1e-6, 5e-6, 1e-3) == pytest.approx(tau * math.log(1000), rel=0.01)
    with pytest.raises(pm.MeasureError):
        pm.settle_time(t, y, 5e-6, 1e-6, 1e-3)


def test_worst_signed_both_orders():
    assert pm.worst_signed([0.010, -0.030]) == -0.030
    assert pm.worst_signed([-0.030, 0.010]) == -0.030
    assert pm.worst_signed([0.040, -0.030]) == 0.040
    with pytest.raises(pm.MeasureError):
        pm.worst_signed([])
    with pytest.raises(pm.MeasureError):
        pm.worst_signed([float("nan"), 1.0])


def _probe_runs(A, Zo, ZL):
    """Ideal probe readings for a gain -A amplifier with output impedance Zo
    driving a load ZL, the loop broken between Zo (node a) and ZL (node b)."""
    # voltage run: v(b) - v(a) = 1
    vb = 1.0 / (1.0 + A + Zo / ZL)
    va = vb - 1.0
    # current run: 1 A into the joined node
    v = 1.0 / (1.0 / ZL + (1.0 + A) / Zo)
    isent = v / ZL
    return va, vb, isent


def test_loop_gain_known_answer():
    f = np.logspace(1, 8, 71)
    s = 2j * math.pi * f
    A = 1000.0 / (1 + s / (2 * math.pi * 1e3))
    Zo = 1e3 + 0 * s
    ZL = 1.0 / (s * 1e-12) + 3e3
    va, vb, isent = _probe_runs(A, Zo, ZL)
    T = pm.middlebrook_loop_gain(va, vb, isent)
    assert np.allclose(T, A * ZL / (ZL + Zo), rtol=1e-9)


def test_loop_gain_swapped_probe_is_caught():
    f = np.logspace(1, 8, 71)
    s = 2j * math.pi * f
    A = 1000.0 / (1 + s / (2 * math.pi * 1e3))
    va, vb, isent = _probe_runs(A, 1e3 + 0 * s, 1e4 + 0 * s)
    # a probe in the wrong orientation reverses the injected sign
    T = pm.middlebrook_loop_gain(vb, va, isent)
    with pytest.raises(pm.MeasureError):
        pm.phase_margin(f, T)


def test_phase_margin_integrator_is_90():
    f = np.logspace(3, 9, 601)
    T = 1e6 / (1j * f)
    pmd, fc = pm.phase_margin(f, T)
    assert pmd == pytest.approx(90.0, abs=0.01)
    assert fc == pytest.approx(1e6, rel=0.01)


def test_phase_margin_two_poles():
    f = np.logspace(1, 9, 801)
    T = 1e3 / ((1 + 1j * f / 1e3) * (1 + 1j * f / 1e6))
    # reference by brute force on a very fine grid
    ff = np.logspace(5, 7, 200001)
    tt = 1e3 / ((1 + 1j * ff / 1e3) * (1 + 1j * ff / 1e6))
    k = np.argmin(np.abs(np.abs(tt) - 1))
    ref = 180 + math.degrees(np.angle(tt[k]))
    pmd, _ = pm.phase_margin(f, T)
    assert pmd == pytest.approx(ref, abs=0.2)
    assert 45 < pmd < 60


def test_phase_margin_no_crossing_or_open_loop_fails():
    f = np.logspace(1, 3, 21)
    with pytest.raises(pm.MeasureError):
        pm.phase_margin(f, 1e6 / (1j * f))  # never falls through 1
    with pytest.raises(pm.MeasureError):
        pm.phase_margin(f, 0.5 + 0 * f)  # no loop


def test_integrate_psd_flat_and_weighted():
    f = np.linspace(0, 1e6, 1001)
    s = np.full_like(f, 1e-14)
    assert pm.integrate_psd(f, s) == pytest.approx(math.sqrt(1e-14 * 1e6), rel=1e-9)
    w = np.full_like(f, 4.0)
    assert pm.integrate_psd(f, s, w) == pytest.approx(2 * math.sqrt(1e-8), rel=1e-9)
    with pytest.raises(pm.MeasureError):
        pm.integrate_psd(f, -s)


def test_cds_weight_shape():
    tc = 5e-6
    w = pm.cds_weight(np.array([0.0, 1e3, 1.0 / (6 * tc) * 0.999, 1e6]), tc)
    assert w[0] == 0.0
    assert w[1] == pytest.approx(2 - 2 * math.cos(2 * math.pi * 1e3 * tc))
    assert w[2] == pytest.approx(1.0, abs=0.01)
    assert w[3] == 1.0


def test_ktc_known_answer():
    # 2 kT/C on 4 pF at 27 C: 45.5 uV
    assert pm.ktc_noise(4e-12, 27.0) == pytest.approx(45.5e-6, rel=0.01)
    with pytest.raises(pm.MeasureError):
        pm.ktc_noise(0.0, 27.0)


def test_report_prints_figures_or_fails(capsys):
    assert pm.report("b", lambda: {"x_mv": 1.5, "y_us": -2.0}) == 0
    assert capsys.readouterr().out == "x_mv = 1.5\ny_us = -2\n"

    def broken():
        raise pm.MeasureError("no data = nothing")

    assert pm.report("b", broken) == 1
    out = capsys.readouterr().out
    assert "=" not in out and "b failed" in out
