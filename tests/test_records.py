"""Short tests of the model's long records (model/records.py): the die generator
against the kit's MIM formula, the per-die parameter shifts, the summaries, the
reading of parameter files and tb_read output, and the range-high table from model
bench logs. Inputs in tests/cases/records, written by hand; a few tests run the model
itself in Icarus on tests/cases/records/ideal.txt.
"""

import math
import os
import re
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
import records as rec  # noqa: E402

CASES = os.path.join(HERE, "cases", "records")
TABLE = (-1.2, 1.2)   # the ends of ideal.txt's OTA table, V


def near(x, rel=1e-12, abs=0.0):
    """pytest.approx without its default absolute tolerance of 1e-12, which would pass
    any two capacitances in farads."""
    return pytest.approx(x, rel=rel, abs=abs)


def case(name):
    return os.path.join(CASES, name)


def readings(name):
    with open(case(name)) as f:
        return rec.mb.parse_readings(f.read())


# the die generator
def test_globals_at_the_corners():
    assert rec.globals_at(3, 3) == near((2.23e-15, 0.245), rel=1e-12)
    assert rec.globals_at(-3, -3) == near((1.78e-15, 0.055), rel=1e-12)
    assert rec.globals_at(0, 0) == near((2.0e-15, 0.15), rel=1e-12)
    # ca and dw each follow their own draw
    assert rec.globals_at(3, -3) == near((2.23e-15, 0.055), rel=1e-12)


def test_side_caps_at_cap_high_and_cap_low():
    # worked by hand from the kit's formula ca (w + dw)(l + dw), no mismatch:
    # cap_high: 2.23 fF/um2 x 29.245^2 = 1907.252 fF a plate; 2.23 x 4.565^2 = 46.471 fF a unit
    # cap_low:  1.78 fF/um2 x 29.055^2 = 1502.664 fF a plate; 1.78 x 4.375^2 = 34.070 fF a unit
    for z, plate, unit in ((3, 1907.2521e-15, 46.47147e-15), (-3, 1502.6636e-15, 34.07031e-15)):
        cfix, bits = rec.side_caps(*rec.globals_at(z, z), np.zeros(33))
        assert cfix == near(2 * plate, rel=1e-6)
        assert bits == near([2 ** i * unit for i in range(5)], rel=1e-6)


def test_kit_nominal_values():
    # 2 fF/um2 x 29.15^2 x 2 plates; 2 fF/um2 x 4.47^2
    assert rec.CFIX_KIT == near(3398.89e-15, rel=1e-6)
    assert rec.UNIT_KIT == near(39.9618e-15, rel=1e-6)


def test_mismatch_sigma_scales_as_one_over_sqrt_area():
    s_unit = rec.mim_sigma(4.32, 4.32, 0.15)
    assert s_unit == near(4.7e-3 / 4.47, rel=1e-9)
    assert rec.mim_sigma(29, 29, 0.15) / s_unit == near(4.47 / 29.15, rel=1e-9)
    # a draw of +1 moves the instance up by one sigma, -1 down
    nom = rec.mim(4.32, 4.32, 2e-15, 0.15)
    assert rec.mim(4.32, 4.32, 2e-15, 0.15, 1.0) == near(nom * (1 + s_unit), rel=1e-12)
    assert rec.mim(4.32, 4.32, 2e-15, 0.15, -1.0) == near(nom * (1 - s_unit), rel=1e-12)


def test_side_caps_takes_draws_in_order():
    # draw 0 is a plate, draw 2 the unit of bit 0, draw 3 the first unit of bit 1
    ca, dw = rec.globals_at(0, 0)
    base_fix, base_bits = rec.side_caps(ca, dw, np.zeros(33))
    z = np.zeros(33)
    z[0], z[3], z[32] = 1.0, 1.0, -2.0    # and the last draw, the last unit of bit 4
    cfix, bits = rec.side_caps(ca, dw, z)
    plate = rec.mim(29, 29, ca, dw)
    s_unit = rec.UNIT_KIT * rec.mim_sigma(4.32, 4.32, dw)
    assert cfix - base_fix == near(plate * rec.mim_sigma(29, 29, dw), rel=1e-6)
    assert bits[1] - base_bits[1] == near(s_unit, rel=1e-6)
    assert bits[4] - base_bits[4] == near(-2 * s_unit, rel=1e-6)
    assert bits[0] == base_bits[0] and bits[2:4] == base_bits[2:4]
    with pytest.raises(rec.RecordError):
        rec.side_caps(ca, dw, np.zeros(32))


def test_draw_die_spread_and_truncation():
    rng = np.random.default_rng(1)
    dies = [rec.draw_die(rng) for _ in range(3000)]
    ca = np.array([d.ca for d in dies])
    dw = np.array([d.dw for d in dies])
    assert ca.min() >= 1.78e-15 - 1e-24 and ca.max() <= 2.23e-15 + 1e-24
    assert dw.min() >= 0.055 - 1e-12 and dw.max() <= 0.245 + 1e-12
    # one sigma is a third of the way to each corner
    assert np.percentile(ca, 84.13) - 2e-15 == near(0.23e-15 / 3, rel=0.1)
    assert 2e-15 - np.percentile(ca, 15.87) == near(0.22e-15 / 3, rel=0.1)
    assert np.std(dw) == near(0.095 / 3, rel=0.1)
    # the mean of two sides' unit mismatch: sigma / sqrt(2) of a unit
    d0 = np.array([d.bits[0] for d in dies]) / np.array([rec.mim(4.32, 4.32, d.ca, d.dw)
                                                         for d in dies]) - 1
    assert np.std(d0) == near(rec.mim_sigma(4.32, 4.32, 0.15) / math.sqrt(2), rel=0.1)
    # the fixed part: two plates a side, two sides: half a plate's sigma
    df = np.array([d.cfix for d in dies]) / np.array([2 * rec.mim(29, 29, d.ca, d.dw)
                                                      for d in dies]) - 1
    assert np.std(df) == near(rec.mim_sigma(29, 29, 0.15) / 2, rel=0.1)


def test_draw_die_repeats_with_its_seed():
    a = rec.draw_die(np.random.default_rng(1))
    b = rec.draw_die(np.random.default_rng(1))
    c = rec.draw_die(np.random.default_rng(2))
    assert a == b and a != c


def test_die_params_against_a_hand_worked_answer():
    tt, _ = rec.read_params(case("ideal.txt"))
    bits = [2 ** i * rec.UNIT_KIT + (i + 1) * 1e-15 for i in range(5)]
    die = rec.Die(2e-15, 0.15, rec.CFIX_KIT + 10e-15, bits)
    p = rec.die_params(tt, die)
    assert p["cf0"] == near(3.41e-12, rel=1e-9)
    assert [p[f"cf_bit{i}"] for i in range(5)] == near(
        [41e-15, 82e-15, 163e-15, 324e-15, 645e-15], rel=1e-9)
    # the plates' 10 fF and the units' 1 + 2 + 3 + 4 + 5 fF, at every code
    assert p["cin0"] == near(16.025e-12, rel=1e-9)
    assert [p[f"cin_bit{i}"] for i in range(5)] == [0.0] * 5
    assert {k: p[k] for k in ("vos", "vcm", "vn_rms", "test_gain", "i_stand", "seed")} == \
        {k: tt[k] for k in ("vos", "vcm", "vn_rms", "test_gain", "i_stand", "seed")}
    # bank 2 (range high, which the records do not read) stays at the tt file's values
    bank2 = [k for k in rec.mb.KEYS if k.startswith(("cf2_", "cin2_"))]
    assert len(bank2) == 12 and {k: p[k] for k in bank2} == {k: tt[k] for k in bank2}


def test_array_constants_follow_the_cell():
    with open(os.path.join(HERE, "..", "cells", "pisco_trimcap.spice")) as f:
        text = f.read()
    plates = re.findall(r"^xcfix\d+ pa pb sky130_fd_pr__cap_mim_m3_1 w=(\S+) l=(\S+)$", text, re.M)
    assert plates == [(str(int(rec.FIX_W)), str(int(rec.FIX_W)))] * rec.N_FIX
    for i in range(rec.BITS):
        units = re.findall(rf"^xcu{i}_\d+ pa b{i} sky130_fd_pr__cap_mim_m3_1 w=(\S+) l=(\S+)$",
                           text, re.M)
        assert [(float(w), float(l)) for w, l in units] == [(rec.UNIT_W, rec.UNIT_W)] * 2 ** i


# summaries
@pytest.mark.parametrize("errs", [[0.5, -0.3, 0.1], [0.1, -0.3, 0.5], [-0.3, 0.5, 0.1]])
def test_summary_in_any_order(errs):
    lo, mean, hi, sd = rec.summary(errs)
    assert (lo, hi) == (-0.3, 0.5)
    assert mean == near(0.1, abs=1e-12)
    assert sd == near(0.4, rel=1e-9)


@pytest.mark.parametrize("errs", [[0.2], [], [0.1, float("nan")]])
def test_summary_refuses(errs):
    with pytest.raises(rec.RecordError):
        rec.summary(errs)


def test_worst_in_both_orders():
    assert rec.worst([0.1, -0.5, 0.3]) == 1
    assert rec.worst([0.3, -0.5, 0.1]) == 1
    assert rec.worst([0.6, -0.5]) == 0
    assert rec.worst([-0.5, 0.6]) == 1
    with pytest.raises(rec.RecordError):
        rec.worst([])


def test_share_within():
    assert rec.share_within([0.5, -1.2, 1.0, -0.99], 5) == near(60.0)
    with pytest.raises(rec.RecordError):
        rec.share_within([0.1, 0.2], 1)


def test_deviations_known_answer_and_sign():
    q = [0, 1e-12, 2e-12, 3e-12, 4e-12]
    up = rec.deviations_pct(q, [0, 0.26, 0.5, 0.75, 1.0])
    assert up == near([0, 1.0, 0, 0, 0], abs=1e-9)
    down = rec.deviations_pct(q, [0.1, 0.34, 0.6, 0.85, 1.1])
    assert down == near([0, -1.0, 0, 0, 0], abs=1e-9)
    with pytest.raises(rec.mb.ModelError):
        rec.deviations_pct(q, [1.0, 0.75, 0.5, 0.25, 0])   # a falling transfer


def test_clipped_codes():
    lv = (-1.2, 1.2)
    assert rec.clipped({15: (0.13, 1.2), 31: (0.1, 0.9)}, [15, 31], lv) == [15]
    assert rec.clipped({15: (0.13, 1.19)}, [15], lv) == []
    assert rec.clipped({3: (-1.2, 0.5)}, [3], lv) == [3]
    assert rec.clipped({15: (0.1, 0.9), 31: (0.13, 1.2)}, [15, 31], lv) == [31]


# inputs
def test_read_params_ok():
    p, ota = rec.read_params(case("ideal.txt"))
    assert p["cf0"] == 3.4e-12 and p["seed"] == 1 and len(ota) == 3
    assert rec.clip_levels(ota) == (-1.2, 1.2)


@pytest.mark.parametrize("name", ["missing_key.txt", "repeated_key.txt", "garbled_number.txt",
                                  "garbled_nan.txt", "garbled_ota.txt", "short_ota.txt",
                                  "unknown_key.txt", "no_such_file.txt"])
def test_read_params_refuses(name):
    with pytest.raises(rec.RecordError):
        rec.read_params(case(name))


def test_read_params_refuses_a_file_without_bank_2(tmp_path):
    with open(case("ideal.txt")) as f:
        lines = [ln for ln in f if not ln.startswith(("cf2_", "cin2_"))]
    (tmp_path / "old.txt").write_text("".join(lines))
    with pytest.raises(rec.RecordError, match="'cf2_0'"):
        rec.read_params(str(tmp_path / "old.txt"))


def test_pairs_ok():
    p = rec.pairs(readings("pd_ok.txt"), "pd", [15])
    assert p == {15: (0.0001, 1.0021)}
    t = rec.pairs(readings("test_all_ok.txt"), "test", list(range(32)))
    assert t[31][1] - t[31][0] == near(4e-12 / 4.64e-12, rel=1e-8)
    assert rec.gain_err_pct(*p[15]) == near(0.2, rel=1e-9)


@pytest.mark.parametrize("name,path,codes", [
    ("pd_ok.txt", "test", [15]), ("pd_ok.txt", "pd", [14]), ("pd_repeated.txt", "pd", [15]),
    ("pd_other_charge.txt", "pd", [15]), ("test_all_code_missing.txt", "test", list(range(32)))])
def test_pairs_refuses(name, path, codes):
    with pytest.raises(rec.RecordError):
        rec.pairs(readings(name), path, codes)


@pytest.mark.parametrize("name", ["pd_cut.txt", "pd_garbled.txt"])
def test_garbled_tb_read_output_fails(name):
    with pytest.raises(rec.mb.ModelError):
        readings(name)


# the model in Icarus
@pytest.fixture(scope="module")
def vvp(tmp_path_factory):
    return rec.compile_model(str(tmp_path_factory.mktemp("records")))


def test_trim_die_on_the_model(vvp, tmp_path):
    # Cint(15) = 4.0 pF, 1/(A beta) = 1e-4 / 0.25: -0.04 % at code 15, which is kept
    params, ota = rec.read_params(case("ideal.txt"))
    row = rec.trim_die(vvp, case("ideal.txt"), rec.clip_levels(ota))
    assert row["code"] == 15 and "refused" not in row and "clipped" not in row
    assert row["gain_err_pct"] == near(-0.04, abs=2e-4)
    assert row["est_cstep_ff"] == near(40.0, rel=1e-3)
    # 40 fF more on the fixed plates: one code less
    die = rec.Die(2e-15, 0.15, rec.CFIX_KIT + 40e-15, [2 ** i * rec.UNIT_KIT for i in range(5)])
    path = tmp_path / "die.txt"
    path.write_text(rec.params_text(rec.die_params(params, die), ota, ["test die"]))
    row = rec.trim_die(vvp, str(path), rec.clip_levels(ota))
    assert row["code"] == 14
    assert row["gain_err_pre_pct"] == near(-1.03, abs=0.01)
    # 40 fF less on the plates and on bit 4: the estimate, linear from codes 15 and 31
    # (3.96 and 4.56 pF, each read 1.6 fF higher through the OTA's gain), has a 37.5 fF
    # step and says 16.02; Cint(16) = 3.96 pF, and the close-out keeps 17 (4.00 pF)
    bits = [2 ** i * rec.UNIT_KIT for i in range(5)]
    bits[4] -= 40e-15
    die = rec.Die(2e-15, 0.15, rec.CFIX_KIT - 40e-15, bits)
    path.write_text(rec.params_text(rec.die_params(params, die), ota, ["test die"]))
    row = rec.trim_die(vvp, str(path), rec.clip_levels(ota))
    assert row["unclamped"] == near(16.024, abs=0.002)
    assert row["code"] == 17
    assert row["gain_err_pct"] == near(-0.04, abs=2e-4)


def test_trim_die_flags_a_clipped_reading(vvp, tmp_path):
    # 1 pF less on the plates: the test path's 4.5 pC at code 15 reads past 1.2 V
    params, ota = rec.read_params(case("ideal.txt"))
    die = rec.Die(2e-15, 0.15, rec.CFIX_KIT - 1e-12, [2 ** i * rec.UNIT_KIT for i in range(5)])
    path = tmp_path / "die.txt"
    path.write_text(rec.params_text(rec.die_params(params, die), ota, ["test die"]))
    row = rec.trim_die(vvp, str(path), rec.clip_levels(ota))
    assert "test 15" in row["clipped"]


def test_model_run_on_a_missing_file_fails(vvp):
    with pytest.raises(rec.RecordError):
        rec.read_model(vvp, case("no_such_file.txt"), path="pd", code=15, steps=1)


def test_inl_on_a_linear_model(vvp, tmp_path, monkeypatch):
    monkeypatch.setattr(rec, "INL_STEPS", 40)
    inl, q_worst, q_fs = rec.inl_corner(vvp, case("ideal.txt"), str(tmp_path / "inl.csv"), TABLE)
    assert inl < 1e-5
    assert q_fs == near(4e-12 / (1 - 4e-4), rel=1e-6)
    assert 0 <= q_worst <= q_fs
    assert len((tmp_path / "inl.csv").read_text().splitlines()) == 42
    # a table that ends below full scale clips the transfer: no figure
    with pytest.raises(rec.RecordError):
        rec.inl_corner(vvp, case("ideal.txt"), str(tmp_path / "inl.csv"), (-1.2, 0.9))


@pytest.mark.parametrize("spoil", [lambda r: r[:-1],
                                   lambda r: [(p, c, q * 1.001, v) for p, c, q, v in r],
                                   lambda r: [(p, 14, q, v) for p, c, q, v in r]])
def test_inl_refuses_a_transfer_not_asked_for(vvp, tmp_path, monkeypatch, spoil):
    real = rec.read_model

    def spoilt(*args, **plus):
        r = real(*args, **plus)
        return spoil(r) if plus.get("steps") == 40 else r
    monkeypatch.setattr(rec, "INL_STEPS", 40)
    monkeypatch.setattr(rec, "read_model", spoilt)
    with pytest.raises(rec.RecordError):
        rec.inl_corner(vvp, case("ideal.txt"), str(tmp_path / "inl.csv"), TABLE)


# the commands: a failure is written to the record and exits non-zero
def test_trimstats_refuses_a_noisy_file(tmp_path):
    assert rec.main(["trimstats", "--params", case("noisy.txt"), "--dies", "2",
                     "--out", str(tmp_path)]) == 1
    assert "FAILED" in (tmp_path / "trimstats.txt").read_text()


def test_inl_fails_without_runs(tmp_path):
    (tmp_path / "runs").mkdir()
    assert rec.main(["inl", "--runs", str(tmp_path / "runs"), "--out", str(tmp_path)]) == 1
    assert "FAILED" in (tmp_path / "inl.txt").read_text()
    (tmp_path / "runs" / "tt").mkdir()        # a corner without its parameter file
    assert rec.main(["inl", "--runs", str(tmp_path / "runs"), "--out", str(tmp_path)]) == 1
    assert "FAILED tt" in (tmp_path / "inl.txt").read_text()


# range
def range_runs(tmp, logs):
    """A runs folder as make model-range leaves it: RUNS/CORNER/spec/model/CORNER_range_1.0/
    command.log, from the case files named in logs (corner: name)."""
    for c, name in logs.items():
        d = tmp / "runs" / c / "spec" / "model" / f"{c}_range_1.0"
        d.mkdir(parents=True)
        with open(case(name)) as f:
            (d / "command.log").write_text(f.read())
    return str(tmp / "runs")


def test_range_figure_known_answer():
    with open(case("range_ok.log")) as f:
        assert rec.range_figure(f.read(), "ok") == -0.02


@pytest.mark.parametrize("name, says", [
    ("range_low.log", "not a range-high run"), ("range_missing.log", "0 lines"),
    ("range_twice.log", "2 lines"), ("range_nan.log", "is nan"),
    ("range_garbled.log", "is not a number"), ("range_failed.log", "not a range-high run")])
def test_range_figure_refuses(name, says):
    with open(case(name)) as f:
        with pytest.raises(rec.RecordError, match=says):
            rec.range_figure(f.read(), name)


def test_range_table_of_every_corner(tmp_path):
    runs = range_runs(tmp_path, {c: "range_ok.log" for c in rec.CORNERS})
    assert rec.main(["range", "--runs", runs, "--out", str(tmp_path / "out")]) == 0
    text = (tmp_path / "out" / "range.txt").read_text()
    rows = [ln.split() for ln in text.splitlines() if not ln.startswith("#")]
    assert rows[0] == ["corner", "gain_agree_pct"]
    assert rows[1:] == [[c, "-0.020000"] for c in rec.CORNERS]
    assert "FAILED" not in text


def test_range_table_fails_on_a_missing_or_bad_corner(tmp_path):
    # ss_hot's run gave no figure, ff_hot has no run: the table keeps the others and fails
    runs = range_runs(tmp_path, {"tt": "range_ok.log", "ss_cold": "range_ok.log",
                                 "ss_hot": "range_failed.log"})
    assert rec.main(["range", "--runs", runs, "--out", str(tmp_path / "out")]) == 1
    text = (tmp_path / "out" / "range.txt").read_text()
    assert "tt       -0.020000" in text and "ss_cold  -0.020000" in text
    assert "FAILED ss_hot" in text and "FAILED ff_hot: 0 model command logs" in text


def test_range_log_refuses_two_runs_of_a_corner(tmp_path):
    runs = range_runs(tmp_path, {"tt": "range_ok.log"})
    other = tmp_path / "runs" / "tt" / "spec" / "model" / "tt"
    other.mkdir()
    (other / "command.log").write_text("gain_agree_pct = 0.1\n")
    with pytest.raises(rec.RecordError, match="2 model command logs"):
        rec.range_log(runs, "tt")
