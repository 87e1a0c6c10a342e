"""Test row of nfet_01v8 fingers."""

from dataclasses import dataclass

import klayout.db as db

from artrim.layout.primitives import (
    BUS_HEIGHT, BUS_SPACE, STRIP_WIDTH, Box, Canvas, LayoutError, bounding, check_split, column_net, drop,
    horizontal_bus, mos_row, poly_contact_row, ring_and_ports,
)
from artrim.layout.tech import load_tech

PORTS = ("G", "D", "S", "VSS")
CONTACT_GAP = 200
BUS_CLEARANCE = 600
RING_CLEARANCE = 600


@dataclass(frozen=True)
class RowSize:
    """Total width and length in nm, and the number of fingers."""

    width: int = 4000
    length: int = 150
    fingers: int = 2

    def check(self):
        if self.fingers < 2 or self.fingers % 2:
            raise LayoutError(f"fingers must be even for sources at both ends, not {self.fingers}")
        check_split(self.width, self.fingers)

    @property
    def finger_width(self):
        return self.width // self.fingers


def draw(size=RowSize(), tech=None):
    size.check()
    tech = tech or load_tech()
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("nfetrow")
    canvas = Canvas(layout, cell, tech)

    # fingers and gate contacts
    row = mos_row(canvas, "nfet", 0, 0, size.finger_width, size.length, size.fingers)
    strap = poly_contact_row(canvas, row, row.diff.y2 + CONTACT_GAP)
    device = bounding([row.diff, strap])

    # buses
    buses = {}
    y = device.y1 - BUS_CLEARANCE - BUS_HEIGHT
    for name in ("D", "S"):
        buses[name] = horizontal_bus(canvas, device.x1, device.x2, y)
        y -= BUS_HEIGHT + BUS_SPACE
    buses["G"] = horizontal_bus(canvas, device.x1, device.x2, device.y2 + BUS_CLEARANCE)

    # drops
    last = len(row.strips) - 1
    for index, strip in enumerate(row.strips):
        drop(canvas, strip, buses[column_net(index, last, "D")])
    center = strap.center_x
    drop(canvas, Box(center - STRIP_WIDTH // 2, strap.y1, center + STRIP_WIDTH // 2, strap.y2), buses["G"])

    ring_and_ports(canvas, buses, device, RING_CLEARANCE)
    return layout, cell
