"""Test row of nfet_01v8 fingers."""

from dataclasses import dataclass

import klayout.db as db

from artrim.layout.primitives import (
    BUS_HEIGHT_NM, BUS_SPACE_NM, STRIP_WIDTH_NM, Box, Canvas, LayoutError, bounding, check_split, column_net,
    drop, horizontal_bus, mos_row, poly_contact_row, ring_and_ports,
)
from artrim.layout.tech import DATABASE_UNIT_UM, load_tech

PORTS = ("G", "D", "S", "VSS")

# spacings of the layout's own, above the rules named
GATE_CONTACT_GAP_NM = 200        # licon.9 - licon.8a
RING_CLEARANCE_NM = 600          # difftap.3

# clearance that no rule binds
BUS_CLEARANCE_NM = 600


@dataclass(frozen=True)
class RowSize:
    """Total width and length in nm, and the number of fingers."""

    width_nm: int = 4000
    length_nm: int = 150
    fingers: int = 2

    def check(self):
        if self.fingers < 2 or self.fingers % 2:
            raise LayoutError(f"fingers must be even for sources at both ends, not {self.fingers}")
        check_split(self.width_nm, self.fingers)

    @property
    def finger_width_nm(self):
        return self.width_nm // self.fingers


def draw(size=RowSize(), tech=None):
    size.check()
    tech = tech or load_tech()
    layout = db.Layout()
    layout.dbu = DATABASE_UNIT_UM
    cell = layout.create_cell("nfetrow")
    canvas = Canvas(layout, cell, tech)

    # fingers and gate contacts
    row = mos_row(canvas, "nfet", 0, 0, size.finger_width_nm, size.length_nm, size.fingers)
    strap = poly_contact_row(canvas, row, row.diff.y2 + GATE_CONTACT_GAP_NM)
    device = bounding([row.diff, strap])

    # buses
    buses = {}
    y = device.y1 - BUS_CLEARANCE_NM - BUS_HEIGHT_NM
    for name in ("D", "S"):
        buses[name] = horizontal_bus(canvas, device.x1, device.x2, y)
        y -= BUS_HEIGHT_NM + BUS_SPACE_NM
    buses["G"] = horizontal_bus(canvas, device.x1, device.x2, device.y2 + BUS_CLEARANCE_NM)

    # drops
    last = len(row.strips) - 1
    for index, strip in enumerate(row.strips):
        drop(canvas, strip, buses[column_net(index, last, "D")])
    center = strap.center_x
    drop(canvas, Box(center - STRIP_WIDTH_NM // 2, strap.y1, center + STRIP_WIDTH_NM // 2, strap.y2), buses["G"])

    ring_and_ports(canvas, buses, device, RING_CLEARANCE_NM)
    return layout, cell
