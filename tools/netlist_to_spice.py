#!/usr/bin/env python3
"""Write Yosys's JSON netlist of kit standard cells as one SPICE subcircuit."""

import argparse
import json
import re
import sys
from collections import Counter
from pathlib import Path

SUPPLIES = {"VDD": "vdd", "VSS": "vss"}
CONSTANTS = {"0": "vss", "1": "vdd"}
MOS_MODEL = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$")


class NetlistError(Exception):
    pass


def read_json(path, top):
    try:
        design = json.loads(Path(path).read_text())
    except OSError as error:
        raise NetlistError(f"can't read {path}: {error.strerror}") from error
    except json.JSONDecodeError as error:
        raise NetlistError(f"{path} is not JSON: {error}") from error
    module = design.get("modules", {}).get(top) if isinstance(design, dict) else None
    if not isinstance(module, dict) or not isinstance(module.get("ports"), dict) \
            or not isinstance(module.get("cells"), dict):
        raise NetlistError(f"{path} holds no module {top} with ports and cells")
    return module


def read_spice_cells(path):
    """Port order and device counts of each kit cell."""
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
            if words[0][0] in "xXmM" and models and MOS_MODEL.match(models[-1]):
                cells[current]["mos"] += 1
            else:
                cells[current]["other"] += 1
    return cells


def clean(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_")


def port_nodes(module):
    """SPICE node of each port bit, bus bits named by their index, msb first."""
    nodes, order = {}, []
    for name, port in module["ports"].items():
        if port.get("direction") not in ("input", "output"):
            raise NetlistError(f"port {name} is {port.get('direction')}, not input or output")
        bits = port["bits"]
        offset = module.get("netnames", {}).get(name, {}).get("offset", 0)
        names = [name] if len(bits) == 1 else [f"{name}{offset + index}" for index in range(len(bits))]
        for bit, node in reversed(list(zip(bits, names))):
            if not isinstance(bit, int):
                raise NetlistError(f"port {node} is tied to the constant {bit}; it needs a buffer")
            if bit in nodes:
                raise NetlistError(f"ports {nodes[bit]} and {node} are one net; they need a buffer")
            nodes[bit] = node
            order.append(node)
    return nodes, order


def convert(module, kit_cells):
    """Instance lines and the count of each cell used."""
    nodes, order = port_nodes(module)
    taken = set(order) | set(SUPPLIES.values())
    for name, net in sorted(module.get("netnames", {}).items()):
        if net.get("hide_name"):
            continue
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, int) and bit not in nodes:
                candidate = clean(name if len(net["bits"]) == 1 else f"{name}_{index}")
                if candidate and candidate not in taken:
                    nodes[bit] = candidate
                    taken.add(candidate)

    def node(bit):
        if isinstance(bit, str):
            if bit not in CONSTANTS:
                raise NetlistError(f"constant {bit!r} on a cell pin")
            return CONSTANTS[bit]
        if bit not in nodes:
            nodes[bit] = f"n{bit}"
        return nodes[bit]

    drivers, loads = Counter(), Counter()
    for name, port in module["ports"].items():
        for bit in port["bits"]:
            (drivers if port["direction"] == "input" else loads)[node(bit)] += 1

    lines, used, instances = [], Counter(), set()
    for index, (name, cell) in enumerate(module["cells"].items()):
        kind = cell.get("type")
        instance = f"x{index}" if cell.get("hide_name") else f"x{clean(name)}"
        if instance in instances:
            raise NetlistError(f"{name}: instance name {instance} is taken")
        instances.add(instance)
        if kind not in kit_cells:
            raise NetlistError(f"{name}: cell {kind} is not in the kit SPICE")
        connections = cell.get("connections", {})
        directions = cell.get("port_directions", {})
        extra = set(connections) - set(kit_cells[kind]["ports"])
        if extra:
            raise NetlistError(f"{name}: pins {sorted(extra)} are not ports of {kind} in the kit SPICE")
        pins = []
        for pin in kit_cells[kind]["ports"]:
            if pin in SUPPLIES:
                pins.append(SUPPLIES[pin])
                continue
            direction = directions.get(pin)
            if direction not in ("input", "output"):
                raise NetlistError(f"{name}: pin {pin} of {kind} has no direction")
            bits = connections.get(pin, [])
            if len(bits) > 1:
                raise NetlistError(f"{name}: pin {pin} of {kind} has {len(bits)} bits")
            if not bits:
                if direction == "input":
                    raise NetlistError(f"{name}: input {pin} of {kind} is unconnected")
                pins.append(f"nc_{instance[1:]}_{pin.lower()}")
                continue
            spice_node = node(bits[0])
            if direction == "output":
                if spice_node in CONSTANTS.values():
                    raise NetlistError(f"{name}: output {pin} of {kind} drives a supply")
                drivers[spice_node] += 1
            else:
                loads[spice_node] += 1
            pins.append(spice_node)
        used[kind] += 1
        lines.append(f"{instance} {' '.join(pins)} {kind}")

    for spice_node, count in drivers.items():
        if count > 1:
            raise NetlistError(f"net {spice_node} has {count} drivers")
    for spice_node in loads:
        if drivers[spice_node] == 0 and spice_node not in CONSTANTS.values():
            raise NetlistError(f"net {spice_node} is used but not driven")
    return order, lines, used


def subckt(top, order, lines, source):
    ports = order + list(SUPPLIES.values())
    text = [f"* generated by tools/netlist_to_spice.py from {source}, do not edit", ""]
    for start in range(0, len(ports), 16):
        text.append((f".subckt {top} " if start == 0 else "+ ") + " ".join(ports[start:start + 16]))
    return "\n".join(text + lines + [".ends", ""])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json")
    parser.add_argument("output")
    parser.add_argument("--top", default="sar_ctrl")
    parser.add_argument("--cells", required=True, help="kit standard-cell SPICE")
    args = parser.parse_args()

    try:
        kit_cells = read_spice_cells(args.cells)
        order, lines, used = convert(read_json(args.json, args.top), kit_cells)
    except (NetlistError, OSError) as error:
        print(f"netlist_to_spice: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(subckt(args.top, order, lines, args.json))

    for cell, count in sorted(used.items()):
        print(f"  {cell:20s} {count:4d} x {kit_cells[cell]['mos']:2d}")
    print(f"cells = {sum(used.values())}")
    print(f"transistors = {sum(kit_cells[cell]['mos'] * count for cell, count in used.items())}")
    others = sum(kit_cells[cell]["other"] * count for cell, count in used.items())
    if others:
        print(f"other_devices = {others}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
