"""Cells that the tool builds."""

from dataclasses import dataclass
from pathlib import Path

from artrim import schematic
from artrim.layout import nfetrow, trimpair


@dataclass(frozen=True)
class Cell:
    name: str
    template: str
    context: object
    draw: object
    size: object


def microns(nanometres):
    return f"{nanometres / 1000:.3f}".rstrip("0").rstrip(".")


def device(name, model, gate, drain, source, body, width, length, count):
    return {"name": name, "model": model, "gate": gate, "drain": drain, "source": source, "body": body,
            "width": microns(width), "length": microns(length), "count": count}


def trimpair_context(size):
    size.check()
    groups = trimpair.ORDER.count("A")
    devices = [device(f"M{side}", "pfet_01v8", f"G_{side}", f"D_{side}", "S", f"BODY{side}",
                      size.finger_width, size.length, size.fingers) for side in "AB"]
    devices += [device(f"MDUMMY{side}", "pfet_01v8", "S", "S", "S", f"BODY{side}",
                       size.finger_width, size.length, 2 * groups) for side in "AB"]
    return {"ports": trimpair.PORTS, "devices": devices, "width": microns(size.width),
            "length": microns(size.length), "fingers": size.fingers}


def nfetrow_context(size):
    size.check()
    devices = [device("M", "nfet_01v8", "G", "D", "S", "VSS", size.finger_width, size.length, size.fingers),
               device("MDUMMY", "nfet_01v8", "S", "S", "S", "VSS", size.finger_width, size.length, 2)]
    return {"ports": nfetrow.PORTS, "devices": devices, "width": microns(size.width),
            "length": microns(size.length), "fingers": size.fingers}


CELLS = {
    "trimpair": Cell("trimpair", "trimpair.sch.j2", trimpair_context, trimpair.draw, trimpair.PairSize()),
    "nfetrow": Cell("nfetrow", "nfetrow.sch.j2", nfetrow_context, nfetrow.draw, nfetrow.RowSize()),
}


class CellError(Exception):
    """An unknown cell was asked for."""


def cell(name):
    try:
        return CELLS[name]
    except KeyError:
        raise CellError(f"unknown cell {name}; the cells are {', '.join(CELLS)}") from None


def build_netlist(name, build, size=None):
    entry = cell(name)
    context = entry.context(size or entry.size)
    sch = schematic.render(entry.template, context, Path(build) / "xschem" / f"{name}.sch")
    return schematic.netlist(sch, Path(build) / "netlist")


def build_layout(name, build, size=None):
    entry = cell(name)
    layout, top = entry.draw(size or entry.size)
    path = Path(build) / "gds" / f"{name}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path
