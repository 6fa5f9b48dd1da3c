"""Capacitance of the drawn core's buses and hold-capacitor nodes, from its extracted netlist."""

import os
import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

FREQUENCY = 1e6
CELLS = 8
PAIRS = {"bus": ("BUSP", "BUSN"), "write": ("INP", "INN")}
CLOCKS = [*(f"wr{cell}" for cell in range(CELLS)), *(f"rd{cell}" for cell in range(CELLS)), "eq"]


class NetlistError(Exception):
    pass


def read_capacitors(text, cell="delay_core"):
    """{net: {other net: farads}} from the C lines of one subcircuit, both directions."""
    body = re.search(rf"(?ims)^\.subckt\s+{cell}\b(.*?)^\.ends", text)
    if not body:
        raise NetlistError(f"no subcircuit {cell}")
    found = defaultdict(lambda: defaultdict(float))
    for line in body[1].splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("c"):
            continue
        if len(words) < 4:
            raise NetlistError(f"capacitor line not understood: {line}")
        first, second, value = words[1], words[2], spice_number(words[3])
        found[first][second] += value
        found[second][first] += value
    if not found:
        raise NetlistError(f"{cell} holds no capacitor")
    return found


def spice_number(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa]?)", word.lower())
    if not match:
        raise NetlistError(f"not a number: {word}")
    scale = {"": 1, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
    return float(match[1]) * scale[match[2]]


def wiring_figures(capacitors, ground="VSS"):
    """Wiring to ground and to the pair's other net for both pairs, and the hold-capacitor nodes' totals."""
    figures = {}
    for name, (positive, negative) in PAIRS.items():
        for side in (positive, negative):
            if side not in capacitors:
                raise NetlistError(f"net {side} has no capacitance")
            figures[f"{side.lower()}_ground_ff"] = capacitors[side].get(ground, 0.0) * 1e15
            figures[f"{side.lower()}_wire_ff"] = sum(capacitors[side].values()) * 1e15
        figures[f"{name}_mutual_ff"] = capacitors[positive].get(negative, 0.0) * 1e15
    nodes = {}
    for cell in range(CELLS):
        for half in "pn":
            net = next((net for net in capacitors if net.lower() == f"xc{cell}_cap{half}"), None)
            if net is None:
                raise NetlistError(f"hold node of cell {cell}, side {half}, not found")
            nodes[cell, half] = sum(capacitors[net].values()) * 1e15
    figures["node_wire_max_ff"] = max(nodes.values())
    figures["node_wire_min_ff"] = min(nodes.values())
    figures["node_pn_ff"] = max(abs(nodes[cell, "p"] - nodes[cell, "n"]) for cell in range(CELLS))
    return figures


def ac_deck(header, netlist, vdd):
    """Every switch off and the bus driven in antiphase, so each side reads Cground + 2 Cmutual +
    devices, as a charge-sharing read sees it. The second run drives BUSP alone."""
    ports = " ".join(["inp", "inn", "busp", "busn", *CLOCKS, "0"])
    clocks = "\n".join(f"V{name} {name} 0 0" for name in CLOCKS)
    return f"""* delay_core bus capacitance, switches off
.include {header}
.include {netlist}
XCORE {ports} delay_core
{clocks}
VINP inp 0 {0.42 * vdd:.4f}
VINN inn 0 {0.42 * vdd:.4f}
VBUSP busp 0 {0.35 * vdd:.4f} ac 1
VBUSN busn 0 {0.35 * vdd:.4f} ac 1 180
.ac lin 1 {FREQUENCY:g} {FREQUENCY:g}
.control
set num_threads=1
run
let cp = abs(imag(i(vbusp))) / (2 * pi * {FREQUENCY:g})
let cn = abs(imag(i(vbusn))) / (2 * pi * {FREQUENCY:g})
print cp cn
alter @vbusn[acmag] = 0
run
let sp = abs(imag(i(vbusp))) / (2 * pi * {FREQUENCY:g})
print sp
.endc
.end
"""


def parse_ac(text):
    values = {}
    for name in ("cp", "cn", "sp"):
        match = re.search(rf"(?m)^{name}\s*=\s*([-+0-9.eE]+)", text)
        if not match:
            raise NetlistError(f"ngspice printed no {name}")
        values[name] = float(match[1])
    return values


def bus_figures(values):
    return {"bus_ff": max(values["cp"], values["cn"]) * 1e15, "busp_ff": values["cp"] * 1e15,
            "busn_ff": values["cn"] * 1e15, "busp_alone_ff": values["sp"] * 1e15}


def main():
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    figures = wiring_figures(read_capacitors(netlist.read_text()))
    deck = folder / "core_caps.spice"
    deck.write_text(ac_deck(header, netlist, vdd))
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder)
    (folder / "core_caps.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"(?im)^error", run.stdout + run.stderr):
        sys.exit(f"ngspice failed on {deck}")
    figures.update(bus_figures(parse_ac(run.stdout)))
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
