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
end) is copied unchanged, but for one capacitance that Magic counts twice.

The MIM's top-plate metal4 lies over the plate's capm, which is on the top
plate's own net and stands between that metal4 and the bottom plate's metal3.
Magic's sky130A tech file counts capm as metal3 and adds metal4-over-metal3
overlap there (defaultoverlap allm4 metal4 allm3 metal3, 84.03 aF/um2) between
the two plates, on top of the kit's model, whose area term camimc holds the
whole plate-to-plate capacitance: about 4 % of every MIM, counted twice
(notes/layout-mim-overlap.md). For each MIM this step takes that overlap,
84.03 aF/um2 times the kit generator's top-plate metal4 ((w - 0.39) x (l - 0.39)
um, inset 0.195 um from capm), out of the capacitance between its two plate
nets; the plates' edge fringe, which may be partly real, stays. A pair of nets
whose extracted capacitance is less than the overlap to be taken out fails: the
plate was not drawn as the generator draws it.
"""

import re
import sys
from collections import OrderedDict

SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15}
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
# metal4 over metal3 (aF/um2) in the kit's Magic tech file, and the inset of the
# generator's top-plate metal4 from the MIM's capm on each side (um)
M4_OVER_M3 = 84.03e-18
M4_INSET = 0.195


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


def mim_overlap(w, l):
    """The metal4-over-metal3 overlap (F) that Magic adds across a w x l um MIM."""
    return M4_OVER_M3 * (w - 2 * M4_INSET) * (l - 2 * M4_INSET)


def remove_mim_overlap(text):
    """TEXT with each MIM's double-counted overlap taken out of the capacitance between
    its plate nets (module docstring); returns the text and the total taken out (F)."""
    due = OrderedDict()
    for line in text.splitlines():
        tokens = line.split()
        if tokens and re.match(r"x", tokens[0], re.IGNORECASE) and "sky130_fd_pr__cap_mim_m3_1" in tokens:
            if len(tokens) < 4 or tokens[3] != "sky130_fd_pr__cap_mim_m3_1":
                raise MergeError(f"not a two-terminal MIM line: {line}")
            params = {}
            for t in tokens[4:]:
                m = re.fullmatch(r"(\w+)=(\S+)", t)
                if not m:
                    raise MergeError(f"unreadable parameter {t!r} in: {line}")
                params[m.group(1).lower()] = spice_number(m.group(2))
            if set(params) != {"w", "l"}:
                raise MergeError(f"a MIM line with other parameters than w and l: {line}")
            pair = frozenset(tokens[1:3])
            if len(pair) != 2:
                continue
            due[pair] = due.get(pair, 0.0) + mim_overlap(params["w"], params["l"])
    lines, found = [], {}
    for line in text.splitlines():
        tokens = line.split()
        if tokens and tokens[0].lower().startswith("c") and len(tokens) == 4 and frozenset(tokens[1:3]) in due:
            pair = frozenset(tokens[1:3])
            if pair in found:
                raise MergeError(f"two capacitors between {' and '.join(sorted(pair))}")
            value = spice_number(tokens[3])
            found[pair] = value
            rest = value - due[pair]
            if rest < 0:
                raise MergeError(f"{tokens[0]} between {' and '.join(sorted(pair))} holds {value * 1e15:.3f} fF, "
                                 f"less than the {due[pair] * 1e15:.3f} fF of MIM overlap to take out")
            lines.append(f"{tokens[0]} {tokens[1]} {tokens[2]} {fmt(rest)}")
        else:
            lines.append(line)
    for pair in due:
        if pair not in found:
            raise MergeError(f"no capacitor between {' and '.join(sorted(pair))}, across a MIM")
    return "\n".join(lines) + "\n", sum(due.values())


def main(argv):
    if len(argv) != 3:
        print("usage: pex_merge.py EXTRACTED.spice MERGED.spice", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as f:
            text = f.read()
        merged, taken = remove_mim_overlap(merge(text))
    except (OSError, MergeError) as exc:
        print(f"pex_merge: {exc}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as f:
        f.write(f"* {argv[1]} with its parallel fingers merged and {taken * 1e15:.2f} fF of MIM "
                f"overlap counted twice taken out, by layout/pex_merge.py\n")
        f.write(merged)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
