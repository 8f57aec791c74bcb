"""ota: the deck benches/ota.sp, with its device figures written in (command bench).

The deck reads the tail device's current and the margins Vds - Vdsat of the tail
and of the output stack. Those devices are found in pisco_ota by their nets
(netlist_devices), in the schematic or the extracted netlist that signoff gives,
and every parallel piece of a device is read: the tail current is their sum, a
margin the smallest of them. The deck's own figures (a0_db, ugf_mhz, pm_ugf_deg,
itail_ua, vcmfb_v, in_margin_mv, out_margin_mv) are printed as it prints them. The
deck's operating points start with its phase generator awake in integrate
(pisco_ac.awake_start), since its rest latch holds either state with the clock at DC.
"""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import netlist_devices as nd  # noqa: E402
import pisco_ac as ac  # noqa: E402

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
MARK = "* device figures, written in here by benches/ota_bench.py"
# the output stack of instance xotb: (label, model, gate, drain and source)
STACK = [
    ("sink_p", NFET, "vcmfb", ("fold_p", "vss")),
    ("sink_n", NFET, "vcmfb", ("fold_n", "vss")),
    ("ncas_p", NFET, "vbnc", ("outp", "fold_p")),
    ("ncas_n", NFET, "vbnc", ("outn", "fold_n")),
    ("pcas_p", PFET, "vbpc", ("outp", "src_p")),
    ("pcas_n", PFET, "vbpc", ("outn", "src_n")),
    ("src_p", PFET, "vbp", ("src_p", "vdd")),
    ("src_n", PFET, "vbp", ("src_n", "vdd")),
]
TAIL = (PFET, "vbp", ("tail", "vdd"))
FIGURES = ["itail_ua", "vcmfb_v", "a0_db", "ugf_mhz", "pm_ugf_deg", "in_margin_mv", "out_margin_mv"]


def param(inst, model, name, instance_of):
    return f"@m.{instance_of}.{inst}.m{model}[{name}]"


def margin_lines(var, insts, model, instance_of):
    """Control lines that set VAR (V) to the smallest |Vds| - Vdsat of INSTS."""
    lines = [f"let {var} = 1e9"]
    for inst in insts:
        vds = param(inst, model, "vds", instance_of)
        vdsat = param(inst, model, "vdsat", instance_of)
        lines += [f"let mg = abs({vds}) - {vdsat}",
                  f"if mg < {var}", f"  let {var} = mg", "end"]
    return lines


def device_lines(cells):
    """The control lines that the deck's mark stands for."""
    model, gate, ends = TAIL
    tail = nd.find(cells, "pisco_ota", model, gate, ends)
    lines = ["let itail = 0"]
    lines += [f"let itail = itail + abs({param(t, model, 'id', 'xota')})*1e6" for t in tail]
    lines += margin_lines("inm", tail, model, "xota")
    lines.append("let inm = inm*1e3")
    lines.append("let outm = 1e9")
    for label, model, gate, ends in STACK:
        lines += margin_lines(f"m_{label}", nd.find(cells, "pisco_ota", model, gate, ends), model, "xotb")
        lines += [f"if m_{label} < outm", f"  let outm = m_{label}", "end"]
    lines.append("let outm = outm*1e3")
    lines.append('echo "info: margins (V, xotb: outp high, outn low) '
                 + " ".join(f"{lb} $&m_{lb}" for lb, *_ in STACK) + '"')
    return lines


def build_deck(deck_text, cells, header, netlist):
    """The deck with the kit's header and the cells included after its title and
    the device lines in place of its one mark."""
    lines = deck_text.splitlines()
    marks = [k for k, ln in enumerate(lines) if ln.startswith(MARK)]
    if len(marks) != 1:
        raise ac.SimError(f"benches/ota.sp: expected one line starting '{MARK}', found {len(marks)}")
    k = marks[0]
    lines[k:k + 1] = device_lines(cells)
    lines[1:1] = [f".include {header}", f".include {netlist}"]
    return "\n".join(lines) + "\n"


def read_figures(log):
    """The deck's `name = number` lines for FIGURES; every one must be there once."""
    found = {}
    with open(log) as f:
        for line in f:
            m = re.match(r"\s*(\w+)\s*=\s*(\S+)\s*$", line)
            if m and m.group(1) in FIGURES:
                if m.group(1) in found:
                    raise ac.SimError(f"{log}: {m.group(1)} printed twice")
                found[m.group(1)] = float(m.group(2))
    missing = [f for f in FIGURES if f not in found]
    if missing:
        raise ac.SimError(f"{log}: the deck printed no {', '.join(missing)} (see its ERROR line)")
    return found


def main():
    try:
        bench = ac.Bench()
        with open(bench.netlist) as f:
            cells = f.read()
        with open(os.path.join(bench.root, "benches", "ota.sp")) as f:
            deck_text = f.read()
        text = build_deck(deck_text, cells, bench.header, bench.netlist)
        # every operating point started with the phase generator awake in integrate: its
        # rest latch holds either state with the clock at DC (the deck checks the phases)
        text = ac.awake_start(bench, "ota_start", text)
        figs = read_figures(bench.run("ota", text))
    except (ac.SimError, nd.NetlistError, OSError, ValueError) as exc:
        print(f"ota: {exc}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {figs[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
