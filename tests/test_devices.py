"""Tests of the device search by nets (benches/netlist_devices.py) and of the ota
bench's deck building and figure reading (benches/ota_bench.py)."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import netlist_devices as nd  # noqa: E402
import ota_bench as ob  # noqa: E402
import pisco_ac  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")
EXTRACTED = """* pisco_ota, extracted
.subckt pisco_ota inp inn outp outn vcmfb vbp vbpc vbnc vdd vss
X0 vdd vbp tail vdd sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=240 l=1
X1 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1
+ w=240 l=1
X2 vss vcmfb fold_p vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=72 l=3
X3 fold_p vbnc outp vss sky130_fd_pr__nfet_01v8 w=186 l=3.5
X4 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15
Cw0 tail vss 1e-15
.ends
"""


def test_find_extracted_pieces_either_order():
    # both pieces of the tail, one with drain and source exchanged, one continued
    assert nd.find(EXTRACTED, "pisco_ota", "sky130_fd_pr__pfet_01v8", "vbp", ("tail", "vdd")) == ["x0", "x1"]
    assert nd.find(EXTRACTED, "pisco_ota", "sky130_fd_pr__nfet_01v8", "vcmfb", ("fold_p", "vss")) == ["x2"]
    assert nd.find(EXTRACTED, "pisco_ota", "sky130_fd_pr__nfet_01v8", "vbnc", ("fold_p", "outp")) == ["x3"]


@pytest.mark.parametrize("model,gate,ends", [
    ("sky130_fd_pr__nfet_01v8", "vbp", ("tail", "vdd")),      # wrong model
    ("sky130_fd_pr__pfet_01v8", "vbpc", ("tail", "vdd")),     # wrong gate
    ("sky130_fd_pr__nfet_01v8", "vcmfb", ("fold_n", "vss")),  # no such device
])
def test_find_refuses_no_match(model, gate, ends):
    with pytest.raises(nd.NetlistError):
        nd.find(EXTRACTED, "pisco_ota", model, gate, ends)


def test_find_refuses_missing_doubled_or_open_cell():
    with pytest.raises(nd.NetlistError):
        nd.find(EXTRACTED, "pisco_cmfb", "sky130_fd_pr__pfet_01v8", "vbp", ("tail", "vdd"))
    with pytest.raises(nd.NetlistError):
        nd.find(EXTRACTED + EXTRACTED, "pisco_ota", "sky130_fd_pr__pfet_01v8", "vbp", ("tail", "vdd"))
    with pytest.raises(nd.NetlistError):
        nd.find(EXTRACTED.replace(".ends", ""), "pisco_ota", "sky130_fd_pr__pfet_01v8", "vbp",
                ("tail", "vdd"))
    with pytest.raises(nd.NetlistError):
        nd.logical_lines("+ w=1\n")


def test_every_role_found_in_the_schematic():
    with open(os.path.join(ROOT, "cells", "pisco_ota.spice")) as f:
        cells = f.read()
    model, gate, ends = ob.TAIL
    assert nd.find(cells, "pisco_ota", model, gate, ends) == ["xmtail"]
    names = [nd.find(cells, "pisco_ota", m, g, e) for _, m, g, e in ob.STACK]
    assert names == [["xmsink_p"], ["xmsink_n"], ["xmncas_p"], ["xmncas_n"],
                     ["xmpcas_p"], ["xmpcas_n"], ["xmsrc_p"], ["xmsrc_n"]]


def test_margin_lines_keep_the_smaller():
    lines = ob.margin_lines("m", ["x0", "x1"], "sky130_fd_pr__nfet_01v8", "xotb")
    assert lines[0] == "let m = 1e9"
    assert lines[1] == ("let mg = abs(@m.xotb.x0.msky130_fd_pr__nfet_01v8[vds]) - "
                        "@m.xotb.x0.msky130_fd_pr__nfet_01v8[vdsat]")
    assert lines[2:4] == ["if mg < m", "  let m = mg"]
    assert "@m.xotb.x1.msky130_fd_pr__nfet_01v8[vds]" in lines[5]


def test_build_deck_on_the_real_deck():
    with open(os.path.join(ROOT, "benches", "ota.sp")) as f:
        deck = f.read()
    with open(os.path.join(ROOT, "cells", "pisco_ota.spice")) as f:
        cells = f.read()
    out = ob.build_deck(deck, cells, "/h/header.spice", "/h/cells.spice").splitlines()
    assert out[0] == deck.splitlines()[0]
    assert out[1:3] == [".include /h/header.spice", ".include /h/cells.spice"]
    assert not any(ln.startswith(ob.MARK) for ln in out)
    assert "let itail = itail + abs(@m.xota.xmtail.msky130_fd_pr__pfet_01v8[id])*1e6" in out
    # the deck uses what the lines set, after them
    k = out.index("let outm = outm*1e3")
    assert any('set outmv = "$&outm"' in ln for ln in out[k:])
    with pytest.raises(pisco_ac.SimError):
        ob.build_deck(deck.replace(ob.MARK, "* gone"), cells, "h", "n")


def test_read_figures(tmp_path):
    log = tmp_path / "ota.log"
    body = "".join(f"{n} = {k + 1}.5\n" for k, n in enumerate(ob.FIGURES))
    log.write_text("info: something = 3\n" + body)
    figs = ob.read_figures(str(log))
    assert figs["itail_ua"] == 1.5 and figs["out_margin_mv"] == len(ob.FIGURES) + 0.5
    log.write_text(body.replace("a0_db", "a1_db"))                   # missing
    with pytest.raises(pisco_ac.SimError):
        ob.read_figures(str(log))
    log.write_text(body + "a0_db = 9\n")                             # twice
    with pytest.raises(pisco_ac.SimError):
        ob.read_figures(str(log))
    log.write_text(body.replace("a0_db = 3.5", "a0_db = x3"))         # garbled
    with pytest.raises(ValueError):
        ob.read_figures(str(log))
