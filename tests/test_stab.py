"""Tests of the stab bench's test-cell loop measurement (benches/stab_bench.py):
the probe insertion in pisco_flip, the standing-current check, the worst-of pick
and the loop gain read from the two injection runs."""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import pisco_ac  # noqa: E402
import pisco_meas as pm  # noqa: E402
import stab_bench as sb  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")
XMCG = "xmcg tsum vg itest vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16"


def _flip(body, name="pisco_flip"):
    return "\n".join([
        "* a cell file",
        f".subckt {name} in out pa pb vref itest ten vbp phr phrb phe pheb phi phib vdd vss",
        *body,
        f".ends {name}",
        ".subckt pisco_flip_inv a y vdd vss l=0.15",
        "xmcg y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=1",
        ".ends pisco_flip_inv",
        "",
    ])


def test_probe_flip_on_the_real_cell():
    with open(os.path.join(ROOT, "cells", "pisco_flip.spice")) as f:
        text = f.read()
    out, insts = sb.probe_flip(text)
    assert insts == ["xmcg"]
    lines = out.splitlines()
    cg = [ln for ln in lines if ln.startswith("xmcg ")]
    assert len(cg) == 1
    assert cg[0].split()[1:5] == ["tsum", "vg_prb", "itest", "vss"]
    # the probe sits inside pisco_flip, before its .ends, from vg (driving) to vg_prb
    k_ends = lines.index(".ends pisco_flip")
    assert "vprbt vg_prb vg dc 0 ac 0" in lines[:k_ends]
    assert "iinjt 0 vg dc 0 ac 0" in lines[:k_ends]
    k_sub = [k for k, ln in enumerate(lines) if ln.startswith(".subckt pisco_flip ")][0]
    assert k_sub < lines.index("vprbt vg_prb vg dc 0 ac 0") < k_ends
    # nothing else changed: the amplifier still drives vg
    assert any(ln.startswith("xmamp vg itest ") for ln in lines)
    assert len(lines) == len(text.splitlines()) + 3


def test_probe_flip_only_touches_the_right_line():
    text = _flip(["xmamp vg itest vss vss sky130_fd_pr__nfet_01v8 w=40 l=1", XMCG])
    out, _ = sb.probe_flip(text)
    assert "xmcg tsum vg_prb itest vss sky130_fd_pr__nfet_01v8" in out
    # the helper subcircuit's own xmcg (another cell) is left alone
    assert "xmcg y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=1" in out


@pytest.mark.parametrize("body", [
    [],                                                   # no common-gate device
    ["xmcg tsum vb itest vss sky130_fd_pr__nfet_01v8 w=10 l=2"],   # gate elsewhere
    ["xmcg tsum vg itest vss sky130_fd_pr__pfet_01v8 w=10 l=2"],   # other device
    [XMCG, XMCG.replace("w=10", "w=5")],                  # two lines of one name
])
def test_probe_flip_refuses_none_or_two(body):
    with pytest.raises(pisco_ac.SimError):
        sb.probe_flip(_flip(body))


def test_probe_flip_extracted_pieces():
    # an extracted netlist: renumbered, drain and source exchanged on one piece
    body = ["X0 vg itest vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=40 l=1",
            "X1 tsum vg itest vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=3 l=2",
            "X2 itest vg tsum vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=3 l=2",
            "Cw0 vg vss 1e-15"]
    out, insts = sb.probe_flip(_flip(body))
    assert insts == ["x1", "x2"]
    assert "X1 tsum vg_prb itest vss" in out and "X2 itest vg_prb tsum vss" in out
    assert "X0 vg itest vss vss" in out
    assert sb.id_cg(insts) == ["@m.xchan.xflipn.x1.msky130_fd_pr__nfet_01v8[id]",
                               "@m.xchan.xflipn.x2.msky130_fd_pr__nfet_01v8[id]"]


def test_probe_flip_refuses_missing_or_doubled_cell():
    with pytest.raises(pisco_ac.SimError):
        sb.probe_flip(_flip([XMCG], name="pisco_other"))
    with pytest.raises(pisco_ac.SimError):
        sb.probe_flip(_flip([XMCG]) + _flip([XMCG]))
    with pytest.raises(pisco_ac.SimError):
        sb.probe_flip(".subckt pisco_flip a b\n" + XMCG + "\n")   # no .ends


def test_worst_margin_both_orders():
    a = {"2p_0u": 61.0, "30p_0u": 52.5, "2p_4u": 57.0, "30p_4u": 80.0}
    assert sb.worst_margin(a) == ("30p_0u", 52.5)
    b = dict(reversed(list(a.items())))
    assert sb.worst_margin(b) == ("30p_0u", 52.5)
    assert sb.worst_margin({"x": 40.0, "y": 45.0}) == ("x", 40.0)
    assert sb.worst_margin({"y": 45.0, "x": 40.0}) == ("x", 40.0)


def test_worst_margin_refuses_empty_or_garbled():
    with pytest.raises(pm.MeasureError):
        sb.worst_margin({})
    with pytest.raises(pm.MeasureError):
        sb.worst_margin({"a": 50.0, "b": float("nan")})


def test_standing_current_known_answer():
    # 4 uA from the tester, 0.5 V on its 10 Mohm (50 nA), 0.5 uA of the cell's own
    ist = sb.standing_current(4.55e-6, 4e-6, 0.5)
    assert ist == pytest.approx(0.5e-6, rel=1e-9)
    # the tester's current counts with its sign: the same device current with no
    # tester current is a standing current out of range
    with pytest.raises(pm.MeasureError):
        sb.standing_current(4.55e-6, 0.0, 0.5)


@pytest.mark.parametrize("i_cg", [0.05e-6, 0.1e-6, 2.5e-6, -0.5e-6])
def test_standing_current_refuses_wrong_current(i_cg):
    # no standing current (the first cut: 50 nA from the 10 Mohm only), too much,
    # or a reversed device current
    with pytest.raises(pm.MeasureError):
        sb.standing_current(i_cg, 0.0, 0.5)


def test_standing_current_refuses_garbled():
    with pytest.raises(pm.MeasureError):
        sb.standing_current(float("nan"), 0.0, 0.5)


def test_read_test_currents(tmp_path):
    p = tmp_path / "cur.txt"
    p.write_text("@m.xchan.xflipn.xmcg.msky130_fd_pr__nfet_01v8[id] = 5.390000e-07\n"
                 "v(itest) = 4.990000e-01\n@citest[capacitance] = 3.000000e-11\n")
    assert sb.read_test_currents(str(p)) == (pytest.approx(5.39e-7), pytest.approx(0.499),
                                             pytest.approx(30e-12))
    p.write_text("@m.x1[id] = 2.0e-07\n@m.x2[id] = 3.39e-07\nv(itest) = 0.499\n"
                 "@citest[capacitance] = 2e-12\n")            # two pieces add up
    assert sb.read_test_currents(str(p))[0] == pytest.approx(5.39e-7)
    p.write_text("@m.x[id] = 5.39e-07\nv(itest) = 4.990000e-01\n")   # capacitance missing
    with pytest.raises(pisco_ac.SimError):
        sb.read_test_currents(str(p))
    p.write_text("v(itest) = 4.990000e-01\n@citest[capacitance] = 3e-11\n")
    with pytest.raises(pisco_ac.SimError):
        sb.read_test_currents(str(p))
    p.write_text("@m.x[id] = garbage\nv(itest) = 0.5\n@citest[capacitance] = 3e-11\n")
    with pytest.raises(pisco_ac.SimError):
        sb.read_test_currents(str(p))
    with pytest.raises(pisco_ac.SimError):
        sb.read_test_currents(str(tmp_path / "none.txt"))


class _Bench:
    def __init__(self, d):
        self.dir = str(d)


def _loop(f, gm, za_dc, fa, cb):
    """A loop broken at a gate: a transconductance gm(f) from v(b) into node a, node
    a's impedance za (za_dc with a pole at fa), node b's admittance s cb. Returns the
    true loop gain and the two runs' Tv and Ti (the probe in series from a to b)."""
    s = 2j * math.pi * f
    za = za_dc / (1 + 1j * f / fa)
    yb = s * cb
    t_true = gm * za / (1 + za * yb)
    tv = za * (gm + yb)
    ti = (1 / za + gm) / yb
    return t_true, tv, ti


def _write_runs(d, tag, f, tv, ti, garble=False):
    """The wrdata files of the voltage run (1 V in the probe) and the current run
    (1 A into a) that give Tv and Ti."""
    vb = 1 / (1 + tv)
    va = -tv * vb
    isent = 1 / (1 + ti)
    iprb = -isent           # the probe's current flows from b to a
    zero = np.zeros_like(vb)
    runs = {"v": [va, vb, zero], "i": [zero, zero, iprb]}
    for run, vecs in runs.items():
        with open(os.path.join(d, f"test_{tag}_{run}.dat"), "w") as fh:
            for k in range(len(f)):
                row = []
                for v in vecs:
                    row += [f"{f[k]:.9e}", f"{v[k].real:.12e}", f"{f[k]:.9e}", f"{v[k].imag:.12e}"]
                if garble and run == "i" and k == 3:
                    row[1] = "x"
                fh.write(" ".join(row) + "\n")


def test_itest_loop_gain_known_answer(tmp_path):
    # gm 100 uS with a pole at 100 kHz, 1 Mohm with a pole at 1 kHz, 20 fF at the gate:
    # 100 (40 dB) at DC, two poles
    f = np.logspace(1, 9, 161)
    gm = 1e-4 / (1 + 1j * f / 1e5)
    t_true, tv, ti = _loop(f, gm, 1e6, 1e3, 20e-15)
    _write_runs(tmp_path, "2p_0u", f, tv, ti)
    f_read, t = sb.itest_loop_gain(_Bench(tmp_path), "2p_0u")
    assert np.allclose(f_read, f)
    assert np.allclose(t, t_true, rtol=1e-6)
    # Tv alone is not T here: the gate's admittance loads node a
    assert not np.allclose(tv, t_true, rtol=1e-3)
    pm_read, fc = pm.phase_margin(f_read, t)
    expect = 180 + math.degrees(np.angle(t_true[np.argmin(abs(abs(t_true) - 1))]))
    assert pm_read == pytest.approx(expect, abs=2)
    # crossing near 78.6 kHz: 180 - 90 - atan(0.786) = 52 deg
    assert pm_read == pytest.approx(51.8, abs=1)


def test_itest_loop_gain_sign(tmp_path):
    # a swapped probe (positive feedback) must not pass as a margin
    f = np.logspace(1, 9, 161)
    _, tv, ti = _loop(f, -1e-4, 1e6, 1e3, 20e-15)
    _write_runs(tmp_path, "x", f, tv, ti)
    f_read, t = sb.itest_loop_gain(_Bench(tmp_path), "x")
    with pytest.raises(pm.MeasureError):
        pm.phase_margin(f_read, t)


def test_itest_loop_gain_refuses_garbled_or_missing(tmp_path):
    f = np.logspace(1, 9, 161)
    _, tv, ti = _loop(f, 1e-4, 1e6, 1e3, 20e-15)
    _write_runs(tmp_path, "g", f, tv, ti, garble=True)
    with pytest.raises(pm.MeasureError):
        sb.itest_loop_gain(_Bench(tmp_path), "g")
    with pytest.raises(pm.MeasureError):
        sb.itest_loop_gain(_Bench(tmp_path), "missing")
