"""Tests of the trim bench's range-high stage (benches/trim_bench.py): the gain error
against 0.125 V/pC, its transient's plan and deck, and its place in the bench's
figures. Known answers are chosen so that a factor of 2, the range-low reference
(0.25 V/pC), swapped 0 and 8 pC readings or a swapped code move an answer far
outside its tolerance; a missing or garbled reading must fail.
"""

import importlib.util
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "trim_bench"


@pytest.fixture(scope="module")
def tb():
    sys.path.insert(0, str(ROOT))
    spec = importlib.util.spec_from_file_location("trim_bench", ROOT / "benches" / "trim_bench.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


sys.path.insert(0, str(ROOT / "tests"))
from test_trim import _area, _pwl_points  # noqa: E402  the trim bench's deck readers


# ---- the figure -------------------------------------------------------------------

def test_range_gain_known_answer(tb):
    # V8 - V0 = 1.0014 V for 8 pC: 0.125175 V/pC, +0.14 % (with 4 pC: +100.28 %;
    # against 0.25 V/pC: -49.93 %)
    assert tb.range_gain_err_pct(0.003, 1.0044) == pytest.approx(0.14, abs=1e-6)
    # 0.9950 V for 8 pC: -0.50 %
    assert tb.range_gain_err_pct(-0.002, 0.993) == pytest.approx(-0.5, abs=1e-6)


def test_range_gain_refuses_swapped_readings(tb):
    with pytest.raises(tb.BenchError, match="range high"):
        tb.range_gain_err_pct(1.0044, 0.003)


@pytest.mark.parametrize("v0,v8", [(None, 1.0), (0.003, None), (math.nan, 1.0),
                                   (0.003, math.inf), (0.003, "1.0"), (0.003, 1.6),
                                   (True, 1.0), (0.003, 0.003)])
def test_range_gain_refuses_missing_or_garbled(tb, v0, v8):
    with pytest.raises(tb.BenchError, match="range high"):
        tb.range_gain_err_pct(v0, v8)


# ---- the transient --------------------------------------------------------------

def test_range_plan_and_deck(tb):
    plan = tb.plan_range([15])
    # seven warm-up cycles in range high at code 15, then 0 and 8 pC
    assert plan.range_high and plan.codes == [(0, 15)]
    assert plan.reads == [(7, "pd", 0, 15, "2p"), (8, "pd", 8, 15, "2p")]
    deck = tb.deck_text(plan, "test", "/h.spice", "/n.spice")
    lines = deck.splitlines()
    # range=1 after the fixture (the last .param of a name wins); the corner's supply
    # and temperature, no tester
    assert lines.index(".param range=1") > next(i for i, l in enumerate(lines)
                                                if l.endswith("pisco_tb.inc"))
    assert ".param vdd" not in deck and ".temp" not in deck and "Srelay" not in deck
    assert "Vten ten_src 0 dc 0" in deck and "Iitest itest 0 dc 0" in deck
    assert ".tran 250n 90.000000u" in deck
    ipd = _pwl_points(deck, "Ipd")
    assert _area(ipd) == pytest.approx(8e-12, rel=1e-9)             # 8 uA x 1 us
    assert max(float(v) for _, v in ipd) == pytest.approx(8e-6)
    assert min(t for t, v in ipd if float(v) > 0) == pytest.approx(88.005e-6)
    assert ".meas tran p_c8 find v(outp) at=89.990000u" in deck
    assert ".meas tran n_wi6 find v(outn) at=69.990000u" in deck   # settle check


def test_range_plan_two_codes(tb):
    # the 2 pF close-out's code first, the other's 1 us into cycle 9's reset
    plan = tb.plan_range([15, 13])
    assert plan.reads == [(7, "pd", 0, 15, "2p"), (8, "pd", 8, 15, "2p"),
                          (9, "pd", 0, 13, "2p"), (10, "pd", 8, 13, "2p")]
    deck = tb.deck_text(plan, "test", "/h.spice", "/n.spice")
    assert ".tran 250n 110.000000u" in deck
    assert _pwl_points(deck, "Vb1") == [(0.0, "{vdd}"), (pytest.approx(91e-6), "{vdd}"),
                                        (pytest.approx(91.01e-6), "0")]
    assert _area(_pwl_points(deck, "Ipd")) == pytest.approx(16e-12, rel=1e-9)


def test_range_low_decks_leave_range_to_the_fixture(tb):
    for plan in (tb.plan_t1(), tb.plan_pd([15]), tb.plan_close({"30p": [15], "2p": [15]})):
        assert not plan.range_high
        assert ".param range" not in tb.deck_text(plan, "t", "/h", "/n", 1.8, 27)


def test_range_readings_from_known_log(tb):
    plan = tb.plan_range([15])
    text = (CASES / "range_high.log").read_text()
    r = tb.readings(plan, text, 1.8)
    assert r[("pd", 0, 15, "2p")] == pytest.approx(0.003)
    assert r[("pd", 8, 15, "2p")] == pytest.approx(1.0044)
    assert tb.range_gain_err_pct(r[("pd", 0, 15, "2p")], r[("pd", 8, 15, "2p")]) \
        == pytest.approx(0.14, abs=1e-6)
    dm, cm = tb.settle_change(text)
    assert cm == pytest.approx(17.6e-6, rel=1e-3)


@pytest.mark.parametrize("old,new", [("n_c8                =  4.028000e-01",
                                      "n_c8                =  4.02.8000e-01"),
                                     ("p_c8                =  1.407200e+00\n", ""),
                                     ("n_c7                =  9.000000e-01",
                                      "n_c7                =  nan")])
def test_range_readings_refuse_garbled_log(tb, old, new):
    text = (CASES / "range_high.log").read_text()
    assert old in text
    with pytest.raises(tb.BenchError):
        tb.readings(tb.plan_range([15]), text.replace(old, new), 1.8)


# ---- the bench's figures --------------------------------------------------------

CFIX, CSTEP = 3.40e-12, 40e-15      # the die: Cint(c) = CFIX + c x CSTEP, code 15 = 4.0 pF
BANK2 = 1.01                        # bank 2 is 1 % larger than bank 1


def _die(plan):
    """Readings of a known die: exact in range low, except that the tester at 30 pF
    delivers 2 % less charge (its close-out keeps code 13, the 2 pF one code 15); in
    range high bank 2 adds BANK2 x Cint. The offset moves with the code (0.1 mV a
    code), so that readings of two codes do not mix unseen."""
    out = {}
    for _, path, charge, code, cap in plan.reads:
        c = CFIX + code * CSTEP
        q = charge * 1e-12 * (0.98 if (path, cap) == ("test", "30p") else 1.0)
        out[(path, charge, code, cap)] = 0.002 + code * 1e-4 + q / (c * (1 + BANK2) if plan.range_high else c)
    return out


def _range_err(code):
    """Range high's gain error at a code: 1 / (Cint x (1 + BANK2)) against 0.125 V/pC."""
    return (1 / ((CFIX + code * CSTEP) * (1 + BANK2)) / 0.125e12 - 1) * 100


@pytest.fixture
def bench_env(tb, tmp_path, monkeypatch):
    for k, v in {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "/h.spice",
                 "SIGNOFF_NETLIST": "/n.spice", "SIGNOFF_VDD": "1.62"}.items():
        monkeypatch.setenv(k, v)
    plans = {}                      # each transient's plan, by name

    def readings(plan, text, vdd):
        plans[text] = plan
        return _die(plan)
    # each "log" is the transient's name
    monkeypatch.setattr(tb, "run_deck", lambda workdir, name, text: name)
    monkeypatch.setattr(tb, "readings", readings)
    monkeypatch.setattr(tb.sys, "argv", ["trim_bench.py"])
    return plans


def _printed(out):
    """The figures of each tb_citest block, in order."""
    blocks = []
    for line in out.splitlines():
        if line.startswith("# tb_citest"):
            blocks.append({})
        elif " = " in line and blocks:
            name, value = line.split(" = ")
            blocks[-1][name] = float(value)
    return blocks


def test_bench_prints_range_gain_at_each_kept_code(tb, bench_env, monkeypatch, capsys):
    monkeypatch.setattr(tb, "settle_change", lambda text: (1e-6, 2e-5))
    assert tb.main() == 0
    plans = bench_env
    assert plans["t4"].range_high
    assert [(r[2], r[3]) for r in plans["t4"].reads] == [(0, 15), (8, 15), (0, 13), (8, 13)]
    blocks = _printed(capsys.readouterr().out)
    assert [b["code"] for b in blocks] == [15, 13]
    assert blocks[0]["range_gain_err_pct"] == pytest.approx(_range_err(15), abs=1e-4)
    assert blocks[1]["range_gain_err_pct"] == pytest.approx(_range_err(13), abs=1e-4)
    assert _range_err(15) == pytest.approx(-0.4975, abs=1e-4)
    assert _range_err(13) == pytest.approx(1.5332, abs=1e-4)


def test_bench_fails_on_unsettled_range_warm_up(tb, bench_env, monkeypatch, capsys):
    def settle(text):
        if text == "t4":
            raise tb.pm.MeasureError("the warm-up has not settled")
        return (1e-6, 2e-5)
    monkeypatch.setattr(tb, "settle_change", settle)
    assert tb.main() == 1
    out = capsys.readouterr().out
    assert "not settled" in out and " = " not in out


def test_bench_settle_figures_include_range_transient(tb, bench_env, monkeypatch, capsys):
    monkeypatch.setattr(tb, "settle_change",
                        lambda text: (5e-6, 45e-6) if text == "t4" else (1e-6, 2e-5))
    assert tb.main() == 0
    out = capsys.readouterr().out
    assert "settle_dm_uv = 5\n" in out and "settle_cm_uv = 45\n" in out


def test_dry_run_writes_the_range_deck(tb, bench_env, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(tb.sys, "argv", ["trim_bench.py", "--dry-run"])
    assert tb.main() == 0
    assert sorted(p.name for p in tmp_path.glob("*.sp")) == ["t1.sp", "t2.sp", "t3.sp", "t4.sp"]
    deck = (tmp_path / "t4.sp").read_text()
    assert ".param range=1" in deck and "range high at codes [15]" in deck
    assert " = " not in capsys.readouterr().out
