"""Tests of the drawn blocks' README table (docs/drawn.py)."""

import json
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "docs"))
import drawn  # noqa: E402

TABLE = ("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
         "|---|---|---|---|---|---|---|---|\n"
         "| Gain alone | at least 73 | 74.28 | dB | ff_hot | 74.28 | 77.4 | met |\n")


def _run(tmp_path, name="pisco_ota", report=None, table=TABLE):
    rep = {"verdict": "PASS",
           "figures": {f"{name}.area_um2": 13056.6, f"{name}.wiring_fF": 1610.26},
           "checks": {c: {"status": "pass"} for c in drawn.CHECKS}}
    if report:
        report(rep)
    (tmp_path / name / "spec").mkdir(parents=True)
    (tmp_path / name / "report.json").write_text(json.dumps(rep))
    (tmp_path / name / "spec" / "table.md").write_text(table)
    return tmp_path


def test_known_row(tmp_path):
    row = drawn.block_row(_run(tmp_path), "pisco_ota")
    assert row == ("| pisco_ota | 13057 | 1610 | pass | pass | Gain alone | at least 73 | "
                   "74.28 dB (ff_hot) | pass | PASS |")


def test_failed_check_shown(tmp_path):
    def lvs_fails(rep):
        rep["checks"]["lvs"]["status"] = "fail"
        rep["verdict"] = "FAIL"
    row = drawn.block_row(_run(tmp_path, report=lvs_fails), "pisco_ota")
    assert "| pass | fail |" in row and row.endswith("| FAIL |")


@pytest.mark.parametrize("spoil", [
    lambda rep: rep["checks"].pop("drc"),
    lambda rep: rep["figures"].pop("pisco_ota.area_um2"),
    lambda rep: rep["figures"].update({"pisco_ota.wiring_fF": "lots"}),
    lambda rep: rep.pop("verdict"),
])
def test_refuses_incomplete_report(tmp_path, spoil):
    with pytest.raises(drawn.DrawnError):
        drawn.block_row(_run(tmp_path, report=spoil), "pisco_ota")


def test_refuses_missing_or_odd_table(tmp_path):
    with pytest.raises(drawn.DrawnError):
        drawn.block_row(tmp_path, "pisco_ota")
    with pytest.raises(drawn.DrawnError):
        drawn.block_row(_run(tmp_path, table="\n".join(TABLE.splitlines()[:2]) + "\n"), "pisco_ota")
    with pytest.raises(drawn.DrawnError):
        (tmp_path / "pisco_ota" / "spec" / "table.md").write_text("garbage\n")
        drawn.block_row(tmp_path, "pisco_ota")


def test_two_rows_in_their_order(tmp_path):
    second = "| Step max | at most 60 | 49.5 | fF | ss_cold | 37.1 | 49.5 | met |\n"
    lines = drawn.block_row(_run(tmp_path, table=TABLE + second), "pisco_ota").splitlines()
    assert lines[0].startswith("| pisco_ota | 13057 | 1610 | pass | pass | Gain alone | at least 73 | ")
    assert lines[1] == "| | | | | | Step max | at most 60 | 49.5 fF (ss_cold) | | |"
    assert len(lines) == 2
