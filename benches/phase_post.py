"""Figures of the phase bench from phase.dat (benches/phase.sp), and its checks that
pisco_phase rests and wakes as specified: the run fails, with no figures, if not.

Every time is a crossing of vdd/2, interpolated between samples. A switch (phe, phr or
phi with its complement) is closed from the earlier of its two closing crossings (the
phase rising, the complement falling) until the later of its two opening crossings."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pisco_meas as pm  # noqa: E402

COLUMNS = ["vsup", "clk", "enable", "phe", "pheb", "phr", "phrb", "phi", "phib", "trk",
           "slp", "slpb"]
START = 22.5e-6      # inside a reset, 12.5 us after the supply's ramp: the run's window
PAIR = 3e-9          # a line and its complement cross within this of each other
NEAR = 5e-9          # an enable rise this close to a clk rise may take it or the next
FOLLOW = 100e-9      # a phase edge follows the clk edge that makes it within this
ENTRY = 200e-9       # the rest state is reached within this of enable falling
RELEASE = 20e-9      # slp falls within this of the clk rise that ends the rest


def crossings(t, y, level, t0):
    """Crossings of `level` after t0: a list of (time, +1 rising or -1 falling), and
    whether y is above the level at t0."""
    above = y > level
    k0 = int(t.searchsorted(t0))
    if k0 >= len(t) - 1:
        raise pm.MeasureError(f"the run ends before {t0:g} s")
    out = []
    for k in range(max(k0, 1), len(t)):
        if above[k] != above[k - 1]:
            frac = (level - y[k - 1]) / (y[k] - y[k - 1])
            tc = t[k - 1] + frac * (t[k] - t[k - 1])
            if tc > t0:
                out.append((float(tc), 1 if above[k] else -1))
    return out, bool(pm.sample(t, y, t0) > level)


def high_intervals(t, y, level, t0):
    """(start, end) of every interval in which y is above `level` after t0; start is
    None for one already high at t0, end None for one still high at the run's end."""
    cross, high = crossings(t, y, level, t0)
    spans = []
    if high:
        spans.append([None, None])
    for tc, d in cross:
        if d > 0:
            spans.append([tc, None])
        else:
            if not spans or spans[-1][1] is not None:
                raise pm.MeasureError("a falling crossing with no rise before it")
            spans[-1][1] = tc
    return [tuple(s) for s in spans]


def low_intervals(t, y, level, t0):
    """(start, end) of every interval in which y is below `level`, as high_intervals."""
    return high_intervals(t, -y, -level, t0)


def pair_lines(name, t, y, yb, level, t0):
    """Closed intervals of a line and its complement, one per high pulse of the line:
    dicts of close_first, close_last, open_first, open_last (None where the run's
    window cuts it), and the largest crossing difference of the pair."""
    hi = high_intervals(t, y, level, t0)
    lo = low_intervals(t, yb, level, t0)
    if len(hi) != len(lo):
        raise pm.MeasureError(f"{name}: {len(hi)} high pulses against {len(lo)} low pulses "
                              "of its complement")
    spans, skew = [], 0.0
    for (r, f), (fb, rb) in zip(hi, lo):
        for a, b, what in ((r, fb, "closing"), (f, rb, "opening")):
            if (a is None) != (b is None):
                raise pm.MeasureError(f"{name}: the {what} crossings do not pair at "
                                      f"{a if a is not None else b:g} s")
            if a is not None:
                if abs(a - b) > PAIR:
                    raise pm.MeasureError(f"{name}: the line and its complement cross "
                                          f"{abs(a - b) * 1e9:.3g} ns apart at {a:g} s")
                skew = max(skew, abs(a - b))
        spans.append({
            "close_first": None if r is None else min(r, fb),
            "close_last": None if r is None else max(r, fb),
            "open_first": None if f is None else min(f, rb),
            "open_last": None if f is None else max(f, rb),
            "rise": r, "fall": f,
        })
    return spans, skew


def _containing(spans, at):
    """The span that holds time `at` (closed at either end), or None."""
    for s in spans:
        a = s["close_first"] if s["close_first"] is not None else float("-inf")
        b = s["open_last"] if s["open_last"] is not None else float("inf")
        if a <= at <= b:
            return s
    return None


def check_order(phe, phr, phi):
    """Reset and integrate alternate: between two closings of phi, phe and phr each
    close once; before the first and after the last, at most once. A switch that
    reopens with no phi between (a runt open) fails here."""
    bounds = [float("-inf")] + [_start_key(s) for s in phi] + [float("inf")]
    for name, spans in (("phe", phe), ("phr", phr)):
        for k in range(len(bounds) - 1):
            lo, hi = bounds[k], bounds[k + 1]
            n = sum(1 for s in spans
                    if lo < _start_key(s) < hi or (k == 0 and s["close_first"] is None))
            if n != 1 and not (n == 0 and k in (0, len(bounds) - 2)):
                raise pm.MeasureError(f"{name} closes {n} times between phi's closings "
                                      f"{k} and {k + 1}: reset and integrate do not alternate")


def figures(path):
    t, v = pm.read_wrdata(path, COLUMNS)
    sel = t >= START
    if sel.sum() < 10:
        raise pm.MeasureError(f"the run ends before {START:g} s")
    vs = v["vsup"][sel]
    vsup = float(vs.mean())
    if vsup <= 0 or vs.max() - vs.min() > 0.01 * vsup:
        raise pm.MeasureError("the supply is not steady over the measured window")
    half = vsup / 2

    phe, skew_e = pair_lines("phe", t, v["phe"], v["pheb"], half, START)
    phr, skew_r = pair_lines("phr", t, v["phr"], v["phrb"], half, START)
    phi, skew_i = pair_lines("phi", t, v["phi"], v["phib"], half, START)
    slp, _ = pair_lines("slp", t, v["slp"], v["slpb"], half, START)
    trk = high_intervals(t, v["trk"], half, START)
    check_order(phe, phr, phi)

    # skew_ns: the largest difference between a phase's and its complement's crossing
    # at any edge of phe, phr or phi in the run
    skew = max(skew_e, skew_r, skew_i)

    # pulse_min_ns: the shortest high pulse of phe, phr, phi or trk (the line itself
    # through vdd/2) that starts and ends inside the run's window
    pulses = [(name, s["fall"] - s["rise"], s["rise"])
              for name, spans in (("phe", phe), ("phr", phr), ("phi", phi))
              for s in spans if s["rise"] is not None and s["fall"] is not None]
    pulses += [("trk", b - a, a) for a, b in trk if a is not None and b is not None]
    if not pulses:
        raise pm.MeasureError("no complete phase pulse in the run")
    pulse = min(pulses, key=lambda p: p[1])

    gaps, early, lead, lag = [], [], [], []
    complete = [p for p in phi if p["close_first"] is not None and p["open_last"] is not None]
    if not complete:
        raise pm.MeasureError("phi never closes and opens in the run")
    for p in complete:
        at = p["close_first"]
        last_e = max((s for s in phe if _start_key(s) < at), key=_start_key, default=None)
        last_r = max((s for s in phr if _start_key(s) < at), key=_start_key, default=None)
        next_e = min((s for s in phe if _start_key(s) > at), key=_start_key, default=None)
        next_r = min((s for s in phr if _start_key(s) > at), key=_start_key, default=None)
        if None in (last_e, last_r, next_e, next_r):
            raise pm.MeasureError(f"phi's closing at {p['close_first']:g} s has no reset on "
                                  "both sides")
        if None in (last_e["open_last"], last_r["open_last"]):
            raise pm.MeasureError("a reset ends after the integrate that follows it")
        # gap_ns: the shortest non-overlap gap at any edge of the run: into integrate,
        # phi's closing minus the later of phe's and phr's openings; into reset (a clk
        # rise or the rest's entry), the earlier of phe's and phr's closings minus phi's
        # opening; negative for an overlap
        gaps.append(p["close_first"] - max(last_e["open_last"], last_r["open_last"]))
        gaps.append(min(next_e["close_first"], next_r["close_first"]) - p["open_last"])
        # early_ns: phe's lead into integrate: phr's first opening crossing minus phe's
        # opening
        early.append(last_r["open_first"] - last_e["open_last"])
        inside = [(a, b) for a, b in trk if a is not None and b is not None
                  and p["close_first"] <= a and b <= p["open_last"]]
        if len(inside) != 1:
            raise pm.MeasureError(f"{len(inside)} trk pulses inside phi's pulse at "
                                  f"{p['close_first']:g} s, expected one")
        # trk_lead_ns: trk's rise minus phi's closing (its later crossing);
        # trk_lag_ns: phi's first opening crossing minus trk's fall
        lead.append(inside[0][0] - p["close_last"])
        lag.append(p["open_first"] - inside[0][1])
    for a, b in trk:
        if a is None or b is None or not any(p["close_first"] <= a and b <= p["open_last"]
                                             for p in complete):
            raise pm.MeasureError(f"trk is high outside phi's pulses (from {a} s)")

    rests = check_rest(t, v, half, phe, phr, phi, slp)
    check_follow(t, v, half, phi, rests)
    print(f"phase: {len(complete)} integrates, {len(rests)} rests; shortest pulse {pulse[0]} "
          f"at {pulse[2] * 1e6:.4f} us")
    return {
        "gap_ns": min(gaps) * 1e9,
        "early_ns": min(early) * 1e9,
        "trk_lead_ns": min(lead) * 1e9,
        "trk_lag_ns": min(lag) * 1e9,
        "skew_ns": skew * 1e9,
        "pulse_min_ns": pulse[1] * 1e9,
    }


def _start_key(s):
    return s["close_first"] if s["close_first"] is not None else float("-inf")


def clk_edges(t, v, half):
    cross, _ = crossings(t, v["clk"], half, START)
    return [tc for tc, d in cross if d > 0], [tc for tc, d in cross if d < 0]


def check_rest(t, v, half, phe, phr, phi, slp):
    """Each rest is one slp pulse. It rises within ENTRY of enable falling, once phe and
    phr are closed and phi is open; phe, phr and phi then stay put, whatever clk does,
    until the clk fall after the wake. The wake, slp's fall, comes within RELEASE of the
    first clk rise after enable last rose (or of the next, when enable rose within NEAR
    of that rise); enable falling again before the wake continues the same rest. Every
    fall of enable belongs to a rest. Returns [(enable falls, wake)]."""
    rises, falls = clk_edges(t, v, half)
    enable = low_intervals(t, v["enable"], half, START)
    if not enable:
        raise pm.MeasureError("enable never falls in the run")
    if any(ef is None or er is None for ef, er in enable):
        raise pm.MeasureError("enable is low at the start or the end of the run")
    if any(s["rise"] is None or s["fall"] is None for s in slp):
        raise pm.MeasureError("slp is high at the start or the end of the run")
    rests, rest_rises, rest_falls, used = [], 0, 0, set()
    for k, s in enumerate(slp):
        mine = [j for j, (ef, er) in enumerate(enable)
                if s["close_first"] - ENTRY <= ef < s["open_first"]]
        if not mine:
            raise pm.MeasureError(f"slp rises at {s['close_first']:g} s with no fall of enable")
        ef, er = enable[mine[0]][0], enable[mine[-1]][1]
        used.update(mine)
        if not ef < s["close_last"] <= ef + ENTRY:
            raise pm.MeasureError(f"slp rises {(s['close_last'] - ef) * 1e9:.4g} ns after "
                                  f"enable falls at {ef:g} s")
        later = [r for r in rises if r > er - NEAR]
        if not later:
            raise pm.MeasureError(f"no clk rise after enable rises at {er:g} s")
        allowed = later[:2] if abs(later[0] - er) < NEAR else later[:1]
        wake = [w for w in allowed if 0 <= s["open_first"] - w <= RELEASE]
        if not wake:
            raise pm.MeasureError(f"slp falls at {s['open_first']:g} s, not at the first clk "
                                  f"rise after enable rose at {er:g} s")
        w = wake[0]
        after = [f for f in falls if f > w]
        if not after:
            raise pm.MeasureError(f"the run ends before the integrate after the wake at {w:g} s")
        fw = after[0]
        next_fall = min((e for e, _ in enable if e > s["open_first"]), default=float("inf"))
        at = s["close_last"]
        for name, spans in (("phe", phe), ("phr", phr)):
            held = _containing(spans, at)
            closed = held is not None and (held["close_last"] is None
                                           or held["close_last"] <= s["close_first"])
            if not closed:
                raise pm.MeasureError(f"slp rises at {at:g} s before {name} has closed")
            # held until the clk fall after the wake, and opened by it unless the next
            # sleep has begun before it
            opens = held["open_first"]
            if opens is not None and opens <= fw or \
                    next_fall > fw and (opens is None or opens > fw + FOLLOW):
                raise pm.MeasureError(f"{name} does not stay closed from the rest at {at:g} s "
                                      f"until clk falls at {fw:g} s, or does not open then")
        if any(p["close_first"] is not None and p["open_last"] is not None
               and p["open_last"] > s["close_first"] and p["close_first"] < fw
               for p in phi) or _containing(phi, at) is not None:
            raise pm.MeasureError(f"phi is closed in the rest from {at:g} s")
        rest_rises += sum(1 for r in rises if at < r < w)
        rest_falls += sum(1 for f in falls if at < f < w)
        rests.append((ef, w))
    if len(used) != len(enable):
        lost = min(e for j, (e, _) in enumerate(enable) if j not in used)
        raise pm.MeasureError(f"enable falls at {lost:g} s and slp does not rise")
    if rest_rises == 0 or rest_falls == 0:
        raise pm.MeasureError("clk neither rose nor fell inside a rest: the run does not "
                              "show that a running clk moves no phase")
    return rests


def check_follow(t, v, half, phi, rests):
    """Outside the rests phi follows clk: it closes within FOLLOW of every clk fall and
    opens within FOLLOW of every clk rise; it closes at no other time, and opens at no
    other time than within ENTRY of enable falling. A clk fall within NEAR of enable's
    fall may start an integrate or not."""
    rises, falls = clk_edges(t, v, half)

    def resting(tc):
        return any(ef < tc <= w for ef, w in rests)

    def near(tc):
        return any(abs(tc - ef) < NEAR for ef, _ in rests)

    closes = [p["close_first"] for p in phi if p["close_first"] is not None]
    opens = [p["open_first"] for p in phi if p["open_first"] is not None]
    for f in falls:
        if not resting(f) and not near(f) and not any(f < c <= f + FOLLOW for c in closes):
            raise pm.MeasureError(f"phi does not close after clk falls at {f:g} s")
    for r in rises:
        if not resting(r) and r + FOLLOW < t[-1] and not any(r < o <= r + FOLLOW for o in opens):
            raise pm.MeasureError(f"phi does not open after clk rises at {r:g} s")
    for c in closes:
        if not any(f < c <= f + FOLLOW and (not resting(f) or near(f)) for f in falls):
            raise pm.MeasureError(f"phi closes at {c:g} s with no clk fall before it")
    for o in opens:
        if not any(r < o <= r + FOLLOW and not resting(r) for r in rises) and \
                not any(ef < o <= ef + ENTRY for ef, _ in rests):
            raise pm.MeasureError(f"phi opens at {o:g} s with no clk rise or enable fall before it")


def main():
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    return pm.report("phase", lambda: figures(os.path.join(run_dir, "phase.dat")))


if __name__ == "__main__":
    sys.exit(main())
