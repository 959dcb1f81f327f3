"""Writes a mapped Yosys netlist as a SPICE subcircuit of kit standard cells.

Each cell's pins are placed in the order of the kit's own subcircuit, buses
become one node a bit (n_counts[3] is n_counts_3, ports from the top bit
down), and every `assign` becomes a small resistor, since SPICE has no aliases.
"""

import re
import sys
from pathlib import Path

CONSTANT = r"\d*'[bhd][0-9a-fA-FxXzZ_]+"

HEADER = re.compile(r"^\s*module\s+(\w+)\s*\(([^)]*)\)\s*;", re.M)
DECLARATION = re.compile(r"^\s*(input|output|inout|wire)\s+(?:\[\s*(\d+)\s*:\s*(\d+)\s*\]\s+)?"
                         r"(\\\S+\s|[A-Za-z_][\w$]*)\s*;", re.M)
INSTANCE = re.compile(r"^\s*(sg13g2_\w+)\s+(\S+)\s*\((.*?)\);", re.S | re.M)
PIN = re.compile(r"\.(\w+)\s*\(([^()]*)\)")
ASSIGN = re.compile(r"^\s*assign\s+(.*?)\s*=\s*(.*?)\s*;\s*$", re.M)


class NetlistError(Exception):
    pass


def kit_ports(kit_spice):
    ports = {}
    for line in Path(kit_spice).read_text().splitlines():
        if line.lower().startswith(".subckt"):
            fields = line.split()
            ports[fields[1]] = fields[2:]
    return ports


def plain(name):
    return name.strip().lstrip("\\").strip()


class Netlist:
    def __init__(self, text, source):
        self.source = source
        self.widths = {}
        self.directions = {}
        for kind, high, low, name in DECLARATION.findall(text):
            name = plain(name)
            if high:
                if int(low) != 0:
                    raise NetlistError(f"{source}: bus {name} does not end at bit 0")
                self.widths[name] = int(high) + 1
            else:
                self.widths.setdefault(name, 0)
            if kind != "wire":
                self.directions[name] = kind
        self.spice_names = {}

    def node(self, name, bit=None):
        if bit is not None and self.widths.get(name, 0) == 0:
            raise NetlistError(f"{self.source}: {name}[{bit}] selects a bit of a scalar")
        text = name if bit is None else f"{name}_{bit}"
        spice = re.sub(r"[^\w]", "_", text)
        other = self.spice_names.setdefault(spice, text)
        if other != text:
            raise NetlistError(f"{self.source}: {other} and {text} both become {spice}")
        return spice

    def constant(self, text):
        size, value = text.split("'")
        base, digits = value[0], value[1:].replace("_", "")
        if re.search(r"[xXzZ]", digits):
            raise NetlistError(f"{self.source}: undefined constant {text}")
        number = int(digits, {"b": 2, "h": 16, "d": 10}[base])
        width = int(size) if size else 32
        return ["VDD" if (number >> k) & 1 else "VSS" for k in reversed(range(width))]

    def term(self, text):
        """The nodes of one term, top bit first."""
        text = text.strip()
        if re.fullmatch(CONSTANT, text):
            return self.constant(text)
        match = re.fullmatch(r"(\\\S+|[A-Za-z_][\w$]*)\s*(?:\[\s*(\d+)\s*\])?", text)
        if not match:
            raise NetlistError(f"{self.source}: cannot read {text!r}")
        name = plain(match.group(1))
        if name not in self.widths:
            raise NetlistError(f"{self.source}: {name} is not declared")
        width = self.widths[name]
        if match.group(2) is not None:
            bit = int(match.group(2))
            if bit >= max(width, 1):
                raise NetlistError(f"{self.source}: {name}[{bit}] is out of range")
            return [self.node(name, bit)]
        if width == 0:
            return [self.node(name)]
        return [self.node(name, k) for k in reversed(range(width))]

    def expression(self, text):
        """The nodes of a term or a concatenation, top bit first."""
        text = text.strip()
        if text.startswith("{"):
            if not text.endswith("}"):
                raise NetlistError(f"{self.source}: cannot read {text!r}")
            nodes = []
            for part in self.split(text[1:-1]):
                nodes += self.expression(part)
            return nodes
        return self.term(text)

    def split(self, text):
        parts, depth, start = [], 0, 0
        for k, character in enumerate(text):
            if character == "{":
                depth += 1
            elif character == "}":
                depth -= 1
            elif character == "," and depth == 0:
                parts.append(text[start:k])
                start = k + 1
        parts.append(text[start:])
        return [p for p in parts if p.strip()]


def convert(verilog, kit_spice):
    text = re.sub(r"/\*.*?\*/", "", Path(verilog).read_text(), flags=re.S)
    header = HEADER.search(text)
    if not header:
        raise NetlistError(f"{verilog}: no module header")
    if len(HEADER.findall(text)) != 1:
        raise NetlistError(f"{verilog}: more than one module")
    module = header.group(1)
    netlist = Netlist(text, verilog)
    library = kit_ports(kit_spice)

    ports = []
    for name in (plain(p) for p in header.group(2).split(",")):
        if name not in netlist.directions:
            raise NetlistError(f"{verilog}: port {name} has no direction")
        ports += netlist.term(name)

    lines = [f"* {module}: generated by syn/spice_netlist.py from {Path(verilog).name}, do not edit",
             f".subckt {module} {' '.join(ports)} VDD VSS"]
    count = 0
    for cell, name, body in INSTANCE.findall(text):
        if cell not in library:
            raise NetlistError(f"{verilog}: cell {cell} is not in the kit's SPICE")
        pins = {}
        for pin, connection in PIN.findall(body):
            nodes = netlist.expression(connection)
            if len(nodes) != 1:
                raise NetlistError(f"{verilog}: {name}.{pin} is {len(nodes)} bits wide")
            pins[pin] = nodes[0]
        pins.update(VDD="VDD", VSS="VSS")
        missing = [p for p in library[cell] if p not in pins]
        if missing:
            raise NetlistError(f"{verilog}: {name} ({cell}) leaves {', '.join(missing)} open")
        instance = re.sub(r"[^\w]", "_", plain(name))
        lines.append(f"X{instance} {' '.join(pins[p] for p in library[cell])} {cell}")
        count += 1
    assigned = 0
    for left, right in ASSIGN.findall(text):
        left_nodes, right_nodes = netlist.expression(left), netlist.expression(right)
        if len(left_nodes) != len(right_nodes):
            raise NetlistError(f"{verilog}: assign {left} = {right} joins unequal widths")
        for a, b in zip(left_nodes, right_nodes):
            lines.append(f"Rassign{assigned} {a} {b} 1")
            assigned += 1
    if count == 0:
        raise NetlistError(f"{verilog}: no cell instances found")
    if len(ASSIGN.findall(text)) != text.count("assign "):
        raise NetlistError(f"{verilog}: an assign statement could not be read")
    lines.append(f".ends {module}")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: spice_netlist.py NETLIST.v KIT.spice OUT.spice")
    try:
        spice = convert(sys.argv[1], sys.argv[2])
    except NetlistError as error:
        raise SystemExit(str(error))
    Path(sys.argv[3]).write_text(spice)
