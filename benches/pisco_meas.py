"""Measurements of the PISCO channel benches.

Each function takes sampled waveforms (numpy arrays of time and value, as ngspice's
`wrdata` writes them) and returns one figure of the bench table in
`README.md`. Every function raises MeasureError, never returns a default, when its
input is missing, garbled or does not show what it measures: a check that can't
run fails.

Conventions: the clock has period T; cycle n is reset (clk high) from n*T to
n*T + T/2 and integrate (clk low) from n*T + T/2 to (n+1)*T.
"""

import math

import numpy as np


class MeasureError(Exception):
    """A measurement could not be made from the data given."""


def report(bench, compute, errors=(MeasureError,)):
    """Print the figures that compute() returns as `name = value` lines, exit code 0;
    or, when it raises one of `errors`, one line saying why (with no '=', which
    signoff would read as a figure) and exit code 1."""
    try:
        figs = compute()
    except errors as exc:
        print(f"{bench} failed: {exc}".replace("=", ":"))
        return 1
    for name, value in figs.items():
        print(f"{name} = {value:.6g}")
    return 0


# ---------------------------------------------------------------- reading data
def read_wrdata(path, names):
    """Read an ngspice `wrdata` file of len(names) vectors against one scale.

    wrdata writes, for each vector, a column of its scale and a column of its
    value. Returns (t, {name: values}). Fails on a missing file, a wrong column
    count, a non-numeric entry, fewer than two rows, or a time that goes back.
    """
    try:
        with open(path) as f:
            lines = [ln.split() for ln in f if ln.strip()]
    except OSError as exc:
        raise MeasureError(f"no waveform file {path}: {exc}") from exc
    ncol = 2 * len(names)
    rows = []
    for k, parts in enumerate(lines):
        if len(parts) != ncol:
            raise MeasureError(f"{path} line {k + 1}: {len(parts)} columns, expected {ncol}")
        try:
            rows.append([float(x) for x in parts])
        except ValueError as exc:
            raise MeasureError(f"{path} line {k + 1}: not a number: {exc}") from exc
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    t = data[:, 0]
    if np.any(np.diff(t) < 0):
        raise MeasureError(f"{path}: time goes back")
    return t, {name: data[:, 2 * k + 1] for k, name in enumerate(names)}


# ---------------------------------------------------------------- sampling
def sample(t, y, at):
    """The value of y at time `at`, linearly interpolated; `at` must lie in t."""
    if not (t[0] <= at <= t[-1]):
        raise MeasureError(f"time {at:g} s lies outside the run ({t[0]:g} to {t[-1]:g} s)")
    return float(np.interp(at, t, y))


def end_of_integrate(n, period, before=5e-9):
    """Time at which cycle n's integrate result is read: just before clk rises."""
    return (n + 1) * period - before


def end_of_reset(n, period, before=5e-9):
    """Time at which cycle n's reset level is read: just before clk falls."""
    return n * period + period / 2 - before


# ---------------------------------------------------------------- start-up
def start_cycles(t, cm, period, ncycles, limit):
    """Cycles until the output common mode stays within -/+limit of vref.

    cm is (outp + outn)/2 - vref. It is sampled at the end of every phase of
    cycles 0 .. ncycles-1; the result is the number of the first cycle from
    which every later sample lies within the limit (0 if all do). Fails if the
    last sample is still outside: the channel never started.
    """
    if ncycles < 1:
        raise MeasureError("start-up needs at least one cycle")
    marks = []
    for n in range(ncycles):
        marks.append((n, end_of_reset(n, period)))
        marks.append((n, end_of_integrate(n, period)))
    inside = [abs(sample(t, cm, at)) <= limit for _, at in marks]
    if not inside[-1]:
        raise MeasureError(
            f"output common mode still outside -/+{limit * 1e3:g} mV after {ncycles} cycles")
    last_out = None
    for (n, _), ok in zip(marks, inside):
        if not ok:
            last_out = n
    return 0 if last_out is None else last_out + 1


# settled start
# a run from the settled channel (tb_settled, benches/pisco_tb.inc) measures only after
# its last two warm-up cycles agree within these, at the end of each phase
SETTLE_DM = 10e-6   # V of vout: 1 % of the settling row's 1 mV band, 0.2 % of the offset row's 6 mV
SETTLE_CM = 50e-6   # V of common mode: 0.1 % of the common-mode rows' 50 mV


def warmup_change(pairs, dm_bound=SETTLE_DM, cm_bound=SETTLE_CM):
    """(largest |change| of vout, of the common mode) over pairs ((vout, cm) in the
    second-last warm-up cycle, (vout, cm) at the same point of the last one). Fails on
    no pairs, a value that is not finite, or a change beyond its bound: the channel
    has not settled."""
    if not pairs:
        raise MeasureError("no warm-up samples to compare")
    dm = cm = 0.0
    for (v0, c0), (v1, c1) in pairs:
        vals = [float(x) for x in (v0, c0, v1, c1)]
        if not all(math.isfinite(x) for x in vals):
            raise MeasureError("a warm-up sample is not finite")
        dm = max(dm, abs(vals[2] - vals[0]))
        cm = max(cm, abs(vals[3] - vals[1]))
    if dm > dm_bound or cm > cm_bound:
        raise MeasureError(
            f"not settled: over the last warm-up cycle vout moved {dm * 1e6:.2f} uV (bound "
            f"{dm_bound * 1e6:g}) and the common mode {cm * 1e6:.2f} uV (bound {cm_bound * 1e6:g})")
    return dm, cm


def settle_change(t, vout, cm, period, last, **bounds):
    """warmup_change between cycles last - 1 and last (the last warm-up cycle), sampled
    at the end of each phase."""
    pairs = []
    for at in (end_of_reset, end_of_integrate):
        a, b = at(last - 1, period), at(last, period)
        pairs.append(((sample(t, vout, a), sample(t, cm, a)), (sample(t, vout, b), sample(t, cm, b))))
    return warmup_change(pairs, **bounds)


# ---------------------------------------------------------------- settling
def settle_time(t, y, t_edge, t_end, tol):
    """Time from t_edge to the last entry of y into -/+tol of y(t_end).

    The final value is y at t_end (the end of the phase). Returns 0 when y never
    leaves the band after the edge. Fails if the edge or end is outside the
    run, or if y is still outside the band at t_end (cannot happen by
    definition, so it means the data are garbled).
    """
    if not t_edge < t_end:
        raise MeasureError("the phase ends before its edge")
    final = sample(t, y, t_end)
    sel = (t >= t_edge) & (t <= t_end)
    if np.count_nonzero(sel) < 2:
        raise MeasureError("fewer than two samples in the phase")
    ts, ys = t[sel], y[sel]
    out = np.abs(ys - final) > tol
    if not np.any(out):
        return 0.0
    k = int(np.nonzero(out)[0][-1])
    if k + 1 >= len(ts):
        raise MeasureError("the output is outside its band at the end of the phase")
    # interpolate the crossing of the band between samples k and k+1
    e0 = abs(ys[k] - final)
    e1 = abs(ys[k + 1] - final)
    frac = (e0 - tol) / (e0 - e1) if e0 != e1 else 0.0
    t_in = ts[k] + frac * (ts[k + 1] - ts[k])
    return float(t_in - t_edge)


def worst_signed(values):
    """The value of largest magnitude, with its sign (for cm_mv)."""
    if len(values) == 0:
        raise MeasureError("no values to pick from")
    vals = [float(v) for v in values]
    if not all(math.isfinite(v) for v in vals):
        raise MeasureError("a value is not finite")
    return max(vals, key=abs)


# ---------------------------------------------------------------- loop gain
def middlebrook_loop_gain(va_v, vb_v, isent_i, i_inj=1.0):
    """Loop gain from a voltage and a current injection at one break point.

    Break between node a (driving side) and node b (the loop's input side),
    with the series probe source v(b) - v(a) and a current i_inj injected into
    node a. Voltage run: Tv = -v(a)/v(b). Current run: i_sent is the current
    from a to b through the probe, and Ti = (i_inj - i_sent)/i_sent. The loop
    gain of a bilateral single loop is then (Middlebrook, 1975; Tian et al.,
    2001) T = (Tv Ti - 1)/(Tv + Ti + 2). Arrays of complex values, one per
    frequency; T is positive at low frequency for negative feedback.
    """
    va = np.asarray(va_v, dtype=complex)
    vb = np.asarray(vb_v, dtype=complex)
    isent = np.asarray(isent_i, dtype=complex)
    if not (va.shape == vb.shape == isent.shape) or va.size < 2:
        raise MeasureError("loop-gain runs differ in length or are empty")
    if np.any(vb == 0) or np.any(isent == 0):
        raise MeasureError("a probe reads zero: the loop is not closed through it")
    tv = -va / vb
    ti = (i_inj - isent) / isent
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(freq, loop):
    """Phase margin in degrees at the unity-gain crossing(s) of a loop gain.

    loop is complex T(f); for negative feedback its phase at the lowest
    frequency lies within -/+120 degrees of zero (0 for a loop with DC gain,
    -90 for an integrating one). The phase is unwrapped from there; the margin is 180 + phase at
    every frequency where |T| falls through 1, and the worst is returned, with
    the first crossing frequency. Fails if |T| <= 1 at the lowest frequency
    (no loop) or never falls through 1 (no crossing within the sweep).
    """
    f = np.asarray(freq, dtype=float)
    T = np.asarray(loop, dtype=complex)
    if f.shape != T.shape or f.size < 2:
        raise MeasureError("frequency and loop gain differ in length or are empty")
    if np.any(np.diff(f) <= 0):
        raise MeasureError("frequencies must rise")
    mag = np.abs(T)
    if mag[0] <= 1:
        raise MeasureError(f"loop gain {mag[0]:.3g} at {f[0]:g} Hz: the loop is open or inverted")
    if abs(math.degrees(np.angle(T[0]))) > 120:
        raise MeasureError("loop gain is inverted at low frequency: positive feedback or a swapped probe")
    ph = np.degrees(np.unwrap(np.angle(T)))
    margins = []
    fc_first = None
    for k in range(len(f) - 1):
        if mag[k] > 1 >= mag[k + 1]:
            # interpolate in log frequency and log magnitude
            lm0, lm1 = math.log(mag[k]), math.log(mag[k + 1])
            frac = lm0 / (lm0 - lm1)
            p = ph[k] + frac * (ph[k + 1] - ph[k])
            margins.append(180.0 + p)
            if fc_first is None:
                lf0, lf1 = math.log(f[k]), math.log(f[k + 1])
                fc_first = math.exp(lf0 + frac * (lf1 - lf0))
    if not margins:
        raise MeasureError("the loop gain never falls through 1 within the sweep")
    return min(margins), fc_first


# ---------------------------------------------------------------- noise
def cds_weight(freq, t_cds):
    """Correlated double sampling weight of the low-frequency noise.

    Two samples t_cds apart see the same slow noise: its power is weighted by
    2 - 2 cos(2 pi f t_cds). Above f = 1/(6 t_cds), where that weight reaches 1,
    the two samples are taken as uncorrelated and each counted once in its own
    part, so the weight is held at 1 there.
    """
    f = np.asarray(freq, dtype=float)
    w = 2.0 - 2.0 * np.cos(2.0 * math.pi * f * t_cds)
    return np.where(f < 1.0 / (6.0 * t_cds), w, 1.0)


def integrate_psd(freq, psd, weight=None):
    """RMS value of a one-sided power spectral density (V^2/Hz), trapezoidal."""
    f = np.asarray(freq, dtype=float)
    s = np.asarray(psd, dtype=float)
    if f.shape != s.shape or f.size < 2:
        raise MeasureError("noise spectrum is empty or garbled")
    if np.any(np.diff(f) <= 0):
        raise MeasureError("frequencies must rise")
    if np.any(s < 0) or not np.all(np.isfinite(s)):
        raise MeasureError("noise density is negative or not finite")
    if weight is not None:
        s = s * np.asarray(weight, dtype=float)
    return math.sqrt(float(np.trapezoid(s, f)))


def ktc_noise(c_farad, temp_c, samples=2):
    """RMS of `samples` independent kT/C samples on capacitance c."""
    if not c_farad > 0:
        raise MeasureError("capacitance must be positive")
    k = 1.380649e-23
    return math.sqrt(samples * k * (temp_c + 273.15) / c_farad)
