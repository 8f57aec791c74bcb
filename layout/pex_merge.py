"""The extracted netlist of a drawn block with its parallel fingers merged.

    python3 layout/pex_merge.py build/extracted/CELL.spice build/pex/CELL.spice

Magic extracts every finger of a multi-finger device as a device of its own
(the OTA's input pair alone comes back as over a hundred), which makes the
channel's transients two to three times slower than the schematic's. Fingers
of one model and length whose gate, body and the pair of drain and source are
the same nets are one device: they are written back as one line with their
widths and junction areas added and nf set to the number of fingers, so that
the model's width bin (W/nf) is the drawn finger's. A finger whose drain and
source come the other way round has its drain and source areas exchanged
first. Every other line (the parasitic capacitors, the subcircuit's head and
end) is copied unchanged, so the netlist keeps all of Magic's capacitance.
"""

import re
import sys
from collections import OrderedDict

SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15}
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class MergeError(Exception):
    """The netlist holds a line that this merge does not understand."""


def spice_number(text):
    """A SPICE number with its scale suffix (2.5k, 3meg, 1e-15)."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?", text.lower())
    if not m:
        raise MergeError(f"not a number: {text!r}")
    return float(m.group(1)) * SCALE.get(m.group(2), 1.0)


def parse_device(line):
    """(name, drain, gate, source, body, model, params) of a MOS subcircuit line."""
    tokens = line.split()
    plain = [t for t in tokens[1:] if "=" not in t]
    if len(plain) != 5:
        raise MergeError(f"not a four-terminal device line: {line}")
    params = {}
    for t in tokens[1 + len(plain):]:
        m = re.fullmatch(r"(\w+)=(\S+)", t)
        if not m:
            raise MergeError(f"unreadable parameter {t!r} in: {line}")
        params[m.group(1).lower()] = spice_number(m.group(2))
    if any("=" in t for t in tokens[1:1 + len(plain)]):
        raise MergeError(f"parameters before the model in: {line}")
    unknown = set(params) - set(SUMMED) - {"l", "nf"}
    if unknown or "w" not in params or "l" not in params:
        raise MergeError(f"parameters {sorted(unknown)} or a missing w or l in: {line}")
    return (tokens[0], *plain, params)


def fmt(value):
    return f"{value:.6g}"


def merge(text):
    """The netlist TEXT with its parallel MOS fingers merged (module docstring)."""
    out, groups, order = [], OrderedDict(), []
    for line in text.splitlines():
        if line.startswith("+"):
            raise MergeError("continuation lines are not expected in Magic's netlist")
        if re.match(r"x", line, re.IGNORECASE) and "sky130_fd_pr__" in line and "fet" in line:
            name, d, g, s, b, model, params = parse_device(line)
            key = (model.lower(), g, b, frozenset((d, s)), params["l"])
            if key not in groups:
                groups[key] = {"name": name, "d": d, "s": s, "g": g, "b": b, "model": model,
                               "params": dict.fromkeys(SUMMED, 0.0), "l": params["l"], "nf": 0}
                order.append(key)
                out.append(key)
            grp = groups[key]
            flipped = d != grp["d"]
            for p in SUMMED:
                src = SWAPPED[p] if flipped and p in SWAPPED else p
                grp["params"][p] += params.get(src, 0.0)
            grp["nf"] += int(params.get("nf", 1))
        else:
            out.append(line)
    lines = []
    for item in out:
        if isinstance(item, tuple):
            grp = groups[item]
            p = grp["params"]
            lines.append(f"{grp['name']} {grp['d']} {grp['g']} {grp['s']} {grp['b']} {grp['model']} "
                         f"ad={fmt(p['ad'])} pd={fmt(p['pd'])} as={fmt(p['as'])} ps={fmt(p['ps'])} "
                         f"w={fmt(p['w'])} l={fmt(grp['l'])} nf={grp['nf']}")
        else:
            lines.append(item)
    if not order:
        raise MergeError("no MOS device found")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 3:
        print("usage: pex_merge.py EXTRACTED.spice MERGED.spice", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as f:
            text = f.read()
        merged = merge(text)
    except (OSError, MergeError) as exc:
        print(f"pex_merge: {exc}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as f:
        f.write(f"* {argv[1]} with its parallel fingers merged by layout/pex_merge.py\n")
        f.write(merged)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
