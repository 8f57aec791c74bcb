"""Short tests of the noise bench's device split (benches/noise_bench.py).

A known answer from two synthetic generators whose squares add to a known
total, the order of the table both ways, and missing or garbled raw files,
which must fail.
"""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import noise_bench as nb  # noqa: E402
import pisco_meas as pm  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "noise")
MOS = "onoise.m.xa.xm1.msky130_fd_pr__nfet_01v8"
RES = "onoise_r.xb.r1"
BAND = 20.0  # Hz, 1 to 21 Hz in the case files


def known():
    return nb.read_raw_ascii(os.path.join(CASES, "two_generators.spice.txt"))


def test_read_raw_known_file():
    f, v = known()
    assert list(f) == [1.0, 11.0, 21.0]
    assert list(v[MOS]) == [5e-6] * 3
    assert list(v[RES + "_thermal"]) == [12e-6] * 3
    assert "frequency" not in v


@pytest.mark.parametrize("name", ["garbled.spice.txt", "count_mismatch.spice.txt", "no_values.spice.txt",
                                  "freq_back.spice.txt", "missing.spice.txt"])
def test_read_raw_refuses_garbled_or_missing(name):
    with pytest.raises(pm.MeasureError):
        nb.read_raw_ascii(os.path.join(CASES, name))


def test_generators_group_by_device():
    _, v = known()
    g = nb.generators(v)
    assert set(g) == {"xa.xm1", "xb.r1"}
    assert g["xa.xm1"] == {"all": MOS, "thermal": MOS + ".id", "flicker": MOS + ".1overf"}
    assert g["xb.r1"] == {"all": RES, "thermal": RES + "_thermal", "flicker": None}


def test_generators_refuse_a_plot_without_them():
    with pytest.raises(pm.MeasureError):
        nb.generators({"onoise_spectrum": np.ones(3), "inoise_spectrum": np.ones(3)})


def test_split_known_answer_and_sum():
    f, v = known()
    # reset-part style: weight 1, times 1/beta = 2
    rows, total = nb.device_split(f, v, np.ones_like(f), 2.0)
    root = math.sqrt(BAND)
    assert rows["xa.xm1"]["all"] == pytest.approx(2 * 5e-6 * root, rel=1e-9)
    assert rows["xa.xm1"]["thermal"] == pytest.approx(2 * 3e-6 * root, rel=1e-9)
    assert rows["xa.xm1"]["flicker"] == pytest.approx(2 * 4e-6 * root, rel=1e-9)
    assert rows["xb.r1"]["all"] == pytest.approx(2 * 12e-6 * root, rel=1e-9)
    assert rows["xb.r1"]["flicker"] is None
    assert total == pytest.approx(2 * 13e-6 * root, rel=1e-9)
    assert nb.check_split(rows, total, "reset") == pytest.approx(0.0, abs=1e-12)


def test_split_weight_applies():
    f, v = known()
    w = np.array([0.0, 1.0, 1.0])  # only 11 to 21 Hz counts fully
    rows, total = nb.device_split(f, v, w)
    # trapezoid: half of the first interval, all of the second: 15 Hz
    assert rows["xb.r1"]["all"] == pytest.approx(12e-6 * math.sqrt(15.0), rel=1e-9)


def test_check_split_fails_off_by_more_than_one_percent():
    f, v = known()
    rows, total = nb.device_split(f, v, np.ones_like(f))
    nb.check_split(rows, total * 1.004, "integrate")  # 0.8 % in power: passes
    with pytest.raises(pm.MeasureError):
        nb.check_split(rows, total * 1.01, "integrate")  # 2 % in power
    with pytest.raises(pm.MeasureError):
        nb.check_split(rows, total / 1.01, "integrate")
    with pytest.raises(pm.MeasureError):
        nb.check_split(rows, 0.0, "integrate")


def table_rows(text):
    return [ln.split("\t") for ln in text.splitlines() if not ln.startswith("#")][1:]


def test_split_table_orders_by_power_both_ways():
    a = {"all": 2e-6, "thermal": 1e-6, "flicker": None}
    b = {"all": 1e-6, "thermal": None, "flicker": None}
    t1 = table_rows(nb.split_table({"a": a, "b": b}, {"a": a, "b": b}, 1, 1))
    t2 = table_rows(nb.split_table({"a": b, "b": a}, {"a": b, "b": a}, 1, 1))
    assert [r[0] for r in t1] == ["a", "b"]
    assert [r[0] for r in t2] == ["b", "a"]
    assert t1[0] == ["a", "2.00", "1.00", "-", "2.00", "1.00", "-"]


def test_split_table_refuses_different_devices():
    a = {"all": 1e-6, "thermal": None, "flicker": None}
    with pytest.raises(pm.MeasureError):
        nb.split_table({"a": a}, {"b": a}, 1, 1)
