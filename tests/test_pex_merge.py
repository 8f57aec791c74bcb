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


# a lone 29 x 29 um MIM drawn by the kit's generator and extracted by `signoff extract`
# (Cw0 typed in from that run): 73.92 fF between the plates, of which 84.03 aF/um2 x
# 28.61^2 um2 = 68.78 fF is the metal4 overlap through the plate
LONE = """* mim_29, extracted by Magic
.subckt mim_29 top bot
X0 top bot sky130_fd_pr__cap_mim_m3_1 l=29 w=29
Cw0 bot top 7.39225e-14
Cw1 bot untied_substrate 1.72799e-14
.ends mim_29
"""


def _caps(text):
    return {ln.split()[0]: float(ln.split()[3]) for ln in text.splitlines() if ln.startswith("C")}


def test_mim_overlap_known_answer():
    out, taken = pm.remove_mim_overlap(LONE)
    assert taken == pytest.approx(68.781e-15, rel=1e-3)
    caps = _caps(out)
    assert caps["Cw0"] == pytest.approx(5.141e-15, rel=2e-3)
    assert caps["Cw1"] == pytest.approx(17.2799e-15)       # the bottom plate to substrate stays
    assert pm.mim_overlap(4.32, 4.32) == pytest.approx(1.2975e-15, rel=1e-3)


def test_mim_overlap_units_add_in_either_order():
    # two unequal units between one pair, the capacitor's nets either way round
    units = ("X0 pa b4 sky130_fd_pr__cap_mim_m3_1 l=4.32 w=4.32\n"
             "X1 b4 pa sky130_fd_pr__cap_mim_m3_1 l=10 w=10\n")
    for cw in ("Cw3 pa b4 2e-14", "Cw3 b4 pa 2e-14"):
        for body in (units, "".join(reversed(units.splitlines(True)))):
            out, taken = pm.remove_mim_overlap(".subckt c pa b4\n" + body + cw + "\n.ends\n")
            assert taken == pytest.approx(pm.mim_overlap(4.32, 4.32) + pm.mim_overlap(10, 10))
            assert _caps(out)["Cw3"] == pytest.approx(20e-15 - taken)


def test_mim_overlap_shorted_dummy_ignored():
    text = ".subckt c vref\nX0 vref vref sky130_fd_pr__cap_mim_m3_1 l=4.32 w=4.32\nCw0 vref vss 1e-15\n.ends\n"
    out, taken = pm.remove_mim_overlap(text)
    assert taken == 0 and out == text


@pytest.mark.parametrize("bad", [
    LONE.replace("Cw0 bot top 7.39225e-14", "Cw0 bot top 3e-14"),        # less than the overlap
    LONE.replace("Cw0 bot top 7.39225e-14\n", ""),                       # no capacitor across
    LONE.replace("l=29 w=29", "l=29 w=29 m=2"),                          # a multiplier
    LONE.replace("l=29", "l=2x9"),                                       # garbled size
    LONE.replace("Cw1 bot untied_substrate", "Cw1 top bot"),             # two across one pair
])
def test_mim_overlap_refuses(bad):
    with pytest.raises(pm.MergeError):
        pm.remove_mim_overlap(bad)
