"""Tests of the pisco_chan real-number model's benches under Icarus Verilog.

model/tb_pisco_chan.sv must pass on the model, its sleep, wake and range answers included,
and fail, with its reset test's message, on a copy with tests/faults/model_x.patch applied.
model/tb_read.sv must give the known readings of tests/cases/model/linear.txt in both
ranges, and refuse a missing or garbled parameter file (one without bank 2's keys
included), a bad plusarg or a negative WAKE_CYCLES, with a non-zero exit and no reading.
"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = "tests/cases/model"
PATCH = ROOT / "tests" / "faults" / "model_x.patch"


def build(tree, out, top, *more):
    """Compile TOP with the model of TREE (and MORE sources) into OUT, as make model-tb
    does; the compiler's warnings are returned with OUT."""
    p = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(out),
                        str(tree / "model" / top), str(tree / "model" / "pisco_chan.sv"),
                        *map(str, more)], check=True, capture_output=True, text=True)
    return out, (p.stdout + p.stderr).strip()


def run(vvp, *args, cwd=ROOT):
    p = subprocess.run(["vvp", "-n", str(vvp), *args], cwd=cwd,
                       capture_output=True, text=True, timeout=300)
    return p.returncode, p.stdout + p.stderr


@pytest.fixture(scope="module")
def tb_read(tmp_path_factory):
    return build(ROOT, tmp_path_factory.mktemp("model") / "tb_read", "tb_read.sv")[0]


@pytest.fixture(scope="module")
def tb_out(tmp_path_factory):
    return run(build(ROOT, tmp_path_factory.mktemp("model") / "tb", "tb_pisco_chan.sv")[0])


def readings(text):
    """(path, code, q_pc, v) of each reading line; the count from the done line."""
    rows = [(m[1], int(m[2]), float(m[3]), float(m[4])) for m in re.finditer(
        r"^read path=(\w+) code=(\d+) q_pc=([-\d.]+) v=([-\d.]+)$", text, re.M)]
    done = re.search(r"^done readings=(\d+)$", text, re.M)
    return rows, int(done[1]) if done else None


# the self-checking bench

@pytest.mark.parametrize("top", ["tb_pisco_chan.sv", "tb_read.sv"])
def test_benches_connect_every_port(tmp_path, top):
    # a port left unconnected (enable, say) is a -Wall warning
    assert build(ROOT, tmp_path / "tb", top)[1] == ""


def test_tb_passes_on_the_model(tb_out):
    rc, out = tb_out
    assert rc == 0, out
    assert re.search(r"^PASS tb_pisco_chan$", out, re.M), out
    assert "FAIL" not in out
    assert len(re.findall(r"^PASS ", out, re.M)) >= 50, out


@pytest.mark.parametrize("where", ["inside a reset, 2.5 us into it", "0.5 us before clk falls",
                                   "inside an integrate, 2.5 us into it"])
def test_tb_wakes_from_each_rise(tb_out, where):
    # no trk rise asleep; the first reading one cycle after the wake's clk rise (10 us and
    # trk's 5 ns), as a steady one; WAKE_CYCLES 1 reads it off, at vos, the next in full
    out = tb_out[1]
    lines = [l for l in out.splitlines() if l.startswith(f"PASS enable rising {where}: ")]
    assert len(lines) == 6, out
    assert f"PASS enable rising {where}: 0 trk rises asleep" in lines
    assert (f"PASS enable rising {where}: the first reading 10005.000 ns after the wake's "
            "clk rise") in lines
    assert any(": that integrate reads as a steady one: 0.500812500 V" in l for l in lines)
    assert any(": WAKE_CYCLES 1 reads it off, at vos: 0.001000000 V" in l for l in lines)


def test_tb_sleep_answers(tb_out):
    out = tb_out[1]
    for says in [
            "PASS enable falling inside an integrate: trk fell 5.000 ns after it",
            # 2.5 us of 0.4 uA, 1 pC on 4 pF: 0.25 V x (1 - 15/(1e4 x 4)) + 1 mV
            "PASS enable falling inside an integrate: the reading at trk's fall: 0.250906250 V",
            "PASS enable falling inside an integrate: outputs on vref",
            "PASS enable falling inside a reset: outputs on vref",
            "PASS no bias current, asleep: outputs on vref",
            "PASS no bias current, awake: outputs on vss",
            "PASS unknown enable inside an integrate: outputs unknown",
            "PASS unknown enable inside a reset: outputs unknown"]:
        assert says in out, out
    held = re.search(r"^PASS sleep: trk low and outputs on vref at (\d+) of (\d+) checks",
                     out, re.M)
    assert held and held[1] == held[2] and int(held[1]) >= 1000, out
    sleep = re.search(r"^PASS reset test: (\d+) checks in sleep$", out, re.M)
    wake = re.search(r"^PASS reset test: (\d+) checks after the wake$", out, re.M)
    assert sleep and int(sleep[1]) >= 400 and wake and int(wake[1]) >= 1000, out


def test_tb_range_answers(tb_out):
    # linear.txt's bank 2: 3.30 pF and 41 fF units, 4.6 pF more on the summing node; at
    # code 15 in range high Cf = 7.915 pF, Cin = 19.6 pF
    out = tb_out[1]
    cf, cin = 7.915e-12, 19.6e-12
    want = 4e-12 / cf * (1 - cin / (1e4 * cf)) + 1e-3
    assert (f"PASS range high: 4 pC at code 15 through pd, range set in the reset before: "
            f"{want:.9f} V") in out, out
    for says in [
            "PASS range high: 8 pC at code 15 through pd",
            "PASS range high: 4 pC at code 16 (trim4 alone) through pd",
            ("PASS range low again: 4 pC at code 15, range cleared in the reset before: "
             "1.000625000 V"),
            "PASS range high against range low at code 15: 0.505434 of the gain",
            "PASS range changed inside an integrate: its reading unknown",
            "PASS range changed inside an integrate: the next integrate reads in range high",
            "PASS unknown range: the integrate after the reset reads unknown"]:
        assert says in out, out


def test_tb_catches_the_x_fault(tmp_path):
    for f in ["model/pisco_chan.sv", "model/tb_pisco_chan.sv",
              *(str(p.relative_to(ROOT)) for p in (ROOT / CASES).glob("*.txt"))]:
        (tmp_path / f).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / f, tmp_path / f)
    p = subprocess.run(["patch", "-p1", "--forward", "--batch", "-d", str(tmp_path),
                        "-i", str(PATCH)], capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    rc, out = run(build(tmp_path, tmp_path / "tb", "tb_pisco_chan.sv")[0], cwd=tmp_path)
    assert rc != 0, out
    assert re.search(r"FAIL reset test: at [\d.]+ ns \(a change\), trk is x", out), out
    assert "PASS tb_pisco_chan" not in out


# the reading bench: known answers

def test_tb_read_known_answers(tb_read):
    # Cf = 3.40 pF + 15 x 40 fF = 4.0 pF, beta = 4/15, A = 1e4, vos = 1 mV:
    # 4 pC reads 1.0 x (1 - 1/(1e4 x 4/15)) + 1e-3 = 1.000625 V, 0 pC reads vos
    rc, out = run(tb_read, f"+pisco_params={CASES}/linear.txt")
    assert rc == 0, out
    rows, done = readings(out)
    assert done == 2 and rows == [("pd", 15, 0.0, pytest.approx(1e-3, abs=1e-9)),
                                  ("pd", 15, 4.0, pytest.approx(1.000625, abs=1e-9))]


def test_tb_read_steps_codes_and_test_path(tb_read):
    # test_gain 0.999 and 10 nA standing for 1 us: Q = 0.999 q + 10 fC
    rc, out = run(tb_read, f"+pisco_params={CASES}/test_path.txt", "+path=test",
                  "+codes=all", "+steps=2", "+qmax_pc=2")
    assert rc == 0, out
    rows, done = readings(out)
    assert done == len(rows) == 32 * 3
    assert [r[1] for r in rows] == [c for c in range(32) for _ in range(3)]
    assert {r[0] for r in rows} == {"test"}
    by = {(c, q): v for _, c, q, v in rows}
    for c in (0, 31):
        cf = 3.4e-12 + c * 40e-15
        for q_pc in (0.0, 1.0, 2.0):
            q = 0.999 * q_pc * 1e-12 + 10e-9 * 1e-6
            want = q / cf * (1 - 15e-12 / (1e4 * cf)) + 1e-3
            assert by[(c, q_pc)] == pytest.approx(want, abs=1e-9)


def test_tb_read_range_high_known_answers(tb_read):
    # range high adds bank 2: at code 15 Cf = 4.0 + 3.3 + 15 x 0.041 = 7.915 pF, Cin =
    # 15 + 4.6 = 19.6 pF; 4 pC reads about half of range low's 1.000625 V
    rc, out = run(tb_read, f"+pisco_params={CASES}/linear.txt", "+range=1")
    assert rc == 0, out
    rows, done = readings(out)
    cf, cin = 7.915e-12, 19.6e-12
    want = 4e-12 / cf * (1 - cin / (1e4 * cf)) + 1e-3
    assert done == 2 and rows == [("pd", 15, 0.0, pytest.approx(1e-3, abs=1e-9)),
                                  ("pd", 15, 4.0, pytest.approx(want, abs=1e-9))]
    assert 0.50 < rows[1][3] < 0.51
    # range 0 given is range low
    rc, out = run(tb_read, f"+pisco_params={CASES}/linear.txt", "+range=0")
    assert rc == 0 and readings(out)[0][1][3] == pytest.approx(1.000625, abs=1e-9), out


def test_tb_read_code_bits_in_order(tb_read):
    # code 1 is trim0 alone (one 40 fF unit), code 16 trim4 alone (16 units)
    out = {c: readings(run(tb_read, f"+pisco_params={CASES}/linear.txt", f"+code={c}")[1])[0]
           for c in (1, 16)}
    for c in (1, 16):
        cf = 3.4e-12 + c * 40e-15
        want = 4e-12 / cf * (1 - 15e-12 / (1e4 * cf)) + 1e-3
        assert out[c][1][3] == pytest.approx(want, abs=1e-9)


# the reading bench refuses

@pytest.mark.parametrize("args, says", [
    ([], "+pisco_params=FILE"),
    (["+pisco_params=tests/cases/model/no_such_file.txt"], "cannot open parameter file"),
    ([f"+pisco_params={CASES}/linear.txt", "+path=dmy"], "+path=dmy"),
    ([f"+pisco_params={CASES}/linear.txt", "+code=32"], "+code=32"),
    ([f"+pisco_params={CASES}/linear.txt", "+code=1x"], "+code=1x"),
    ([f"+pisco_params={CASES}/linear.txt", "+steps=0"], "+steps=0"),
    ([f"+pisco_params={CASES}/linear.txt", "+qmax_pc=-4"], "+qmax_pc=-4"),
    ([f"+pisco_params={CASES}/linear.txt", "+codes=some"], "+codes=some"),
    ([f"+pisco_params={CASES}/linear.txt", "+codes=all", "+code=3"], "both given"),
    ([f"+pisco_params={CASES}/linear.txt", "+range=2"], "+range=2"),
    ([f"+pisco_params={CASES}/linear.txt", "+range=high"], "+range=high"),
])
def test_tb_read_refuses_bad_plusargs(tb_read, args, says):
    rc, out = run(tb_read, *args)
    assert rc != 0 and says in out, out
    assert readings(out) == ([], None)


def test_tb_read_refuses_a_negative_wake_cycles(tmp_path):
    vvp = build(ROOT, tmp_path / "tb", "tb_read.sv", ROOT / CASES / "wake_negative.sv")[0]
    rc, out = run(vvp, f"+pisco_params={CASES}/linear.txt")
    assert rc != 0 and "WAKE_CYCLES -1 is negative" in out, out
    assert readings(out) == ([], None)


@pytest.mark.parametrize("name, says", [
    ("garbled_number.txt", ":3: '3.4e-12x' is not a number"),
    ("garbled_nan.txt", ":3: 'nan' is not a number"),
    ("garbled_inf.txt", ":3: '1e999' is not finite"),
    ("garbled_key.txt", ":4: unknown key 'cf_bit5'"),
    ("garbled_repeat.txt", ":4: key 'cf0' repeated"),
    ("garbled_line.txt", ":3: unreadable line"),
    ("garbled_seed.txt", ":3: '1.5' is not an integer"),
    ("garbled_vod_order.txt", ":4: ota vod 0 not above the line before"),
    ("missing_key.txt", ": key 'vos' missing"),
    ("cin0_zero.txt", ": cf0 and cin0 must be positive"),
    ("beta_above_1.txt", ": beta = cf/cin not in (0, 1] at code 16, range 0"),
    ("beta_above_1_range.txt", ": beta = cf/cin not in (0, 1] at code 16, range 1"),
    ("missing_bank2.txt", ": key 'cf2_0' missing"),
    ("cf2_zero.txt", ": cf2_0 and cin2_0 must be positive"),
    ("ota_two_lines.txt", ": 2 ota lines, at least 3 needed"),
    ("ota_no_span.txt", ": the ota table does not span vod = 0"),
    ("ota_offset.txt", ": ota vid at vod = 0 is 1e-06 V, not removed"),
    ("ota_negative_gain.txt", ": ota vid against vod: the gain must be positive"),
])
def test_tb_read_refuses_garbled_parameters(tb_read, name, says):
    rc, out = run(tb_read, f"+pisco_params={CASES}/{name}")
    assert rc != 0, out
    assert f"{CASES}/{name}{says}" in out, out
    assert readings(out) == ([], None)
