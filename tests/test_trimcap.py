"""Known-answer tests of the trimcap bench's post script (benches/trimcap_post.py),
on tables written here and in tests/cases/trimcap."""

import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import pisco_meas as pm  # noqa: E402
import trimcap_post  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "trimcap")
UNIT = 40e-15
CFIX = 3.4e-12


def array(weights, unit=UNIT, cfix=CFIX):
    """Cint at every code for bits of the given weights in units (bit 0 first)."""
    return [cfix + unit * sum(w for b, w in enumerate(weights) if (code >> b) & 1)
            for code in range(32)]


def write_table(path, caps, order=None, vdd=1.8):
    rows = []
    for code in (order if order is not None else range(32)):
        on = [vdd if (code >> b) & 1 else 5.6e-7 for b in (4, 3, 2, 1, 0)]
        rows.append(" ".join(f"{v:.10e}" for v in [1e5, code, caps[code], *on, vdd]))
    with open(path, "w") as f:
        f.write(" ".join(trimcap_post.COLUMNS) + "\n" + "\n".join(rows) + "\n")
    return path


def test_binary_array_known_answer(tmp_path):
    figs = trimcap_post.figures(write_table(tmp_path / "t.dat", array([1, 2, 4, 8, 16])))
    assert figs["c0_pf"] == pytest.approx(3.4, abs=1e-9)
    assert figs["c15_pf"] == pytest.approx(4.0, abs=1e-9)
    assert figs["c31_pf"] == pytest.approx(4.64, abs=1e-9)
    assert figs["unit_ff"] == pytest.approx(40.0, abs=1e-6)
    assert figs["step_min_ff"] == pytest.approx(40.0, abs=1e-6)
    assert figs["step_max_ff"] == pytest.approx(40.0, abs=1e-6)


@pytest.mark.parametrize("order", [list(range(32)), list(range(31, -1, -1)),
                                   [*range(16, 32), *range(16)]])
def test_uneven_bit_known_steps_in_any_row_order(tmp_path, order):
    # bit 3 of 8.5 units: 7 -> 8 and 23 -> 24 step 60 fF, 15 -> 16 steps 20 fF
    figs = trimcap_post.figures(write_table(tmp_path / "t.dat", array([1, 2, 4, 8.5, 16]), order))
    assert figs["step_min_ff"] == pytest.approx(20.0, abs=1e-6)
    assert figs["step_max_ff"] == pytest.approx(60.0, abs=1e-6)
    assert figs["unit_ff"] == pytest.approx(40.0 * 31.5 / 31, abs=1e-6)


@pytest.mark.parametrize("weights, lo, hi", [
    ([1, 2, 4, 8, 15], 0.0, 40.0),     # the worst step low in the list (15 -> 16)
    ([1, 2, 4, 8, 17], 40.0, 80.0),    # and high: the same step the other way
    ([1.5, 2, 4, 8, 16], 20.0, 60.0),  # bit 0 wide: every odd code steps up 60 fF
    ([0.5, 2, 4, 8, 16], 20.0, 60.0),  # and narrow: 20 fF up, then 60 fF
])
def test_picks_the_worst_step_wherever_it_is(tmp_path, weights, lo, hi):
    figs = trimcap_post.figures(write_table(tmp_path / "t.dat", array(weights)))
    assert figs["step_min_ff"] == pytest.approx(lo, abs=1e-6)
    assert figs["step_max_ff"] == pytest.approx(hi, abs=1e-6)


def test_bit3_of_four_units_steps_down(tmp_path):
    # the planted circuit fault: C(8) - C(7) = 4 - 7 units, C(16) - C(15) = 16 - 11 units
    figs = trimcap_post.figures(write_table(tmp_path / "t.dat", array([1, 2, 4, 4, 16])))
    assert figs["step_min_ff"] == pytest.approx(-120.0, abs=1e-6)
    assert figs["step_max_ff"] == pytest.approx(200.0, abs=1e-6)


def test_reversed_array_is_a_negative_step(tmp_path):
    caps = array([1, 2, 4, 8, 16])[::-1]
    figs = trimcap_post.figures(write_table(tmp_path / "t.dat", caps))
    assert figs["step_min_ff"] == pytest.approx(-40.0, abs=1e-6)
    assert figs["c0_pf"] == pytest.approx(4.64, abs=1e-9)


@pytest.mark.parametrize("name, why", [
    ("garbled.dat", "not a number"),
    ("missing_code.dat", "no row for codes \\[20\\]"),
    ("duplicate_code.dat", "code 5 appears twice"),
    ("dead_code.dat", "code 9 gives no capacitance"),
    ("nan.dat", "not finite"),
    ("wrong_control.dat", "code 8: on3"),
    ("no_header.dat", "header"),
    ("short_row.dat", "columns"),
    ("absent.dat", "no table"),
])
def test_refuses_bad_table(name, why):
    with pytest.raises(pm.MeasureError, match=why):
        trimcap_post.figures(os.path.join(CASES, name))


def test_main_prints_figures_or_fails(tmp_path):
    script = os.path.join(ROOT, "benches", "trimcap_post.py")
    write_table(tmp_path / "trimcap.dat", array([1, 2, 4, 8.5, 16]))
    run = subprocess.run([sys.executable, script], env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                         capture_output=True, text=True)
    assert run.returncode == 0
    assert "step_min_ff = 20" in run.stdout and "step_max_ff = 60" in run.stdout
    assert "code 15 to 16" in run.stdout
    os.remove(tmp_path / "trimcap.dat")
    run = subprocess.run([sys.executable, script], env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                         capture_output=True, text=True)
    assert run.returncode == 1
    assert "=" not in run.stdout
