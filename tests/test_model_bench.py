"""Short tests of the model bench's measurements (benches/model_bench.py).

Known answers tight enough to catch a factor of 2, a swapped sign or a swapped
bit; unequal values in both orders where a worst is picked; missing or garbled
inputs, which must fail. The readings files in tests/cases/modelbench are
written by hand in model/tb_read.sv's format; the network tables are written
by the tests themselves into their temporary folder.
"""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import model_bench as mb  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "modelbench")


def ideal_cf(code, unit=40e-15, fixed=3.4e-12):
    return fixed + sum(((code >> i) & 1) * unit * 2 ** i for i in range(5))


def write_net(path, rows):
    path.write_text("".join(" ".join(f"{x:.10e}" for x in r) + "\n" for r in rows))
    return str(path)


def net_rows(cf=ideal_cf, cin=lambda c: 15e-12):
    return [[1e5, c, cf(c), cf(c), cin(c), cin(c)] for c in range(32)]


# ---------------------------------------------------------------- fit_bits
def test_fit_bits_known_answer():
    c0, bits, miss = mb.fit_bits(range(32), [ideal_cf(c) for c in range(32)], "cf", 2e-4)
    assert miss < 1e-9
    assert c0 == pytest.approx(3.4e-12, rel=1e-9)
    assert bits == pytest.approx([40e-15 * 2 ** i for i in range(5)], rel=1e-9)


def test_fit_bits_keeps_bit_order():
    # bit 4 drawn with 8 units and bit 3 with 16: the fit must say so, not re-sort
    def swapped(c):
        w = [1, 2, 4, 16, 8]
        return 3.4e-12 + sum(((c >> i) & 1) * 40e-15 * w[i] for i in range(5))
    _, bits, _ = mb.fit_bits(range(32), [swapped(c) for c in range(32)], "cf", 2e-4)
    assert bits[3] == pytest.approx(640e-15, rel=1e-9)
    assert bits[4] == pytest.approx(320e-15, rel=1e-9)


def test_fit_bits_codes_in_any_order():
    codes = list(range(31, -1, -1))
    c0, bits, _ = mb.fit_bits(codes, [ideal_cf(c) for c in codes], "cf", 2e-4)
    assert c0 == pytest.approx(3.4e-12, rel=1e-9)
    assert bits[0] == pytest.approx(40e-15, rel=1e-9)


def test_fit_bits_refuses_a_form_that_does_not_hold():
    vals = [ideal_cf(c) for c in range(32)]
    vals[21] *= 1.001          # one code 0.1 % off: no per-bit form gives it
    with pytest.raises(mb.ModelError, match="misses a code"):
        mb.fit_bits(range(32), vals, "cf", 2e-4)
    # with a loose limit the fit stands, and says how far it misses (least squares
    # spreads the 0.1 % over the other codes, so a little less at the odd code)
    assert 0.5e-3 < mb.fit_bits(range(32), vals, "cin", 2e-2)[2] < 1e-3


def test_fit_bits_refuses_missing_or_repeated_codes():
    with pytest.raises(mb.ModelError, match="0 to 31"):
        mb.fit_bits(list(range(31)) + [30], [ideal_cf(c) for c in range(32)], "cf", 2e-4)
    with pytest.raises(mb.ModelError, match="not positive"):
        mb.fit_bits(range(32), [-ideal_cf(c) for c in range(32)], "cf", 2e-4)


# ---------------------------------------------------------------- read_table
def test_read_table_known_file(tmp_path):
    t = mb.read_table(write_net(tmp_path / "net.dat", net_rows()), 6)
    assert t.shape == (32, 6)
    assert t[15, 2] == pytest.approx(4.0e-12, rel=1e-9)


def test_read_table_fails_on_missing_garbled_or_short(tmp_path):
    with pytest.raises(mb.ModelError, match="no result file"):
        mb.read_table(str(tmp_path / "none.dat"), 6)
    rows = net_rows()
    p = write_net(tmp_path / "net.dat", rows)
    text = open(p).read().splitlines()
    text[7] = text[7].replace(text[7].split()[2], "nan")
    (tmp_path / "nan.dat").write_text("\n".join(text) + "\n")
    with pytest.raises(mb.ModelError, match="line 8"):
        mb.read_table(str(tmp_path / "nan.dat"), 6)
    text[7] = "1e5 7 4e-12"
    (tmp_path / "cut.dat").write_text("\n".join(text) + "\n")
    with pytest.raises(mb.ModelError, match="3 columns"):
        mb.read_table(str(tmp_path / "cut.dat"), 6)
    (tmp_path / "empty.dat").write_text("\n")
    with pytest.raises(mb.ModelError, match="no rows"):
        mb.read_table(str(tmp_path / "empty.dat"), 6)


# ---------------------------------------------------------------- ota_table, gain
def sweep(a0=1e4, offset=0.3e-3, lo=-1.2, hi=1.2, step=0.025):
    vod = np.round(np.arange(lo, hi + step / 2, step), 6)
    return vod, vod / a0 + offset


def test_ota_table_removes_offset_and_gives_a0():
    tv, tx = mb.ota_table(*sweep())
    assert tx[np.argmin(np.abs(tv))] == 0.0
    assert mb.gain_db_at(tv, tx, 0) == pytest.approx(80.0, abs=1e-6)
    assert mb.gain_db_at(tv, tx, 1.0) == pytest.approx(80.0, abs=1e-6)


def test_secant_gain_at_full_scale():
    # vid = v/1e4 + v^3/1e3: at 1 V, A = 1/(1e-4 + 1e-3) = 909.1 (59.17 dB)
    vod, _ = sweep()
    vid = vod / 1e4 + vod ** 3 / 1e3
    tv, tx = mb.ota_table(vod, vid)
    assert mb.gain_db_at(tv, tx, 1.0) == pytest.approx(20 * math.log10(1 / 1.1e-3), abs=0.01)
    # at 0, the slope between the neighbours at -/+25 mV: 1/(1e-4 + 0.025^2/1e3)
    assert mb.gain_db_at(tv, tx, 0) == pytest.approx(-20 * math.log10(1e-4 + 0.025 ** 2 / 1e3),
                                                     abs=1e-6)


def test_ota_table_ends_where_the_ota_gives_out():
    vod, vid = sweep()
    vid = vid.copy()
    vid[vod > 1.15] = 0.2      # beyond 1.15 V the OTA needs 200 mV: the table stops
    tv, _ = mb.ota_table(vod, vid)
    assert tv[-1] == pytest.approx(1.15)
    assert tv[0] == pytest.approx(-1.2)


def test_ota_table_refuses_short_swing_or_wrong_sign():
    vod, vid = sweep()
    vid = vid.copy()
    vid[vod > 0.9] = 0.2       # gives out before full scale
    with pytest.raises(mb.ModelError, match="holds its output only"):
        mb.ota_table(vod, vid)
    v2, x2 = sweep()
    with pytest.raises(mb.ModelError, match="does not rise"):
        mb.ota_table(v2, -x2)  # inverting: a swapped sign
    with pytest.raises(mb.ModelError, match="no point at vod = 0"):
        mb.ota_table(v2 + 0.01, x2)


# ---------------------------------------------------------------- readings
def test_parse_readings_known_file():
    with open(os.path.join(CASES, "readings_ok.txt")) as f:
        r = mb.parse_readings(f.read())
    assert r == [("pd", 15, 0.0, 0.001), ("pd", 15, 4e-12, 1.000625)]


@pytest.mark.parametrize("name, match", [("readings_garbled.txt", "garbled"),
                                         ("readings_cut.txt", "did not finish")])
def test_parse_readings_refuses_garbled_or_cut(name, match):
    with open(os.path.join(CASES, name)) as f:
        with pytest.raises(mb.ModelError, match=match):
            mb.parse_readings(f.read())


def test_parse_readings_refuses_a_wrong_count():
    text = "read path=pd code=15 q_pc=0.000000 v=0.0010000000\ndone readings=2\n"
    with pytest.raises(mb.ModelError, match="counted 2"):
        mb.parse_readings(text)


# ---------------------------------------------------------------- INL and agreement
def test_inl_known_bow():
    q = np.linspace(0, 4e-12, 33)
    v = q / 4e-12 + 0.002 * np.sin(np.pi * q / 4e-12)   # 2 mV bow at mid-scale on 1 V
    assert mb.inl_pct(q, v) == pytest.approx(0.2, rel=1e-6)


def test_inl_picks_the_larger_deviation_in_both_orders():
    q = np.linspace(0, 4e-12, 5)
    up = np.array([0, 0.25 + 0.003, 0.5, 0.75 - 0.001, 1.0])
    down = np.array([0, 0.25 - 0.001, 0.5, 0.75 + 0.003, 1.0])
    assert mb.inl_pct(q, up) == pytest.approx(0.3, rel=1e-9)
    assert mb.inl_pct(q, down) == pytest.approx(0.3, rel=1e-9)


def test_inl_refuses_bad_input():
    with pytest.raises(mb.ModelError):
        mb.inl_pct([0, 1e-12], [0, 0.25])
    with pytest.raises(mb.ModelError):
        mb.inl_pct([0, 2e-12, 1e-12], [0, 0.5, 0.25])
    with pytest.raises(mb.ModelError):
        mb.inl_pct([0, 1e-12, 2e-12], [0.5, 0.25, 0])   # falling: not a transfer


def test_agree_sign_and_size():
    assert mb.agree_pct(0.2505e12, 0.25e12) == pytest.approx(0.2, rel=1e-9)
    assert mb.agree_pct(0.2495e12, 0.25e12) == pytest.approx(-0.2, rel=1e-9)
    assert mb.agree_pct(0.5e12, 0.25e12) == pytest.approx(100.0)
    with pytest.raises(mb.ModelError):
        mb.agree_pct(0.25e12, -0.25e12)


# ---------------------------------------------------------------- parameter file
def test_params_text_has_every_key_once_and_quiet_zeroes_noise():
    p = {k: 1.5e-3 for k in mb.KEYS}
    p["seed"] = 7
    table = (np.array([-1.0, 0.0, 1.0]), np.array([-1e-4, 0.0, 1e-4]))
    full = mb.params_text(p, table, "tt").splitlines()
    quiet = mb.params_text(p, table, "tt", quiet=True).splitlines()
    keys = [ln.split()[0] for ln in full if ln and not ln.startswith("#")]
    assert [k for k in keys if k != "ota"] == list(mb.KEYS)
    assert keys.count("ota") == 3
    assert "seed 7" in full
    assert next(ln for ln in quiet if ln.startswith("vn_rms")).split()[1] == "0.000000000e+00"
    assert next(ln for ln in full if ln.startswith("vn_rms")).split()[1] == "1.500000000e-03"
    # bank 2's keys, each once, and the range of the run in the head
    for k in ["cf2_0", "cin2_0"] + [f"{n}_bit{i}" for n in ("cf2", "cin2") for i in range(5)]:
        assert keys.count(k) == 1
    assert any(ln.startswith("# run in range low:") for ln in full)
    high = mb.params_text(p, table, "tt", rng=1).splitlines()
    assert any(ln.startswith("# run in range high:") for ln in high)
    def body(lines):
        return [ln for ln in lines if not ln.startswith("#")]
    assert body(high) == body(full)


def test_step_charges_exact_and_checked():
    r = [("pd", 15, round(k * 4.0 / 3, 6) * 1e-12, 0.0) for k in range(4)]
    assert mb.step_charges(r, 4e-12, 3) == pytest.approx([0, 4e-12 / 3, 8e-12 / 3, 4e-12],
                                                         rel=1e-12, abs=0)
    with pytest.raises(mb.ModelError):
        mb.step_charges(r[:3], 4e-12, 3)           # a reading missing
    with pytest.raises(mb.ModelError):
        mb.step_charges(r[::-1], 4e-12, 3)         # out of order


# ---------------------------------------------------------------- the network deck's loads
def _values(path, names):
    """{element name: value text} of the named two-terminal elements of a netlist file."""
    out = {}
    with open(path) as f:
        for line in f:
            parts = line.split()
            if parts and parts[0].lower() in names:
                out[parts[0].lower()] = parts[3].lower()
    return out


def test_network_deck_carries_the_fixtures_loads():
    # benches/model_net.sp types in the photodiode's and dummy's capacitors (the fixture,
    # benches/pisco_tb.inc) and the wire estimates of cells/pisco_chan.spice: they must
    # stay equal, or the model's beta would be read on another summing node
    root = os.path.join(os.path.dirname(__file__), "..")
    net = _values(os.path.join(root, "benches", "model_net.sp"),
                  {"cpd", "cdmy", "cw_in_n", "cw_in_p", "cw_out_n", "cw_out_p"})
    fix = _values(os.path.join(root, "benches", "pisco_tb.inc"), {"cpd", "cdmy"})
    chan = _values(os.path.join(root, "cells", "pisco_chan.spice"),
                   {"cw_pd", "cw_dmy", "cw_outp", "cw_outn"})
    assert len(net) == 6 and len(fix) == 2 and len(chan) == 4
    assert (net["cpd"], net["cdmy"]) == (fix["cpd"], fix["cdmy"])
    assert (net["cw_in_n"], net["cw_in_p"]) == (chan["cw_pd"], chan["cw_dmy"])
    assert (net["cw_out_n"], net["cw_out_p"]) == (chan["cw_outp"], chan["cw_outn"])


def _instances(path, names):
    """{instance name: its nodes and subcircuit, vss read as 0} of a netlist file."""
    out = {}
    with open(path) as f:
        for line in f:
            parts = line.split()
            if parts and parts[0].lower() in names:
                out[parts[0].lower()] = ["0" if p == "vss" else p for p in parts[1:]]
    return out


def test_network_deck_wires_bank_2_as_the_channel():
    # the range switches, both banks of both sides and the trim decoder, and the wire
    # estimates on pa, pb, range and the bit lines, as cells/pisco_chan.spice has them
    root = os.path.join(os.path.dirname(__file__), "..")
    names = {"xrngn", "xtrim2n", "xrngp", "xtrim2p", "xtrimn", "xtrimp", "xtrimdec"}
    net = _instances(os.path.join(root, "benches", "model_net.sp"), names)
    chan = _instances(os.path.join(root, "cells", "pisco_chan.spice"), names)
    assert len(chan) == 7 and net == chan
    bits = [f"cw_on{k}{b}" for k in range(5) for b in ("", "_b")]
    wires = {"cw_pa_n", "cw_pb_n", "cw_pa_p", "cw_pb_p", "cw_range", *bits}
    net_w = _values(os.path.join(root, "benches", "model_net.sp"), wires)
    chan_w = _values(os.path.join(root, "cells", "pisco_chan.spice"), wires)
    assert len(chan_w) == 15 and net_w == chan_w


# ---------------------------------------------------------------- both ranges' network
def bank2_rows(cf2=lambda c: ideal_cf(c, unit=41e-15, fixed=3.3e-12),
               cin2=lambda c: 4.6e-12, low=None):
    """model_net.sp's range-high table: range low's (net_rows) plus bank 2."""
    low = low or net_rows()
    return [[f, c, a + cf2(c), b + cf2(c), d + cin2(c), e + cin2(c)]
            for f, c, a, b, d, e in low]


def test_network_known_answer():
    # bank 2 a little apart from bank 1: 3.30 pF and 41 fF units, 4.6 pF on the summing node
    net = mb.network(net_rows(), bank2_rows())
    assert net["cf"][0] == pytest.approx(3.4e-12, rel=1e-9)
    assert net["cf2"][0] == pytest.approx(3.3e-12, rel=1e-9)
    assert net["cf2"][1] == pytest.approx([41e-15 * 2 ** i for i in range(5)], rel=1e-6)
    assert net["cin2"][0] == pytest.approx(4.6e-12, rel=1e-9)
    assert net["cin2"][1] == pytest.approx([0.0] * 5, abs=1e-20)
    assert net["cin"][0] == pytest.approx(15e-12, rel=1e-9)
    assert max(net["miss_pct"].values()) < 1e-6 and net["side_pct"] == 0.0
    # as the model sums them: code 15 in range high is 4.0 + 3.915 pF on 19.6 pF
    assert mb.cint(net, 15, 0) == pytest.approx((4.0e-12, 15e-12), rel=1e-9)
    assert mb.cint(net, 15, 1) == pytest.approx((7.915e-12, 19.6e-12), rel=1e-9)
    assert mb.cint(net, 16, 1)[0] == pytest.approx(4.04e-12 + 3.956e-12, rel=1e-9)


def test_network_takes_the_sides_mean_and_reports_their_difference():
    high = bank2_rows()
    for r in high:
        r[2] *= 1.001          # side N 0.1 % above side P in range high
    net = mb.network(net_rows(), high)
    assert net["side_pct"] == pytest.approx(0.1, rel=1e-6)
    # the mean of the sides: half of side N's 0.1 % of Cf in range high goes to cf2
    assert mb.cint(net, 15, 1)[0] == pytest.approx(7.915e-12 * 1.0005, rel=1e-6)
    assert mb.cint(net, 15, 0)[0] == pytest.approx(4.0e-12, rel=1e-9)


def test_network_refuses_dead_or_doubled_range_switches():
    # range high reads as range low (switches that never close): cf2 is 0 at every code
    with pytest.raises(mb.ModelError, match="not positive"):
        mb.network(net_rows(), net_rows())
    # a plate switch open: range high adds only bank 2's plate B stray, 68 fF
    with pytest.raises(mb.ModelError, match="not bank 2"):
        mb.network(net_rows(), bank2_rows(cf2=lambda c: 68e-15))
    # bank 2 twice the size of bank 1: a factor of 2
    with pytest.raises(mb.ModelError, match="not bank 2"):
        mb.network(net_rows(), bank2_rows(cf2=lambda c: 2 * ideal_cf(c)))


def test_network_refuses_tables_that_do_not_match():
    high = bank2_rows()
    with pytest.raises(mb.ModelError, match="same codes"):
        mb.network(net_rows(), high[:31])
    high[3][1], high[4][1] = high[4][1], high[3][1]     # two codes swapped in one table
    with pytest.raises(mb.ModelError, match="same codes"):
        mb.network(net_rows(), high)
    # one code of bank 2 0.1 % off: no per-bit form for cf2
    high = bank2_rows()
    high[21][2] += 8e-15
    high[21][3] += 8e-15
    with pytest.raises(mb.ModelError, match="cf2: a code-0 value plus one value a bit misses"):
        mb.network(net_rows(), high)


def test_network_reads_the_deck_tables(tmp_path):
    # through read_table, as net_block reads net.dat and net_high.dat
    low = mb.read_table(write_net(tmp_path / "net.dat", net_rows()), 6)
    high = mb.read_table(write_net(tmp_path / "net_high.dat", bank2_rows()), 6)
    assert mb.cint(mb.network(low, high), 31, 1)[0] == pytest.approx(
        4.64e-12 + 3.3e-12 + 31 * 41e-15, rel=1e-9)


def test_params_and_their_sums():
    net = {**mb.network(net_rows(), bank2_rows()), "test_gain": 0.999, "i_stand": 5e-7}
    levels = {"v0": 1e-4, "integrate": {"outp": 0.91, "outn": 0.90}}
    p = mb.params(net, {"cin_ota": 0.5e-12}, levels, {"vn_uv": 250.0}, 1.8)
    assert set(p) == set(mb.KEYS)
    # the OTA's input goes to cin0 once: not into bank 2's share
    assert p["cin0"] == pytest.approx(15.5e-12, rel=1e-9)
    assert p["cin2_0"] == pytest.approx(4.6e-12, rel=1e-9)
    assert p["vcm"] == pytest.approx(0.005, abs=1e-12)
    assert p["vn_rms"] == pytest.approx(250e-6, rel=1e-12)
    fits = mb.param_fits(p)
    assert mb.cint(fits, 15, 1) == pytest.approx((7.915e-12, 20.1e-12), rel=1e-9)
    assert mb.cint(fits, 15, 0) == pytest.approx((4.0e-12, 15.5e-12), rel=1e-9)
    assert p["cf2_bit4"] == pytest.approx(656e-15, rel=1e-6)
    assert p["cf_bit4"] == pytest.approx(640e-15, rel=1e-6)
