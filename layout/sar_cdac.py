#!/usr/bin/env python3
"""Draw the split capacitor array sar_cdac from the kit's cap_cmim PCells."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
from write_sar_cdac import BRIDGE_W_UM, UNIT_UM  # noqa: E402

if "PDK_ROOT" not in os.environ:
    sys.exit("sar_cdac: PDK_ROOT is not set: it must name the folder that holds ihp-sg13g2")
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(KIT), str(KIT / "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

METAL2, VIA2, METAL3, VIA3, METAL4, VIA4, METAL5 = (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
TOPVIA1, TOPMETAL1, TOPVIA2, TOPMETAL2 = (125, 0), (126, 0), (133, 0), (134, 0)
TEXT = 25

# slot pitch: 5.2 um plate, 0.3 um gaps and a 0.4 um vss bar of metal5 between slots
PITCH = 6.2
# the bridge column is wider, so the bridge can grow without moving the units; its
# lsb-node pad keeps the topmetal1 spacing of 1.64 um from the bridge's own top pad
CENTRE_SLOT = 11.0
BRIDGE_PAD_GAP = 1.7
BRIDGE_PAD = 1.9
FINGER_W = 0.6
FINGER_L = 4.0

TRACK_W = 0.4
TRACK_PITCH = 1.0
TRUNK_W = 0.5
TRUNK_PITCH = 1.2
TOP_W = 2.0
TOP_TRUNK_GAP = 3.0

COLUMNS = 19
CENTRE = 9
ROWS = 11

# columns 0 and 18 and rows 0, 3, 5, 7 and 10 are dummies, so that no lsb row lies beside
# an msb row or the other side's lsb row; p and n are point mirrors
ROW_NODES = {1: "topn", 2: "topp", 4: "lsbp", 6: "lsbn", 8: "topn", 9: "topp"}
DUMMY_ROWS = (0, 3, 5, 7, 10)

# centre column: each bridge's top plate runs through a gap in the dummy row to a landing pad in
# the msb row of its side
BRIDGES = {4: 2, 6: 8}
PASSES = (3, 7)

# dummies beside msb units carry the row's top node, so that every msb unit sees the same
# neighbours; they are listed in the schematic. The other dummies have both plates on vss,
# those at the ends of the lsb rows through a stub to the dummy row beside them.
MSB_DUMMIES = [(row, column) for row in (1, 2, 8, 9) for column in (0, COLUMNS - 1)] + [(1, CENTRE), (9, CENTRE)]
LSB_END_TIES = {4: 3, 6: 7}

# msb rows: mirror pairs of bit 8, 7 and 6, then bit 5 and the single unit at the middle
MSB_ROW = ["8", "7", "8", "6", "8", "7", "8", "5",
           "x", "8", "7", "8", "6", "8", "7", "8"]
LSB_ROW = ["3", "2", "3", "1", "3", "2", "3", "0",
           "t", "3", "2", "3", "1", "3", "2", "3"]

BUSES = [f"b{side}{bit}" for side in "pn" for bit in "87654s3210"] + ["vcm"]


def slot_left(column):
    left = column * PITCH
    return left + (CENTRE_SLOT - PITCH) if column > CENTRE else left


def row_bottom(row):
    return row * PITCH


def placement():
    """(row, column) -> (top node, bottom-plate net) of every active unit."""
    units = {}
    columns = [c for c in range(1, COLUMNS - 1) if c != CENTRE]
    for row, node in ROW_NODES.items():
        side = node[-1]
        if node.startswith("top"):
            single = "4" if row in (2, 8) else "s"
            bits = [single if b == "x" else b for b in MSB_ROW]
            if row in (8, 9):
                bits = bits[::-1]
        else:
            bits = LSB_ROW if side == "p" else LSB_ROW[::-1]
        for column, bit in zip(columns, bits):
            units[row, column] = (node, "vcm" if bit == "t" else f"b{side}{bit}")
    return units


def box(x1, y1, x2, y2):
    return db.Box(db.Point.from_dpoint(db.DPoint(x1, y1) * 1000), db.Point.from_dpoint(db.DPoint(x2, y2) * 1000))


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("sar_cdac")
        self.cells = {}

    def layer(self, spec):
        return self.layout.layer(*spec)

    def rect(self, spec, x1, y1, x2, y2):
        self.top.shapes(self.layer(spec)).insert(box(x1, y1, x2, y2))

    def label(self, spec, text, x, y):
        trans = db.Trans(db.Point(round(x * 1000), round(y * 1000)))
        self.top.shapes(self.layout.layer(spec[0], TEXT)).insert(db.Text(text, trans))

    def cmim(self, w, l, x, y):
        key = (w, l)
        if key not in self.cells:
            self.cells[key] = self.layout.create_cell("cmim", "SG13_dev", {"w": f"{w}u", "l": f"{l}u"})
        trans = db.Trans(db.Point(round(x * 1000), round(y * 1000)))
        self.top.insert(db.CellInstArray(self.cells[key].cell_index(), trans))


def top_pad(x, y):
    # the PCell's topmetal1 over a 4 um unit
    return x + 0.11, y + 0.11, x + UNIT_UM - 0.11, y + UNIT_UM - 0.11


def draw(bridge_w):
    d = Drawing()
    units = placement()
    mim = {}

    # units and dummies; the centre column is left-aligned so that the bridges can grow to the right
    for row in range(ROWS):
        for column in range(COLUMNS):
            x = slot_left(column) + (PITCH - UNIT_UM) / 2
            y = row_bottom(row) + (PITCH - UNIT_UM) / 2
            if column == CENTRE and row in BRIDGES:
                d.cmim(bridge_w, UNIT_UM, x, y)
                mim[row, column] = (x, y, "bridge")
            elif column == CENTRE and row in BRIDGES.values():
                mim[row, column] = (x, y, "landing")
            elif not (column == CENTRE and row in PASSES):
                d.cmim(UNIT_UM, UNIT_UM, x, y)
                kind = "unit" if (row, column) in units else "edge" if (row, column) in MSB_DUMMIES else "dummy"
                mim[row, column] = (x, y, kind)

    # each bridge's bottom plate widened on the right for its lsb-node via stack
    for row in BRIDGES:
        x, y, _ = mim[row, CENTRE]
        cy = row_bottom(row) + PITCH / 2
        pad = x + bridge_w + BRIDGE_PAD_GAP
        d.rect(METAL5, x + bridge_w, y - 0.6, pad + BRIDGE_PAD + 0.3, y + UNIT_UM + 0.6)
        px = pad + BRIDGE_PAD / 2
        d.rect(TOPMETAL1, pad, cy - 1.7, pad + BRIDGE_PAD, cy + 1.7)
        for vy in (cy - 1.28, cy + 0.86):
            d.rect(TOPVIA1, px - 0.21, vy, px + 0.21, vy + 0.42)
        d.rect(TOPVIA2, px - 0.45, cy - 0.45, px + 0.45, cy + 0.45)

    # metal5 fingers beside each bridge: a top-node finger under the stub between two fingers of
    # the bridge's bottom plate. Their wiring capacitance lies beside the mim bridge and balances
    # the lsb node's own wiring, so that the segment's weight does not move with the mim corners.
    keepouts = []
    for row, toward in BRIDGES.items():
        x, y, _ = mim[row, CENTRE]
        bx = round((x + bridge_w / 2) / 0.005) * 0.005
        sign = -1 if toward < row else 1
        edge = y - 0.6 if toward < row else y + UNIT_UM + 0.6
        far = edge + sign * (FINGER_L + 0.3)
        low, high = sorted((edge, edge + sign * FINGER_L))
        for left in (bx - 0.8 - FINGER_W, bx + 0.8):
            d.rect(METAL5, left, low, left + FINGER_W, high)
        y1, y2 = sorted((edge + sign * 0.3, far))
        d.rect(METAL5, bx - 0.5, y1, bx + 0.5, y2)
        for vy in (y1 + 0.4, y2 - 0.82):
            d.rect(TOPVIA1, bx - 0.21, vy, bx + 0.21, vy + 0.42)
        keepouts.append(box(bx - 1.1 - FINGER_W, y1 - 0.3, bx + 1.1 + FINGER_W, y2 + 0.3))

    # metal5 vss mesh around every plate that is not vss
    width = slot_left(COLUMNS - 1) + PITCH
    height = ROWS * PITCH
    mesh = db.Region(box(0, 0, width, height))
    for keepout in keepouts:
        mesh -= db.Region(keepout)
    for (row, column), (x, y, kind) in mim.items():
        if kind in ("unit", "bridge"):
            w = bridge_w + BRIDGE_PAD_GAP + BRIDGE_PAD - 0.3 if kind == "bridge" else UNIT_UM
            mesh -= db.Region(box(x - 0.6 - 0.3, y - 0.6 - 0.3, x + w + 0.6 + 0.3, y + UNIT_UM + 0.6 + 0.3))
    d.top.shapes(d.layer(METAL5)).insert(mesh)
    d.label(METAL5, "vss", PITCH / 2, PITCH / 2)

    # dummy top plates to vss: topmetal1 along the dummy rows, gaps left for the bridge stubs
    middle = (PITCH - TOP_W) / 2
    for row in DUMMY_ROWS:
        y = row_bottom(row) + middle
        if row in PASSES:
            d.rect(TOPMETAL1, PITCH / 2, y, slot_left(CENTRE) - 1.21, y + TOP_W)
            d.rect(TOPMETAL1, slot_left(CENTRE + 1) + 1.21, y, width - PITCH / 2, y + TOP_W)
        else:
            d.rect(TOPMETAL1, PITCH / 2, y, width - PITCH / 2, y + TOP_W)
    for row, toward in LSB_END_TIES.items():
        for column in (0, COLUMNS - 1):
            cx = mim[row, column][0] + UNIT_UM / 2
            y1, y2 = sorted((row_bottom(row) + PITCH / 2, row_bottom(toward) + PITCH / 2))
            d.rect(TOPMETAL1, cx - TOP_W / 2, y1, cx + TOP_W / 2, y2)
    for row in DUMMY_ROWS:
        # topvia1 between the first two and the last two dummies, over solid mesh
        cy = row_bottom(row) + PITCH / 2
        for x0 in (slot_left(1), slot_left(COLUMNS - 1)):
            d.rect(TOPVIA1, x0 - 0.21, cy - 0.21, x0 + 0.21, cy + 0.21)

    # bridge top plates to the landing pads of the msb rows of their sides
    for row, toward in BRIDGES.items():
        x, y, _ = mim[toward, CENTRE]
        d.rect(TOPMETAL1, *top_pad(x, y))
        y1, y2 = sorted((row_bottom(row) + PITCH / 2, row_bottom(toward) + PITCH / 2))
        bx = round((mim[row, CENTRE][0] + bridge_w / 2) / 0.005) * 0.005
        d.rect(TOPMETAL1, bx - TOP_W / 2, y1, bx + TOP_W / 2, y2)

    # topmetal2 strip along every active row, one topvia2 on each pad of its own node; the msb
    # rows leave on the right, the lsb rows on the left over their own buses, so that no lsb
    # strip crosses an msb trunk
    trunk_x = {"topp": width + TOP_TRUNK_GAP, "topn": width + 2 * TOP_TRUNK_GAP + TOP_W}
    lsb_exit = -(len(BUSES) + 1) * TRUNK_PITCH - 1.0 - TOP_TRUNK_GAP
    for row, node in ROW_NODES.items():
        cy = row_bottom(row) + PITCH / 2
        if node in trunk_x:
            start, end = PITCH / 2 - TOP_W / 2, trunk_x[node] + TOP_W
        else:
            start, end = lsb_exit, slot_left(COLUMNS - 2) + PITCH / 2 + TOP_W / 2
        d.rect(TOPMETAL2, start, cy - TOP_W / 2, end, cy + TOP_W / 2)
        for column in range(COLUMNS):
            x, y, kind = mim[row, column]
            if kind in ("unit", "landing", "edge"):
                px = x + UNIT_UM / 2
                d.rect(TOPVIA2, px - 0.45, cy - 0.45, px + 0.45, cy + 0.45)
        if node in trunk_x:
            px = trunk_x[node] + TOP_W / 2
            d.rect(TOPVIA2, px - 0.45, cy - 0.45, px + 0.45, cy + 0.45)
        else:
            d.label(TOPMETAL2, node, start + 1.0, cy)

    # topmetal1 trunks joining the two msb rows of each side
    for node, x in trunk_x.items():
        rows = [r for r, n in ROW_NODES.items() if n == node]
        y1 = row_bottom(min(rows)) + PITCH / 2 - TOP_W / 2
        y2 = row_bottom(max(rows)) + PITCH / 2 + TOP_W / 2
        d.rect(TOPMETAL1, x, y1, x + TOP_W, y2)
        d.label(TOPMETAL1, node, x + TOP_W / 2, y1 + 1.0)

    # metal3 tracks under every row, one per bottom-plate net, below a metal4 vss sheet that
    # keeps them from the top nodes; each plate reaches its track through a hole in the sheet
    nets_by_row = {}
    for (row, column), (node, net) in sorted(units.items()):
        nets_by_row.setdefault(row, [])
        if net not in nets_by_row[row]:
            nets_by_row[row].append(net)
    trunk_left = {net: -(k + 1) * TRUNK_PITCH - 1.0 for k, net in enumerate(BUSES)}
    track_y = {}
    for row, nets in nets_by_row.items():
        base = row_bottom(row) + (PITCH - UNIT_UM) / 2
        for k, net in enumerate(nets):
            track_y[row, net] = base + k * TRACK_PITCH - TRACK_W / 2
            last = max(slot_left(c) + PITCH for (r, c), (_, n) in units.items() if r == row and n == net)
            y = track_y[row, net]
            d.rect(METAL3, trunk_left[net], y, last - PITCH / 2, y + TRACK_W)
            d.rect(VIA2, trunk_left[net] + 0.155, y + 0.105, trunk_left[net] + 0.345, y + 0.295)
    sheet = db.Region(box(0, 0, width, height))
    for (row, column), (node, net) in units.items():
        x, _, _ = mim[row, column]
        vx, vy = x - 0.35, track_y[row, net] + TRACK_W / 2
        d.rect(METAL4, vx - 0.25, vy - 0.25, vx + 0.25, vy + 0.25)
        for via in (VIA3, VIA4):
            d.rect(via, vx - 0.095, vy - 0.095, vx + 0.095, vy + 0.095)
        sheet -= db.Region(box(vx - 0.95, vy - 0.95, vx + 0.95, vy + 0.95))
    d.top.shapes(d.layer(METAL4)).insert(sheet)
    # sheet to mesh, in the dummy rows
    for row in DUMMY_ROWS:
        cy = row_bottom(row) + PITCH / 2
        for column in range(1, COLUMNS):
            x0 = slot_left(column)
            d.rect(VIA4, x0 - 0.095, cy - 1.0, x0 + 0.095, cy - 0.81)

    # metal2 trunks on the left, each labelled at the array's lower edge
    for net, x in trunk_left.items():
        ys = [y for (r, n), y in track_y.items() if n == net]
        d.rect(METAL2, x, -2.0, x + TRUNK_W, max(ys) + TRACK_W)
        d.label(METAL2, net, x + TRUNK_W / 2, -1.5)

    return d


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("out", nargs="?", default=str(ROOT / "build/layout/sar_cdac.gds"))
    parser.add_argument("--bridge-w", type=float, default=BRIDGE_W_UM)
    args = parser.parse_args()
    drawing = draw(args.bridge_w)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(args.out)


if __name__ == "__main__":
    main()
