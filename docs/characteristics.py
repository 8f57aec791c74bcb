"""Write the datasheet's table of characteristics from a sign-off run.

Usage: python3 docs/characteristics.py RUN_LABEL [VALUES]
Reads VALUES (default build/signoff/pisco/spec/values.csv, which `signoff run
signoff/pisco.toml` leaves: one line per row and corner or sample) and the rows'
limits from signoff/pisco.limits.toml and signoff/pisco.toml, and writes the table
into docs/datasheet.md between <!-- characteristics:begin --> and
<!-- characteristics:end -->, under a line naming the run. Min and Max are the least
and greatest value the run gave for the row (over its corners, or its 40 mismatch
samples); Typ is the value at tt where the row is run there. The table is generated
by this script; edit the run, not the table.
"""

import csv
import math
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from results import write_table  # noqa: E402

BEGIN, END = "<!-- characteristics:begin -->", "<!-- characteristics:end -->"
CHAN = "extracted (1)"
LEGEND = ("(1) Every block extracted from its layout (make pex); the wiring between the blocks "
          "from the estimates in cells/pisco_chan.spice.")
# (row, characteristic, conditions, source), in the datasheet's order
ROWS = [
    ("function", "Output for 4 pC, code 15, untrimmed", "each corner", CHAN),
    ("gain_pre", "Gain error before trim, code 15", "each corner, against 0.25 V/pC", CHAN),
    ("gain_trim", "Gain error after trim", "code found at 1.8 V, 27 C, held over supply and temperature", CHAN),
    ("offset", "Residual output offset after CDS, mean -/+ 3 sigma", "40 mismatch runs, ss, 1.62 V, 0 C", CHAN),
    ("noise", "Integrated output noise (estimate from .noise and kT/C)", "each corner", CHAN),
    ("settling", "Settling to 0.1 % of full scale after each phase edge", "ss, 1.62 V, 0 C and 70 C", CHAN),
    ("settling_mc", "Settling, each mismatch run", "40 mismatch runs, ss, 1.62 V, 0 C", CHAN),
    ("cm_mc", "Output common mode from vref, each mismatch run", "40 mismatch runs, ss, 1.62 V, 0 C", CHAN),
    ("pm_dm", "Phase margin, differential loop", "each corner, worse of reset and integrate", CHAN),
    ("pm_cm", "Phase margin, common-mode loop", "each corner, CMFB held in integrate", CHAN),
    ("pm_test", "Phase margin, test cell's loop", "tester at 2 and 30 pF, 0 and 4 uA", CHAN),
    ("startup", "Start-up, cycles to a settled common mode", "from the supply ramp", CHAN),
    ("supply", "Supply current, vdd pin plus ibias", "tt, 1.8 V, 27 C, cycle average", CHAN),
    ("sleep_idd", "Supply current asleep, vdd pin plus ibias", "each corner, clk running, 0.8 uA of ambient light", CHAN),
    ("wake", "Integrates after a wake to a valid reading", "each corner, worst of three wake times, 0.8 uA of ambient light", CHAN),
    ("amb_err", "2 pC reading on 0.2 uA of ambient light", "each corner, against no ambient", CHAN),
    ("trim_path", "Test path against photodiode path, code 15", "1.8 V, 27 C", CHAN),
    ("ota_gain", "OTA open-loop gain", "outputs at vref + 20 mV, with its bias", "extracted OTA and bias"),
    ("trim_step_min", "Trim step, smallest", "codes 0 to 31", "extracted (trim array)"),
    ("trim_step_max", "Trim step, largest", "codes 0 to 31", "extracted (trim array)"),
    ("phase_gap", "Non-overlap gap of the phases", "each corner", "extracted (phase generator)"),
    ("trk_after_phi", "trk rise after phi closes", "each corner", "extracted (phase generator)"),
    ("trk_before_phi", "trk fall before phi opens", "each corner", "extracted (phase generator)"),
    ("pulse_min", "Shortest phase pulse", "each corner, enable moved across both clk edges", "extracted (phase generator)"),
    ("range_gain", "Range high: gain error", "8 pC, the range-low trim code held over supply and temperature", CHAN),
    ("range_settling", "Range high: settling to 0.1 % of full scale", "ss, 1.62 V, 0 C and 70 C", CHAN),
    ("range_pm", "Range high: phase margin, differential loop", "each corner, worse of reset and integrate", CHAN),
    ("range_noise", "Range high: integrated output noise (estimate)", "each corner", CHAN),
    ("model_gain", "Model gain against the transistors, code 15", "each corner", "model"),
    ("inl_stretch", "INL over full scale, code 15 (32 steps)", "each corner", "model"),
]


class TableError(Exception):
    """The run's values or the limits cannot be read."""


def read_values(path):
    """{row: [(where, value, unit)]} from signoff's values.csv; fails on a missing
    file or header, a value that is not a finite number, or a row whose units differ."""
    try:
        with open(path, newline="") as f:
            rows = list(csv.reader(f))
    except OSError as exc:
        raise TableError(f"no values file {path}: {exc}") from exc
    if not rows or rows[0][:4] != ["row", "where", "value", "unit"]:
        raise TableError(f"{path}: not signoff's values.csv (header {rows[:1]})")
    out = {}
    for k, r in enumerate(rows[1:], start=2):
        if len(r) < 4:
            raise TableError(f"{path} line {k}: {len(r)} fields")
        try:
            v = float(r[2])
        except ValueError:
            raise TableError(f"{path} line {k}: value {r[2]!r} is not a number") from None
        if not math.isfinite(v):
            raise TableError(f"{path} line {k}: value {r[2]!r} is not finite")
        out.setdefault(r[0], []).append((r[1], v, r[3]))
    for name, vals in out.items():
        if len({u for _, _, u in vals}) != 1:
            raise TableError(f"{path}: row {name} has more than one unit")
    return out


def read_limits(paths):
    """{row: spec table} from the configurations' [[spec]] entries."""
    specs = {}
    for p in paths:
        with open(p, "rb") as f:
            for s in tomllib.load(f).get("spec", []):
                specs[s["name"]] = s
    return specs


def limit_text(spec):
    lo, hi = spec.get("min"), spec.get("max")
    if lo is not None and hi is not None:
        return f"{lo:g} to {hi:g}"
    if lo is not None:
        return f">= {lo:g}"
    if hi is not None:
        return f"<= {hi:g}"
    return "reported"


def fmt(v):
    return "" if v is None else f"{v:.4g}"


def summary(vals):
    """(least, value at tt or None, greatest) of a row's values."""
    xs = [v for _, v, _ in vals]
    # the tt run, with or without a row's parameters ("tt range=1.0")
    typ = [v for w, v, _ in vals if w.split()[0] == "tt"]
    return min(xs), (typ[0] if len(typ) == 1 else None), max(xs)


def table(values, specs):
    lines = ["| Characteristic | Conditions | Min | Typ | Max | Limit | Unit | Source |",
             "|---|---|---|---|---|---|---|---|"]
    for name, label, cond, source in ROWS:
        if name not in values:
            raise TableError(f"the run gave no value for row {name}")
        if name not in specs:
            raise TableError(f"row {name} is in no configuration")
        lo, typ, hi = summary(values[name])
        spec = specs[name]
        lim = limit_text(spec)
        if spec.get("stretch") and lim != "reported":
            lim += " (stretch)"
        lines.append(f"| {label} | {cond} | {fmt(lo)} | {fmt(typ)} | {fmt(hi)} | {lim} | "
                     f"{values[name][0][2]} | {source} |")
    return "\n".join(lines + ["", LEGEND])


def main(argv):
    if len(argv) < 2:
        print(__doc__)
        return 2
    values = Path(argv[2] if len(argv) > 2 else "build/signoff/pisco/spec/values.csv")
    try:
        body = table(read_values(values),
                     read_limits(["signoff/pisco.limits.toml", "signoff/pisco.toml"]))
    except (TableError, OSError, KeyError, tomllib.TOMLDecodeError) as exc:
        print(f"characteristics: {exc}")
        return 1
    return write_table("docs/datasheet.md", BEGIN, END,
                       "docs/characteristics.py from the run's spec/values.csv", argv[1], body,
                       "characteristics")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
