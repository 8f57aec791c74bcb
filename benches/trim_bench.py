#!/usr/bin/env python3
"""PISCO trim bench (command bench `trim`): the production trim as the tester runs it.

signoff runs this once per corner, from the project's root, with SIGNOFF_CORNER,
SIGNOFF_PROCESS, SIGNOFF_VDD, SIGNOFF_TEMP and SIGNOFF_SEED set. It writes its own
ngspice decks in $SIGNOFF_DIR; each includes $SIGNOFF_HEADER (the corner's models,
.param vdd, .temp), $SIGNOFF_NETLIST (the listed blocks), cells/pisco_chan.spice
and the fixture benches/pisco_tb.inc, and adds the fixture's stimuli.

Transients, each from the settled channel (tb_settled) with WARMUP warm-up cycles whose
last two must agree (pisco_meas.warmup_change), in three stages (the second's two runs
in parallel, one thread each); a change of code or of the tester's source takes effect 1
us into a cycle's reset. The tester's source is read at 30 pF and then at 2 pF in one
run (R1): the fixture's 2 pF, and 28 pF more through the tester's relay (a bench-only
switch; opening leaves the node's charge where it is).
  t1    corner's process, 1.8 V, 27 C; at 30 pF, code 15: test path 0 and 4 pC,
        photodiode 0 and 4 pC, then code 31: test path 0 and 4 pC; at 2 pF, code 31
        and then code 15: test path 0 and 4 pC.
  t2    the close-out, 1.8 V, 27 C: test path 0 and 4 pC at the estimated code and
        its neighbours, those of 30 pF and then those of 2 pF.
  t3    corner's supply and temperature: photodiode 0 and 4 pC at code 15 (before
        trim) and at every code that either close-out may keep (the tester is not in
        this path).
  t4    corner's supply and temperature, range high: photodiode 0 and 8 pC at the
        code that the 2 pF close-out kept, then at the 30 pF one's if it differs.
A reading is v(outp) - v(outn) 10 ns before the clock rises at the end of the
cycle's integrate. The trim itself is trim/pisco_trim.py, unchanged.

Stimuli: the photodiode pulse and the test window (test_en high) last 1 us and end
1 us before clk rises (10n+8 to 10n+9 us, 10 ns edges centred on those times), so
the photodiode pulse's area is exactly I x 1 us. The tester's precision sink is
held steady at I from 10n+0.5 us (in reset) to 0.5 us into the next cycle, so the
itest node (30 or 2 pF of source capacitance, held by the common-gate cell) has
settled long before the window, and the cell's current is steered to vref outside
it: the window alone times the charge, Q = I x T, as on the tester. A 0 pC test
reading toggles test_en with the same window at zero current.

The figures are printed for tb_citest = 2 pF and then again for 30 pF under the same
names (defined where main() computes them). Exits non-zero, with no figure, when ngspice
fails, a measure is missing or garbled, a warm-up has not settled, the output common
mode is off (a dead channel), or the procedure refuses the die (the refusal is printed).
"""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import pisco_meas as pm                    # noqa: E402
from trim import pisco_trim as pt          # noqa: E402
from trim.pisco_trim import TrimError      # noqa: E402

PERIOD_US = 10.0        # clock period
WARMUP = 7              # warm-up cycles from the settled channel (tb_settled): with six,
                        # the last moved the common mode by up to 40 uV at tt (bound 50)
T_READ_NS = 10.0        # reading taken this long before clk rises
EDGE_NS = 10.0          # test window and photodiode pulse edges
I_TEST = 4e-6           # A, 4 uA for 1 us: 4 pC
T_WIN = 1e-6            # s
Q = I_TEST * T_WIN      # C
Q_RANGE = 2 * Q         # C: range high's full scale, 8 uA for 1 us
GAIN_RANGE = 0.125e12   # V/C: range high's target, 1.0 V for 8 pC
VDD_TRIM = 1.8          # the tester trims at 1.8 V, 27 C
TEMP_TRIM = 27
CITEST = ("2p", "30p")  # tester's source capacitance (R1), in the order printed
CITEST_RUN = ("30p", "2p")  # the order read in one run: the relay only opens
C_RELAY = "28p"         # through the relay, on the fixture's 2 pF
CM_TOL = 0.2            # V: output common mode must sit within this of vdd/2
MAX_PARALLEL = 2        # ngspice processes at once, one thread each
SINK_ON_US = 0.5        # the tester's sink runs from 0.5 us into a 4 pC cycle's reset
                        # to 0.5 us into the next, so itest has settled long before
                        # the window (8.5 us; the pin's 30 pF against the cell's 1/gm)


class BenchError(Exception):
    """A simulation failed, or its output cannot be read."""


# ---- reading ngspice output ----------------------------------------------------

_MEAS_LINE = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*(\S+)\s*$")
_FAILED = re.compile(r"^\s*\.meas\S*\s+\S+\s+([A-Za-z_]\w*)\b.*failed", re.IGNORECASE)


def parse_measures(text, names):
    """Values of the named .meas results in an ngspice log, as floats.

    Raises BenchError when a name is missing, reported failed, printed twice
    with different values, or not a finite number.
    """
    wanted = {n.lower() for n in names}
    found = {}
    for line in text.splitlines():
        m = _FAILED.match(line)
        if m and m.group(1).lower() in wanted:
            raise BenchError(f"measure {m.group(1)} failed")
        m = _MEAS_LINE.match(line)
        if not m or m.group(1).lower() not in wanted:
            continue
        name, raw = m.group(1).lower(), m.group(2)
        try:
            value = float(raw)
        except ValueError:
            raise BenchError(f"measure {name} is not a number: {raw!r}") from None
        if not math.isfinite(value):
            raise BenchError(f"measure {name} is not finite: {raw!r}")
        if name in found and found[name] != value:
            raise BenchError(f"measure {name} printed twice with different values")
        found[name] = value
    missing = [n for n in names if n.lower() not in found]
    if missing:
        raise BenchError("measures missing: " + ", ".join(missing))
    return {n: found[n.lower()] for n in names}


# ---- building a deck -------------------------------------------------------------

def _us(t):
    return f"{t:.6f}u"


class Plan:
    """A transient's cycles: what each measured cycle does, and the code and the
    tester's source capacitance per cycle."""

    def __init__(self, first_code, first_cap="2p", range_high=False):
        self.codes = [(0, first_code)]      # (cycle from which the code holds, code)
        self.caps = [(0, first_cap)]        # (cycle from which it holds, capacitance)
        self.range_high = range_high        # range pin high (8 pC) from t = 0
        self.cycle = WARMUP                 # next free cycle
        self.reads = []                     # (cycle, path, charge, code, capacitance)

    def set(self, code=None, cap=None):
        """Change the code, the tester's capacitance or both 1 us into the next read
        cycle's reset, which restores every plate before it integrates. The relay only
        opens: 30 pF to 2 pF."""
        new_code = code is not None and code != self.codes[-1][1]
        new_cap = cap is not None and cap != self.caps[-1][1]
        if new_cap and (self.caps[-1][1], cap) != CITEST_RUN:
            raise ValueError(f"the tester's relay cannot go from {self.caps[-1][1]} to {cap}")
        if new_code:
            self.codes.append((self.cycle, code))
        if new_cap:
            self.caps.append((self.cycle, cap))

    def code(self, c):
        self.set(code=c)

    def read(self, path, charge):
        """One measured cycle: path 'test' or 'pd', charge 0, 4 or 8 (pC)."""
        self.reads.append((self.cycle, path, charge, self.codes[-1][1], self.caps[-1][1]))
        self.cycle += 1

    @property
    def n_cycles(self):
        return self.cycle


def _bit_pwl(plan, bit):
    """PWL of one trim bit: at its level from t = 0, changes 1 us into a reset phase."""
    level = lambda code: "{vdd}" if (code >> bit) & 1 else "0"
    pts = [f"0 {level(plan.codes[0][1])}"]
    for cyc, code in plan.codes[1:]:
        t0 = cyc * PERIOD_US + 1.0
        prev = [c for k, c in plan.codes if k < cyc][-1]
        pts.append(f"{_us(t0)} {level(prev)} {_us(t0 + EDGE_NS * 1e-3)} {level(code)}")
    return "pwl(" + " ".join(pts) + ")"


def _pulse_pts(t_on, t_off, high):
    """Trapezoid with EDGE_NS edges centred on t_on and t_off (us): area high x (t_off - t_on)."""
    h = EDGE_NS * 1e-3 / 2
    return [(t_on - h, "0"), (t_on + h, high), (t_off - h, high), (t_off + h, "0")]


def _pwl(points):
    if not points:
        return "dc 0"
    return "pwl(0 0 " + " ".join(f"{_us(t)} {v}" for t, v in points) + ")"


def _relay(plan):
    """Deck lines of the tester's relay, closed while the plan reads at 30 pF."""
    if plan.caps[0][1] != "30p":
        return []
    if len(plan.caps) > 1:
        t0 = plan.caps[1][0] * PERIOD_US + 1.0
        ctl = f"pwl(0 1 {_us(t0)} 1 {_us(t0 + EDGE_NS * 1e-3)} 0)"
    else:
        ctl = "dc 1"
    return [
        "* the tester's relay: 28 pF more on itest while the tester reads at 30 pF",
        f"Crelay itest_relay 0 {C_RELAY}",
        f"Vrelay relay 0 {ctl}",
        "Srelay itest itest_relay relay 0 tester_relay",
        ".model tester_relay sw vt=0.5 vh=0.1 ron=1 roff=1e12",
    ]


def _settle_points():
    """(name, time in us) of the outputs' samples at the end of each phase of the last
    two warm-up cycles, T_READ_NS before each clk edge."""
    pts = []
    for cyc in (WARMUP - 2, WARMUP - 1):
        for phase, t_end in (("r", cyc * PERIOD_US + PERIOD_US / 2), ("i", (cyc + 1) * PERIOD_US)):
            pts.append((f"w{phase}{cyc}", t_end - T_READ_NS * 1e-3))
    return pts


def _settle_meas():
    """vout (d_), outp and outn (p_, n_) at each settle point: vout measured whole, since a
    difference of the printed outputs keeps only 0.1 uV."""
    return [f".meas tran {pn}_{name} find {node} at={_us(at)}" for name, at in _settle_points()
            for pn, node in (("d", "par('v(outp)-v(outn)')"), ("p", "v(outp)"), ("n", "v(outn)"))]


def settle_change(text):
    """(vout, common mode) change over the last warm-up cycle of a transient's log
    (pisco_meas.warmup_change: fails beyond its bounds)."""
    names = [f"{pn}_{name}" for name, _ in _settle_points() for pn in ("d", "p", "n")]
    vals = parse_measures(text, names)
    point = {name: (vals[f"d_{name}"], (vals[f"p_{name}"] + vals[f"n_{name}"]) / 2)
             for name, _ in _settle_points()}
    last, prev = WARMUP - 1, WARMUP - 2
    return pm.warmup_change([(point[f"w{ph}{prev}"], point[f"w{ph}{last}"]) for ph in "ri"])


def deck_text(plan, title, header, netlist, vdd=None, temp=None):
    """The ngspice deck of one transient."""
    ten, itest, ipd, meas = [], [], [], []
    sink = []                               # (on, off, current) of the tester's sink
    for cyc, path, charge, *_ in plan.reads:
        t0 = cyc * PERIOD_US
        if path == "test":
            ten += _pulse_pts(t0 + 8.0, t0 + 9.0, "{vdd}")
            if charge:
                sink.append([t0 + SINK_ON_US, t0 + PERIOD_US + SINK_ON_US, I_TEST * charge / 4])
        elif charge:
            ipd += _pulse_pts(t0 + 8.0, t0 + 9.0, f"{I_TEST * charge / 4:g}")
        t_read = (cyc + 1) * PERIOD_US - T_READ_NS * 1e-3
        meas.append(f".meas tran p_c{cyc} find v(outp) at={_us(t_read)}")
        meas.append(f".meas tran n_c{cyc} find v(outn) at={_us(t_read)}")
    for i in range(len(sink) - 1, 0, -1):   # merge back-to-back cycles at one current
        if sink[i][0] <= sink[i - 1][1] and sink[i][2] == sink[i - 1][2]:
            sink[i - 1][1] = sink.pop(i)[1]
    for on, off, amps in sink:
        itest += _pulse_pts(on, off, f"{amps:g}")
    lines = [
        f"* PISCO trim bench: {title} (written by benches/trim_bench.py)",
        f".include {header}",
    ]
    if vdd is not None:
        lines += [f"* the tester's conditions override the corner's (a later .param and .temp win)",
                  f".param vdd={vdd}", f".temp {temp}"]
    lines += [
        ".param tb_citest=2p",
        f".include {netlist}",
        f".include {ROOT / 'cells' / 'pisco_chan.spice'}",
        f".include {ROOT / 'benches' / 'pisco_tb.inc'}",
        ".param tb_settled=1",
    ]
    if plan.range_high:
        lines += ["* range high (8 pC full scale) from t = 0, after the fixture so that it wins",
                  ".param range=1"]
    lines += [
        "",
        "* trim code, 0 or vdd per bit",
    ]
    for bit in range(4, -1, -1):
        lines.append(f"Vb{bit} b{bit}_src 0 {_bit_pwl(plan, bit)}")
    lines += [
        "* test window, the tester's sink and the photodiode current",
        f"Vten ten_src 0 {_pwl(ten)}",
        f"Iitest itest 0 {_pwl(itest)}",
        f"Ipd pd 0 {_pwl(ipd)}",
        *_relay(plan),
        "",
        ".save v(outp) v(outn)",
        "* reltol 1e-4: the default 1e-3 moves a reading by about 1 mV (0.1 %); with 1e-4",
        "* and 100 ns steps the readings agree with reltol 1e-5 and 10 ns within 10 uV, and",
        "* 250 ns steps read within 6 uV of 100 ns (notes/ci-settled-start.md)",
        ".options reltol=1e-4",
        f".tran 250n {_us(plan.n_cycles * PERIOD_US)}",
        *meas,
        *_settle_meas(),
        ".end",
        "",
    ]
    return "\n".join(lines)


# ---- running ---------------------------------------------------------------------

def run_deck(workdir, name, text):
    """Run one deck in batch mode and return its log's text; BenchError on failure."""
    deck = workdir / f"{name}.sp"
    log = workdir / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as f:
        rc = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, stdout=f,
                            stderr=subprocess.STDOUT).returncode
    out = log.read_text()
    if rc != 0:
        raise BenchError(f"ngspice failed on {deck.name} (exit {rc}); see {log}")
    errors = [l.strip() for l in out.splitlines() if l.lstrip().lower().startswith("error")]
    if errors:
        raise BenchError(f"ngspice reported an error in {deck.name}: {errors[0]}; see {log}")
    return out


def readings(plan, text, vdd):
    """{(path, charge, code, capacitance): differential reading} of a transient,
    common mode checked."""
    names = [f"{pn}_c{cyc}" for cyc, *_ in plan.reads for pn in ("p", "n")]
    vals = parse_measures(text, names)
    out = {}
    for cyc, path, charge, code, cap in plan.reads:
        vp, vn = vals[f"p_c{cyc}"], vals[f"n_c{cyc}"]
        cm = (vp + vn) / 2
        if abs(cm - vdd / 2) > CM_TOL:
            raise BenchError(f"output common mode {cm:.3f} V at cycle {cyc} is more than "
                             f"{CM_TOL} V from vdd/2: the channel is not working")
        out[(path, charge, code, cap)] = vp - vn
    return out


def gain_err_pct(v0, v4):
    """(V4 - V0)/Q against 0.25 V/pC, in %."""
    return (pt.gain(v0, v4, Q, "measured") / pt.GAIN_TARGET - 1) * 100


def range_gain_err_pct(v0, v8, code="kept"):
    """(V8 - V0)/8 pC against 0.125 V/pC, in %; BenchError on a missing, garbled or
    clipped reading, or a swing that is not positive."""
    try:
        v0 = pt.check_reading(v0, f"V0 at code {code}")
        v8 = pt.check_reading(v8, f"V8 at code {code}")
    except TrimError as e:
        raise BenchError(f"range high: {e}") from None
    if v8 - v0 <= 0:
        raise BenchError(f"range high: V8 - V0 = {v8 - v0:.4g} V at code {code} is not "
                         "positive (wrong sign or no charge integrated)")
    return ((v8 - v0) / Q_RANGE / GAIN_RANGE - 1) * 100


def plan_t1():
    """Codes 15 and 31 through the test path at 30 pF and then at 2 pF, and code 15
    through the photodiode (at 30 pF; that path does not involve the tester)."""
    p = Plan(pt.CODE_A, CITEST_RUN[0])
    p.read("test", 0); p.read("test", 4)
    p.read("pd", 0); p.read("pd", 4)
    p.code(pt.CODE_B)
    p.read("test", 0); p.read("test", 4)
    p.set(cap=CITEST_RUN[1])
    p.read("test", 0); p.read("test", 4)
    p.code(pt.CODE_A)
    p.read("test", 0); p.read("test", 4)
    return p


def plan_close(codes):
    """The close-out: the test path at each code of {capacitance: codes}, 30 pF first."""
    p = Plan(codes[CITEST_RUN[0]][0], CITEST_RUN[0])
    for cap in CITEST_RUN:
        for c in codes[cap]:
            p.set(code=c, cap=cap)
            p.read("test", 0); p.read("test", 4)
    return p


def plan_pd(codes):
    """The photodiode path at each code (0 and 4 pC)."""
    p = Plan(codes[0])
    for c in codes:
        p.code(c)
        p.read("pd", 0); p.read("pd", 4)
    return p


def plan_range(codes):
    """Range high, the photodiode path at each code in turn (0 and 8 pC)."""
    p = Plan(codes[0], range_high=True)
    for c in codes:
        p.code(c)
        p.read("pd", 0); p.read("pd", 8)
    return p


def main():
    env = os.environ
    try:
        workdir = Path(env["SIGNOFF_DIR"])
        header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
        vdd_c = float(env["SIGNOFF_VDD"])
    except (KeyError, ValueError) as e:
        print(f"trim_bench: needs the SIGNOFF_* environment of a command bench ({e})")
        return 2
    dry = "--dry-run" in sys.argv[1:]
    workdir.mkdir(parents=True, exist_ok=True)

    settle = []                             # each transient's (vout, cm) warm-up change

    def stage(jobs):
        """Run jobs {name: (plan, text, vdd)} in parallel; their readings by name."""
        if dry:
            for name, (plan, text, _) in jobs.items():
                (workdir / f"{name}.sp").write_text(text)
            return {name: _fake_readings(plan) for name, (plan, _, _) in jobs.items()}
        with ThreadPoolExecutor(max_workers=MAX_PARALLEL) as pool:
            futs = {name: pool.submit(run_deck, workdir, name, text)
                    for name, (_, text, _) in jobs.items()}
            logs = {name: futs[name].result() for name in jobs}
        settle.extend(settle_change(logs[name]) for name in jobs)
        return {name: readings(jobs[name][0], logs[name], jobs[name][2]) for name in jobs}

    def job(plan, title, at_trim):
        cond = (VDD_TRIM, TEMP_TRIM) if at_trim else (None, None)
        return (plan, deck_text(plan, title, header, netlist, *cond),
                VDD_TRIM if at_trim else vdd_c)

    try:
        # stage 1: the trim's first readings at 1.8 V, 27 C, for each tester source
        r1 = stage({"t1": job(plan_t1(), "codes 15 and 31, tester at 30 pF then 2 pF", True)})["t1"]
        est = {}
        for c in CITEST:
            try:
                est[c] = pt.estimate((r1["test", 0, 15, c], r1["test", 4, 15, c]),
                                     (r1["test", 0, 31, c], r1["test", 4, 31, c]), Q)
            except TrimError as e:
                raise TrimError(f"tb_citest {c}: {e}") from None

        # stage 2, in parallel: the close-out at 1.8 V, 27 C, for each tester source;
        # and the photodiode path, at the corner's supply and temperature, at code 15
        # (before trim) and at every code the close-out may keep. That path does not
        # involve the tester (test_en low, its sink off), so one run serves both
        # sources.
        to_read = {c: est[c].to_read for c in CITEST}
        jobs = {"t2": job(plan_close(to_read), f"close-out at codes {to_read}", True)}
        candidates = sorted({pt.CODE_A} | {k for c in CITEST for k in est[c].to_read})
        jobs["t3"] = job(plan_pd(candidates), f"photodiode path at codes {candidates}, corner "
                         "supply and temperature", False)
        r2 = stage(jobs)
        kept = {}
        for c in CITEST:
            r = r2["t2"]
            try:
                kept[c], _ = pt.close_out({k: (r["test", 0, k, c], r["test", 4, k, c])
                                           for k in est[c].to_read}, Q, est[c].code)
            except TrimError as e:
                raise TrimError(f"tb_citest {c}: {e}") from None

        # stage 3: range high at the corner's supply and temperature, at the kept
        # codes, the 2 pF source's first (one transient; the second code only if the
        # two close-outs differ)
        range_codes = list(dict.fromkeys(kept[c] for c in CITEST))
        r4 = stage({"t4": job(plan_range(range_codes), f"range high at codes {range_codes}, "
                              "corner supply and temperature", False)})["t4"]

        t3 = r2["t3"]
        pd_cap = plan_t1().reads[2][4]        # the capacitance of t1's photodiode reads
        figures = {}
        for c in CITEST:
            a, k = r1, kept[c]
            g_test = pt.gain(a["test", 0, 15, c], a["test", 4, 15, c], Q, 15)
            g_pd = pt.gain(a["pd", 0, 15, pd_cap], a["pd", 4, 15, pd_cap], Q, 15)
            figures[c] = {
                # code: the code the procedure kept
                "code": k,
                # gain_err_pct: photodiode-path gain (V4 - V0)/4 pC at that code against
                # 0.25 V/pC, at the corner's supply and temperature (the code found at
                # 1.8 V, 27 C held over supply and temperature), in %
                "gain_err_pct": gain_err_pct(t3["pd", 0, k, "2p"], t3["pd", 4, k, "2p"]),
                # gain_err_pre_pct: the same at code 15 (before trim)
                "gain_err_pre_pct": gain_err_pct(t3["pd", 0, 15, "2p"], t3["pd", 4, 15, "2p"]),
                # path_err_pct: test-path gain against photodiode-path gain, code 15,
                # 1.8 V, 27 C, in %
                "path_err_pct": (g_test / g_pd - 1) * 100,
                # range_gain_err_pct: range-high photodiode-path gain (V8 - V0)/8 pC
                # against 0.125 V/pC at the corner's supply and temperature, at the code
                # that this source's close-out kept in range low (as gain_err_pct; both
                # sources' codes are read in t4), in %
                "range_gain_err_pct": range_gain_err_pct(r4["pd", 0, k, "2p"],
                                                         r4["pd", 8, k, "2p"], k),
            }
    except TrimError as e:
        # no '=' in a failure line: signoff reads `name = value` lines as figures
        print(f"trim_bench: the trim procedure refused the die: {e}".replace("=", ":"))
        return 1
    except (BenchError, pm.MeasureError) as e:
        print(f"trim_bench: {e}".replace("=", ":"))
        return 1

    if dry:
        print("trim_bench: dry run (no simulation, no figure); decks in", workdir)
    else:
        # settle_dm_uv, settle_cm_uv: the largest change of vout and of the common mode
        # over the last warm-up cycle of the four transients
        print(f"settle_dm_uv = {max(d for d, _ in settle) * 1e6:.4g}")
        print(f"settle_cm_uv = {max(c for _, c in settle) * 1e6:.4g}")
    for c in CITEST:
        f, e = figures[c], est[c]
        again = "; the same names again" if c != CITEST[0] else ""
        print(f"# tb_citest {c} (R1){again}: Cfix {e.cfix * 1e12:.4f} pF, "
              f"Cstep {e.cstep * 1e15:.3f} fF, unclamped code {e.unclamped:.3f} "
              "(the netlists that signoff gives, 1.8 V, 27 C)")
        if dry:
            continue
        print(f"code = {f['code']}")
        print(f"gain_err_pct = {f['gain_err_pct']:.4f}")
        print(f"gain_err_pre_pct = {f['gain_err_pre_pct']:.4f}")
        print(f"path_err_pct = {f['path_err_pct']:.4f}")
        print(f"range_gain_err_pct = {f['range_gain_err_pct']:.4f}")
    return 0


def _fake_readings(plan):
    """Dry run only: readings of an ideal die (Cfix 3.40 pF, Cstep 40 fF, a second
    bank alike in range high), so the deck generation of the later stages can be
    checked without a channel."""
    banks = 2 if plan.range_high else 1
    return {(path, charge, code, cap): charge * 1e-12 / (banks * (3.40e-12 + code * 40e-15))
            + 0.001 for _, path, charge, code, cap in plan.reads}


if __name__ == "__main__":
    sys.exit(main())
