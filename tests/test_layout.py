"""Layout primitives and the trimpair cell."""

import klayout.db as db
import pytest

from artrim.layout import nfetrow, primitives, trimpair
from artrim.layout.primitives import Box, Canvas, LayoutError
from artrim.layout.tech import RULES, load_tech


def region(layout, cell, name, tech):
    layer, datatype = tech.layer(name)
    return db.Region(cell.begin_shapes_rec(layout.layer(layer, datatype))).merged()


def texts(layout, cell, name, tech):
    layer, datatype = tech.layer(name)
    shapes = cell.shapes(layout.layer(layer, datatype))
    return {shape.text_string: shape.text_pos for shape in shapes.each() if shape.is_text()}


@pytest.fixture(scope="module")
def drawn():
    tech = load_tech()
    layout, cell = trimpair.draw(trimpair.PairSize(), tech)
    return layout, cell, tech


def test_every_port_is_labelled_on_its_metal(drawn):
    layout, cell, tech = drawn
    found = {}
    for metal in ("met1", "met2"):
        metal_region = region(layout, cell, f"{metal}.drawing", tech)
        for name, position in texts(layout, cell, f"{metal}.pin", tech).items():
            point = db.Box(position.x - 1, position.y - 1, position.x + 1, position.y + 1)
            assert not metal_region.interacting(db.Region(point)).is_empty(), f"{name} is off its metal"
            found[name] = metal
    assert sorted(found) == sorted(trimpair.PORTS)
    assert found["VSS"] == "met1"


def test_each_finger_group_has_its_own_well(drawn):
    layout, cell, tech = drawn
    wells = list(region(layout, cell, "nwell.drawing", tech).each())
    diffusion = region(layout, cell, "diff.drawing", tech)
    assert len(wells) == 4
    for well in wells:
        assert diffusion.interacting(db.Region(well)).count() == 1


def test_each_group_has_its_fingers_and_two_dummies(drawn):
    layout, cell, tech = drawn
    gates = region(layout, cell, "poly.drawing", tech) & region(layout, cell, "diff.drawing", tech)
    for well in region(layout, cell, "nwell.drawing", tech).each():
        inside = gates.interacting(db.Region(well))
        assert inside.count() == trimpair.PairSize().group_fingers + 2


def test_groups_are_placed_abba(drawn):
    layout, cell, tech = drawn
    via = region(layout, cell, "via.drawing", tech)
    met2 = {name: position for name, position in texts(layout, cell, "met2.pin", tech).items()}
    buses = region(layout, cell, "met2.drawing", tech)
    order = ""
    for well in sorted(region(layout, cell, "nwell.drawing", tech).each(), key=lambda well: well.bbox().left):
        span = well.bbox()
        sides = []
        for side in "AB":
            label = met2[f"BODY{side}"]
            bus = buses.interacting(db.Region(db.Box(label.x - 1, label.y - 1, label.x + 1, label.y + 1)))
            strip = db.Region(db.Box(span.left, bus.bbox().bottom, span.right, bus.bbox().top))
            if not (via & strip).is_empty():
                sides.append(side)
        assert len(sides) == 1
        order += sides[0]
    assert order == "ABBA"


def test_guard_ring_encloses_every_well(drawn):
    layout, cell, tech = drawn
    ring = region(layout, cell, "tap.drawing", tech) & region(layout, cell, "psdm.drawing", tech)
    assert ring.count() == 1
    polygon = next(ring.each())
    assert polygon.holes() == 1
    hole = db.Region(db.Polygon(list(polygon.each_point_hole(0))))
    wells = region(layout, cell, "nwell.drawing", tech)
    assert (wells - hole).is_empty()


def test_other_sizes_draw():
    layout, cell = trimpair.draw(trimpair.PairSize(width_nm=20000, length_nm=500, fingers=8))
    tech = load_tech()
    gates = region(layout, cell, "poly.drawing", tech) & region(layout, cell, "diff.drawing", tech)
    assert gates.count() == 2 * 8 + 4 * 2


@pytest.mark.parametrize("size, message", [
    (trimpair.PairSize(fingers=6), "multiple of 4"),
    (trimpair.PairSize(width_nm=40001), "does not split"),
    (trimpair.PairSize(length_nm=145), "gate length"),
    (trimpair.PairSize(width_nm=1600, fingers=4), "finger width"),
])
def test_sizes_that_cannot_be_drawn_fail(size, message):
    with pytest.raises(LayoutError, match=message):
        trimpair.draw(size)


def test_nfet_row_draws_with_short_gates():
    layout, cell = nfetrow.draw(nfetrow.RowSize(width_nm=4000, length_nm=150, fingers=2))
    tech = load_tech()
    gates = region(layout, cell, "poly.drawing", tech) & region(layout, cell, "diff.drawing", tech)
    assert gates.count() == 4
    assert region(layout, cell, "nwell.drawing", tech).is_empty()


def test_odd_nfet_fingers_fail():
    with pytest.raises(LayoutError, match="even"):
        nfetrow.draw(nfetrow.RowSize(fingers=3))


def test_off_grid_and_crowded_shapes_fail():
    tech = load_tech()
    layout = db.Layout()
    canvas = Canvas(layout, layout.create_cell("probe"), tech)
    with pytest.raises(LayoutError, match="off the 5 nm grid"):
        canvas.rect("met1.drawing", Box(0, 0, 502, 500))
    with pytest.raises(LayoutError, match="no licon1.drawing cut fits"):
        canvas.licons(Box(0, 0, 165, 500))
    with pytest.raises(LayoutError, match="empty"):
        canvas.rect("met1.drawing", Box(0, 0, 0, 500))



OWN_SPACINGS = [
    (primitives, "CONTACT_COLUMN_WIDTH_NM", RULES["licon.1"] + 2 * RULES["licon.11"]),
    (primitives, "DIFF_CONTACT_INSET_NM", RULES["licon.5a"]),
    (primitives, "STRIP_WIDTH_NM", RULES["via.1a"] + 2 * RULES["via.4a"]),
    (primitives, "TAP_PAD_WIDTH_NM", RULES["ct.1"]),
    (primitives, "BUS_HEIGHT_NM", RULES["via.1a"] + 2 * RULES["m2.5"]),
    (primitives, "BUS_SPACE_NM", RULES["m2.2"]),
    (trimpair, "GATE_CONTACT_GAP_NM", RULES["licon.9"] - RULES["licon.8a"]),
    (trimpair, "DIFF_TAP_SPACE_NM", RULES["difftap.3"]),
    (trimpair, "WELL_ENCLOSURE_NM", max(RULES["difftap.8"], RULES["difftap.10"])),
    (trimpair, "RING_CLEARANCE_NM", RULES["difftap.11"]),
    (nfetrow, "GATE_CONTACT_GAP_NM", RULES["licon.9"] - RULES["licon.8a"]),
    (nfetrow, "RING_CLEARANCE_NM", RULES["difftap.3"]),
]


@pytest.mark.parametrize("module, name, rule_nm", OWN_SPACINGS,
                         ids=[f"{module.__name__.rsplit('.', 1)[1]}.{name}" for module, name, _ in OWN_SPACINGS])
def test_spacings_of_the_layouts_own_stay_above_their_rules(module, name, rule_nm):
    assert getattr(module, name) >= rule_nm
