"""Tests of the finger merge of extracted netlists (layout/pex_merge.py)."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import pex_merge as pm  # noqa: E402

NET = """* cell, extracted by Magic
.subckt cell a b g vdd vss
X0 a g b vdd sky130_fd_pr__pfet_01v8 ad=1 pd=10 as=2 ps=20 w=18 l=0.15
X1 b g a vdd sky130_fd_pr__pfet_01v8 ad=3 pd=30 as=4 ps=40 w=18 l=0.15
X2 a g b vdd sky130_fd_pr__pfet_01v8 ad=1 pd=10 as=2 ps=20 w=18 l=0.5
X3 a vss b vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=2 l=0.15
X4 a vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 a vss 1.5e-15
Cw1 b g 2.5e-16
.ends
"""


def _devices(text):
    return [ln for ln in text.splitlines() if ln.startswith("X")]


def test_fingers_merge_with_swapped_areas():
    out = pm.merge(NET)
    devs = _devices(out)
    # X0 and X1 are one device (X1 the other way round); X2 (other L) and X3 stay
    assert devs[0] == ("X0 a g b vdd sky130_fd_pr__pfet_01v8 ad=5 pd=50 as=5 ps=50 "
                       "w=36 l=0.15 nf=2")
    assert devs[1].startswith("X2 a g b vdd sky130_fd_pr__pfet_01v8 ") and devs[1].endswith("w=18 l=0.5 nf=1")
    assert devs[2].startswith("X3 a vss b vss sky130_fd_pr__nfet_01v8 ")
    assert len(devs) == 4


def test_unequal_fingers_in_both_orders():
    # drain and source areas follow the first finger's orientation, whichever comes first
    one = "X0 a g b vdd sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=7 ps=7 w=2 l=1"
    two = "X1 b g a vdd sky130_fd_pr__pfet_01v8 ad=5 pd=5 as=3 ps=3 w=4 l=1"
    head, tail = ".subckt c a b g vdd\n", ".ends\n"
    ab = _devices(pm.merge(head + one + "\n" + two + "\n" + tail))
    ba = _devices(pm.merge(head + two + "\n" + one + "\n" + tail))
    assert ab == ["X0 a g b vdd sky130_fd_pr__pfet_01v8 ad=4 pd=4 as=12 ps=12 w=6 l=1 nf=2"]
    assert ba == ["X1 b g a vdd sky130_fd_pr__pfet_01v8 ad=12 pd=12 as=4 ps=4 w=6 l=1 nf=2"]


def test_every_other_line_kept():
    out = pm.merge(NET).splitlines()
    for line in ("* cell, extracted by Magic", ".subckt cell a b g vdd vss",
                 "X4 a vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10", "Cw0 a vss 1.5e-15",
                 "Cw1 b g 2.5e-16", ".ends"):
        assert line in out


def test_suffixes_and_finger_counts():
    assert pm.spice_number("2.86978k") == pytest.approx(2869.78)
    assert pm.spice_number("3meg") == pytest.approx(3e6)
    assert pm.spice_number("1.5e-15") == pytest.approx(1.5e-15)
    text = ".subckt c a b g vss\nX0 a g b vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4\n" \
           "X1 a g b vss sky130_fd_pr__nfet_01v8 w=2 l=1\n.ends\n"
    assert _devices(pm.merge(text)) == ["X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=0 ps=0 "
                                        "w=10 l=1 nf=5"]


@pytest.mark.parametrize("bad", [
    "X0 a g b vdd sky130_fd_pr__pfet_01v8 ad=1 pd=x as=2 ps=20 w=18 l=0.15",   # garbled number
    "X0 a g b vdd sky130_fd_pr__pfet_01v8 ad=1 w=18",                          # no length
    "X0 a g b vdd sky130_fd_pr__pfet_01v8 ad=1 mult=2 w=18 l=1",               # unknown multiplier
    "X0 a g vdd sky130_fd_pr__pfet_01v8 w=18 l=1",                             # three terminals
])
def test_refuses_garbled_lines(bad):
    with pytest.raises(pm.MergeError):
        pm.merge(".subckt c a b g vdd\n" + bad + "\n.ends\n")


def test_refuses_empty_or_continued():
    with pytest.raises(pm.MergeError):
        pm.merge(".subckt c a b\nCw0 a b 1e-15\n.ends\n")
    with pytest.raises(pm.MergeError):
        pm.merge(NET.replace(" w=18 l=0.5", "\n+ w=18 l=0.5"))


def test_main_fails_on_missing_input(tmp_path):
    assert pm.main(["pex_merge.py", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
