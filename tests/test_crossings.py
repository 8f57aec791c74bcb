"""Tests of docs/crossings.py, the crossing table's generator, on logs in tests/cases/crossings."""

import os
import sys

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "docs"))
import crossings  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "crossings")


def test_missed_row_is_listed():
    figs, missed, fail = crossings.read_log(os.path.join(CASES, "ota.ff_lowv_hot.log"),
                                            "ota", "ff_lowv_hot")
    assert figs["a0_db"] == 72.5
    assert figs["out_margin_mv"] == 55.5
    assert missed == ["ota_gain"]
    assert fail is None


def test_clean_run():
    figs, missed, fail = crossings.read_log(os.path.join(CASES, "ota.sf_cold.log"), "ota", "sf_cold")
    assert figs["in_margin_mv"] == 80.0
    assert missed == [] and fail is None


def test_garbled_crashed_and_missing_logs_fail():
    for corner in ("sf_hot", "fs_cold", "fs_hot"):
        _, _, fail = crossings.read_log(os.path.join(CASES, f"ota.{corner}.log"), "ota", corner)
        assert fail, corner


def test_table_marks_failures(tmp_path):
    text = crossings.table(CASES, "ota")
    assert "failed: no log" in text
    assert "failed: no figures" in text
    assert "ota_gain" in text


def test_missed_row_with_every_block_extracted():
    figs, missed, fail = crossings.read_log(os.path.join(CASES, "cycle.fs_hot.log"), "cycle", "fs_hot")
    assert figs["ts_us"] == 1.62
    assert missed == ["settling"]
    assert fail is None
