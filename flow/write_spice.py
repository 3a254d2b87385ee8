#!/usr/bin/env python3
"""Writes the routed wake_seq (the flow's 6_final.v) as the SPICE subcircuit wake_seq_cells.

Each instance becomes an X line of its kit cell, with the pins in the order of
the kit's own .subckt line (read from $PDK_ROOT at run time) and the cell's
VDD and VSS on the subcircuit's supplies. Cells whose kit subcircuit holds no
device are left out; the output says how many. The same netlist gives the
same bytes. It writes build/flow/wake_seq_cells.sp; the committed copy in
ip/ is that file, copied by hand, so that signoff's rebuilt check compares
the two.
"""

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLIST = "build/flow/results/ihp-sg13g2/wake_seq/base/6_final.v"
KIT_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice"
OUTPUT = "build/flow/wake_seq_cells.sp"
SUBCKT = "wake_seq_cells"
PORTS = {"CLK": "clk", "RST_N": "rst_n", "PD": "pd", "FC": "fc"}
SUPPLIES = ("VDD", "VSS")

# Kit output pins, which may be left open (Q_N); any other open pin is a floating input
OUTPUTS = {"Q", "Q_N", "X", "Y", "Z", "L_HI", "L_LO", "GCLK"}

TOKEN = re.compile(
    r"\\(?P<escaped>\S+)"
    r"|(?P<name>[A-Za-z_][A-Za-z0-9_$]*)"
    r"|(?P<constant>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_]+|\d+)"
    r"|(?P<mark>[(),;.:\[\]{}=])"
)


def fail(message):
    print(f"write_spice: {message}", file=sys.stderr)
    sys.exit(1)


def kit_cells():
    """Pin order of every kit cell, and whether its subcircuit holds a device."""
    if "PDK_ROOT" not in os.environ:
        fail("PDK_ROOT is not set")
    files = sorted((Path(os.environ["PDK_ROOT"]) / KIT_SPICE).glob("*.spice"))
    if not files:
        fail(f"no kit SPICE in $PDK_ROOT/{KIT_SPICE}")
    cells = {}
    current = None
    for path in files:
        for line in path.read_text().splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1]
                cells[current] = {"pins": words[2:], "devices": 0}
            elif keyword == ".ends":
                current = None
            elif current and keyword[0] in "xmdrcq":
                cells[current]["devices"] += 1
    return cells


def tokens(text):
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.S)
    position = 0
    for match in TOKEN.finditer(text):
        if text[position:match.start()].strip():
            fail(f"cannot read '{text[position:match.start()].strip()[:40]}' in the netlist")
        position = match.end()
        kind = match.lastgroup
        yield kind, match[kind]
    if text[position:].strip():
        fail("cannot read the end of the netlist")


class Reader:
    def __init__(self, text):
        self.items = list(tokens(text))
        self.index = 0

    def peek(self):
        return self.items[self.index] if self.index < len(self.items) else (None, None)

    def take(self, expected=None):
        kind, value = self.peek()
        if kind is None or (expected and value != expected):
            fail(f"expected '{expected}' in the netlist, found '{value}'")
        self.index += 1
        return kind, value

    def identifier(self):
        kind, value = self.take()
        if kind not in ("name", "escaped"):
            fail(f"expected a name in the netlist, found '{value}'")
        if self.peek()[1] == "[":
            self.take("[")
            bit = self.take()[1]
            self.take("]")
            value = f"{value}[{bit}]"
        return value

    def skip_statement(self):
        while self.take()[1] != ";":
            pass


def read_netlist(path):
    """Top module's ports, instances (master, name, pins) and net aliases."""
    reader = Reader(path.read_text())
    reader.take("module")
    top = reader.identifier()
    ports = []
    reader.take("(")
    while reader.peek()[1] != ")":
        ports.append(reader.identifier())
        if reader.peek()[1] == ",":
            reader.take(",")
    reader.take(")")
    reader.take(";")
    instances = []
    aliases = []
    while True:
        kind, value = reader.peek()
        if value == "endmodule":
            break
        if value in ("input", "output", "inout", "wire"):
            if reader.items[reader.index + 1][1] == "[":
                fail(f"bus declaration in {path.name}; only bit-blasted netlists are read")
            reader.skip_statement()
        elif value == "assign":
            reader.take()
            left = reader.identifier()
            reader.take("=")
            if reader.peek()[0] == "constant":
                fail(f"'{left}' is tied to a constant by assign; the netlist needs tie cells")
            aliases.append((left, reader.identifier()))
            reader.take(";")
        elif kind in ("name", "escaped"):
            master = reader.identifier()
            name = reader.identifier()
            pins = {}
            reader.take("(")
            while reader.peek()[1] != ")":
                reader.take(".")
                pin = reader.identifier()
                reader.take("(")
                if reader.peek()[1] == ")":
                    net = None
                elif reader.peek()[0] == "constant":
                    fail(f"{name}.{pin} is tied to a constant; the netlist needs tie cells")
                else:
                    net = reader.identifier()
                reader.take(")")
                pins[pin] = net
                if reader.peek()[1] == ",":
                    reader.take(",")
            reader.take(")")
            reader.take(";")
            instances.append((master, name, pins))
        else:
            fail(f"unexpected '{value}' in {path.name}")
    return top, ports, instances, aliases


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.replace("]", ""))


def node_name(name):
    # A node such as "00" would read as ground, so every node starts with a letter
    safe = spice_name(name)
    return safe if safe[:1].isalpha() else "n" + safe


def main():
    parser = argparse.ArgumentParser(description="6_final.v of wake_seq as a SPICE subcircuit of kit cells")
    parser.add_argument("netlist", nargs="?", default=ROOT / NETLIST, type=Path)
    parser.add_argument("-o", "--output", default=ROOT / OUTPUT, type=Path)
    arguments = parser.parse_args()
    netlist = arguments.netlist.resolve()
    if not netlist.is_file():
        fail(f"missing {netlist}; run flow/run_flow.sh first")
    cells = kit_cells()
    top, ports, instances, aliases = read_netlist(netlist)
    if sorted(ports) != sorted(PORTS.values()):
        fail(f"{top} has ports {ports}, expected {sorted(PORTS.values())}")

    # Nets: ports by the subcircuit's names, aliases merged, the rest made SPICE-safe
    alias = {}

    def root(net):
        while net in alias:
            net = alias[net]
        return net

    for left, right in aliases:
        a, b = root(left), root(right)
        if a != b:
            if a in ports:
                a, b = b, a
            alias[a] = b
    nodes = {net: port for port, net in PORTS.items()}
    taken = {port.lower() for port in PORTS} | {supply.lower() for supply in SUPPLIES}

    def node(net):
        net = root(net)
        if net not in nodes:
            candidate = node_name(net)
            if candidate.lower() in taken:
                fail(f"net '{net}' clashes with another as '{candidate}'")
            taken.add(candidate.lower())
            nodes[net] = candidate
        return nodes[net]

    lines = []
    left_out = {}
    names = set()
    for master, name, pins in instances:
        if master not in cells:
            fail(f"{name}: {master} is not a kit cell")
        if not cells[master]["devices"]:
            left_out[master] = left_out.get(master, 0) + 1
            continue
        unknown = set(pins) - set(cells[master]["pins"])
        if unknown:
            fail(f"{name}: {master} has no pin {', '.join(sorted(unknown))}")
        instance = "X" + spice_name(name)
        if instance.lower() in names:
            fail(f"instance '{name}' clashes with another as '{instance}'")
        names.add(instance.lower())
        connections = []
        for pin in cells[master]["pins"]:
            if pin in SUPPLIES:
                connections.append(pin)
            elif pins.get(pin):
                connections.append(node(pins[pin]))
            elif pin in OUTPUTS:
                connections.append(node(f"{name}_{pin}_open"))
            else:
                fail(f"{name}: input {pin} of {master} is not connected")
        lines.append(f"{instance} {' '.join(connections)} {master}")

    source = netlist.relative_to(ROOT) if netlist.is_relative_to(ROOT) else netlist.name
    summary = ", ".join(f"{count} {master}" for master, count in sorted(left_out.items())) or "none"
    text = "\n".join([
        f"* {SUBCKT}: the routed wake_seq as kit standard cells",
        f"* Generated by flow/write_spice.py from {source}; do not edit.",
        f"* Cell pin order from $PDK_ROOT/{KIT_SPICE}/*.spice.",
        "* Fill cells are not in the netlist (the flow writes it without physical-only cells);",
        f"* left out here, cells without devices: {summary}.",
        f".subckt {SUBCKT} {' '.join(PORTS)} {' '.join(SUPPLIES)}",
        *lines,
        f".ends {SUBCKT}",
        "",
    ])
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(text)
    shown = arguments.output.resolve()
    shown = shown.relative_to(ROOT) if shown.is_relative_to(ROOT) else shown
    print(f"wrote {shown}: {len(lines)} cells")


if __name__ == "__main__":
    main()
