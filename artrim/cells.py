"""Cells that the tool builds."""

import math
from dataclasses import dataclass
from pathlib import Path

from artrim import schematic, tomlfile
from artrim.layout import nfetrow, trimpair
from artrim.layout.primitives import LayoutError
from artrim.layout.tech import GRID

SIZES = Path("design/sizes.toml")

# Smallest and largest sizes in nm that the kit's device generators draw. The
# res_xhigh_po_0p35 model fixes its width, and a larger MIM capacitor is an array.
LIMITS = {
    "nfet_01v8": {"width_um": (420, None), "length_um": (150, None)},
    "pfet_01v8": {"width_um": (420, None), "length_um": (150, None)},
    "res_xhigh_po_0p35": {"width_um": (350, 350), "length_um": (500, None)},
    "cap_mim_m3_1": {"width_um": (2000, 30000), "length_um": (2000, 30000)},
}
KINDS = {
    "device": ("nfet_01v8", "pfet_01v8"),
    "resistor": ("res_xhigh_po_0p35",),
    "capacitor": ("cap_mim_m3_1",),
}

BUFCORE_PORTS = ("VDD", "VSS", "IBIAS", "INP", "INN", "OUT", "TAIL", "TRIM", "TRIMREF")

# name, model, drain, gate, source, body
BUFCORE_DEVICES = (
    ("MREF", "pfet_01v8", "IBIAS", "IBIAS", "VDD", "VDD"),
    ("MTAIL", "pfet_01v8", "TAIL", "IBIAS", "VDD", "VDD"),
    ("MFEEDN", "pfet_01v8", "NBIAS", "IBIAS", "VDD", "VDD"),
    ("MFEEDC", "pfet_01v8", "NCAS", "IBIAS", "VDD", "VDD"),
    ("MFEEDO", "pfet_01v8", "NOUT", "IBIAS", "VDD", "VDD"),
    ("MBIASN", "nfet_01v8", "NBIAS", "NBIAS", "VSS", "VSS"),
    ("MBIASC", "nfet_01v8", "NCAS", "NCAS", "VSS", "VSS"),
    ("MBIASO", "nfet_01v8", "NOUT", "NOUT", "VSS", "VSS"),
    ("MBIASP", "pfet_01v8", "PCAS", "PCAS", "VDD", "VDD"),
    ("MSINKP", "nfet_01v8", "PCAS", "NBIAS", "VSS", "VSS"),
    ("MSINKA", "nfet_01v8", "FOLDA", "NBIAS", "VSS", "VSS"),
    ("MSINKB", "nfet_01v8", "FOLDB", "NBIAS", "VSS", "VSS"),
    ("MCASNA", "nfet_01v8", "MIRROR", "NCAS", "FOLDA", "VSS"),
    ("MCASNB", "nfet_01v8", "FIRST", "NCAS", "FOLDB", "VSS"),
    ("MCASPA", "pfet_01v8", "MIRROR", "PCAS", "UPPERA", "VDD"),
    ("MCASPB", "pfet_01v8", "FIRST", "PCAS", "UPPERB", "VDD"),
    ("MLOADA", "pfet_01v8", "UPPERA", "MIRROR", "VDD", "VDD"),
    ("MLOADB", "pfet_01v8", "UPPERB", "MIRROR", "VDD", "VDD"),
    ("MOUT", "pfet_01v8", "OUT", "FIRST", "VDD", "VDD"),
    ("MSINKO", "nfet_01v8", "OUT", "NOUT", "VSS", "VSS"),
    ("MDECAP", "nfet_01v8", "VSS", "NOUT", "VSS", "VSS"),
)
BUFCORE_PAIR = {"G_A": "INN", "G_B": "INP", "D_A": "FOLDA", "D_B": "FOLDB", "S": "TAIL",
                "BODYA": "TRIM", "BODYB": "TRIMREF", "VSS": "VSS"}


class CellError(Exception):
    """An unknown cell, or sizes that cannot build a cell, was asked for."""


@dataclass(frozen=True)
class Size:
    """A device's model, width of one finger and length in nm, and its fingers."""

    model: str
    width: int
    length: int
    fingers: int = 1


@dataclass(frozen=True)
class Sizes:
    """The sizes of one sizes file, by kind and name, and the input pair."""

    path: str
    entries: dict
    pair: trimpair.PairSize | None

    def find(self, kind, name, model):
        size = self.entries[kind].get(name)
        if size is None:
            raise CellError(f"{self.path}: no [{kind}.{name}]")
        if size.model != model:
            raise CellError(f"{self.path}: [{kind}.{name}] model is {size.model}, not {model}")
        return size

    def pair_size(self):
        if self.pair is None:
            raise CellError(f"{self.path}: no [pair]")
        return self.pair


def microns(nanometres):
    return f"{nanometres / 1000:.3f}".rstrip("0").rstrip(".")


def read_length(path, place, table, key, model):
    """A width or length in um as nm, on the grid and within the kit's limits."""
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CellError(f"{path}: [{place}] {key} is not a number: {value!r}")
    exact = value * 1000
    nanometres = round(exact)
    if abs(exact - nanometres) > 1e-6 or nanometres % GRID:
        raise CellError(f"{path}: [{place}] {key} = {value} is off the {GRID / 1000} um grid")

    least, most = LIMITS[model][key]
    if least == most and nanometres != least:
        raise CellError(f"{path}: [{place}] {key} = {value} is not {microns(least)} um, "
                        f"the only {key.removesuffix('_um')} of {model}")
    if nanometres < least:
        raise CellError(f"{path}: [{place}] {key} = {value} is below the kit's minimum of "
                        f"{microns(least)} um for {model}")
    if most is not None and nanometres > most:
        raise CellError(f"{path}: [{place}] {key} = {value} is above the kit's maximum of "
                        f"{microns(most)} um for {model}")
    return nanometres


def read_size(path, place, table, models, keys):
    """One table of a sizes file."""
    if not isinstance(table, dict):
        raise CellError(f"{path}: [{place}] is not a table")
    for key in keys:
        if key not in table:
            raise CellError(f"{path}: [{place}] has no {key}")
    for key in table:
        if key not in keys:
            raise CellError(f"{path}: [{place}] has an unknown key {key}")

    # model
    model = table.get("model", models[0])
    if model not in models:
        raise CellError(f"{path}: [{place}] model {model!r} is not one of {', '.join(models)}")

    # fingers
    fingers = table.get("fingers", 1)
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise CellError(f"{path}: [{place}] fingers is not a whole number of at least 1: {fingers!r}")

    return Size(model, read_length(path, place, table, "width_um", model),
                read_length(path, place, table, "length_um", model), fingers)


def load_sizes(path):
    """Read a sizes file, checking each size against the grid and the kit's limits."""
    data = tomlfile.read(path, CellError, "sizes file")

    # devices, resistors and capacitors
    entries = {}
    for kind, models in KINDS.items():
        tables = data.get(kind, {})
        if not isinstance(tables, dict):
            raise CellError(f"{path}: {kind} is not a table of tables")
        keys = ("model", "width_um", "length_um") + (("fingers",) if kind == "device" else ())
        entries[kind] = {name: read_size(path, f"{kind}.{name}", table, models, keys)
                         for name, table in tables.items()}

    # input pair, whose width is the total of one device as --pair takes it
    pair = None
    if "pair" in data:
        size = read_size(path, "pair", data["pair"], ("pfet_01v8",), ("width_um", "length_um", "fingers"))
        pair = trimpair.PairSize(width=size.width, length=size.length, fingers=size.fingers)
        try:
            pair.check()
        except LayoutError as error:
            raise CellError(f"{path}: [pair] {error}") from None
        least = LIMITS["pfet_01v8"]["width_um"][0]
        if pair.finger_width < least:
            raise CellError(f"{path}: [pair] fingers of {microns(pair.finger_width)} um are below the kit's "
                            f"minimum of {microns(least)} um for pfet_01v8")
    return Sizes(str(path), entries, pair)


def pair_from_sizes(path):
    return load_sizes(path).pair_size()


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


def bufcore_context(path):
    design = load_sizes(path)

    # the pair's size goes to trimpair, but a file without it cannot build the amplifier
    design.pair_size()

    devices = []
    for name, model, drain, gate, source, body in BUFCORE_DEVICES:
        size = design.find("device", name, model)
        devices.append(device(name, model, gate, drain, source, body, size.width, size.length, size.fingers))
    resistor = design.find("resistor", "RZERO", "res_xhigh_po_0p35")
    capacitor = design.find("capacitor", "CMILLER", "cap_mim_m3_1")
    return {
        "ports": BUFCORE_PORTS,
        "devices": devices,
        "resistors": [{"name": "RZERO", "model": resistor.model, "ends": ("FIRST", "COMP"), "body": "VSS",
                       "length": microns(resistor.length)}],
        "capacitors": [{"name": "CMILLER", "model": capacitor.model, "top": "COMP", "bottom": "OUT",
                        "width": microns(capacitor.width), "length": microns(capacitor.length)}],
        "instances": [{"name": "XPAIR", "cell": "trimpair",
                       "pins": [(port, BUFCORE_PAIR[port]) for port in trimpair.PORTS]}],
        "source": design.path,
    }


@dataclass(frozen=True)
class Cell:
    name: str
    template: str
    context: object
    draw: object
    size: object
    ports: tuple
    sized: object = None


CELLS = {
    "trimpair": Cell("trimpair", "trimpair.sch.j2", trimpair_context, trimpair.draw, trimpair.PairSize(),
                     trimpair.PORTS, pair_from_sizes),
    "nfetrow": Cell("nfetrow", "nfetrow.sch.j2", nfetrow_context, nfetrow.draw, nfetrow.RowSize(), nfetrow.PORTS),
    "bufcore": Cell("bufcore", "bufcore.sch.j2", bufcore_context, None, SIZES, BUFCORE_PORTS, Path),
}


def cell(name):
    try:
        return CELLS[name]
    except KeyError:
        raise CellError(f"unknown cell {name}; the cells are {', '.join(CELLS)}") from None


def symbol(name, folder):
    """Symbol of a cell with its ports in order, for schematics that place it."""
    return schematic.render("cell.sym.j2", {"ports": cell(name).ports}, Path(folder) / f"{name}.sym")


def build_netlist(name, build, size=None):
    entry = cell(name)
    context = entry.context(size or entry.size)
    folder = Path(build) / "xschem"
    for instance in context.get("instances", ()):
        symbol(instance["cell"], folder)
    symbol(name, folder)
    sch = schematic.render(entry.template, context, folder / f"{name}.sch")
    return schematic.netlist(sch, Path(build) / "netlist")


def build_layout(name, build, size=None):
    entry = cell(name)
    if entry.draw is None:
        raise CellError(f"{name} has no layout yet")
    layout, top = entry.draw(size or entry.size)
    path = Path(build) / "gds" / f"{name}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path
