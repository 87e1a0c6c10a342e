"""Trimmed input pair layout."""

from dataclasses import dataclass

import klayout.db as db

from artrim.layout.primitives import (
    BUS_HEIGHT, BUS_SPACE, STRIP_WIDTH, TAP_HEIGHT, Box, Canvas, LayoutError, bounding, check_split,
    column_net, drop, horizontal_bus, mos_row, nwell_with_tap, poly_contact_row, ring_and_ports,
)
from artrim.layout.tech import load_tech

ORDER = "ABBA"
PORTS = ("G_A", "G_B", "D_A", "D_B", "S", "BODYA", "BODYB", "VSS")
CONTACT_GAP = 200
TAP_GAP = 500
TAP_EXTENSION = 1000
WELL_MARGIN = 300
BUS_CLEARANCE = 600
RING_CLEARANCE = 600


@dataclass(frozen=True)
class PairSize:
    """Each device's total width and length in nm, and its fingers over both groups."""

    width: int = 40000
    length: int = 1000
    fingers: int = 4

    def check(self):
        if self.fingers < 4 or self.fingers % 4:
            raise LayoutError(f"fingers must be a multiple of 4 for sources at both ends of each "
                              f"group of an ABBA pair, not {self.fingers}")
        check_split(self.width, self.fingers)

    @property
    def finger_width(self):
        return self.width // self.fingers

    @property
    def group_fingers(self):
        return self.fingers // 2


def draw(size=PairSize(), tech=None):
    size.check()
    tech = tech or load_tech()
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("trimpair")
    canvas = Canvas(layout, cell, tech)
    spacing = tech.rule("nwell.2a")

    # finger groups in their wells
    groups = []
    x = 0
    for device in ORDER:
        row = mos_row(canvas, "pfet", x, 0, size.finger_width, size.length, size.group_fingers)
        contact_y = row.diff.y2 + CONTACT_GAP
        strap = poly_contact_row(canvas, row, contact_y)
        inside = Box(row.diff.x1, row.diff.y1, row.diff.x2, strap.y2 + CONTACT_GAP)
        tap_y = row.diff.y1 - TAP_GAP - TAP_HEIGHT
        well, tap, pads = nwell_with_tap(canvas, inside, tap_y, TAP_EXTENSION, WELL_MARGIN)
        groups.append((device, row, strap, well, pads))
        x = well.x2 + spacing + WELL_MARGIN + TAP_EXTENSION

    wells = bounding(group[3] for group in groups)
    left = wells.x1
    right = wells.x2

    # buses below and above the wells
    buses = {}
    y = wells.y1 - BUS_CLEARANCE - BUS_HEIGHT
    for name in ("D_A", "D_B", "S", "BODYA", "BODYB"):
        buses[name] = horizontal_bus(canvas, left, right, y)
        y -= BUS_HEIGHT + BUS_SPACE
    y = wells.y2 + BUS_CLEARANCE
    for name in ("G_B", "G_A"):
        buses[name] = horizontal_bus(canvas, left, right, y)
        y += BUS_HEIGHT + BUS_SPACE

    # drops to the buses
    for device, row, strap, well, pads in groups:
        last = len(row.strips) - 1
        for index, strip in enumerate(row.strips):
            drop(canvas, strip, buses[column_net(index, last, f"D_{device}")])
        for pad in pads:
            drop(canvas, pad, buses[f"BODY{device}"])
        center = strap.center_x
        riser = Box(center - STRIP_WIDTH // 2, strap.y1, center + STRIP_WIDTH // 2, strap.y2)
        drop(canvas, riser, buses[f"G_{device}"])

    ring_and_ports(canvas, buses, wells, RING_CLEARANCE)
    return layout, cell


