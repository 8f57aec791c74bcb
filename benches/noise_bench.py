"""noise: integrated differential output noise of the PISCO channel, an estimate.

ngspice has no periodic noise analysis and its devices are silent in a
transient, so the noise of this clocked circuit is estimated from `.noise` in
its two held configurations (clock at DC, operating point held by the DC paths
of pisco_ac and matched to the settled transient within 5 mV), in three parts
(R9), each defined where estimate() computes it.
There is no part for the open-loop gap between the phases (R18): plate B leaves
vref on `phe` while the unity-gain short on `phr` still closes the loop, so Cint
is sampled in closed loop and the gap reaches it only through plate B's bottom-
plate parasitic (about 2 % of Cint).
The ADC's own kT/C on 2 pF (64 uV) is not included (reported apart in the datasheet).

The device split goes to noise_split.txt in the run folder, not to standard
output: `noise` with one point per summary gives every noise generator's
output spectrum (ngspice's noise1 plot, written as an ASCII raw file); each is
squared and integrated over the band and weights of its part (times (1/beta)^2
for the reset part), per device and, where ngspice gives them, its channel
thermal (`.id`, `_thermal`) and flicker (`.1overf`, `_1overf`) generators apart.
The bench fails unless each part's device squares add to that part within 1 %.
"""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pisco_ac as ac  # noqa: E402
import pisco_meas as pm  # noqa: E402

FSTART, FSTOP, PPD = 1, 1e9, 20
T_CDS = 5e-6
F_BETA = 1e3
SPLIT_FILE = "noise_split.txt"
SPLIT_TOL = 0.01
TOTAL = "onoise_spectrum"
THERMAL = (".id", "_thermal")
FLICKER = (".1overf", "_1overf")


def deck(bench, config, levels):
    clk_dc = "{vdd}" if config == "reset" else "0"
    chan = os.path.join(bench.root, "cells", "pisco_chan.spice")
    text = bench.deck_head(f"PISCO noise in {config}", chan, clk_dc, "1e15")
    text += "Ipd pd 0 0\n"
    text += ac.dc_paths(levels)
    out = "v(outp,outn)" if config == "integrate" else "v(pd,dmy)"
    ctl = [".control"] + ac.op_lines(f"op_{config}.txt")
    ctl += [
        "* the input source needs an AC value, or ngspice's noise analysis fails to converge",
        "alter @vsup[acmag] = 1",
        "* one point per summary: every noise generator's spectrum for the device split",
        f"noise {out} vsup dec {PPD} {FSTART} {FSTOP} 1",
        "setplot noise1",
        "let s = onoise_spectrum * onoise_spectrum",
        f"wrdata noise_{config}.dat s",
        "set filetype=ascii",
        f"write noise_{config}.raw",
        ".endc", ".end", "",
    ]
    return text + "\n".join(ctl)


def spectrum(bench, config):
    return pm.read_wrdata(os.path.join(bench.dir, f"noise_{config}.dat"), ["s"])


# ---------------------------------------------------------------- device split
def read_raw_ascii(path):
    """Read an ngspice ASCII raw file of one real plot: (scale, {name: values}).

    Fails on a missing file, a missing header line, a value count that does not
    match the header, an entry that is not a number or not finite, a point index
    out of order, fewer than two points, or a scale that does not rise.
    """
    try:
        with open(path) as f:
            text = f.read()
    except OSError as exc:
        raise pm.MeasureError(f"no noise raw file {path}: {exc}") from exc
    head, sep, body = text.partition("\nValues:")
    if not sep:
        raise pm.MeasureError(f"{path}: no Values section")
    lines = head.splitlines()
    try:
        nvar = int(next(ln for ln in lines if ln.startswith("No. Variables:")).split(":")[1])
        npts = int(next(ln for ln in lines if ln.startswith("No. Points:")).split(":")[1])
        k = lines.index("Variables:")
    except (StopIteration, ValueError, IndexError) as exc:
        raise pm.MeasureError(f"{path}: garbled header") from exc
    if "complex" in " ".join(ln for ln in lines if ln.startswith("Flags:")):
        raise pm.MeasureError(f"{path}: complex data, expected a real noise plot")
    names = [ln.split()[1] for ln in lines[k + 1:] if ln.strip()]
    if len(names) != nvar or nvar < 2:
        raise pm.MeasureError(f"{path}: {len(names)} variables listed, header says {nvar}")
    tok = body.split()
    if npts < 2 or len(tok) != npts * (nvar + 1):
        raise pm.MeasureError(f"{path}: {len(tok)} values for {npts} points of {nvar} variables")
    try:
        data = np.array(tok, dtype=float).reshape(npts, nvar + 1)
    except ValueError as exc:
        raise pm.MeasureError(f"{path}: not a number: {exc}") from exc
    if not np.all(np.isfinite(data)):
        raise pm.MeasureError(f"{path}: a value is not finite")
    if not np.array_equal(data[:, 0], np.arange(npts)):
        raise pm.MeasureError(f"{path}: point indices out of order")
    scale = data[:, 1]
    if np.any(np.diff(scale) <= 0):
        raise pm.MeasureError(f"{path}: the scale does not rise")
    return scale, {n: data[:, j + 2] for j, n in enumerate(names[1:])}


def device_label(name):
    """`onoise.m.xchan.xota.xmsink_p.msky130_fd_pr__nfet_01v8` -> `xchan.xota.xmsink_p`."""
    body = name.split(".", 1)[1] if name.startswith("onoise.") else name.split(".", 1)[-1]
    parts = body.split(".")
    if len(parts) > 1 and len(parts[0]) == 1:
        parts = parts[1:]
    if len(parts) > 1 and parts[-1].startswith("msky130_"):
        parts = parts[:-1]
    return ".".join(parts)


def generators(names):
    """Group a noise plot's generator vectors by device.

    A device's whole-device vector (`onoise.<dev>` or `onoise_<dev>`) is one no
    other vector's name extends; its generators extend it by `.` or `_` plus a
    suffix. Returns {label: {"all": name, "thermal": name or None, "flicker":
    name or None}}. Fails when there are no generators.
    """
    gens = [n for n in names if n != TOTAL and (n.startswith("onoise.") or n.startswith("onoise_"))]
    pool = set(gens)
    devices = {}
    for n in gens:
        cuts = [k for k, ch in enumerate(n) if ch in "._" and k > len("onoise.")]
        if any(n[:k] in pool for k in cuts):
            continue
        label = device_label(n)
        if label in devices:
            raise pm.MeasureError(f"two devices read as {label}")
        devices[label] = {
            "all": n,
            "thermal": next((n + s for s in THERMAL if n + s in pool), None),
            "flicker": next((n + s for s in FLICKER if n + s in pool), None),
        }
    if not devices:
        raise pm.MeasureError("the noise plot holds no generators (noise run without a summary?)")
    return devices


def device_split(freq, spectra, weight, scale=1.0):
    """Each device's rms output noise over one part: scale * sqrt(int s^2 w df),
    its whole, thermal and flicker generators apart (None where not given), and
    the part's total from the plot's own total spectrum, the same way."""
    if TOTAL not in spectra:
        raise pm.MeasureError(f"the noise plot has no {TOTAL}")
    rows = {}
    for label, g in generators(spectra).items():
        rows[label] = {k: (None if n is None else
                           pm.integrate_psd(freq, spectra[n] ** 2, weight) * scale)
                       for k, n in g.items()}
    total = pm.integrate_psd(freq, spectra[TOTAL] ** 2, weight) * scale
    return rows, total


def check_split(rows, part_total, part):
    """The devices' squares must add to the part's total power within 1 %."""
    if not part_total > 0:
        raise pm.MeasureError(f"{part} part total is {part_total}")
    ss = sum(r["all"] ** 2 for r in rows.values())
    err = ss / part_total ** 2 - 1.0
    if abs(err) > SPLIT_TOL:
        raise pm.MeasureError(f"{part} part: the devices' squares add to {100 * err:+.2f} % "
                              f"of its total (limit 1 %)")
    return err


def split_table(rst_rows, int_rows, vn_rst, vn_int):
    """The device split as text: uV rms per device and part, largest power first."""
    if set(rst_rows) != set(int_rows):
        raise pm.MeasureError("the reset and integrate plots name different devices")
    order = sorted(rst_rows, key=lambda d: -(rst_rows[d]["all"] ** 2 + int_rows[d]["all"] ** 2))

    def cell(x):
        return "-" if x is None else f"{x * 1e6:.2f}"

    head = ["device", "reset_uv", "reset_thermal_uv", "reset_flicker_uv",
            "int_uv", "int_thermal_uv", "int_flicker_uv"]
    lines = [
        "# noise by device: each ngspice noise generator squared and integrated over its",
        "# part's band and weights (reset part times 1/beta); uV rms at the output, from",
        "# the netlists that signoff gave the run (the drawn blocks extracted)",
        f"# part totals: reset {vn_rst * 1e6:.2f} uV, integrate {vn_int * 1e6:.2f} uV",
        "\t".join(head),
    ]
    for d in order:
        r, i = rst_rows[d], int_rows[d]
        lines.append("\t".join([d, cell(r["all"]), cell(r["thermal"]), cell(r["flicker"]),
                                cell(i["all"]), cell(i["thermal"]), cell(i["flicker"])]))
    rs = math.sqrt(sum(r["all"] ** 2 for r in rst_rows.values()))
    ins = math.sqrt(sum(r["all"] ** 2 for r in int_rows.values()))
    lines.append(f"# root sum of squares: reset {rs * 1e6:.2f} uV, integrate {ins * 1e6:.2f} uV")
    return "\n".join(lines) + "\n"


def write_split(bench, beta, vn_rst, vn_int):
    """Read both raw files, check the sums and write noise_split.txt."""
    parts = {}
    for config in ("reset", "integrate"):
        f, spectra = read_raw_ascii(os.path.join(bench.dir, f"noise_{config}.raw"))
        if config == "reset":
            w = (f >= 1.0 / (6.0 * T_CDS)).astype(float)
            rows, _ = device_split(f, spectra, w, 1.0 / beta)
            check_split(rows, vn_rst, config)
        else:
            rows, _ = device_split(f, spectra, pm.cds_weight(f, T_CDS))
            check_split(rows, vn_int, config)
        parts[config] = rows
    with open(os.path.join(bench.dir, SPLIT_FILE), "w") as fh:
        fh.write(split_table(parts["reset"], parts["integrate"], vn_rst, vn_int))


def figures():
    bench = ac.Bench()
    levels = bench.settled_levels()
    figs = estimate(bench, levels)
    figs.update(ac.settle_figures(levels))
    return figs


def estimate(bench, levels):
    """The three parts and their sum from the held decks at the settled levels."""
    op_err = 0.0
    spectra = {}
    for config in ("reset", "integrate"):
        text = deck(bench, config, levels[config])
        op_err = max(op_err, ac.run_held(bench, f"noise_{config}", text, config, levels[config]))
        f, v = spectrum(bench, config)
        spectra[config] = (f, v["s"])
    f_int, s_int = spectra["integrate"]
    f_rst, s_rst = spectra["reset"]
    # beta_int: the integrate phase's feedback factor, from the two spectra at 1 kHz, where
    # both are the OTA's input noise times their noise gains (1 and 1/beta)
    beta = math.sqrt(float(np.interp(F_BETA, f_rst, s_rst)) / float(np.interp(F_BETA, f_int, s_int)))
    if not 0.05 < beta <= 1.0:
        raise pm.MeasureError(f"feedback factor {beta:.3g} read from the spectra is not plausible")
    # vn_int_uv: the integrate-phase differential output noise, clock held low; its
    # low-frequency part takes the CDS weight 2 - 2 cos(2 pi f Tcds) (pisco_meas.cds_weight),
    # Tcds = 5 us between the reset sample and the end of integrate
    vn_int = pm.integrate_psd(f_int, s_int, pm.cds_weight(f_int, T_CDS))
    # vn_rst_uv: the reset-phase noise at the summing node (v(pd) - v(dmy)), clock held
    # high, above the frequency where the CDS weight reaches 1, times 1/beta: the integrate
    # phase amplifies the sample frozen on the capacitor by its noise gain
    above = (f_rst >= 1.0 / (6.0 * T_CDS)).astype(float)
    vn_rst = pm.integrate_psd(f_rst, s_rst, above) / beta
    # vn_ktc_uv: sqrt(2 kT/Cint), the kT/C that plate B's switch freezes on each side;
    # cint_pf from the settling transient's 4 pC cycle
    vn_ktc = pm.ktc_noise(levels["cint"], bench.temp)
    write_split(bench, beta, vn_rst, vn_int)
    return {
        # vn_uv: the root sum of squares of the three parts, an estimate
        "vn_uv": math.sqrt(vn_int ** 2 + vn_rst ** 2 + vn_ktc ** 2) * 1e6,
        "vn_int_uv": vn_int * 1e6,
        "vn_rst_uv": vn_rst * 1e6,
        "vn_ktc_uv": vn_ktc * 1e6,
        "beta_int": beta,
        "cint_pf": levels["cint"] * 1e12,
        # op_err_mv: the worse operating-point mismatch against the settled transient
        "op_err_mv": op_err * 1e3,
    }


def main():
    return pm.report("noise", figures, ac.ERRORS)


if __name__ == "__main__":
    sys.exit(main())
