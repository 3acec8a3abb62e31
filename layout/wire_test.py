#!/usr/bin/env python3
"""Capacitance per length of minimum-width Metal2 and Metal3 lines, from a drawn test line extracted by Magic."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

LAYERS = {"metal2": (10, 0), "metal3": (30, 0)}
TEXT = 25
WIDTH = 0.2
SPACE = 0.21
LENGTH = 100.0
# far enough apart that the lines see only their own neighbours
SEPARATION = 20.0
CASES = ("alone", "neighbour", "shielded")

# the same commands as the sign-off's capacitance-only extraction of the drawn array
EXTRACT = """crashbackups stop
drc off
gds read "{gds}"
load "wire_test"
select top cell
expand
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o wire_test.spice
puts "EXTRACTED"
quit -noprompt
"""


class WireError(Exception):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise WireError("PDK_ROOT is not set")
    return Path(root) / "ihp-sg13g2"


def draw(path):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.005
    top = layout.create_cell("wire_test")
    for row, (metal, number) in enumerate(LAYERS.items()):
        shape_layer = layout.layer(*number)
        text_layer = layout.layer(number[0], TEXT)
        for column, case in enumerate(CASES):
            x = column * (LENGTH + SEPARATION)
            y = row * SEPARATION
            tracks = [(0.0, f"{metal}_{case}")]
            pitch = WIDTH + SPACE
            if case != "alone":
                tracks.append((pitch, f"{metal}_{case}_above"))
            if case == "shielded":
                tracks.append((-pitch, f"{metal}_{case}_below"))
            for offset, name in tracks:
                box = db.DBox(x, y + offset, x + LENGTH, y + offset + WIDTH)
                top.shapes(shape_layer).insert(box)
                top.shapes(text_layer).insert(db.DText(name, x + LENGTH / 2, y + offset + WIDTH / 2))
    layout.write(str(path))


def extract(directory, gds):
    rc = kit_root() / "libs.tech/magic/ihp-sg13g2.magicrc"
    if not rc.exists():
        raise WireError(f"no magic setup at {rc}")
    script = directory / "wire_test.tcl"
    script.write_text(EXTRACT.format(gds=gds.resolve()))
    with open(directory / "wire_test_magic.log", "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), script.name],
                       cwd=directory, stdout=log, stderr=subprocess.STDOUT, check=False)
    if "EXTRACTED" not in (directory / "wire_test_magic.log").read_text(errors="replace"):
        raise WireError(f"magic did not finish, see {directory / 'wire_test_magic.log'}")
    return (directory / "wire_test.spice").read_text()


def value_farads(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([afpnu]?)F?", text)
    if not match:
        raise WireError(f"unreadable capacitance {text!r}")
    scale = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}[match.group(2)]
    return float(match.group(1)) * scale


def line_capacitance(netlist):
    """Total capacitance of each labelled test line, to substrate and to its neighbours, in F."""
    totals = {}
    for line in netlist.splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("C") or len(fields) < 4:
            continue
        value = value_farads(fields[3])
        for net in fields[1:3]:
            totals[net] = totals.get(net, 0.0) + value
    wanted = [f"{metal}_{case}" for metal in LAYERS for case in CASES]
    missing = [name for name in wanted if name not in totals]
    if missing:
        raise WireError("no capacitance for " + ", ".join(missing))
    return {name: totals[name] for name in wanted}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("directory", type=Path)
    options = parser.parse_args(argv)
    try:
        options.directory.mkdir(parents=True, exist_ok=True)
        gds = options.directory / "wire_test.gds"
        draw(gds)
        totals = line_capacitance(extract(options.directory, gds))
    except (OSError, WireError) as error:
        print(f"wire_test: {error}", file=sys.stderr)
        return 1
    for name, farads in totals.items():
        print(f"{name}_af_per_um = {farads / LENGTH * 1e18:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
