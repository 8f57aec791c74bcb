"""Write the README's table of the drawn blocks from their sign-off runs.

Usage: python3 docs/drawn.py RUN_LABEL [SIGNOFF_DIR]
Reads SIGNOFF_DIR/NAME/report.json and SIGNOFF_DIR/NAME/spec/table.md (default
build/signoff, which `signoff run signoff/NAME.toml` leaves) for each drawn block
and writes one row per block into README.md between <!-- drawn:begin --> and
<!-- drawn:end -->, under a line naming the run. A missing report, check, figure
or row fails.
"""

import json
import sys
from pathlib import Path

from results import write_table

BEGIN, END = "<!-- drawn:begin -->", "<!-- drawn:end -->"
BLOCKS = ["pisco_ota", "pisco_cmfb", "pisco_flip", "pisco_bias", "pisco_trimcap", "pisco_trimdec",
          "pisco_phase", "pisco_hold", "pisco_range"]
CHECKS = ["drc", "lvs", "pex", "spec", "faults"]


class DrawnError(Exception):
    """A drawn block's run cannot be read."""


def block_row(run_dir, name):
    """The table row of one drawn block's sign-off run."""
    try:
        report = json.loads((run_dir / name / "report.json").read_text())
        table = (run_dir / name / "spec" / "table.md").read_text().strip().splitlines()
    except (OSError, ValueError) as exc:
        raise DrawnError(f"{name}: {exc}") from exc
    checks = report.get("checks", {})
    status = {}
    for check in CHECKS:
        if check not in checks or "status" not in checks[check]:
            raise DrawnError(f"{name}: the report has no {check} check")
        status[check] = checks[check]["status"]
    figures = report.get("figures", {})
    try:
        area = float(figures[f"{name}.area_um2"])
        wiring = float(figures[f"{name}.wiring_fF"])
    except (KeyError, TypeError, ValueError) as exc:
        raise DrawnError(f"{name}: area or wiring figure missing or garbled: {exc}") from exc
    rows = [ln for ln in table[2:] if ln.startswith("|")]
    if len(table) < 3 or not table[0].startswith("| Row") or not rows:
        raise DrawnError(f"{name}: no row in its spec table")
    verdict = report.get("verdict")
    if not verdict:
        raise DrawnError(f"{name}: the report has no verdict")
    lines = []
    for k, line in enumerate(rows):
        cells = [c.strip() for c in line.strip("|").split("|")]
        if len(cells) != 8:
            raise DrawnError(f"{name}: unreadable spec row: {line}")
        row, limit, worst, unit, where = cells[:5]
        if k == 0:
            lines.append(f"| {name} | {area:.0f} | {wiring:.0f} | {status['drc']} | {status['lvs']} | "
                         f"{row} | {limit} | {worst} {unit} ({where}) | {status['faults']} | {verdict} |")
        else:
            # a block's further rows: its own line, the block's columns left empty
            lines.append(f"| | | | | | {row} | {limit} | {worst} {unit} ({where}) | | |")
    return "\n".join(lines)


def table(run_dir):
    head = ["| Block | Area (um2) | Wiring (fF) | DRC | LVS | Rows of the block alone (extracted) "
            "| Limit | Worst | Faults | Verdict |",
            "|---|---|---|---|---|---|---|---|---|---|"]
    return "\n".join(head + [block_row(run_dir, b) for b in BLOCKS])


def main(argv):
    if len(argv) < 2:
        print(__doc__)
        return 2
    run_dir = Path(argv[2] if len(argv) > 2 else "build/signoff")
    try:
        body = table(run_dir)
    except DrawnError as exc:
        print(f"drawn.py: {exc}")
        return 1
    return write_table("README.md", BEGIN, END,
                       "docs/drawn.py from the runs' report.json and spec/table.md", argv[1], body,
                       "drawn-block")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
