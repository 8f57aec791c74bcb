"""MOSFETs of a cell found by their nets.

A bench that reads a device's operating point must name the device, and an
extracted netlist renumbers devices (X0, X1, ...) and may exchange a device's
drain and source; a wide device may also come back as several in parallel. The
schematic's and the extracted netlist's nets carry the same names, so a device
is found by its model, its gate net and the unordered pair of its drain and
source nets, and every match is returned.
"""

import re


class NetlistError(Exception):
    """The netlist does not hold what the bench asks for."""


def logical_lines(text):
    """Lines with `+` continuations joined and comments dropped."""
    out = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not out:
                raise NetlistError("a continuation line opens the netlist")
            out[-1] += " " + line.lstrip()[1:]
        else:
            out.append(line.strip())
    return out


def subckt_body(text, name):
    """The lines between `.subckt NAME` and its `.ends`; exactly one such subcircuit."""
    lines = logical_lines(text)
    starts = [k for k, ln in enumerate(lines)
              if re.match(rf"\.subckt\s+{re.escape(name)}(\s|$)", ln, re.IGNORECASE)]
    if len(starts) != 1:
        raise NetlistError(f"expected one .subckt {name}, found {len(starts)}")
    body = []
    for ln in lines[starts[0] + 1:]:
        if re.match(r"\.ends\b", ln, re.IGNORECASE):
            return body
        body.append(ln)
    raise NetlistError(f".subckt {name} has no .ends")


def mosfets(body, model):
    """(instance, drain, gate, source, body) of each instance of the kit's MOS
    subcircuit MODEL, all lower case."""
    found = []
    for ln in body:
        tokens = ln.lower().split()
        if not tokens or tokens[0][0] != "x":
            continue
        plain = [t for t in tokens[1:] if "=" not in t]
        if len(plain) == 5 and plain[4] == model.lower():
            found.append((tokens[0], *plain[:4]))
    return found


def find(text, subckt, model, gate, ends):
    """Instance names in SUBCKT of MODEL whose gate is GATE and whose drain and
    source are the two nets ENDS, in either order. Fails when there is none."""
    want = sorted(n.lower() for n in ends)
    if len(want) != 2:
        raise NetlistError(f"ends must be two nets, got {ends}")
    hits = [m[0] for m in mosfets(subckt_body(text, subckt), model)
            if m[2] == gate.lower() and sorted((m[1], m[3])) == want]
    if not hits:
        raise NetlistError(f"no {model} in {subckt} with gate {gate} between {ends[0]} and {ends[1]}")
    return hits
