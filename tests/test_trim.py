"""Tests of the PISCO production trim (trim/pisco_trim.py) and of the trim
bench's reading of ngspice output (benches/trim_bench.py).

Known answers are built from a die of known Cfix and Cstep, so that a factor
of 2, a swapped sign or a swapped code order moves an answer far outside its
tolerance; garbled readings must raise TrimError.
"""

import importlib.util
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from trim import pisco_trim as pt          # noqa: E402
from trim.pisco_trim import TrimError      # noqa: E402

CASES = ROOT / "tests" / "cases" / "trim"
Q = 4e-12
PF = 1e-12
FF = 1e-15


def die(cfix, cstep, v0=0.002, q=Q):
    """A die whose readings follow Cint(c) = cfix + c x cstep exactly, offset v0."""
    return lambda code: (v0, v0 + q / (cfix + code * cstep))


def readings(gains_v):
    """Close-out readings from the swing (V4 - V0) at each code, with a 3 mV offset."""
    return {c: (0.003, 0.003 + dv) for c, dv in gains_v}


# ---- step 1 and 2: the estimate ------------------------------------------------

def test_estimate_known_die():
    # Cfix 3.45 pF, Cstep 41 fF: code = (4.0 - 3.45) / 0.041 = 13.4146 -> 13
    read = die(3.45 * PF, 41 * FF)
    est = pt.estimate(read(15), read(31), Q)
    assert est.cfix == pytest.approx(3.45 * PF, rel=1e-9)
    assert est.cstep == pytest.approx(41 * FF, rel=1e-9)
    assert est.unclamped == pytest.approx(13.414634, abs=1e-5)
    assert est.code == 13
    assert est.to_read == [12, 13, 14]


def test_estimate_second_die_negative_offset():
    # Cfix 3.0 pF, Cstep 45 fF, V0 = -3 mV: code = 1.0 / 0.045 = 22.22 -> 22
    read = die(3.0 * PF, 45 * FF, v0=-0.003)
    est = pt.estimate(read(15), read(31), Q)
    assert est.cfix == pytest.approx(3.0 * PF, rel=1e-9)
    assert est.cstep == pytest.approx(45 * FF, rel=1e-9)
    assert est.unclamped == pytest.approx(22.2222, abs=1e-4)
    assert est.code == 22


def test_estimate_uses_the_given_charge():
    # the same die read with 2 pC: the swings halve and the answer must not move
    read = die(3.45 * PF, 41 * FF, q=2e-12)
    est = pt.estimate(read(15), read(31), 2e-12)
    assert est.code == 13
    assert est.cstep == pytest.approx(41 * FF, rel=1e-9)


def test_estimate_codes_at_the_edges():
    # code 0: Cfix = 4.0 pF; code 31: Cfix + 31 x 40 fF = 4.0 pF
    read = die(4.0 * PF, 40 * FF)
    est = pt.estimate(read(15), read(31), Q)
    assert (est.code, est.to_read) == (0, [0, 1])
    read = die(4.0 * PF - 31 * 40 * FF, 40 * FF)
    est = pt.estimate(read(15), read(31), Q)
    assert (est.code, est.to_read) == (31, [30, 31])


def test_solve_caps_known_answer_and_order():
    cfix, cstep = pt.solve_caps(4.0 * PF, 4.8 * PF)      # 15 -> 4.0 pF, 31 -> 4.8 pF
    assert cstep == pytest.approx(50 * FF, rel=1e-12)
    assert cfix == pytest.approx(3.25 * PF, rel=1e-12)
    with pytest.raises(TrimError, match="step"):          # the codes' readings swapped
        pt.solve_caps(4.8 * PF, 4.0 * PF)
    with pytest.raises(TrimError, match="step"):          # a dead array
        pt.solve_caps(4.0 * PF, 4.0 * PF)


def test_round_code_window():
    assert pt.round_code(-0.5) == 0
    assert pt.round_code(0.49) == 0
    assert pt.round_code(0.5) == 1
    assert pt.round_code(13.4146) == 13
    assert pt.round_code(31.49) == 31
    for x in (-0.51, 31.5, 40.0, -3.0, math.nan):
        with pytest.raises(TrimError, match="outside"):
            pt.round_code(x)


def test_unclamped_code_exact():
    assert pt.unclamped_code(3.0, 0.25, 4.0) == 4.0
    assert pt.unclamped_code(4.125, 0.25, 4.0) == -0.5


@pytest.mark.parametrize("cfix_pf, cstep_ff", [
    (4.1, 40),      # code -2.5: cap too large even at code 0
    (2.5, 40),      # code 37.5: cap too small even at code 31
    (2.7, 40),      # code 32.5
])
def test_estimate_refuses_die_out_of_range(cfix_pf, cstep_ff):
    read = die(cfix_pf * PF, cstep_ff * FF)
    with pytest.raises(TrimError, match="outside"):
        pt.estimate(read(15), read(31), Q)


# ---- step 3: the close-out ---------------------------------------------------

def test_close_out_known_errors():
    read = die(3.45 * PF, 41 * FF)
    code, err = pt.close_out({c: read(c) for c in (12, 13, 14)}, Q, 13)
    assert code == 13
    # gain error = Ctarget / Cint - 1: 4.0/3.942 - 1, 4.0/3.983 - 1, 4.0/4.024 - 1
    assert err[12] == pytest.approx(4.0 / 3.942 - 1, abs=1e-9)
    assert err[13] == pytest.approx(4.0 / 3.983 - 1, abs=1e-9)
    assert err[14] == pytest.approx(4.0 / 4.024 - 1, abs=1e-9)
    assert err[12] > 0 > err[14]          # fewer units: more gain


@pytest.mark.parametrize("swings, best", [
    # (code, V4 - V0): unequal errors on the two sides, the best in each place
    ([(12, 1.006), (13, 0.992), (14, 0.997)], 14),
    ([(12, 0.997), (13, 0.992), (14, 1.006)], 12),
    ([(12, 1.010), (13, 1.001), (14, 0.995)], 13),
    ([(12, 1.010), (13, 0.998), (14, 1.001)], 14),
    ([(12, 1.001), (13, 0.998), (14, 0.990)], 12),
])
def test_close_out_picks_best_in_both_orders(swings, best):
    for order in (swings, swings[::-1]):
        code, _ = pt.close_out(readings(order), Q, 13)
        assert code == best


def test_close_out_picks_by_magnitude_not_sign():
    # -0.2 % beats +0.3 %, and +0.2 % beats -0.3 %, whatever the order
    for a, b, best in ((0.998, 1.003, 20), (1.002, 0.997, 20)):
        for order in ([(20, a), (21, b)], [(21, b), (20, a)]):
            assert pt.close_out(readings(order), Q, 20)[0] == best


def test_close_out_tie_goes_to_the_estimate():
    swings = [(12, 1.004), (13, 0.996), (14, 0.990)]
    for order in (swings, swings[::-1]):
        assert pt.close_out(readings(order), Q, 13)[0] == 13
    swings = [(12, 1.004), (13, 0.990), (14, 0.996)]
    for order in (swings, swings[::-1]):
        assert pt.close_out(readings(order), Q, 12)[0] == 12
        assert pt.close_out(readings(order), Q, 14)[0] == 14


def test_trim_whole_die():
    res = pt.trim(die(3.45 * PF, 41 * FF), Q)
    assert (res.estimate.code, res.code) == (13, 13)
    assert sorted(res.errors) == [12, 13, 14]


@pytest.mark.parametrize("odd_code, cint_pf, best", [(12, 4.002, 12), (14, 3.999, 14)])
def test_trim_close_out_moves_the_code(odd_code, cint_pf, best):
    # the array is not quite linear: one neighbour of the estimate (13) lands
    # closer to 4.0 pF than the line through codes 15 and 31 says
    base = die(3.45 * PF, 41 * FF)

    def read(code):
        v0, v4 = base(code)
        return (v0, v0 + Q / (cint_pf * PF)) if code == odd_code else (v0, v4)
    res = pt.trim(read, Q)
    assert res.estimate.code == 13
    assert res.code == best
    assert res.errors[best] == pytest.approx(4.0 / cint_pf - 1, abs=1e-9)


# ---- garbled readings ----------------------------------------------------------

GARBLED = [None, "abc", "0.5", math.nan, math.inf, -math.inf, 1.6, -1.6, True, [0.5]]


@pytest.mark.parametrize("bad", GARBLED)
@pytest.mark.parametrize("slot", range(4))
def test_estimate_refuses_garbled_reading(bad, slot):
    read = die(3.45 * PF, 41 * FF)
    v = [*read(15), *read(31)]
    v[slot] = bad
    with pytest.raises(TrimError):
        pt.estimate((v[0], v[1]), (v[2], v[3]), Q)


@pytest.mark.parametrize("bad", GARBLED)
def test_close_out_refuses_garbled_reading(bad):
    good = readings([(12, 1.006), (13, 0.992), (14, 0.997)])
    for code in good:
        for slot in (0, 1):
            r = dict(good)
            pair = list(r[code])
            pair[slot] = bad
            r[code] = tuple(pair)
            with pytest.raises(TrimError):
                pt.close_out(r, Q, 13)


def test_reading_bound_is_1v5():
    assert pt.check_reading(1.5) == 1.5
    assert pt.check_reading(-1.5) == -1.5
    with pytest.raises(TrimError, match="1.5 V"):
        pt.check_reading(1.5001)


@pytest.mark.parametrize("v0, v4", [(0.9, 0.1), (0.002, -0.98), (0.5, 0.5)])
def test_refuses_wrong_sign_or_zero_swing(v0, v4):
    good = die(3.45 * PF, 41 * FF)(31)
    with pytest.raises(TrimError, match="not positive"):
        pt.estimate((v0, v4), good, Q)
    with pytest.raises(TrimError, match="not positive"):
        pt.estimate(good, (v0, v4), Q)
    with pytest.raises(TrimError, match="not positive"):
        pt.close_out({13: (v0, v4)}, Q, 13)


def test_refuses_swapped_readings_of_every_code():
    # V0 and V4 swapped at every code: every swing is negative
    read = die(3.45 * PF, 41 * FF)
    with pytest.raises(TrimError):
        pt.trim(lambda c: read(c)[::-1], Q)


@pytest.mark.parametrize("pair", [None, (0.1,), (0.1, 0.5, 0.9), "ab", 0.5])
def test_refuses_missing_or_malformed_pair(pair):
    good = die(3.45 * PF, 41 * FF)(15)
    with pytest.raises(TrimError):
        pt.estimate(pair, good, Q)
    with pytest.raises(TrimError):
        pt.close_out({13: pair}, Q, 13)


@pytest.mark.parametrize("code", [-1, 32, 13.0, "13", None, True])
def test_close_out_refuses_bad_code(code):
    with pytest.raises(TrimError):
        pt.close_out({code: (0.0, 1.0)}, Q)


@pytest.mark.parametrize("q", [0, -4e-12, math.nan, None, "4p"])
def test_refuses_bad_charge(q):
    read = die(3.45 * PF, 41 * FF)
    with pytest.raises(TrimError):
        pt.estimate(read(15), read(31), q)


def test_close_out_refuses_empty():
    with pytest.raises(TrimError):
        pt.close_out({}, Q)


# ---- the command line ------------------------------------------------------------

def test_cli_estimate_and_close(capsys):
    read = die(3.45 * PF, 41 * FF)
    args = [f"{v:.9f}" for v in (*read(15), *read(31))]
    assert pt.main(["estimate", *args]) == 0
    out = capsys.readouterr().out
    assert "code = 13" in out and "read = 12 13 14" in out
    assert pt.main(["close", "12:0.003:1.009", "13:0.003:0.998", "14:0.003:1.001"]) == 0
    assert "code = 14" in capsys.readouterr().out


@pytest.mark.parametrize("args", [
    ["estimate", "0.002", "abc", "0.002", "0.9"],
    ["estimate", "0.002", "nan", "0.002", "0.9"],
    ["estimate", "0.002", "inf", "0.002", "0.9"],
    ["estimate", "0.002", "2.0", "0.002", "0.9"],
    ["estimate", "0.9", "0.002", "0.002", "0.9"],
    ["close", "13:0.003"],
    ["close", "x:0.003:0.99"],
    ["close", "13:0.003:0.99", "13:0.003:0.98"],
    ["--charge", "abc", "close", "13:0.003:0.99"],
])
def test_cli_refuses_with_nonzero_exit(args, capsys):
    assert pt.main(args) == 1
    assert "refused" in capsys.readouterr().err


# ---- the trim bench's reading of ngspice output --------------------------------

def _bench():
    spec = importlib.util.spec_from_file_location("trim_bench", ROOT / "benches" / "trim_bench.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def test_bench_parses_known_log():
    tb = _bench()
    text = (CASES / "ngspice_ok.log").read_text()
    vals = tb.parse_measures(text, ["v15_t0", "v15_t4", "v31_t0"])
    assert vals == {"v15_t0": pytest.approx(1.234e-3), "v15_t4": pytest.approx(0.98765),
                    "v31_t0": pytest.approx(-2.5e-3)}


@pytest.mark.parametrize("name", ["ngspice_failed_meas.log", "ngspice_garbled.log",
                                  "ngspice_missing.log"])
def test_bench_refuses_bad_log(name):
    tb = _bench()
    text = (CASES / name).read_text()
    with pytest.raises(tb.BenchError):
        tb.parse_measures(text, ["v15_t0", "v15_t4", "v31_t0"])


def _pwl_points(deck, source):
    line = next(l for l in deck.splitlines() if l.startswith(source + " "))
    vals = line[line.index("pwl(") + 4:line.rindex(")")].split()
    return [(float(t.rstrip("u")) * 1e-6, v) for t, v in zip(vals[::2], vals[1::2])]


def _area(points):
    """Area under a PWL of numeric values (A x s)."""
    pts = [(t, float(v)) for t, v in points]
    return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(pts, pts[1:]))


def test_bench_deck_timing_and_charge():
    tb = _bench()
    plan = tb.plan_t1()
    deck = tb.deck_text(plan, "test", "/h.spice", "/n.spice", 1.8, 27)
    # seven warm-up cycles, then at 30 pF: test 0, test 4, pd 0, pd 4 at code 15 (cycles
    # 7-10), code 31 at 11, 12; the relay opens in 13: at 2 pF, code 31 at 13, 14, code 15
    # at 15, 16; each change 1 us into its cycle's reset
    assert plan.reads == [
        (7, "test", 0, 15, "30p"), (8, "test", 4, 15, "30p"), (9, "pd", 0, 15, "30p"),
        (10, "pd", 4, 15, "30p"), (11, "test", 0, 31, "30p"), (12, "test", 4, 31, "30p"),
        (13, "test", 0, 31, "2p"), (14, "test", 4, 31, "2p"),
        (15, "test", 0, 15, "2p"), (16, "test", 4, 15, "2p")]
    assert ".tran 250n 170.000000u" in deck and "uic" not in deck
    assert ".param tb_settled=1" in deck
    assert deck.index("pisco_tb.inc") < deck.index(".param tb_settled=1")
    ipd = _pwl_points(deck, "Ipd")
    assert _area(ipd) == pytest.approx(4e-12, rel=1e-9)             # 4 uA x 1 us
    assert min(t for t, v in ipd if float(v) > 0) == pytest.approx(108.005e-6)
    itest = _pwl_points(deck, "Iitest")          # steady 4 uA over the 4 pC cycles only
    on = [t for t, v in itest if float(v) > 0]
    assert on == pytest.approx([80.505e-6, 90.495e-6, 120.505e-6, 130.495e-6,
                                140.505e-6, 150.495e-6, 160.505e-6, 170.495e-6])
    assert max(float(v) for t, v in itest) == pytest.approx(4e-6)
    ten = _pwl_points(deck, "Vten")              # windows 8-9 us of the test cycles
    rises = [t1 for (t0, v0), (t1, v1) in zip(ten, ten[1:]) if v0 == "0" and v1 == "{vdd}"]
    assert rises == pytest.approx([78.005e-6, 88.005e-6, 118.005e-6, 128.005e-6,
                                   138.005e-6, 148.005e-6, 158.005e-6, 168.005e-6])
    b4 = _pwl_points(deck, "Vb4")                # at code 15 from t = 0; 31 at 111 us, back at 151 us
    assert b4 == [(0.0, "0"), (pytest.approx(111e-6), "0"),
                  (pytest.approx(111.01e-6), "{vdd}"), (pytest.approx(151e-6), "{vdd}"),
                  (pytest.approx(151.01e-6), "0")]
    assert _pwl_points(deck, "Vb3")[0] == (0.0, "{vdd}")
    relay = _pwl_points(deck, "Vrelay")          # closed (30 pF) until 131 us
    assert relay == [(0.0, "1"), (pytest.approx(131e-6), "1"), (pytest.approx(131.01e-6), "0")]
    assert "Crelay itest_relay 0 28p" in deck and "Srelay itest itest_relay relay 0 tester_relay" in deck
    assert ".meas tran p_c10 find v(outp) at=109.990000u" in deck   # 10 ns before clk rises
    # the warm-up's last two cycles, 10 ns before each clk edge
    assert ".meas tran d_wr5 find par('v(outp)-v(outn)') at=54.990000u" in deck
    assert ".meas tran n_wi6 find v(outn) at=69.990000u" in deck
    assert ".param vdd=1.8" in deck and ".temp 27" in deck and ".param tb_citest=2p" in deck


def test_bench_close_out_plan_and_relay():
    tb = _bench()
    plan = tb.plan_close({"30p": [14, 15, 16], "2p": [15, 16]})
    # 30 pF first at codes 14 (from t = 0), 15 and 16; the relay opens with the change
    # to 2 pF and code 15 in cycle 13; then code 16
    assert plan.reads == [
        (7, "test", 0, 14, "30p"), (8, "test", 4, 14, "30p"),
        (9, "test", 0, 15, "30p"), (10, "test", 4, 15, "30p"),
        (11, "test", 0, 16, "30p"), (12, "test", 4, 16, "30p"),
        (13, "test", 0, 15, "2p"), (14, "test", 4, 15, "2p"),
        (15, "test", 0, 16, "2p"), (16, "test", 4, 16, "2p")]
    assert plan.codes == [(0, 14), (9, 15), (11, 16), (13, 15), (15, 16)]
    assert plan.caps == [(0, "30p"), (13, "2p")]
    # the photodiode path alone has no relay
    assert "Srelay" not in tb.deck_text(tb.plan_pd([15]), "t", "/h", "/n")
    with pytest.raises(ValueError):                 # the relay only opens
        p = tb.Plan(15, "2p")
        p.set(cap="30p")


def test_bench_readings_difference_and_dead_channel():
    tb = _bench()
    plan = tb.plan_pd([15])
    good = "\n".join(["p_c7 = 0.902", "n_c7 = 0.899", "p_c8 = 1.40", "n_c8 = 0.41"])
    r = tb.readings(plan, good, 1.8)
    assert r[("pd", 0, 15, "2p")] == pytest.approx(0.003)
    assert r[("pd", 4, 15, "2p")] == pytest.approx(0.99)
    dead = good.replace("0.899", "0.01").replace("0.902", "0.02")    # both outputs near vss
    with pytest.raises(tb.BenchError, match="common mode"):
        tb.readings(plan, dead, 1.8)


def test_bench_settle_change_known_log():
    # vout +3 and -1 uV, common mode +20 and -40 uV over the last warm-up cycle: the
    # larger of each, vout read from its own measure
    tb = _bench()
    dm, cm = tb.settle_change((CASES / "ngspice_settle.log").read_text())
    assert dm == pytest.approx(3e-6, rel=1e-6)
    assert cm == pytest.approx(40e-6, rel=1e-6)


@pytest.mark.parametrize("old,new", [("d_wr6               =  1.030000e-04",
                                      "d_wr6               =  1.130000e-04"),
                                     ("p_wi6               =  9.037600e-01",
                                      "p_wi6               =  9.036800e-01")])
def test_bench_settle_change_refuses_an_unsettled_warm_up(old, new):
    # vout moving 13 uV (bound 10) or the common mode 80 uV (bound 50)
    tb = _bench()
    text = (CASES / "ngspice_settle.log").read_text()
    assert old in text
    with pytest.raises(tb.pm.MeasureError, match="not settled"):
        tb.settle_change(text.replace(old, new))


def test_bench_settle_change_refuses_a_missing_or_garbled_measure():
    tb = _bench()
    text = (CASES / "ngspice_settle.log").read_text()
    with pytest.raises(tb.BenchError):
        tb.settle_change(text.replace("d_wi5", "d_xx5"))
    with pytest.raises(tb.BenchError):
        tb.settle_change(text.replace("9.038200e-01", "9.03.8e-01"))
