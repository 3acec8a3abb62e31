#!/usr/bin/env python3
"""Write a Yosys gate netlist of kit standard cells as one SPICE subcircuit."""

import argparse
import re
import sys
from collections import Counter
from pathlib import Path

PORTS = [
    ("clk", 1), ("rst_n", 1), ("comp", 1), ("code", 10), ("done", 1), ("cal_done", 1),
    ("top_en", 1), ("samp_en", 1), ("comp_clk", 1), ("up", 9), ("dn", 9), ("mid", 9),
    ("mid_s", 1), ("trim", 6), ("trim_n", 6),
]
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}
MOS_MODEL = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$")

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<escaped>\\\S+)
  | (?P<const>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+)
  | (?P<number>\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]{},;.:=#])
""", re.VERBOSE)


class NetlistError(Exception):
    pass


def tokenize(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    tokens = []
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise NetlistError(f"unknown construct near: {text[position:position + 40]!r}")
        position = match.end()
        kind = match.lastgroup
        if kind == "space":
            continue
        value = match.group()
        if kind == "escaped":
            kind, value = "name", value[1:]
        tokens.append((kind, value))
    return tokens


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0

    def peek(self, offset=0):
        if self.index + offset < len(self.tokens):
            return self.tokens[self.index + offset]
        return ("end", "")

    def take(self, expected=None):
        kind, value = self.peek()
        if kind == "end":
            raise NetlistError("netlist ends early")
        if expected is not None and value != expected:
            raise NetlistError(f"expected {expected!r}, found {value!r}")
        self.index += 1
        return kind, value

    def name(self):
        kind, value = self.take()
        if kind != "name":
            raise NetlistError(f"expected a name, found {value!r}")
        return value

    def number(self):
        kind, value = self.take()
        if kind != "number":
            raise NetlistError(f"expected a number, found {value!r}")
        return int(value)

    def range(self):
        if self.peek()[1] != "[":
            return None
        self.take("[")
        high = self.number()
        self.take(":")
        low = self.number()
        self.take("]")
        return high, low

    def net(self):
        kind, value = self.peek()
        if kind == "const":
            raise NetlistError(f"constant {value} on a cell pin has no tie cell")
        if value == "{":
            raise NetlistError("concatenation on a cell pin is not supported")
        name = self.name()
        if self.peek()[1] == "[":
            self.take("[")
            bit = self.number()
            if self.peek()[1] == ":":
                raise NetlistError(f"part select of {name} on a cell pin is not supported")
            self.take("]")
            return (name, bit)
        return (name, None)

    def module(self):
        self.take("module")
        module = {"name": self.name(), "order": [], "decl": {}, "wires": {}, "cells": []}
        self.take("(")
        while self.peek()[1] != ")":
            module["order"].append(self.name())
            if self.peek()[1] == ",":
                self.take(",")
        self.take(")")
        self.take(";")

        while True:
            kind, value = self.peek()
            if value == "endmodule":
                self.take()
                return module
            if value in ("input", "output", "inout"):
                self.take()
                width = self.range()
                names = self.name_list()
                for name in names:
                    module["decl"][name] = (value, width)
                    module["wires"][name] = width
            elif value == "wire":
                self.take()
                width = self.range()
                for name in self.name_list():
                    module["wires"][name] = width
            elif kind == "name" and value not in ("assign", "reg", "always", "initial", "parameter",
                                                  "localparam", "supply0", "supply1", "generate"):
                module["cells"].append(self.cell())
            else:
                raise NetlistError(f"unknown construct {value!r} in module {module['name']}")

    def name_list(self):
        names = [self.name()]
        while self.peek()[1] == ",":
            self.take(",")
            names.append(self.name())
        self.take(";")
        return names

    def cell(self):
        cell_type = self.name()
        if self.peek()[1] == "#":
            raise NetlistError(f"parameters on {cell_type} are not supported")
        instance = self.name()
        self.take("(")
        pins = {}
        while self.peek()[1] != ")":
            if self.peek()[1] != ".":
                raise NetlistError(f"{instance}: only named pin connections are supported")
            self.take(".")
            pin = self.name()
            self.take("(")
            pins[pin] = None if self.peek()[1] == ")" else self.net()
            self.take(")")
            if self.peek()[1] == ",":
                self.take(",")
        self.take(")")
        self.take(";")
        return {"type": cell_type, "instance": instance, "pins": pins}


def parse_verilog(text, top):
    parser = Parser(tokenize(text))
    modules = {}
    while parser.peek()[0] != "end":
        module = parser.module()
        modules[module["name"]] = module
    if top not in modules:
        raise NetlistError(f"module {top} not found")
    if len(modules) > 1:
        raise NetlistError(f"hierarchy is not supported: {sorted(modules)}")
    return modules[top]


def read_spice_cells(path):
    cells = {}
    current = None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            cells[current] = {"ports": words[2:], "mos": 0, "other": 0}
        elif keyword == ".ends":
            current = None
        elif current is not None:
            if words[0].startswith("+"):
                raise NetlistError(f"continuation lines in kit cell {current} are not supported")
            models = [word for word in words[1:] if "=" not in word]
            if words[0][0] in "xX" and models and MOS_MODEL.match(models[-1]):
                cells[current]["mos"] += 1
            elif words[0][0] in "mM":
                cells[current]["mos"] += 1
            else:
                cells[current]["other"] += 1
    return cells


def read_liberty_pins(path):
    pins = {}
    cell = None
    pin = None
    for line in Path(path).read_text().splitlines():
        match = re.match(r"\s*cell\s*\(\s*\"?([^\s\")]+)\"?\s*\)", line)
        if match:
            cell = match.group(1)
            pins[cell] = {}
            continue
        match = re.match(r"\s*pin\s*\(\s*\"?([^\s\")]+)\"?\s*\)", line)
        if match and cell:
            pin = match.group(1)
            continue
        match = re.match(r"\s*direction\s*:\s*\"?(\w+)\"?", line)
        if match and cell and pin:
            pins[cell][pin] = match.group(1)
            pin = None
    return pins


def spice_name(name, bit, ports):
    if name in ports:
        return name if bit is None else f"{name}{bit}"
    base = name if bit is None else f"{name}_{bit}"
    return re.sub(r"[^A-Za-z0-9_]", "_", base)


def convert(module, kit_cells, liberty):
    port_widths = dict(PORTS)
    if module["order"] != [name for name, _ in PORTS]:
        raise NetlistError(f"port order {module['order']} differs from the interface")
    for name, width in PORTS:
        direction, bits = module["decl"].get(name, (None, None))
        expected_direction = "input" if name in ("clk", "rst_n", "comp") else "output"
        span = 1 if bits is None else bits[0] - bits[1] + 1
        if direction != expected_direction or span != width or (bits and bits[1] != 0):
            raise NetlistError(f"port {name} is {direction} {bits}, expected {expected_direction} of {width}")

    names = {}
    taken = set(SUPPLIES.values())
    for name, width in PORTS:
        for bit in ([None] if width == 1 and module["wires"][name] is None else range(width)):
            names[(name, bit)] = spice_name(name, bit, port_widths)
            taken.add(names[(name, bit)])

    def node(net):
        if net not in names:
            name, bit = net
            if name not in module["wires"]:
                raise NetlistError(f"net {name} is not declared")
            candidate = spice_name(name, bit, port_widths)
            base, suffix = candidate, 1
            while candidate in taken:
                candidate = f"{base}_{suffix}"
                suffix += 1
            names[net] = candidate
            taken.add(candidate)
        return names[net]

    drivers = Counter()
    loads = Counter()
    for name, width in PORTS:
        if module["decl"][name][0] == "input":
            for bit in ([None] if module["wires"][name] is None else range(width)):
                drivers[names[(name, bit)]] += 1
        else:
            for bit in ([None] if module["wires"][name] is None else range(width)):
                loads[names[(name, bit)]] += 1

    lines = []
    used = Counter()
    for cell in module["cells"]:
        cell_type, instance = cell["type"], cell["instance"]
        if cell_type not in kit_cells:
            raise NetlistError(f"{instance}: cell {cell_type} is not in the kit SPICE")
        if cell_type not in liberty:
            raise NetlistError(f"{instance}: cell {cell_type} is not in the Liberty file")
        directions = liberty[cell_type]
        connections = []
        for port in kit_cells[cell_type]["ports"]:
            if port in SUPPLIES:
                connections.append(SUPPLIES[port])
                continue
            if port not in directions:
                raise NetlistError(f"{instance}: pin {port} of {cell_type} has no direction in the Liberty file")
            net = cell["pins"].get(port)
            if net is None:
                if directions[port] != "output":
                    raise NetlistError(f"{instance}: input {port} of {cell_type} is unconnected")
                connections.append(f"nc_{spice_name(instance, None, {})}_{port}")
                continue
            spice_node = node(net)
            if directions[port] == "output":
                drivers[spice_node] += 1
            else:
                loads[spice_node] += 1
            connections.append(spice_node)
        extra = set(cell["pins"]) - set(kit_cells[cell_type]["ports"])
        if extra:
            raise NetlistError(f"{instance}: pins {sorted(extra)} are not ports of {cell_type} in the kit SPICE")
        used[cell_type] += 1
        lines.append(f"x{spice_name(instance, None, {})} {' '.join(connections)} {cell_type}")

    for spice_node, count in drivers.items():
        if count > 1:
            raise NetlistError(f"net {spice_node} has {count} drivers")
    for spice_node in loads:
        if drivers[spice_node] == 0:
            raise NetlistError(f"net {spice_node} is used but not driven")
    return lines, used


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog")
    parser.add_argument("output")
    parser.add_argument("--top", default="sar_ctrl")
    parser.add_argument("--cells", required=True, help="kit standard-cell SPICE")
    parser.add_argument("--liberty", required=True, help="kit Liberty file, for pin directions")
    args = parser.parse_args()

    try:
        module = parse_verilog(Path(args.verilog).read_text(), args.top)
        kit_cells = read_spice_cells(args.cells)
        lines, used = convert(module, kit_cells, read_liberty_pins(args.liberty))
    except (NetlistError, OSError) as error:
        print(f"netlist_to_spice: {error}", file=sys.stderr)
        return 1

    ports = []
    for name, width in PORTS:
        ports += [name] if width == 1 else [f"{name}{bit}" for bit in range(width - 1, -1, -1)]
    ports += ["vdd", "vss"]

    header = [f"* generated by tools/netlist_to_spice.py from {args.verilog}, do not edit", ""]
    subckt = [f".subckt {args.top}"]
    for start in range(0, len(ports), 16):
        subckt.append(("" if start == 0 else "+") + " " + " ".join(ports[start:start + 16]))
    body = [subckt[0] + subckt[1]] + subckt[2:] + lines + [".ends", ""]
    Path(args.output).write_text("\n".join(header + body))

    transistors = sum(kit_cells[cell]["mos"] * count for cell, count in used.items())
    others = sum(kit_cells[cell]["other"] * count for cell, count in used.items())
    for cell, count in sorted(used.items()):
        print(f"  {cell:20s} {count:4d} x {kit_cells[cell]['mos']:2d}")
    print(f"cells = {sum(used.values())}")
    print(f"transistors = {transistors}")
    if others:
        print(f"other_devices = {others}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
