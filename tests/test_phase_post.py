"""Known-answer tests of the phase bench's post script (benches/phase_post.py), on
waveforms written here by a behavioural model of the phase generator with set delays,
and on the garbled files in tests/cases/phase."""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import phase_post  # noqa: E402
import pisco_meas as pm  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "phase")
VDD = 1.8
T = 10e-6
RAMP = 0.2e-9            # each edge's full swing, centred on its crossing
NS = 1e-9
END = 180.2e-6
# the bench's sleeps: (enable falls, enable rises), crossings
SLEEPS = [(25.004e-6, 39.998e-6), (45.009e-6, 50.004e-6), (65.015e-6, 74.998e-6),
          (85.002e-6, 87.501e-6), (100.004e-6, 105.004e-6), (119.998e-6, 122.501e-6),
          (134.998e-6, 140.001e-6), (157.501e-6, 162.501e-6)]
BASE = dict(early=4.0, gap_int=6.0, lead=5.0, lag=5.0, gap_rst=4.5, phr_after_phe=0.5,
            wait=5.0, trk_first=0.4, slp_after=1.0, release=0.5, clk_to_phe=1.0,
            skew=0.0, wake_late=False, slp_early=0.0, phi_in_rest=False,
            runt_at=None, slp_missing=False)


class Lines:
    """Crossing times of each line; writes them as ramps through vdd/2."""

    def __init__(self):
        self.edges = {n: [] for n in phase_post.COLUMNS if n != "vsup"}
        self.level = {n: 0.0 for n in self.edges}

    def set(self, name, at, high):
        self.edges[name].append((at, high))

    def pair(self, name, at, closed, skew=0.0):
        """A switch line and its complement; the complement crosses `skew` later."""
        self.set(name, at, closed)
        self.set(name + "b", at + skew, not closed)

    def write(self, path, start_levels):
        grid = {0.0, END}
        grid.update(np.arange(0.0, END, 0.5e-6))
        for name, edges in self.edges.items():
            for at, _ in edges:
                grid.update((at - RAMP / 2, at + RAMP / 2))
        t = np.array(sorted(grid))
        cols = [np.full_like(t, VDD)]
        for name in phase_post.COLUMNS[1:]:
            y = np.full_like(t, VDD if start_levels[name] else 0.0)
            for at, high in sorted(self.edges[name]):
                lo, hi = at - RAMP / 2, at + RAMP / 2
                target = VDD if high else 0.0
                frac = np.clip((t - lo) / (hi - lo), 0.0, 1.0)
                y = np.where(t >= lo, y[np.searchsorted(t, lo)] * (1 - frac) + target * frac, y)
            cols.append(y)
        with open(path, "w") as f:
            for k in range(len(t)):
                f.write(" ".join(f"{t[k]:.15e} {c[k]:.6e}" for c in cols) + "\n")
        return str(path)


def model(path, sleeps=SLEEPS, **over):
    """The generator as specified, with the delays of BASE (ns) and its options."""
    p = dict(BASE, **over)
    lines = Lines()
    ev = []
    for n in range(int(END / T) + 1):
        ev += [(n * T + 1 * NS, "clk_rise"), (n * T + T / 2 + 1 * NS, "clk_fall")]
    for f, r in sleeps:
        ev += [(f, "en_fall"), (r, "en_rise")]
    ev = sorted(e for e in ev if e[0] < END - 50 * NS)
    state, awake, enable, pending_trk, closed = "reset", True, True, None, 0.0
    skew = p["skew"] * NS

    def into_reset(t0):
        lines.set("trk", t0, False)
        t_open = t0 + p["lag"] * NS
        lines.pair("phi", t_open, False, skew)
        t_e = t_open + p["gap_rst"] * NS
        lines.pair("phe", t_e, True, -skew)
        lines.pair("phr", t_e + p["phr_after_phe"] * NS, True, -skew)
        return t_e + p["phr_after_phe"] * NS

    for at, what in ev:
        if what.startswith("clk"):
            lines.set("clk", at, what == "clk_rise")
        if what == "clk_fall" and awake and enable:
            t_e = at + p["clk_to_phe"] * NS
            lines.pair("phe", t_e, False, skew)
            if p["runt_at"] is not None and abs(at - p["runt_at"]) < 1e-9:
                # phe closes again for 0.5 ns before phi closes: a runt
                lines.pair("phe", t_e + 0.5 * NS, True, -skew)
                lines.pair("phe", t_e + 1.0 * NS, False, skew)
            t_r = t_e + p["early"] * NS
            lines.pair("phr", t_r, False, skew)
            t_i = t_r + p["gap_int"] * NS
            lines.pair("phi", t_i, True, -skew)
            pending_trk = t_i + p["lead"] * NS
            lines.set("trk", pending_trk, True)
            state = "integrate"
        elif what == "clk_rise":
            if awake and state == "integrate":
                closed = into_reset(at + p["trk_first"] * NS)
                state = "reset"
            elif not awake and enable:
                wake = at + (T if p["wake_late"] else 0.0)
                if not p["slp_missing"]:
                    lines.pair("slp", wake + p["release"] * NS, False)
                awake = True
        elif what == "en_fall":
            enable, awake = False, False
            lines.set("enable", at, False)
            if state == "integrate":
                closed = into_reset(max(at + NS, pending_trk + p["wait"] * NS))
                state = "reset"
            closed = max(closed, at + NS)
            if not p["slp_missing"]:
                lines.pair("slp", closed + (p["slp_after"] - p["slp_early"]) * NS, True)
            if p["phi_in_rest"]:
                t_bad = at + 2e-6
                lines.pair("phi", t_bad, True)
                lines.pair("phi", t_bad + 20 * NS, False)
        elif what == "en_rise":
            enable = True
            lines.set("enable", at, True)
    # drop a wake that the late option moved past the run's end
    lines.edges["slp"] = [e for e in lines.edges["slp"] if e[0] < END]
    lines.edges["slpb"] = [e for e in lines.edges["slpb"] if e[0] < END]
    start = {n: False for n in phase_post.COLUMNS}
    start.update(phe=True, phr=True, phib=True, slpb=True, enable=True)
    return lines.write(path, start)


def test_known_answer(tmp_path):
    f = phase_post.figures(model(tmp_path / "phase.dat"))
    assert f["gap_ns"] == pytest.approx(4.5, abs=1e-6)
    assert f["early_ns"] == pytest.approx(4.0, abs=1e-6)
    assert f["trk_lead_ns"] == pytest.approx(5.0, abs=1e-6)
    assert f["trk_lag_ns"] == pytest.approx(5.0, abs=1e-6)
    assert f["skew_ns"] == pytest.approx(0.0, abs=1e-6)
    # the shortest pulse is trk's in an entry from integrate: the wait after its rise
    assert f["pulse_min_ns"] == pytest.approx(5.0, abs=1e-6)


@pytest.mark.parametrize("gap_int, gap_rst, want", [(6.0, 4.5, 4.5), (4.5, 6.0, 4.5),
                                                    (3.1, 7.0, 3.1), (7.0, 2.0, 2.0)])
def test_gap_is_the_smaller_edge_either_way(tmp_path, gap_int, gap_rst, want):
    f = phase_post.figures(model(tmp_path / "phase.dat", gap_int=gap_int, gap_rst=gap_rst))
    assert f["gap_ns"] == pytest.approx(want, abs=1e-6)


def test_overlap_reads_negative(tmp_path):
    # phe closes 1 ns before phi has opened: an overlap, not a gap of +1 ns
    f = phase_post.figures(model(tmp_path / "phase.dat", gap_rst=-1.0, phr_after_phe=3.0))
    assert f["gap_ns"] == pytest.approx(-1.0, abs=1e-6)


def test_complement_skew_counts_against_the_gap(tmp_path):
    # each complement crosses 0.3 ns late when opening and 0.3 ns early when closing:
    # both gaps shrink by 0.6 ns (a switch opens at its later crossing and closes at its
    # earlier one) and early by 0.3 ns; trk's margins are taken from phi's own line,
    # which crosses last when closing and first when opening, so they stay
    f = phase_post.figures(model(tmp_path / "phase.dat", skew=0.3))
    assert f["skew_ns"] == pytest.approx(0.3, abs=1e-6)
    assert f["gap_ns"] == pytest.approx(4.5 - 0.6, abs=1e-6)
    assert f["early_ns"] == pytest.approx(4.0 - 0.3, abs=1e-6)
    assert f["trk_lead_ns"] == pytest.approx(5.0, abs=1e-6)
    assert f["trk_lag_ns"] == pytest.approx(5.0, abs=1e-6)


@pytest.mark.parametrize("wait, want", [(2.0, 2.0), (1.2, 1.2)])
def test_short_trk_pulse_is_the_shortest(tmp_path, wait, want):
    f = phase_post.figures(model(tmp_path / "phase.dat", wait=wait))
    assert f["pulse_min_ns"] == pytest.approx(want, abs=1e-6)


def test_lead_and_lag_apart(tmp_path):
    f = phase_post.figures(model(tmp_path / "phase.dat", lead=3.5, lag=6.5))
    assert f["trk_lead_ns"] == pytest.approx(3.5, abs=1e-6)
    assert f["trk_lag_ns"] == pytest.approx(6.5, abs=1e-6)
    f = phase_post.figures(model(tmp_path / "phase2.dat", lead=6.5, lag=3.5))
    assert f["trk_lead_ns"] == pytest.approx(6.5, abs=1e-6)
    assert f["trk_lag_ns"] == pytest.approx(3.5, abs=1e-6)


def test_wake_one_rise_late_fails(tmp_path):
    with pytest.raises(pm.MeasureError, match="not at the first clk rise"):
        phase_post.figures(model(tmp_path / "phase.dat", sleeps=SLEEPS[3:4], wake_late=True))


def test_slp_before_reset_fails(tmp_path):
    # slp rises 2 ns before phr has closed
    with pytest.raises(pm.MeasureError, match="before ph[er] has closed"):
        phase_post.figures(model(tmp_path / "phase.dat", slp_after=0.0, slp_early=2.0))


def test_phi_closing_in_rest_fails(tmp_path):
    with pytest.raises(pm.MeasureError):
        phase_post.figures(model(tmp_path / "phase.dat", phi_in_rest=True))


def test_runt_open_of_phe_fails(tmp_path):
    with pytest.raises(pm.MeasureError, match="do not alternate"):
        phase_post.figures(model(tmp_path / "phase.dat", runt_at=95.001e-6))


def test_slp_that_never_rises_fails(tmp_path):
    with pytest.raises(pm.MeasureError, match="slp does not rise"):
        phase_post.figures(model(tmp_path / "phase.dat", slp_missing=True))


def test_no_sleep_fails(tmp_path):
    with pytest.raises(pm.MeasureError, match="enable never falls"):
        phase_post.figures(model(tmp_path / "phase.dat", sleeps=[]))


@pytest.mark.parametrize("name", ["garbled.dat", "short_row.dat", "missing.dat"])
def test_bad_input_fails(name):
    with pytest.raises(pm.MeasureError):
        phase_post.figures(os.path.join(CASES, name))


def test_main_prints_no_figure_on_failure(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert phase_post.main() == 1
    out = capsys.readouterr().out
    assert "=" not in out and "phase failed" in out
