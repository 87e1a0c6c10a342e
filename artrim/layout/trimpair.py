"""Trimmed input pair layout."""

from dataclasses import dataclass

import klayout.db as db

from artrim.layout.primitives import (
    BUS_HEIGHT_NM, BUS_SPACE_NM, STRIP_WIDTH_NM, TAP_HEIGHT_NM, Box, Canvas, LayoutError, bounding, check_split,
    column_net, drop, horizontal_bus, mos_row, nwell_with_tap, poly_contact_row, ring_and_ports,
)
from artrim.layout.tech import DATABASE_UNIT_UM, load_tech

ORDER = "ABBA"
PORTS = ("G_A", "G_B", "D_A", "D_B", "S", "BODYA", "BODYB", "VSS")

# spacings of the layout's own, above the rules named
GATE_CONTACT_GAP_NM = 200        # licon.9 - licon.8a
DIFF_TAP_SPACE_NM = 500          # difftap.3
TAP_EXTENSION_NM = 1000          # m1.2 between the tap pads' drops and the columns'
WELL_ENCLOSURE_NM = 300          # difftap.8 and difftap.10
RING_CLEARANCE_NM = 600          # difftap.11

# clearances that no rule binds
STRAP_CLEARANCE_NM = 200
BUS_CLEARANCE_NM = 600


@dataclass(frozen=True)
class PairSize:
    """Each device's total width and length in nm, and its fingers over both groups."""

    width_nm: int = 40000
    length_nm: int = 1000
    fingers: int = 4

    def check(self):
        if self.fingers < 4 or self.fingers % 4:
            raise LayoutError(f"fingers must be a multiple of 4 for sources at both ends of each "
                              f"group of an ABBA pair, not {self.fingers}")
        check_split(self.width_nm, self.fingers)

    @property
    def finger_width_nm(self):
        return self.width_nm // self.fingers

    @property
    def group_fingers(self):
        return self.fingers // 2


def draw(size=PairSize(), tech=None):
    size.check()
    tech = tech or load_tech()
    layout = db.Layout()
    layout.dbu = DATABASE_UNIT_UM
    cell = layout.create_cell("trimpair")
    canvas = Canvas(layout, cell, tech)
    well_spacing_nm = tech.rule("nwell.2a")

    # finger groups in their wells
    groups = []
    x = 0
    for device in ORDER:
        row = mos_row(canvas, "pfet", x, 0, size.finger_width_nm, size.length_nm, size.group_fingers)
        contact_y = row.diff.y2 + GATE_CONTACT_GAP_NM
        strap = poly_contact_row(canvas, row, contact_y)
        inside = Box(row.diff.x1, row.diff.y1, row.diff.x2, strap.y2 + STRAP_CLEARANCE_NM)
        tap_y = row.diff.y1 - DIFF_TAP_SPACE_NM - TAP_HEIGHT_NM
        well, tap, pads = nwell_with_tap(canvas, inside, tap_y, TAP_EXTENSION_NM, WELL_ENCLOSURE_NM)
        groups.append((device, row, strap, well, pads))
        x = well.x2 + well_spacing_nm + WELL_ENCLOSURE_NM + TAP_EXTENSION_NM

    wells = bounding(group[3] for group in groups)
    left = wells.x1
    right = wells.x2

    # buses below and above the wells
    buses = {}
    y = wells.y1 - BUS_CLEARANCE_NM - BUS_HEIGHT_NM
    for name in ("D_A", "D_B", "S", "BODYA", "BODYB"):
        buses[name] = horizontal_bus(canvas, left, right, y)
        y -= BUS_HEIGHT_NM + BUS_SPACE_NM
    y = wells.y2 + BUS_CLEARANCE_NM
    for name in ("G_B", "G_A"):
        buses[name] = horizontal_bus(canvas, left, right, y)
        y += BUS_HEIGHT_NM + BUS_SPACE_NM

    # drops to the buses
    for device, row, strap, well, pads in groups:
        last = len(row.strips) - 1
        for index, strip in enumerate(row.strips):
            drop(canvas, strip, buses[column_net(index, last, f"D_{device}")])
        for pad in pads:
            drop(canvas, pad, buses[f"BODY{device}"])
        center = strap.center_x
        riser = Box(center - STRIP_WIDTH_NM // 2, strap.y1, center + STRIP_WIDTH_NM // 2, strap.y2)
        drop(canvas, riser, buses[f"G_{device}"])

    ring_and_ports(canvas, buses, wells, RING_CLEARANCE_NM)
    return layout, cell
