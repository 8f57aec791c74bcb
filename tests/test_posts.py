"""Known-answer tests of the chan and cycle benches' post scripts and of the
loop-gain probe insertion, on waveforms and netlists written here."""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import chan_post  # noqa: E402
import cycle_post  # noqa: E402
import pisco_ac  # noqa: E402
import pisco_meas as pm  # noqa: E402

T = 10e-6
ROOT = os.path.join(os.path.dirname(__file__), "..")


def write(path, t, cols):
    with open(path, "w") as f:
        for k in range(len(t)):
            f.write(" ".join(f"{t[k]:.12e} {c[k]:.12e}" for c in cols) + "\n")


def _chan_wave(per_cycle):
    t = np.linspace(0, 370e-6, 37001)
    # each cycle's value holds until 1 us after its clk rises, as a real output does
    cyc = np.minimum(((t - 1e-6) / T).astype(int), 36)
    vout = np.array([per_cycle.get(n, 0.0) for n in cyc])
    cm = np.where(cyc < 5, 0.2, 0.01)
    vref = np.full_like(t, 0.9)
    outp = vref + cm + vout / 2
    outn = vref + cm - vout / 2
    isup = np.full_like(t, -90e-6)
    return t, [outp, outn, vref, isup]


def test_chan_post_known_answer(tmp_path):
    # 2 pC reads 0.500 V alone (0.502 - 0.002) and 0.502 V on top of ambient
    # (0.756 - 0.254): +0.4 %
    per_cycle = {30: 0.002, 31: 1.002, 32: 0.502, 33: 0.004, 35: 0.254, 36: 0.756}
    path = tmp_path / "chan.dat"
    write(path, *_chan_wave(per_cycle))
    f = chan_post.figures(str(path))
    assert f["fs_v"] == pytest.approx(1.0, abs=1e-6)
    assert f["half_v"] == pytest.approx(0.5, abs=1e-6)
    assert f["zero_mv"] == pytest.approx(2.0, abs=1e-3)
    assert f["idd_ua"] == pytest.approx(100.0, rel=1e-3)
    assert f["start_cycles"] == 5
    assert f["ten_zero_mv"] == pytest.approx(2.0, abs=1e-3)
    assert f["amb_err_pct"] == pytest.approx(0.4, abs=1e-4)
    assert f["amb_v"] == pytest.approx(0.252, abs=1e-6)


def test_chan_post_ambient_low_reads_negative(tmp_path):
    # compression on top of ambient: 0.49 V against 0.5 V is -2 %
    per_cycle = {30: 0.0, 31: 1.0, 32: 0.5, 35: 0.25, 36: 0.74}
    path = tmp_path / "chan.dat"
    write(path, *_chan_wave(per_cycle))
    assert chan_post.figures(str(path))["amb_err_pct"] == pytest.approx(-2.0, abs=1e-4)


def test_chan_post_dead_channel_fails(tmp_path):
    path = tmp_path / "chan.dat"
    write(path, *_chan_wave({30: 0.001, 32: 0.001}))
    with pytest.raises(pm.MeasureError):
        chan_post.figures(str(path))


def test_chan_post_missing_file_fails(tmp_path):
    with pytest.raises(pm.MeasureError):
        chan_post.figures(str(tmp_path / "chan.dat"))


def _cycle_wave():
    t = np.linspace(0, 320e-6, 320001)
    vout = np.zeros_like(t)
    vos = 0.003
    fs_end = 310e-6
    # cycle 30 integrates to 1.0 V; reset from 310 us decays (tau 100 ns) to vos
    vout = np.where((t > 305e-6) & (t <= fs_end), 1.0 * (t - 305e-6) / 5e-6, vout)
    after = t > fs_end
    vout = np.where(after & (t <= 315e-6), vos + (1.0 - vos) * np.exp(-np.clip(t - fs_end, 0, None) / 100e-9), vout)
    # the flip at 315 us kicks by 0.1 V and settles with tau 200 ns
    vout = np.where(t > 315e-6, vos + 0.1 * np.exp(-np.clip(t - 315e-6, 0, None) / 200e-9), vout)
    cm = np.full_like(t, 0.008)
    cm = np.where((t > 309e-6) & (t <= 310e-6), -0.012, cm)
    return t, vout, cm


def test_cycle_post_known_answer(tmp_path):
    t, vout, cm = _cycle_wave()
    vref = np.full_like(t, 0.9)
    path = tmp_path / "cycle.dat"
    write(path, t, [vref + cm + vout / 2, vref + cm - vout / 2, vref])
    f = cycle_post.figures(str(path))
    assert f["vos_mv"] == pytest.approx(3.0, abs=0.01)
    assert f["ts_reset_us"] == pytest.approx(0.1 * math.log(0.997 / 1e-3), rel=0.01)
    assert f["ts_flip_us"] == pytest.approx(0.2 * math.log(0.1 / 1e-3), rel=0.01)
    assert f["ts_us"] == pytest.approx(f["ts_flip_us"])
    assert f["cm_mv"] == pytest.approx(-12.0, abs=0.01)
    # the ramp reads 0.999 V at 5 ns before the edge
    assert f["swing_v"] == pytest.approx(0.996, abs=1e-4)


def test_cycle_post_garbled_fails(tmp_path):
    path = tmp_path / "cycle.dat"
    path.write_text("0 0.9 0 0.9 0 nan\n1e-6 0.9 1e-6 0.9 1e-6 0.9\n")
    with pytest.raises(pm.MeasureError):
        cycle_post.figures(str(path))


def test_probe_chan_on_the_real_top():
    with open(os.path.join(ROOT, "cells", "pisco_chan.spice")) as f:
        text = f.read()
    out = pisco_ac.probe_chan(text)
    xota = [ln for ln in out.splitlines() if ln.startswith("xota")]
    assert xota == ["xota dmy pd ota_outp ota_outn vcmfb vbp vbpc vbnc vdd vss pisco_ota"]
    assert "vprbp outp ota_outp dc 0 ac 0" in out
    assert "iinjn 0 ota_outn dc 0 ac 0" in out
    assert out.index("vprbp") < out.index(".ends")


def test_probe_chan_refuses_other_wiring():
    with pytest.raises(pisco_ac.SimError):
        pisco_ac.probe_chan(".subckt pisco_chan a\nxota a b outn outp c pisco_ota\n.ends\n")
    with pytest.raises(pisco_ac.SimError):
        pisco_ac.probe_chan(".subckt pisco_chan a\n.ends\n")


def test_read_op_and_error(tmp_path):
    p = tmp_path / "op.txt"
    p.write_text("v(outp) = 9.000000e-01\nv(outn) = 9.010000e-01\nv(pd) = 9.1e-01\n"
                 "v(dmy) = 9.1e-01\nv(xchan.vcmfb) = 6.0e-01\n")
    op = pisco_ac.read_op(str(p))
    levels = {"outp": 0.9, "outn": 0.9, "pd": 0.91, "dmy": 0.905, "vcmfb": 0.6}
    assert pisco_ac.op_error(op, levels) == pytest.approx(0.005)
    p.write_text("v(outp) = 9.0e-01\n")
    with pytest.raises(pisco_ac.SimError):
        pisco_ac.read_op(str(p))
