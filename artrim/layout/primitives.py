"""Layout primitives drawn with klayout.db."""

from dataclasses import dataclass

import klayout.db as db

from artrim.layout.tech import GRID_NM, RULES

# one row of cuts in its enclosures
TAP_HEIGHT_NM = RULES["licon.1"] + 2 * RULES["licon.7"]
RING_WIDTH_NM = RULES["licon.1"] + 2 * RULES["licon.7"]
POLY_BAR_HEIGHT_NM = RULES["licon.1"] + 2 * RULES["licon.8a"]

# widths and spacings of the layout's own, above the rules named
CONTACT_COLUMN_WIDTH_NM = 420    # licon.1 + 2 * licon.11
DIFF_CONTACT_INSET_NM = 100      # licon.5a
STRIP_WIDTH_NM = 340             # via.1a + 2 * via.4a
TAP_PAD_WIDTH_NM = 420           # ct.1
BUS_HEIGHT_NM = 400              # via.1a + 2 * m2.5
BUS_SPACE_NM = 300               # m2.2


class LayoutError(Exception):
    """A primitive cannot be drawn with the values given."""


@dataclass(frozen=True)
class Box:
    """A rectangle in nm."""

    x1: int
    y1: int
    x2: int
    y2: int

    @property
    def width(self):
        return self.x2 - self.x1

    @property
    def height(self):
        return self.y2 - self.y1

    @property
    def center_x(self):
        return (self.x1 + self.x2) // 2

    @property
    def center_y(self):
        return (self.y1 + self.y2) // 2

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x1 - dx, self.y1 - dy, self.x2 + dx, self.y2 + dy)

    def union(self, other):
        return Box(min(self.x1, other.x1), min(self.y1, other.y1),
                   max(self.x2, other.x2), max(self.y2, other.y2))


def bounding(boxes):
    boxes = list(boxes)
    result = boxes[0]
    for box in boxes[1:]:
        result = result.union(box)
    return result


def snap(value):
    return (value // GRID_NM) * GRID_NM


def widened(x1, x2, minimum_width_nm):
    """Widen a span about its centre to a minimum width, on the grid."""
    if x2 - x1 >= minimum_width_nm:
        return x1, x2
    grow_nm = -(-(minimum_width_nm - (x2 - x1)) // (2 * GRID_NM)) * GRID_NM
    return x1 - grow_nm, x2 + grow_nm


class Canvas:
    """One cell of a layout, drawn in nm on the kit's layers."""

    def __init__(self, layout, cell, tech):
        self.layout = layout
        self.cell = cell
        self.tech = tech
        self.indices = {}

    def index(self, name):
        if name not in self.indices:
            layer, datatype = self.tech.layer(name)
            self.indices[name] = self.layout.layer(layer, datatype)
        return self.indices[name]

    def rect(self, name, box):
        if box.width <= 0 or box.height <= 0:
            raise LayoutError(f"empty {name} box {box}")
        for value in (box.x1, box.y1, box.x2, box.y2):
            if value % GRID_NM:
                raise LayoutError(f"{name} box {box} is off the {GRID_NM} nm grid")
        self.cell.shapes(self.index(name)).insert(db.Box(box.x1, box.y1, box.x2, box.y2))
        return box

    def cuts(self, name, area, size_nm, space_nm):
        """Fill an area with an array of square cuts, centred, and return the array's extent."""
        columns = (area.width + space_nm) // (size_nm + space_nm)
        rows = (area.height + space_nm) // (size_nm + space_nm)
        if columns < 1 or rows < 1:
            raise LayoutError(f"no {name} cut fits in {area}")
        used_width_nm = columns * size_nm + (columns - 1) * space_nm
        used_height_nm = rows * size_nm + (rows - 1) * space_nm
        x0 = area.x1 + snap((area.width - used_width_nm) // 2)
        y0 = area.y1 + snap((area.height - used_height_nm) // 2)
        for column in range(columns):
            for row in range(rows):
                x = x0 + column * (size_nm + space_nm)
                y = y0 + row * (size_nm + space_nm)
                self.rect(name, Box(x, y, x + size_nm, y + size_nm))
        return Box(x0, y0, x0 + used_width_nm, y0 + used_height_nm)

    def licons(self, area):
        return self.cuts("licon1.drawing", area, self.tech.rule("licon.1"), self.tech.rule("licon.2"))

    def mcons(self, area):
        return self.cuts("mcon.drawing", area, self.tech.rule("ct.1"), self.tech.rule("ct.2"))

    def vias(self, area):
        return self.cuts("via.drawing", area, self.tech.rule("via.1a"), self.tech.rule("via.2"))

    def pin(self, metal, box, text):
        """Mark a port: pin shape and text on the metal's pin and label purposes."""
        self.rect(f"{metal}.pin", box)
        for purpose in ("pin", "label"):
            position = db.Trans(db.Vector(box.center_x, box.center_y))
            self.cell.shapes(self.index(f"{metal}.{purpose}")).insert(db.Text(text, position))


@dataclass
class MosRow:
    kind: str
    diff: Box
    gates: list
    dummies: list
    columns: list
    li_strips: list
    strips: list
    top: int


def mos_row(canvas, kind, x, y, finger_width_nm, length_nm, fingers, dummies=1):
    """Fingers of one device in a row of diffusion, with dummy gates at both ends.

    Columns of source and drain contacts alternate with the gates; each column gets licons, a li1 strip,
    mcons and a met1 strip. Gates and dummies are left as bare poly from endcap to endcap.
    """
    if kind not in ("pfet", "nfet"):
        raise LayoutError(f"unknown device kind {kind}")
    rules = canvas.tech.rules
    if length_nm < rules["poly.1a"] or length_nm % GRID_NM:
        raise LayoutError(f"gate length {length_nm} nm is under {rules['poly.1a']} nm or off grid")
    if finger_width_nm < rules["difftap.2"] or finger_width_nm % GRID_NM:
        raise LayoutError(f"finger width {finger_width_nm} nm is under {rules['difftap.2']} nm or off grid")
    if fingers < 1:
        raise LayoutError("a device needs at least one finger")

    gate_count = fingers + 2 * dummies
    diff_width_nm = (gate_count + 1) * CONTACT_COLUMN_WIDTH_NM + gate_count * length_nm
    diff = canvas.rect("diff.drawing", Box(x, y, x + diff_width_nm, y + finger_width_nm))
    implant = "psdm.drawing" if kind == "pfet" else "nsdm.drawing"
    canvas.rect(implant, diff.grown(rules["psd.5a"]))

    # source and drain columns
    columns, li_strips, strips = [], [], []
    half_licon_nm = rules["licon.1"] // 2
    for index in range(gate_count + 1):
        left = x + index * (CONTACT_COLUMN_WIDTH_NM + length_nm)
        column = Box(left, y, left + CONTACT_COLUMN_WIDTH_NM, y + finger_width_nm)
        center = column.center_x
        cut_area = Box(center - half_licon_nm, y + DIFF_CONTACT_INSET_NM,
                       center + half_licon_nm, y + finger_width_nm - DIFF_CONTACT_INSET_NM)
        licon = canvas.licons(cut_area)
        li = canvas.rect("li1.drawing", Box(center - half_licon_nm, licon.y1 - rules["li.5"],
                                             center + half_licon_nm, licon.y2 + rules["li.5"]))
        mcon = canvas.mcons(li)
        strip = canvas.rect("met1.drawing", Box(center - STRIP_WIDTH_NM // 2, mcon.y1 - rules["m1.5"],
                                                 center + STRIP_WIDTH_NM // 2, mcon.y2 + rules["m1.5"]))
        columns.append(column)
        li_strips.append(li)
        strips.append(strip)

    # gates and dummies
    gates, dummy_gates = [], []
    for index in range(gate_count):
        left = x + CONTACT_COLUMN_WIDTH_NM + index * (CONTACT_COLUMN_WIDTH_NM + length_nm)
        gate = canvas.rect("poly.drawing", Box(left, y - rules["poly.8"],
                                                left + length_nm, y + finger_width_nm + rules["poly.8"]))
        is_dummy = index < dummies or index >= gate_count - dummies
        (dummy_gates if is_dummy else gates).append(gate)

    return MosRow(kind=kind, diff=diff, gates=gates, dummies=dummy_gates, columns=columns,
                  li_strips=li_strips, strips=strips, top=diff.y2 + rules["poly.8"])


def poly_contact_row(canvas, row, y):
    """Contacts on the gates at height y above the diffusion.

    The active gates are joined by a poly bar with a li1 and met1 strap over it. Each dummy gets its own
    contact, tied in li1 to the outer source column beside it, so that gate, source and drain of a dummy
    share one net.
    """
    rules = canvas.tech.rules
    if y - row.diff.y2 < rules["licon.9"] - rules["licon.8a"]:
        raise LayoutError("gate contacts sit too close to the diffusion")
    enclosure_nm = rules["licon.8a"]
    contacts = []

    pad_width_nm = rules["licon.1"] + 2 * rules["licon.8"]

    # active gate bar
    x1, x2 = widened(row.gates[0].x1, row.gates[-1].x2, pad_width_nm)
    bar = canvas.rect("poly.drawing", Box(x1, y, x2, y + POLY_BAR_HEIGHT_NM))
    for gate in row.gates:
        canvas.rect("poly.drawing", Box(gate.x1, gate.y2 - rules["poly.8"], gate.x2, y))
    licon = canvas.licons(Box(bar.x1 + rules["licon.8"], y + enclosure_nm, bar.x2 - rules["licon.8"],
                              y + POLY_BAR_HEIGHT_NM - enclosure_nm))
    contacts.append(licon)
    li = canvas.rect("li1.drawing", Box(licon.x1 - rules["li.5"], licon.y1, licon.x2 + rules["li.5"], licon.y2))
    mcon = canvas.mcons(Box(li.x1 + rules["m1.5"], li.y1, li.x2 - rules["m1.5"], li.y2))
    strap = canvas.rect("met1.drawing", Box(mcon.x1 - rules["m1.5"], mcon.y1 - rules["m1.4"],
                                             mcon.x2 + rules["m1.5"], mcon.y2 + rules["m1.4"]))

    # dummy contacts tied to the outer column
    for dummy in row.dummies:
        canvas.rect("poly.drawing", Box(dummy.x1, dummy.y2 - rules["poly.8"], dummy.x2, y))
        x1, x2 = widened(dummy.x1, dummy.x2, pad_width_nm)
        canvas.rect("poly.drawing", Box(x1, y, x2, y + POLY_BAR_HEIGHT_NM))
        licon = canvas.licons(Box(x1 + rules["licon.8"], y + enclosure_nm, x2 - rules["licon.8"],
                                  y + POLY_BAR_HEIGHT_NM - enclosure_nm))
        contacts.append(licon)
        pad = Box(licon.x1 - rules["li.5"], licon.y1, licon.x2 + rules["li.5"], licon.y2)
        outer = row.li_strips[0] if dummy.x1 < bar.x1 else row.li_strips[-1]
        canvas.rect("li1.drawing", pad.union(Box(outer.x1, pad.y1, outer.x2, pad.y2)))
        canvas.rect("li1.drawing", Box(outer.x1, outer.y1, outer.x2, pad.y2))

    # one npc band over every poly contact
    band = bounding(contacts).grown(rules["licon.15"])
    canvas.rect("npc.drawing", band)
    return strap


def nwell_with_tap(canvas, inside, tap_y, tap_extension_nm, well_enclosure_nm):
    """An n-well around a box, with an n+ tap strip below it and met1 pads at both ends of the strip."""
    rules = canvas.tech.rules
    tap = canvas.rect("tap.drawing", Box(inside.x1 - tap_extension_nm, tap_y,
                                          inside.x2 + tap_extension_nm, tap_y + TAP_HEIGHT_NM))
    canvas.rect("nsdm.drawing", tap.grown(rules["psd.5a"]))
    licon = canvas.licons(Box(tap.x1 + rules["licon.7"], tap.y1 + rules["licon.7"],
                              tap.x2 - rules["licon.7"], tap.y2 - rules["licon.7"]))
    li = canvas.rect("li1.drawing", Box(licon.x1 - rules["li.5"], licon.y1, licon.x2 + rules["li.5"], licon.y2))

    pads = []
    for left in (li.x1, li.x2 - TAP_PAD_WIDTH_NM):
        mcon = canvas.mcons(Box(left, li.y1, left + TAP_PAD_WIDTH_NM, li.y2))
        pads.append(canvas.rect("met1.drawing", Box(mcon.x1 - rules["m1.5"], mcon.y1 - rules["m1.4"],
                                                     mcon.x2 + rules["m1.5"], mcon.y2 + rules["m1.4"])))
    well = canvas.rect("nwell.drawing", inside.union(tap).grown(well_enclosure_nm))
    return well, tap, pads


def guard_ring(canvas, inside, kind="p"):
    """A tap ring around a box: tap, implant, licons, li1 and met1 on all four sides."""
    rules = canvas.tech.rules
    outer = inside.grown(RING_WIDTH_NM)
    sides = [
        Box(outer.x1, outer.y1, outer.x2, inside.y1),
        Box(outer.x1, inside.y2, outer.x2, outer.y2),
        Box(outer.x1, inside.y1, inside.x1, inside.y2),
        Box(inside.x2, inside.y1, outer.x2, inside.y2),
    ]
    implant = "psdm.drawing" if kind == "p" else "nsdm.drawing"
    inset = rules["licon.7"]
    for index, side in enumerate(sides):
        canvas.rect("tap.drawing", side)
        canvas.rect("li1.drawing", side)
        canvas.rect("met1.drawing", side)
        if index < 2:
            area = Box(side.x1 + inset, side.y1 + inset, side.x2 - inset, side.y2 - inset)
        else:
            area = Box(side.x1 + inset, side.y1 + 2 * inset + rules["licon.2"],
                       side.x2 - inset, side.y2 - 2 * inset - rules["licon.2"])
        canvas.licons(area)
        canvas.mcons(area)
    canvas.rect(implant, Box(outer.x1 - rules["psd.5a"], outer.y1 - rules["psd.5a"],
                             outer.x2 + rules["psd.5a"], inside.y1 + rules["psd.5a"]))
    canvas.rect(implant, Box(outer.x1 - rules["psd.5a"], inside.y2 - rules["psd.5a"],
                             outer.x2 + rules["psd.5a"], outer.y2 + rules["psd.5a"]))
    canvas.rect(implant, Box(outer.x1 - rules["psd.5a"], inside.y1, inside.x1 + rules["psd.5a"], inside.y2))
    canvas.rect(implant, Box(inside.x2 - rules["psd.5a"], inside.y1, outer.x2 + rules["psd.5a"], inside.y2))
    return outer


def check_split(width_nm, fingers):
    """Refuse a total width that does not split into equal fingers on the grid."""
    if width_nm % (fingers * GRID_NM):
        raise LayoutError(f"width {width_nm} nm does not split into {fingers} fingers on the {GRID_NM} nm grid")


def column_net(index, last, drain):
    """Net of a source or drain column: the outer dummy columns and every other inner one are the source."""
    if index in (0, last) or (index - 1) % 2 == 0:
        return "S"
    return drain


def ring_and_ports(canvas, buses, content, clearance_nm):
    """Close a cell with a p+ guard ring tied to VSS, and label each bus at its left end."""
    inside = bounding(buses.values()).union(content).grown(clearance_nm)
    ring = guard_ring(canvas, inside, "p")
    for name, bus in buses.items():
        canvas.pin("met2", Box(bus.x1, bus.y1, bus.x1 + BUS_HEIGHT_NM, bus.y2), name)
    canvas.pin("met1", Box(ring.x1, inside.y1, inside.x1, inside.y1 + RING_WIDTH_NM), "VSS")
    return ring


def horizontal_bus(canvas, x1, x2, y):
    return canvas.rect("met2.drawing", Box(x1, y, x2, y + BUS_HEIGHT_NM))


def drop(canvas, strip, bus):
    """Extend a vertical met1 strip to a met2 bus and join the two with vias."""
    rules = canvas.tech.rules
    low = min(strip.y1, bus.y1)
    high = max(strip.y2, bus.y2)
    canvas.rect("met1.drawing", Box(strip.x1, low, strip.x2, high))
    canvas.vias(Box(strip.x1 + rules["via.4a"], bus.y1 + rules["m2.5"],
                    strip.x2 - rules["via.4a"], bus.y2 - rules["m2.5"]))
