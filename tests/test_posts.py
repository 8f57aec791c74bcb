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


def _cycle_wave(cm_drift=0.0, dm_drift=0.0):
    """cycle.dat's run 2: warm-up cycles with the common mode and vout moving by
    cm_drift and dm_drift a cycle, cycle FS integrating to 1.0 V, its reset decaying
    (tau 100 ns) to vos, the flip into cycle ZERO kicking by 0.1 V (tau 200 ns)."""
    fs, zero = cycle_post.FS, cycle_post.ZERO
    t = np.linspace(0, (zero + 1) * T, (zero + 1) * 10000 + 1)
    vos = 0.003
    fs_start, fs_end, flip = (fs + 0.5) * T, (fs + 1) * T, (zero + 0.5) * T
    cyc = np.minimum(t // T, fs)
    vout = vos + dm_drift * cyc
    vout = np.where((t > fs_start) & (t <= fs_end), 1.0 * (t - fs_start) / (T / 2), vout)
    after = t > fs_end
    vout = np.where(after & (t <= flip),
                    vos + (1.0 - vos) * np.exp(-np.clip(t - fs_end, 0, None) / 100e-9), vout)
    vout = np.where(t > flip, vos + 0.1 * np.exp(-np.clip(t - flip, 0, None) / 200e-9), vout)
    cm = 0.008 + cm_drift * cyc
    cm = np.where((t > fs_end - 1e-6) & (t <= fs_end), -0.012, cm)
    return t, vout, cm


def _write_cycle(path, t, vout, cm):
    vref = np.full_like(t, 0.9)
    write(path, t, [vref + cm + vout / 2, vref + cm - vout / 2, vref])


def test_cycle_post_known_answer(tmp_path):
    path = tmp_path / "cycle.dat"
    _write_cycle(path, *_cycle_wave(cm_drift=20e-6, dm_drift=-4e-6))
    f = cycle_post.figures(str(path))
    assert f["settle_cm_uv"] == pytest.approx(20.0, abs=0.01)
    assert f["settle_dm_uv"] == pytest.approx(4.0, abs=0.01)
    assert f["vos_mv"] == pytest.approx(3.0, abs=0.01)
    assert f["ts_reset_us"] == pytest.approx(0.1 * math.log(0.997 / 1e-3), rel=0.01)
    assert f["ts_flip_us"] == pytest.approx(0.2 * math.log(0.1 / 1e-3), rel=0.01)
    assert f["ts_us"] == pytest.approx(f["ts_flip_us"])
    assert f["cm_mv"] == pytest.approx(-12.0, abs=0.01)
    # the ramp reads 0.999 V at 5 ns before the edge
    assert f["swing_v"] == pytest.approx(0.996, abs=1e-4)


@pytest.mark.parametrize("drift", [{"cm_drift": 60e-6}, {"cm_drift": -60e-6},
                                   {"dm_drift": 12e-6}, {"dm_drift": -12e-6}])
def test_cycle_post_unsettled_warmup_fails(tmp_path, drift):
    # a common mode moving 60 uV or vout 12 uV over the last warm-up cycle, beyond
    # pisco_meas's 50 and 10 uV: no figures
    path = tmp_path / "cycle.dat"
    _write_cycle(path, *_cycle_wave(**drift))
    with pytest.raises(pm.MeasureError, match="not settled"):
        cycle_post.figures(str(path))


def test_cycle_post_garbled_fails(tmp_path):
    path = tmp_path / "cycle.dat"
    path.write_text("0 0.9 0 0.9 0 nan\n1e-6 0.9 1e-6 0.9 1e-6 0.9\n")
    with pytest.raises(pm.MeasureError):
        cycle_post.figures(str(path))


def test_cycle_post_short_run_fails(tmp_path):
    # a run that stops before the 0 pC cycle ends
    path = tmp_path / "cycle.dat"
    t, vout, cm = _cycle_wave()
    keep = t < cycle_post.ZERO * T + 0.7 * T
    _write_cycle(path, t[keep], vout[keep], cm[keep])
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


PHASES_INTEGRATE = ("v(xchan.phr) = 1.0e-07\nv(xchan.phe) = 2.0e-07\nv(xchan.phi) = 1.8e+00\n"
                    "v(xchan.slp) = 1.0e-07\n")


def test_read_op_and_error(tmp_path):
    p = tmp_path / "op.txt"
    p.write_text("v(outp) = 9.000000e-01\nv(outn) = 9.010000e-01\nv(pd) = 9.1e-01\n"
                 "v(dmy) = 9.1e-01\nv(xchan.vcmfb) = 6.0e-01\n" + PHASES_INTEGRATE)
    op = pisco_ac.read_op(str(p))
    levels = {"outp": 0.9, "outn": 0.9, "pd": 0.91, "dmy": 0.905, "vcmfb": 0.6}
    assert pisco_ac.op_error(op, levels) == pytest.approx(0.005)
    assert op["v(xchan.phi)"] == pytest.approx(1.8)
    p.write_text("v(outp) = 9.0e-01\n")
    with pytest.raises(pisco_ac.SimError):
        pisco_ac.read_op(str(p))


def test_read_op_refuses_a_missing_phase_line(tmp_path):
    p = tmp_path / "op.txt"
    p.write_text("v(outp) = 9.0e-01\nv(outn) = 9.0e-01\nv(pd) = 9.1e-01\nv(dmy) = 9.1e-01\n"
                 "v(xchan.vcmfb) = 6.0e-01\n" + PHASES_INTEGRATE.replace("v(xchan.slp)", "v(xchan.spl)"))
    with pytest.raises(pisco_ac.SimError, match="slp"):
        pisco_ac.read_op(str(p))


def _phases(phr, phe, phi, slp):
    return {"v(xchan.phr)": phr, "v(xchan.phe)": phe, "v(xchan.phi)": phi, "v(xchan.slp)": slp}


def test_phase_check_known_configurations():
    pisco_ac.phase_check(_phases(1.62, 1.60, 0.01, 0.0), "reset", 1.62)
    pisco_ac.phase_check(_phases(0.0, 0.1, 1.55, 0.1), "integrate", 1.62)


@pytest.mark.parametrize("clock,phases", [
    ("integrate", _phases(1.8, 1.8, 0.0, 1.8)),    # at rest: reset phases and slp high
    ("integrate", _phases(0.0, 0.0, 0.0, 0.0)),    # phi open
    ("reset", _phases(0.0, 0.0, 1.8, 0.0)),        # the integrate configuration
    ("reset", _phases(1.8, 1.8, 0.0, 0.3)),        # slp 0.3 V: more than 10 % of vdd
])
def test_phase_check_refuses_another_configuration(clock, phases):
    with pytest.raises(pisco_ac.SimError):
        pisco_ac.phase_check(phases, clock, 1.8)


def test_phase_nets_of_the_real_cell():
    with open(os.path.join(ROOT, "cells", "pisco_phase.spice")) as f:
        nets = pisco_ac.phase_nets(f.read())
    assert "ck_b" in nets and "rst_raw" in nets and "int_raw" in nets
    assert len(nets) == len(set(nets))
    for port in ("clk", "enable", "phr", "phi", "trk", "slp", "vdd", "vss"):
        assert port not in nets


def test_phase_nets_known_answer_and_refusals():
    text = (".subckt pisco_phase clk phi vdd vss\n"
            "xa clk mid vdd vss inv wn=1\n"
            "+ wp=2\n"
            "xb mid phi vdd vss inv\n"
            "cw mid vss 2f\n"
            "xc phi late vdd vss inv\n"
            ".ends\n")
    assert pisco_ac.phase_nets(text) == ["mid", "late"]
    with pytest.raises(pisco_ac.SimError):
        pisco_ac.phase_nets(".subckt pisco_phase a b\nxa a b inv\n.ends\n")
    with pytest.raises(pisco_ac.SimError):
        pisco_ac.phase_nets(".subckt other a b\nxa a c inv\n.ends\n")


def test_phase_nodesets_from_the_levels():
    levels = {"outp": 0.9, "v(xchan.xphase.mid)": 1.8, "v(xchan.xphase.late)": 0.0012345678}
    lines = pisco_ac.phase_nodesets(levels)
    assert lines[1:] == [".nodeset v(xchan.xphase.mid)=1.8 v(xchan.xphase.late)=0.00123457"]
    assert all(ln.startswith("*") or ln.startswith(".nodeset") for ln in lines)
    with pytest.raises(pisco_ac.SimError):
        pisco_ac.phase_nodesets({"outp": 0.9})


class _StubBench:
    """pisco_ac.Bench's run() without ngspice: writes the start transient's file, xphase's
    nets mid and late ending at 1.8 V and 0.02 V."""

    def __init__(self, d, netlist):
        self.dir, self.netlist, self.header, self.decks = str(d), str(netlist), "/h.spice", {}

    def run(self, name, text):
        self.decks[name] = text
        write(os.path.join(self.dir, f"{name}.dat"), np.array([0.0, 12e-6]),
              [np.array([0.0, 1.8]), np.array([1.8, 0.02])])


_BLOCK_DECK = ("PISCO a block deck\nVsup vdd 0 1.8\nVclk clk_src 0 0\nRclk clk_src clk 1k\n"
               "xphase clk vdd phr phi vdd 0 pisco_phase\n.control\nop\n.endc\n.end\n")


def test_awake_start_known_answer(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt pisco_phase clk enable phr phi vdd vss\nxa clk mid vdd vss inv\n"
                     "xb mid late vdd vss inv\nxc late phi vdd vss inv\n.ends\n")
    bench = _StubBench(tmp_path, cells)
    out = pisco_ac.awake_start(bench, "net_start", _BLOCK_DECK)
    start = bench.decks["net_start"]
    # the start transient of the generator alone: enable high, the clock rising at 1 us
    # and falling at 6 us, its nets saved
    assert "Vclk clk_src 0 pwl(0 0 1u 0 1.002u {vdd} 6u {vdd} 6.002u 0)" in start
    assert "xphase clk vdd phr phi vdd 0 pisco_phase" in start
    assert "tran 10n 12u" in start and "op" not in start.split(".control")[1]
    assert ".save v(xphase.mid) v(xphase.late)" in start
    assert f".include {cells}" in start
    # the deck itself: unchanged but for the nets' last levels as nodesets before .control
    assert "Vclk clk_src 0 0" in out
    assert out.index(".nodeset v(xphase.mid)=1.8 v(xphase.late)=0.02") < out.index(".control")
    assert out.replace(out[out.index("* the phase generator's"):out.index(".control")], "") == _BLOCK_DECK


@pytest.mark.parametrize("deck", [_BLOCK_DECK.replace("Vclk clk_src 0 0", "Vclk clk_src 0 1.8"),
                                  _BLOCK_DECK.replace(".control\nop\n.endc\n", ""),
                                  _BLOCK_DECK + ".control\nop\n.endc\n",
                                  _BLOCK_DECK.replace("xphase", "xgen")])
def test_awake_start_refuses_another_clock_or_control(tmp_path, deck):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt pisco_phase clk phi vdd vss\nxa clk mid vdd vss inv\n"
                     "xb mid phi vdd vss inv\n.ends\n")
    with pytest.raises(pisco_ac.SimError):
        pisco_ac.awake_start(_StubBench(tmp_path, cells), "s", deck)
