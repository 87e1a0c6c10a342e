"""Cells that the tool builds."""

import math
from dataclasses import dataclass
from pathlib import Path

from artrim import schematic, tomlfile, trimcode
from artrim.layout import nfetrow, trimpair
from artrim.layout.primitives import LayoutError
from artrim.layout.tech import GRID_NM

SIZES = Path("design/sizes.toml")

# Smallest and largest sizes in nm that the kit's device generators draw. Each
# res_xhigh_po model fixes its width, a longer resistor is pieces in series, and a
# larger MIM capacitor is an array.
RESISTOR_LENGTH_NM = (500, 100000)
LIMITS_NM = {
    "nfet_01v8": {"width": (420, None), "length": (150, None)},
    "pfet_01v8": {"width": (420, None), "length": (150, None)},
    "res_xhigh_po_0p35": {"width": (350, 350), "length": RESISTOR_LENGTH_NM},
    "res_xhigh_po_0p69": {"width": (690, 690), "length": RESISTOR_LENGTH_NM},
    "res_xhigh_po_1p41": {"width": (1410, 1410), "length": RESISTOR_LENGTH_NM},
    "res_xhigh_po_2p85": {"width": (2850, 2850), "length": RESISTOR_LENGTH_NM},
    "res_xhigh_po_5p73": {"width": (5730, 5730), "length": RESISTOR_LENGTH_NM},
    "cap_mim_m3_1": {"width": (2000, 30000), "length": (2000, 30000)},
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

TRIMLADDER_PORTS = ("VDD", "VSS", "S", "IBIAS", *(f"CODE[{bit}]" for bit in reversed(range(trimcode.CODE_BITS))),
                    "TRIM", "TRIMREF")
RESISTORS = tuple(model for model in LIMITS_NM if model.startswith("res_xhigh_po_"))

CODE_PORTS = TRIMLADDER_PORTS[4:-2]
TRIMBUF_PORTS = ("VDD", "VSS", "IBIAS", "INP", "INN", "OUT", *CODE_PORTS, "TRIM", "TRIMREF", "TAIL")

# subcircuit ports that differ from trimbuf's net of the same name
TRIMBUF_NETS = {"trimladder": {"S": "TAIL"}}

# name: model of each size in [ladder.device]
LADDER_DEVICES = {
    "MTRIMSOURCE": "pfet_01v8",
    "MCOARSE1": "pfet_01v8",
    "MCOARSE2": "pfet_01v8",
    "MFINE1": "pfet_01v8",
    "MFINE2": "pfet_01v8",
    "MFINER1": "pfet_01v8",
    "MFINER2": "pfet_01v8",
    "MNANDP": "pfet_01v8",
    "MNANDN": "nfet_01v8",
    "MINVP": "pfet_01v8",
    "MINVN": "nfet_01v8",
}

# string: segment and its length and pieces keys in [ladder.string]
LADDER_STRINGS = {
    "bottom": {"segment": ("length_um", "pieces")},
    "coarse": {"step": ("step_length_um", "step_pieces"), "overlap": ("overlap_length_um", "overlap_pieces")},
    "fine": {"step": ("step_length_um", "step_pieces"), "overlap": ("overlap_length_um", "overlap_pieces")},
    "finer": {"step": ("step_length_um", "step_pieces")},
}

# stage and its lowest code bit; tree output, stage, and the string points of taps k + offset
LADDER_STAGES = tuple((stage.upper(), trimcode.STAGE_BITS * (len(trimcode.STAGES) - 1 - place))
                      for place, stage in enumerate(trimcode.STAGES))
LADDER_TREES = (("CLOW", "COARSE", "CL", 0), ("CHIGH", "COARSE", "CU", 1), ("FLOW", "FINE", "FL", 0),
                ("FHIGH", "FINE", "FU", 1), ("TRIM", "FINER", "T", 0))

# the string points that are nets of their own name elsewhere
TOP_TAP = trimcode.STAGE_CODES
LADDER_NETS = {f"CL{trimcode.REFERENCE_TAP}": "TRIMREF", f"CU{TOP_TAP}": "TOP", "FL0": "CLOW", f"FU{TOP_TAP}": "CHIGH",
               "T0": "FLOW", f"T{TOP_TAP - 1}": "FHIGH"}


class CellError(Exception):
    """An unknown cell, or sizes that cannot build a cell, was asked for."""


@dataclass(frozen=True)
class Size:
    """A device's model, width of one finger and length in nm, and its fingers."""

    model: str
    width_nm: int
    length_nm: int
    fingers: int = 1


@dataclass(frozen=True)
class Segment:
    """Equal resistor pieces in series: the model, the width and length in nm of one piece, and the pieces."""

    model: str
    width_nm: int
    length_nm: int
    pieces: int


@dataclass(frozen=True)
class Ladder:
    """The sizes of trimladder: its devices by name, and its segments by string and segment."""

    path: str
    devices: dict
    strings: dict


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


def read_length(path, place, table, key, model, limit=None):
    """A width or length in um as nm, on the grid and within the kit's limits of the key's dimension, or of limit
    where it is given."""
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CellError(f"{path}: [{place}] {key} is not a number: {value!r}")
    exact = value * 1000
    nanometres = round(exact)
    if abs(exact - nanometres) > 1e-6 or nanometres % GRID_NM:
        raise CellError(f"{path}: [{place}] {key} = {value} is off the {GRID_NM / 1000} um grid")

    least, most = LIMITS_NM[model][limit or key.removesuffix("_um")]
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


def check_keys(path, place, table, keys):
    """A table that holds exactly the keys."""
    if not isinstance(table, dict):
        raise CellError(f"{path}: [{place}] is not a table")
    for key in keys:
        if key not in table:
            raise CellError(f"{path}: [{place}] has no {key}")
    for key in table:
        if key not in keys:
            raise CellError(f"{path}: [{place}] has an unknown key {key}")


def read_model(path, place, table, models):
    model = table.get("model", models[0])
    if model not in models:
        raise CellError(f"{path}: [{place}] model {model!r} is not one of {', '.join(models)}")
    return model


def read_count(path, place, table, key):
    """A whole number of at least 1, such as fingers or pieces."""
    count = table.get(key, 1)
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise CellError(f"{path}: [{place}] {key} is not a whole number of at least 1: {count!r}")
    return count


def read_size(path, place, table, models, keys):
    """One table of a sizes file."""
    check_keys(path, place, table, keys)
    model = read_model(path, place, table, models)
    fingers = read_count(path, place, table, "fingers")
    return Size(model, read_length(path, place, table, "width_um", model),
                read_length(path, place, table, "length_um", model), fingers)


def read_tables(path, place, tables, names):
    """A table of tables that holds exactly the names."""
    if not isinstance(tables, dict):
        raise CellError(f"{path}: [{place}] is not a table of tables")
    for name in names:
        if name not in tables:
            raise CellError(f"{path}: no [{place}.{name}]")
    for name in tables:
        if name not in names:
            raise CellError(f"{path}: [{place}] has an unknown table {name}")
    return tables


def load_ladder(path):
    """Read the [ladder] of a sizes file as strictly as load_sizes reads the rest."""
    data = tomlfile.read(path, CellError, "sizes file")
    if "ladder" not in data:
        raise CellError(f"{path}: no [ladder]")
    ladder = data["ladder"]
    check_keys(path, "ladder", ladder, ("bits", "reference_tap", "device", "string"))

    # code split and reference tap, the only ones drawn
    bits = ladder["bits"]
    if not isinstance(bits, list) or [type(bit) for bit in bits] != [int] * len(bits) or tuple(bits) != trimcode.BITS:
        raise CellError(f"{path}: [ladder] bits = {bits!r} is not {list(trimcode.BITS)}, the only split of the code "
                        f"that trimladder draws")
    tap = ladder["reference_tap"]
    if type(tap) is not int or tap != trimcode.REFERENCE_TAP:
        raise CellError(f"{path}: [ladder] reference_tap = {tap!r} is not {trimcode.REFERENCE_TAP}, the coarse tap "
                        f"that trimladder draws as TRIMREF")

    # devices
    devices = {}
    tables = read_tables(path, "ladder.device", ladder["device"], LADDER_DEVICES)
    for name, model in LADDER_DEVICES.items():
        size = read_size(path, f"ladder.device.{name}", tables[name], KINDS["device"],
                         ("model", "width_um", "length_um", "fingers"))
        if size.model != model:
            raise CellError(f"{path}: [ladder.device.{name}] model is {size.model}, not {model}")
        devices[name] = size

    # strings, whose lengths are those of one piece
    strings = {}
    tables = read_tables(path, "ladder.string", ladder["string"], LADDER_STRINGS)
    for name, segments in LADDER_STRINGS.items():
        place = f"ladder.string.{name}"
        table = tables[name]
        check_keys(path, place, table, ("model", "width_um", *(key for keys in segments.values() for key in keys)))
        model = read_model(path, place, table, RESISTORS)
        width = read_length(path, place, table, "width_um", model)
        strings[name] = {segment: Segment(model, width, read_length(path, place, table, length, model, "length"),
                                          read_count(path, place, table, pieces))
                         for segment, (length, pieces) in segments.items()}
    return Ladder(str(path), devices, strings)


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
        pair = trimpair.PairSize(width_nm=size.width_nm, length_nm=size.length_nm, fingers=size.fingers)
        try:
            pair.check()
        except LayoutError as error:
            raise CellError(f"{path}: [pair] {error}") from None
        least = LIMITS_NM["pfet_01v8"]["width"][0]
        if pair.finger_width_nm < least:
            raise CellError(f"{path}: [pair] fingers of {microns(pair.finger_width_nm)} um are below the kit's "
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
                      size.finger_width_nm, size.length_nm, size.fingers) for side in "AB"]
    devices += [device(f"MDUMMY{side}", "pfet_01v8", "S", "S", "S", f"BODY{side}",
                       size.finger_width_nm, size.length_nm, 2 * groups) for side in "AB"]
    return {"ports": trimpair.PORTS, "devices": devices, "width": microns(size.width_nm),
            "length": microns(size.length_nm), "fingers": size.fingers}


def nfetrow_context(size):
    size.check()
    devices = [device("M", "nfet_01v8", "G", "D", "S", "VSS", size.finger_width_nm, size.length_nm, size.fingers),
               device("MDUMMY", "nfet_01v8", "S", "S", "S", "VSS", size.finger_width_nm, size.length_nm, 2)]
    return {"ports": nfetrow.PORTS, "devices": devices, "width": microns(size.width_nm),
            "length": microns(size.length_nm), "fingers": size.fingers}


def bufcore_context(path):
    design = load_sizes(path)

    # the pair's size goes to trimpair, but a file without it cannot build the amplifier
    design.pair_size()

    devices = []
    for name, model, drain, gate, source, body in BUFCORE_DEVICES:
        size = design.find("device", name, model)
        devices.append(device(name, model, gate, drain, source, body, size.width_nm, size.length_nm, size.fingers))
    resistor = design.find("resistor", "RZERO", "res_xhigh_po_0p35")
    capacitor = design.find("capacitor", "CMILLER", "cap_mim_m3_1")
    return {
        "ports": BUFCORE_PORTS,
        "devices": devices,
        "resistors": [{"name": "RZERO", "model": resistor.model, "ends": ("FIRST", "COMP"), "body": "VSS",
                       "length": microns(resistor.length_nm)}],
        "capacitors": [{"name": "CMILLER", "model": capacitor.model, "top": "COMP", "bottom": "OUT",
                        "width": microns(capacitor.width_nm), "length": microns(capacitor.length_nm)}],
        "instances": [{"name": "XPAIR", "cell": "trimpair",
                       "pins": [(port, BUFCORE_PAIR[port]) for port in trimpair.PORTS]}],
        "source": design.path,
    }


def sized_device(name, model, gate, drain, source, body, size):
    return device(name, model, gate, drain, source, body, size.width_nm, size.length_nm, size.fingers)


def ladder_net(point):
    return LADDER_NETS.get(point, point)


def resistor(name, segment, low, high):
    return {"name": name, "model": segment.model, "ends": (low, high), "body": "VSS",
            "length": microns(segment.length_nm)}


def segment_pieces(low, high, segment):
    """Pieces in series from string point low to string point high, named after both points."""
    nets = [ladder_net(low), *(f"{low}_{high}_{piece}" for piece in range(1, segment.pieces)), ladder_net(high)]
    return [resistor(f"R{low}_{high}_{piece}", segment, nets[piece - 1], nets[piece])
            for piece in range(1, segment.pieces + 1)]


def split_string(lower, upper, step, overlap):
    """Taps 0 to 16, each split into a lower and an upper point by an overlap segment, steps between."""
    pieces = []
    for tap in range(TOP_TAP + 1):
        pieces += segment_pieces(f"{lower}{tap}", f"{upper}{tap}", overlap)
        if tap < TOP_TAP:
            pieces += segment_pieces(f"{upper}{tap}", f"{lower}{tap + 1}", step)
    return pieces


def ladder_resistors(strings):
    bottom = strings["bottom"]["segment"]
    coarse, fine, finer = (strings[name] for name in ("coarse", "fine", "finer"))

    # strings from S up
    pieces = segment_pieces("S", "CL0", bottom)
    pieces += split_string("CL", "CU", coarse["step"], coarse["overlap"])
    pieces += split_string("FL", "FU", fine["step"], fine["overlap"])
    for tap in range(15):
        pieces += segment_pieces(f"T{tap}", f"T{tap + 1}", finer["step"])

    # one dummy piece at each end of every string
    ends = (("S", bottom), ("TOP", coarse["step"]), ("CLOW", fine["step"]), ("CHIGH", fine["step"]),
            ("FLOW", finer["step"]), ("FHIGH", finer["step"]))
    return pieces + [resistor(f"RDUMMY_{net}", segment, net, net) for net, segment in ends]


def nand(output, first, second, sizes):
    """Two parallel pfets to VDD and two series nfets to VSS."""
    middle = f"{output}_MID"
    up, down = sizes["MNANDP"], sizes["MNANDN"]
    return [sized_device(f"M{output}_PA", "pfet_01v8", first, output, "VDD", "VDD", up),
            sized_device(f"M{output}_PB", "pfet_01v8", second, output, "VDD", "VDD", up),
            sized_device(f"M{output}_NA", "nfet_01v8", first, output, middle, "VSS", down),
            sized_device(f"M{output}_NB", "nfet_01v8", second, middle, "VSS", "VSS", down)]


def predecoders(stage, low_bit, sizes):
    """The complement of each bit, and the active-low group and tap select lines of one stage."""
    devices = []
    for bit in range(low_bit, low_bit + 4):
        devices += [sized_device(f"MCODE_N{bit}_P", "pfet_01v8", f"CODE[{bit}]", f"CODE_N{bit}", "VDD", "VDD",
                                 sizes["MINVP"]),
                    sized_device(f"MCODE_N{bit}_N", "nfet_01v8", f"CODE[{bit}]", f"CODE_N{bit}", "VSS", "VSS",
                                 sizes["MINVN"])]

    # a line is low when its two bits equal its number
    def literal(bit, value):
        return f"CODE[{bit}]" if value else f"CODE_N{bit}"

    for line, high_bit in (("HI_N", low_bit + 2), ("LO_N", low_bit)):
        for number in range(4):
            devices += nand(f"{stage}_{line}{number}", literal(high_bit + 1, number & 2),
                            literal(high_bit, number & 1), sizes)
    return devices


def tree(output, stage, string, offset, sizes):
    """Tap k of the string to a group net through a switch on the tap select line, then a group switch."""
    devices = []
    for tap in range(trimcode.STAGE_CODES):
        devices.append(sized_device(f"M{output}_TAP{tap}", "pfet_01v8", f"{stage}_LO_N{tap % 4}",
                                    f"{output}_G{tap // 4}", ladder_net(f"{string}{tap + offset}"), "VDD",
                                    sizes[f"M{stage}1"]))
    for group in range(4):
        devices.append(sized_device(f"M{output}_GROUP{group}", "pfet_01v8", f"{stage}_HI_N{group}", output,
                                    f"{output}_G{group}", "VDD", sizes[f"M{stage}2"]))
    return devices


def trimladder_context(path):
    ladder = load_ladder(path)
    sizes = ladder.devices
    devices = [sized_device("MTRIMSOURCE", "pfet_01v8", "IBIAS", "TOP", "VDD", "VDD", sizes["MTRIMSOURCE"])]
    for stage, low_bit in LADDER_STAGES:
        devices += predecoders(stage, low_bit, sizes)
    for output, stage, string, offset in LADDER_TREES:
        devices += tree(output, stage, string, offset, sizes)
    return {"ports": TRIMLADDER_PORTS, "devices": devices, "resistors": ladder_resistors(ladder.strings),
            "columns": 20, "source": ladder.path}


def trimbuf_context(path):
    """The amplifier and the ladder of one sizes file, wired port to port."""

    # refuse a sizes file that cannot build either part
    bufcore_context(path)
    trimladder_context(path)

    instances = []
    for name, cell_name, ports in (("XCORE", "bufcore", BUFCORE_PORTS), ("XLADDER", "trimladder", TRIMLADDER_PORTS)):
        nets = TRIMBUF_NETS.get(cell_name, {})
        instances.append({"name": name, "cell": cell_name, "pins": [(port, nets.get(port, port)) for port in ports]})
    return {"ports": TRIMBUF_PORTS, "devices": [], "instances": instances, "source": Path(path)}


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
    "trimladder": Cell("trimladder", "trimladder.sch.j2", trimladder_context, None, SIZES, TRIMLADDER_PORTS, Path),
    "trimbuf": Cell("trimbuf", "trimbuf.sch.j2", trimbuf_context, None, SIZES, TRIMBUF_PORTS, Path),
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
