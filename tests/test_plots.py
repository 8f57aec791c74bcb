"""Tests of the datasheet plots' readers (docs/plots.py), without matplotlib.

Known answers from the cases in tests/cases/plots/ (see its README.md) and from
waveforms written here; the largest picked right with the values in both orders;
missing, garbled or inconsistent inputs, which must fail.
"""

import math
import os
import shutil
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "docs"))
import plots  # noqa: E402

CASES = os.path.join(HERE, "cases", "plots")
LOCKED = os.path.join(HERE, "..", "signoff", "pisco.limits.toml")


# limits and provenance
def _project(tmp_path, git=True):
    """A run's project as a clean clone holds it: signoff/pisco.toml, a commit, a run."""
    import subprocess
    root = tmp_path / "clone"
    (root / "signoff").mkdir(parents=True)
    (root / "signoff" / "pisco.toml").write_text("# a clone's configuration\n")
    run = root / "build" / "signoff" / "pisco" / "spec" / "cycle" / "ss_cold"
    run.mkdir(parents=True)
    (run / "cycle.dat").write_text("0 0\n")
    if git:
        env = dict(os.environ, GIT_AUTHOR_NAME="ci", GIT_AUTHOR_EMAIL="ci@localhost",
                   GIT_COMMITTER_NAME="ci", GIT_COMMITTER_EMAIL="ci@localhost", HOME=str(tmp_path))
        for cmd in (["init", "-q"], ["add", "signoff"], ["commit", "-q", "-m", "run"]):
            subprocess.run(["git", "-C", str(root)] + cmd, check=True, env=env)
    return root, run / "cycle.dat"


def test_shown_path_names_commit_and_project_relative_folder(tmp_path):
    import subprocess
    root, dat = _project(tmp_path)
    head = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"],
                          capture_output=True, text=True, check=True).stdout.strip()
    shown = plots.shown_path(str(dat))
    assert shown == f"commit {head}, build/signoff/pisco/spec/cycle/ss_cold/cycle.dat"
    assert str(tmp_path) not in shown
    assert plots.shown_path(str(dat), False) == "build/signoff/pisco/spec/cycle/ss_cold/cycle.dat"


def test_shown_path_refuses_a_folder_outside_any_project(tmp_path):
    stray = tmp_path / "stray.dat"
    stray.write_text("0 0\n")
    with pytest.raises(plots.PlotError, match="no PISCO project"):
        plots.shown_path(str(stray))


def test_shown_path_refuses_a_project_with_no_commit(tmp_path):
    _, dat = _project(tmp_path, git=False)
    with pytest.raises(plots.PlotError, match="no commit"):
        plots.shown_path(str(dat))


def test_limits_of_the_locked_rows():
    assert plots.limit(LOCKED, "settling", "max") == 1.5
    assert plots.limit(LOCKED, "gain_trim", "min") == -1.0
    assert plots.limit(LOCKED, "gain_trim", "max") == 1.0
    assert plots.limit(LOCKED, "inl_stretch", "max") == 0.05


def test_limit_of_the_projects_range_row():
    # the range-high settling plot's limit is the project's own row, not the locked one's
    project = os.path.join(os.path.dirname(LOCKED), "pisco.toml")
    assert plots.limit(project, "range_settling", "max") == 1.3
    with pytest.raises(plots.PlotError):
        plots.limit(LOCKED, "range_settling", "max")


@pytest.mark.parametrize("row", ["reported", "twice", "absent"])
def test_limit_refuses_no_bound_a_repeated_or_missing_row(row):
    with pytest.raises(plots.PlotError):
        plots.limit(os.path.join(CASES, "limits.toml"), row, "max")


def test_limit_refuses_a_missing_file(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.limit(str(tmp_path / "none.toml"), "settling", "max")


def test_corner_text_of_the_locked_corners():
    assert plots.corner_text(LOCKED, "ss_cold") == "ss_cold: ss, 1.62 V, 0 C, cap high"
    assert plots.corner_text(LOCKED, "tt") == "tt: tt, 1.8 V, 27 C"
    with pytest.raises(plots.PlotError):
        plots.corner_text(LOCKED, "nokit")


def test_run_blocks_and_source_text():
    cells = os.path.join(CASES, "noise_tt", "cells.spice")
    assert plots.run_blocks(cells) == (["pisco_blk"], ["pisco_sch"])
    assert plots.source_text(cells) == "transistors: pisco_blk extracted; pisco_sch schematic"


def test_run_blocks_refuses_a_netlist_without_block_comments(tmp_path):
    p = tmp_path / "cells.spice"
    p.write_text(".subckt a x y\nR1 x y 1k\n.ends\n")
    with pytest.raises(plots.PlotError):
        plots.run_blocks(str(p))


# settling
T = 10e-6
VOS = 0.003


# the cycle bench's run 2 (benches/cycle_post.py): full scale in cycle FS, the reset
# after it at T_RST, the flip into the 0 pC cycle ZERO at T_FLIP, the run's end T_END
FS, ZERO = plots.cycle_post.FS, plots.cycle_post.ZERO
T_RST = (FS + 1) * T
T_FLIP = ZERO * T + T / 2
T_END = (ZERO + 1) * T


def _cycle_file(path, t):
    """Run 2 of benches/cycle.sp: cycle FS integrates to 1.0 V, the reset from T_RST
    decays with tau 100 ns to VOS, the flip at T_FLIP kicks 0.1 V and decays with tau
    200 ns."""
    t_fs = T_RST - T / 2
    vout = np.where((t > t_fs) & (t <= T_RST), (t - t_fs) / 5e-6, 0.0)
    vout = np.where((t > T_RST) & (t <= T_FLIP),
                    VOS + (1.0 - VOS) * np.exp(-np.clip(t - T_RST, 0, None) / 100e-9), vout)
    vout = np.where(t > T_FLIP, VOS + 0.1 * np.exp(-np.clip(t - T_FLIP, 0, None) / 200e-9), vout)
    vref = np.full_like(t, 0.9)
    with open(path, "w") as f:
        for k in range(len(t)):
            cols = (vref[k] + vout[k] / 2, vref[k] - vout[k] / 2, vref[k])
            f.write(" ".join(f"{t[k]:.12e} {c:.12e}" for c in cols) + "\n")


def test_settling_known_answer(tmp_path):
    path = tmp_path / "cycle.dat"
    # a sample 1 fs after each edge, which the file's 13 digits keep after it
    t = np.union1d(np.concatenate([np.arange(0, T_RST - 0.5e-6, 1e-6),
                                   np.arange(T_RST - 0.1e-6, T_END, 5e-9)]),
                   [T_RST + 1e-15, T_FLIP + 1e-15])
    _cycle_file(path, t)
    reset, flip = plots.settling_series(str(path))
    assert reset["edge_us"] == pytest.approx(T_RST * 1e6)
    assert flip["edge_us"] == pytest.approx(T_FLIP * 1e6)
    assert reset["ts_us"] == pytest.approx(0.1 * math.log((1.0 - VOS) / 1e-3), rel=0.01)
    assert flip["ts_us"] == pytest.approx(0.2 * math.log(0.1 / 1e-3), rel=0.01)
    for s, kick in ((reset, 1.0 - VOS), (flip, 0.1)):
        assert s["final_v"] == pytest.approx(VOS, abs=1e-6)
        assert s["tol_mv"] == 1.0
        assert s["t_us"][0] == pytest.approx(0.0, abs=0.006)
        assert s["t_us"][-1] == pytest.approx(2.0, abs=0.006)
        # the error starts at the kick above the final value, in mV, and falls
        assert s["err_mv"][0] == pytest.approx(kick * 1e3, rel=0.01)
        assert abs(s["err_mv"][-1]) < 0.01


def test_settling_refuses_a_coarse_run(tmp_path):
    path = tmp_path / "cycle.dat"
    _cycle_file(path, np.arange(0, T_END + 0.1e-6, 0.25e-6))
    with pytest.raises(plots.PlotError):
        plots.settling_series(str(path))


def test_settling_refuses_a_short_run(tmp_path):
    path = tmp_path / "cycle.dat"
    _cycle_file(path, np.arange(0, T_FLIP + 1e-6, 5e-9))
    with pytest.raises(plots.ERRORS):
        plots.settling_series(str(path))


def test_settling_refuses_a_missing_file(tmp_path):
    with pytest.raises(plots.ERRORS):
        plots.settling_series(str(tmp_path / "cycle.dat"))


# noise
def _corner(tmp_path):
    """The noise_tt case as a run folder (raw files under the names the bench writes)."""
    d = tmp_path / "tt"
    shutil.copytree(os.path.join(CASES, "noise_tt"), d)
    shutil.copytree(os.path.join(CASES, "cells"), tmp_path / "cells")
    for part in ("integrate", "reset"):
        os.rename(d / f"noise_{part}.raw.txt", d / f"noise_{part}.raw")
    return d


def test_read_split_known_answer():
    totals, rows = plots.read_split(os.path.join(CASES, "noise_tt", "noise_split.txt"))
    assert totals == {"reset": 74.16, "integrate": 76.32}
    assert rows["xadc_s"] == {"reset": 20.0, "integrate": 50.0}
    assert rows["xchan.xblk1.x1"] == {"reset": 10.0, "integrate": 35.0}
    assert len(rows) == 5


@pytest.mark.parametrize("edit", [
    ("# part totals: reset 74.16 uV, integrate 76.32 uV\n", ""),       # no totals
    ("device\treset_uv", "name\treset_uv"),                             # no header
    ("xadc_s\t20.00", "xadc_s\t2O.00"),                                  # not a number
    ("xadc_s\t20.00\t20.00\t0.00\t50.00\t50.00\t-", "xadc_s\t20.00\t50.00"),  # short row
    ("xadc_s\t20.00", "xchan.xblk1.x0\t20.00"),                          # a device twice
])
def test_read_split_refuses_garbled(tmp_path, edit):
    text = open(os.path.join(CASES, "noise_tt", "noise_split.txt")).read()
    assert edit[0] in text
    p = tmp_path / "noise_split.txt"
    p.write_text(text.replace(edit[0], edit[1]))
    with pytest.raises(plots.PlotError):
        plots.read_split(str(p))


def test_read_split_refuses_a_missing_file(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.read_split(str(tmp_path / "noise_split.txt"))


@pytest.mark.parametrize("order", [1, -1])
def test_largest_in_both_orders(order):
    rows = {"a": {"reset": 1.0, "integrate": 9.0}, "b": {"reset": 5.0, "integrate": 2.0},
            "c": {"reset": 3.0, "integrate": 7.0}, "d": {"reset": 5.0, "integrate": 0.5}}
    rows = dict(list(rows.items())[::order])
    assert plots.largest(rows, "reset", 3) == ["b", "d", "c"]
    assert plots.largest(rows, "integrate", 2) == ["a", "c"]


def test_largest_refuses_too_few_devices():
    with pytest.raises(plots.PlotError):
        plots.largest({"a": {"reset": 1.0, "integrate": 1.0}}, "reset", 4)


def test_device_names_known_answer(tmp_path):
    d = _corner(tmp_path)
    cells = plots.cells_dir_of(str(d / "noise_integrate.sp"))
    assert os.path.samefile(cells, tmp_path / "cells")
    names = plots.device_names(str(d / "cells.spice"), cells)
    for inst in ("xblk1", "xblk2"):
        assert names[f"xchan.{inst}.x0"] == f"{inst}.xmn1 (X0)"          # drain, source swapped
        assert names[f"xchan.{inst}.x1"] == f"{inst}.xmp1 (X1)"
        assert names[f"xchan.{inst}.x2"] == f"{inst}.x2 (extracted, matches xmpar1 and xmpar2)"
        assert names[f"xchan.{inst}.x3"] == f"{inst}.xinv.xmn (X3)"
        assert names[f"xchan.{inst}.x4"] == f"{inst}.xinv.xmp (X4)"
        assert names[f"xchan.{inst}.x5"] == f"{inst}.xmsw (X5)"
        assert names[f"xchan.{inst}.x6"] == f"{inst}.x6 (extracted, no schematic device)"
    assert len(names) == 14                                              # no MIM, no wire
    assert plots.shown_device("xchan.xsch.xm1", names) == "xsch.xm1"
    assert plots.shown_device("xadc_s", names) == "xadc_s"


def test_device_names_refuse_a_missing_schematic(tmp_path):
    d = _corner(tmp_path)
    os.remove(tmp_path / "cells" / "pisco_blk.spice")
    with pytest.raises(plots.PlotError):
        plots.device_names(str(d / "cells.spice"), str(tmp_path / "cells"))


def test_cells_dir_refuses_a_deck_without_the_channel(tmp_path):
    p = tmp_path / "noise_integrate.sp"
    p.write_text("title\n.include header.spice\n.end\n")
    with pytest.raises(plots.PlotError):
        plots.cells_dir_of(str(p))


def test_noise_series_known_answer(tmp_path):
    s = plots.noise_series(str(_corner(tmp_path)))
    ni, nr = s["integrate"], s["reset"]
    assert list(ni["freq"]) == [1.0, 10.0, 100.0]
    assert ni["total_uv"] == 76.32 and nr["total_uv"] == 74.16
    assert list(ni["total"]) == [7.632e-6] * 3
    assert [(n, uv) for n, uv, _ in ni["devices"]] == [
        ("xadc_s", 50.0), ("xsch.xm1", 40.0), ("xblk1.xmp1 (X1)", 35.0), ("xblk2.xmn1 (X0)", 20.0)]
    assert [(n, uv) for n, uv, _ in nr["devices"]] == [
        ("xblk1.xmn1 (X0)", 50.0), ("xblk2.xmn1 (X0)", 40.0), ("xsch.xm1", 30.0), ("xadc_s", 20.0)]
    # each device's spectrum is its whole-device vector of that part's raw file
    assert list(ni["devices"][0][2]) == [5e-6] * 3
    assert list(nr["devices"][0][2]) == [5e-7] * 3
    assert list(nr["devices"][3][2]) == [2e-7] * 3


def test_noise_series_refuses_a_device_missing_from_the_raw_file(tmp_path):
    d = _corner(tmp_path)
    p = d / "noise_split.txt"
    p.write_text(p.read_text().replace("xadc_s", "xadc_t"))
    with pytest.raises(plots.PlotError):
        plots.noise_series(str(d))


def test_noise_series_refuses_a_missing_raw_file(tmp_path):
    d = _corner(tmp_path)
    os.remove(d / "noise_reset.raw")
    with pytest.raises(plots.ERRORS):
        plots.noise_series(str(d))


# INL records
REC = os.path.join(CASES, "records")


def test_inl_records_known_answer():
    rec, commit = plots.inl_records(REC)
    assert commit == "abc1234"
    assert list(rec) == ["tt", "ss_cold"]
    q, v, dev = rec["ss_cold"]
    assert list(q) == [0.0, 0.9, 1.8, 2.7, 3.6]
    assert v[2] == 0.5005 and dev[2] == 0.05
    assert plots.worst_inl(rec) == ("ss_cold", 1.8, 0.05)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_inl_in_both_orders_and_signs(order):
    q = np.array([0.0, 1.0, 2.0])
    rec = {"a": (q, q, np.array([0.0, 0.02, 0.0])), "b": (q, q, np.array([0.0, -0.04, 0.0])),
           "c": (q, q, np.array([0.0, 0.0, 0.03]))}
    rec = dict(list(rec.items())[::order])
    assert plots.worst_inl(rec) == ("b", 1.0, -0.04)


def _records(tmp_path, name, old, new):
    d = tmp_path / "records"
    shutil.copytree(REC, d)
    text = (d / name).read_text()
    assert old in text
    (d / name).write_text(text.replace(old, new))
    return str(d)


@pytest.mark.parametrize("name,old,new", [
    ("inl.txt", "ss_cold   0.050000", "ss_cold   0.040000"),       # not the CSV's record
    ("inl.txt", "tt        0.030000    1.000000  4.000000\n", "FAILED tt: the model failed\n"),
    ("inl.txt", "commit abc1234", "no commit"),
    ("inl_tt.csv", "q_pc,v,dev_pct_fs", "q_pc,v,dev"),                 # header
    ("inl_tt.csv", "2.000000,0.5", "0.500000,0.5"),                    # charge goes back
    ("inl_tt.csv", "0.7500000000", "0.75OO"),                          # not a number
    ("inl_tt.csv", "3.000000,0.7500000000,0.000000e+00\n", "3.000000,0.75\n"),   # short row
])
def test_inl_records_refuse_garbled(tmp_path, name, old, new):
    with pytest.raises(plots.PlotError):
        plots.inl_records(_records(tmp_path, name, old, new))


def test_inl_records_refuse_a_missing_corner_file(tmp_path):
    d = _records(tmp_path, "inl.txt", "", "")
    os.remove(os.path.join(d, "inl_ss_cold.csv"))
    with pytest.raises(plots.PlotError):
        plots.inl_records(d)


def test_read_inl_refuses_two_readings(tmp_path):
    p = tmp_path / "inl_tt.csv"
    p.write_text("q_pc,v,dev_pct_fs\n0,0,0\n4,1,0\n")
    with pytest.raises(plots.PlotError):
        plots.read_inl(str(p))


# trim records
def test_trimstats_known_answer():
    s = plots.read_trimstats(REC)
    assert list(s["after"]) == [0.1, -0.2, 0.3, 1.5]
    assert list(s["pre"]) == [-2.0, 5.0, 1.0, 9.5, -7.0]
    assert s["refused"] == [("3", "a reading out of range")]
    assert (s["dies"], s["seed"], s["commit"]) == (5, 7, "abc1234")
    # 0.1, -0.2 and 0.3 of five dies: the refused die and 1.5 % count outside
    assert plots.share_within(s["after"], s["dies"], -1.0, 1.0) == pytest.approx(60.0)


@pytest.mark.parametrize("errs", [[-1.2, 0.5, 1.0], [1.0, 0.5, -1.2]])
def test_share_within_in_both_orders(errs):
    assert plots.share_within(errs, 4, -1.0, 1.0) == pytest.approx(50.0)


def test_share_within_refuses_more_errors_than_dies():
    with pytest.raises(plots.PlotError):
        plots.share_within([0.1, 0.2], 1, -1.0, 1.0)


@pytest.mark.parametrize("name,old,new", [
    ("trimstats.txt", "dies = 5", "dies = 6"),                         # counts disagree
    ("trimstats.txt", "refused = 1", "refused = 0"),
    ("trimstats.txt", "# run time 1 s", "FAILED: 1 dies not measured"),
    ("trimstats.txt", "seed = 7\n", ""),
    ("trimstats.csv", "5.0,-0.2,,", "5.0,-O.2,,"),                     # not a number
    ("trimstats.csv", "5.0,-0.2,,", "5.0,,,"),                         # trimmed without error
    ("trimstats.csv", "1.0,0.3,,", "1.0,0.3,,clipped at 1.2 V"),       # not measured
    ("trimstats.csv", "gain_err_pct,refused", "gain_err,refused"),     # header
])
def test_trimstats_refuse_garbled(tmp_path, name, old, new):
    with pytest.raises(plots.PlotError):
        plots.read_trimstats(_records(tmp_path, name, old, new))


def test_trimstats_refuse_a_missing_file(tmp_path):
    d = _records(tmp_path, "trimstats.txt", "", "")
    os.remove(os.path.join(d, "trimstats.csv"))
    with pytest.raises(plots.PlotError):
        plots.read_trimstats(d)


# command
def test_main_fails_and_draws_nothing_from_a_missing_run(tmp_path):
    out = tmp_path / "plots"
    rc = plots.main(["--run", str(tmp_path / "none"), "--records", REC, "--out", str(out)])
    assert rc == 1
    assert not out.exists() or not os.listdir(out)


# wake
def test_wake_series_known_answer(tmp_path):
    sys.path.insert(0, os.path.join(HERE))
    import test_sleep_post as tsp
    path = tsp.write(tmp_path, *tsp.waves(first_off_mv=(5.0, None, None)))
    s = plots.wake_series(path)
    assert s["wake_cycles"] == 2
    assert s["counted"] == 17
    k = s["cycles"].index(17)
    assert s["reads_mv"][k] == pytest.approx(5.0, abs=0.01)
    assert s["reads_mv"][k + 1] == pytest.approx(0.0, abs=0.01)
    # the integrates read while asleep read nothing, about a full scale below the steady one
    assert s["reads_mv"][s["cycles"].index(12)] == pytest.approx(-1000.0, abs=2.0)
    assert s["fall_us"] == pytest.approx(106.5) and s["rise_us"] == pytest.approx(162.0)
    assert s["t_us"][0] >= 80.0 and s["t_us"][-1] <= 200.0 + 1e-6


def test_wake_series_refuses_a_dead_run(tmp_path):
    sys.path.insert(0, os.path.join(HERE))
    import test_sleep_post as tsp
    path = tsp.write(tmp_path, *tsp.waves(reading=0.05))
    with pytest.raises(plots.pm.MeasureError):
        plots.wake_series(path)
    with pytest.raises(plots.pm.MeasureError):
        plots.wake_series(str(tmp_path / "none.dat"))
