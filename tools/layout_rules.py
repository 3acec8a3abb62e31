#!/usr/bin/env python3
"""Latch-up tie distance (LU.b) and wide-metal spacing of an SG13G2 layout, measured on its GDS."""

import argparse
import math
import sys
from dataclasses import dataclass

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)

TIE_REACH_UM = 20.0
# the reach is a 64-sided polygon inside the circle, so a point between 19.95 um and 20 um from a tie fails
REACH_SIDES = 64


@dataclass(frozen=True)
class SpacingRule:
    name: str
    layer: tuple
    wider_than_um: float
    run_above_um: float
    space_um: float


SPACING_RULES = [
    SpacingRule("Metal1 wide", (8, 0), 0.3, 1.0, 0.22),
    *(SpacingRule(f"{name} wide", layer, 0.39, 1.0, 0.24)
      for name, layer in [("Metal2", (10, 0)), ("Metal3", (30, 0)), ("Metal4", (50, 0)), ("Metal5", (67, 0))]),
    *(SpacingRule(f"{name} very wide", layer, 10.0, 10.0, 0.6)
      for name, layer in [("Metal1", (8, 0)), ("Metal2", (10, 0)), ("Metal3", (30, 0)),
                          ("Metal4", (50, 0)), ("Metal5", (67, 0))]),
    SpacingRule("TopMetal2 wide", (134, 0), 5.0, 50.0, 5.0),
]


class LayoutError(Exception):
    pass


def load(path, cell_name=None):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: {error}") from error
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise LayoutError(f"{path}: no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise LayoutError(f"{path}: {len(tops)} top cells, name one with --cell")
        cell = tops[0]
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    shapes = db.Region(cell.begin_shapes_rec(index))
    shapes.merged_semantics = True
    return shapes.merged()


def to_dbu(layout, um):
    return int(round(um / layout.dbu))


def reach(layout, um):
    radius = to_dbu(layout, um)
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / REACH_SIDES)),
                       round(radius * math.sin(2 * math.pi * k / REACH_SIDES))) for k in range(REACH_SIDES)]
    return db.Polygon(points)


def latchup(layout, cell):
    """N+ active outside a well that lies farther than 20 um from a contacted substrate tie."""
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)
    cont = region(layout, cell, CONT)

    nplus = activ - psd - nwell
    ties = ((activ & psd) - nwell).interacting(cont)
    covered = ties.minkowski_sum(reach(layout, TIE_REACH_UM)) if not ties.is_empty() else db.Region()
    beyond = nplus - covered
    um2 = layout.dbu ** 2
    return nplus.area() * um2, beyond.area() * um2, ties.count()


def wide_spacing(layout, cell, rule):
    """Wide parts of a layer, and the places where other metal of that layer comes too close to them."""
    metal = region(layout, cell, rule.layer)
    half = to_dbu(layout, rule.wider_than_um / 2)
    # an opening by half the width keeps the parts at least that wide, a line of exactly that width included
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return 0, []
    pairs = metal.separation_check(wide, to_dbu(layout, rule.space_um), False, db.Region.Euclidian,
                                   None, to_dbu(layout, rule.run_above_um) + 1, None)
    return wide.count(), [pair.distance() * layout.dbu for pair in pairs.each()]


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--cell")
    arguments = parser.parse_args(argv)

    try:
        layout, cell = load(arguments.gds, arguments.cell)
    except LayoutError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 2

    violations = 0
    nplus_um2, beyond_um2, ties = latchup(layout, cell)
    print(f"lu_b_nplus_outside_well_um2 = {nplus_um2:.3f}")
    print(f"lu_b_substrate_ties = {ties}")
    print(f"lu_b_beyond_{TIE_REACH_UM:g}um_um2 = {beyond_um2:.3f}")
    if nplus_um2 == 0:
        print("LU.b: nothing to measure, the layout has no N+ active outside a well")
    if beyond_um2 > 0:
        violations += 1
        print(f"LU.b: FAIL, {beyond_um2:.3f} um2 of N+ active lies more than {TIE_REACH_UM:g} um from a substrate tie")

    for rule in SPACING_RULES:
        key = rule.name.lower().replace(" ", "_")
        lines, spaces = wide_spacing(layout, cell, rule)
        print(f"{key}_lines = {lines}")
        print(f"{key}_violations = {len(spaces)}")
        if lines == 0:
            print(f"{rule.name}: nothing to measure, no line wider than {rule.wider_than_um:g} um")
        elif spaces:
            violations += 1
            print(f"{rule.name}: FAIL, {len(spaces)} places under {rule.space_um:g} um beside a line wider than "
                  f"{rule.wider_than_um:g} um over a run above {rule.run_above_um:g} um, closest {min(spaces):.3f} um")

    print(f"layout_rule_violations = {violations}")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
