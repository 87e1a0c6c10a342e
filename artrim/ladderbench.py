"""Ladder testbench of trimladder."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from artrim import benches, ladderfigures, schematic, spec, tomlfile
from artrim.layout.tech import TechError, kit_path
from artrim.tables import SPICE_INIT

GENERATOR = "artrim ladder-bench"
CELL = "trimladder"
PORTS = ("VDD", "VSS", "S", "IBIAS", *(f"CODE[{bit}]" for bit in range(11, -1, -1)), "TRIM", "TRIMREF")
BITS = 12
PROGRESS_CODES = 256

# Files of the run folder
DECK = "ladder.sp"
LOG = "ladder.log"
HEADER = "header.spice"
TABLE = "ladder_taps.csv"

# Kit and predictions
LIBRARY = Path("libs.tech/combined/sky130.lib.spice")
PASSIVE_FILES = {"res": ("continuous/parameters_res_nom.spice", "continuous/parameters_res_{res}.spice"),
                 "cap": ("continuous/parameters_cap_nom.spice", "continuous/parameters_cap_{cap}.spice"),
                 "rescap": ("rescap/res_typical__cap_typical", "rescap/res_{res}__cap_{cap}")}
PREDICTION_LOAD = "all_hrs"
MATCH = 1e-9

# ngspice output
TRANSIENT_OP = re.compile(r"transient op started", re.IGNORECASE)
# A singular matrix or an iteration limit on the way to an operating point is only a warning: ngspice goes on
# to gmin and source stepping, and reports an error if they fail too.
# When a Newton iterate diverges, the kit's res_xhigh_po expression overflows and ngspice reports it as an error,
# then steps gmin and goes on. A point that it cannot solve stops the sweep, which the row count catches.
OVERFLOW = re.compile(r"^Error: .* out of range for ")
NGSPICE_ERROR = re.compile(r"^\s*error\b|\berror:|\bfailed!|\baborted\b|\btimestep too small\b|\bno such vector\b",
                           re.IGNORECASE)


class BenchError(Exception):
    """A ladder run that cannot be set up or did not finish."""


@dataclass(frozen=True)
class Level:
    read_v: float
    tail_v: float
    gmb_gm: float

    @property
    def read_mv(self):
        return round(self.read_v * 1000, 6)


@dataclass(frozen=True)
class Run:
    corner: spec.Corner
    vdd: float
    folder: Path
    netlist: Path
    header: Path | None


def number(value):
    return f"{value:.6g}"


def _number(table, where, key):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise BenchError(f"{where}.{key}: missing or not a number")
    if not math.isfinite(value):
        raise BenchError(f"{where}.{key}: {value} is not a finite number")
    return float(value)


def read_levels(path, corner, vdd, levels_v):
    """S voltage and gmb/gm at each read level, from the predictions at the corner, supply and all-HRS load."""
    data = tomlfile.read(path, BenchError, "predictions file")
    points = data.get("point")
    if not isinstance(points, list) or not points:
        raise BenchError(f"{path}: no [[point]] tables")

    levels = []
    for read in levels_v:
        chosen = []
        for index, point in enumerate(points, start=1):
            where = f"{path}: point[{index}]"
            if not isinstance(point, dict):
                raise BenchError(f"{where}: not a table")
            if (point.get("corner") == corner and point.get("load") == PREDICTION_LOAD
                    and abs(_number(point, where, "vdd") - vdd) <= MATCH
                    and abs(_number(point, where, "read_v") - read) <= MATCH):
                chosen.append((where, point))
        label = f"corner {corner}, vdd {vdd:g} V, load {PREDICTION_LOAD} and read_v {read:g} V"
        if not chosen:
            raise BenchError(f"{path}: no point at {label}")
        if len(chosen) > 1:
            raise BenchError(f"{path}: {len(chosen)} points at {label}")
        where, point = chosen[0]
        tail = _number(point, where, "tail_v")
        body_effect = _number(point, where, "gmb_gm")
        if not 0 < tail < vdd:
            raise BenchError(f"{where}.tail_v: {tail:g} V is not between 0 and the supply")
        if body_effect <= 0:
            raise BenchError(f"{where}.gmb_gm: {body_effect:g} is not positive")
        levels.append(Level(read, tail, body_effect))
    return levels


def trim_current(path):
    """I_L that the sizing predicts at tt, in A, from the sizes file's [trim]."""
    data = tomlfile.read(path, BenchError, "sizes file")
    table = data.get("trim")
    if not isinstance(table, dict):
        raise BenchError(f"{path}: no [trim]")
    value = _number(table, f"{path}: trim", "current_ua")
    if value <= 0:
        raise BenchError(f"{path}: trim.current_ua: {value:g} is not positive")
    return value * 1e-6


def reference_device(path):
    """bufcore's bias reference MREF, which the bench copies."""
    data = tomlfile.read(path, BenchError, "sizes file")
    table = data.get("device", {}).get("MREF") if isinstance(data.get("device"), dict) else None
    where = f"{path}: device.MREF"
    if not isinstance(table, dict):
        raise BenchError(f"{where}: missing")
    model = table.get("model")
    if model != "pfet_01v8":
        raise BenchError(f"{where}.model: {model!r} is not pfet_01v8, the reference diode")
    fingers = table.get("fingers")
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise BenchError(f"{where}.fingers: missing or not a positive integer")
    sizes = {key: _number(table, where, key) for key in ("width_um", "length_um")}
    for key, value in sizes.items():
        if value <= 0:
            raise BenchError(f"{where}.{key}: {value:g} is not positive")
    return {"model": model, "width": number(sizes["width_um"]), "length": number(sizes["length_um"]),
            "fingers": fingers}


def subcircuit_ports(path, name):
    """The ports of a subcircuit in a SPICE netlist."""
    try:
        lines = benches.statements(path)
    except benches.BenchError as error:
        raise BenchError(str(error)) from None
    for line in lines:
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name:
            return tuple(word for word in words[2:] if "=" not in word)
    raise BenchError(f"{path}: no subcircuit {name}")


def passive_name(value, nominal):
    return nominal if value == "nominal" else value


def corner_header(corner, vdd, path):
    """Models, temperature and supply of a corner, for a run outside sign-off."""
    try:
        library = kit_path() / LIBRARY
    except TechError as error:
        raise BenchError(f"the kit's models cannot be found: {error}") from None
    if not library.is_file():
        raise BenchError(f"{library}: no such model library")
    lines = [f"* models of corner {corner.name} for {GENERATOR}: process {corner.process}, res {corner.res}, "
             f"cap {corner.cap}"]
    if corner.res == "nominal" and corner.cap == "nominal":
        lines.append(f'.lib "{library}" {corner.process}')
    else:
        lines += passive_corner(library, corner)
    lines += [f".temp {number(corner.temp)}", f".param vdd={number(vdd)}"]
    path = Path(path)
    path.write_text("\n".join(lines) + "\n")
    return path


def passive_corner(library, corner):
    """The cards of the corner's process section with its resistor and capacitor files swapped.

    The kit pairs its passive corners only with typical transistors (sections ll, hh, hl and lh), so a corner
    that moves both is written out here from its process section.
    """
    match = re.search(rf"^\.lib {corner.process}[ \t]*$(.*?)^\.endl", library.read_text(), re.S | re.M)
    if not match:
        raise BenchError(f"{library}: no section {corner.process}")
    names = {"res": passive_name(corner.res, "nom"), "cap": passive_name(corner.cap, "nom")}
    typical = {"res": passive_name(corner.res, "typical"), "cap": passive_name(corner.cap, "typical")}
    cards, swapped = [], set()
    for line in match[1].splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".include":
            name = words[1].strip("\"'")
            for part, (nominal, replacement) in PASSIVE_FILES.items():
                if name.startswith(nominal):
                    name = name.replace(nominal, replacement.format(**(typical if part == "rescap" else names)))
                    swapped.add(part)
            target = library.parent / name
            if not target.is_file():
                raise BenchError(f"{library}: section {corner.process} with res {corner.res} and cap {corner.cap} "
                                 f"needs {target}, which the kit lacks")
            cards.append(f'.include "{target}"')
        elif words[0].startswith("."):
            cards.append(line.strip())
    unswapped = sorted(set(PASSIVE_FILES) - swapped)
    if unswapped:
        raise BenchError(f"{library}: section {corner.process} names no {', '.join(unswapped)} file to swap for the "
                         f"passive corner")
    return cards


def choose_run(args, specification):
    """Corner, supply, folder, netlist and header: from the options, or from sign-off's environment."""
    own = any(value is not None for value in (args.corner, args.vdd, args.run, args.netlist))
    if not own and "SIGNOFF_DIR" in os.environ:
        settings = {}
        for key in ("SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if not os.environ.get(key):
                raise BenchError(f"sign-off sets SIGNOFF_DIR but not {key}")
            settings[key] = os.environ[key]
        try:
            vdd = float(settings["SIGNOFF_VDD"])
        except ValueError:
            raise BenchError(f"SIGNOFF_VDD {settings['SIGNOFF_VDD']!r} is not a number") from None
        return Run(specification.corner(settings["SIGNOFF_CORNER"]), vdd, Path(settings["SIGNOFF_DIR"]),
                   Path(settings["SIGNOFF_NETLIST"]), Path(settings["SIGNOFF_HEADER"]))

    corner = specification.corner(args.corner or "tt")
    vdd = args.vdd if args.vdd is not None else corner.vdd
    if not specification.supply_min - MATCH <= vdd <= specification.supply_max + MATCH:
        raise BenchError(f"--vdd {vdd:g} V is outside the supply range {specification.supply_min:g} V to "
                         f"{specification.supply_max:g} V")
    folder = Path(args.run) if args.run else Path("build") / "ladder" / f"{corner.name}_{vdd:g}v"
    netlist = Path(args.netlist) if args.netlist else Path("build") / "netlist" / f"{CELL}.spice"
    return Run(corner, vdd, folder, netlist, None)


SWEEP_FILE = "taps"
PAIRS_PER_LINE = 8

# A point outside these bounds is a false solution, which the deck solves again on its own.
CURRENT_BAND = (0.5, 2.0)  # I_L over the predicted one
TAP_MOST = 0.5  # V, V(TRIM) - V(TRIMREF)
RETRY_STEP = 0.0625  # of the count, in the sweep that solves a false point again; a power of two ends it exactly
STEPPING = (100e-9, 10e-6)  # s, time step and end of the transient that steps the sources up from 0 V
GMIN = 1e-15  # S


def gray_rank(code):
    """Place of a code in the reflected Gray sequence."""
    rank = 0
    while code:
        rank ^= code
        code >>= 1
    return rank


def ordered(codes):
    """Codes in the order of the Gray sequence, so that neighbours differ in few bits."""
    return sorted(codes, key=gray_rank)


def parts(codes):
    """The sweep of the codes in parts of PROGRESS_CODES."""
    return [{"first": first, "last": min(first + PROGRESS_CODES, len(codes)) - 1,
             "codes": min(first + PROGRESS_CODES, len(codes))} for first in range(0, len(codes), PROGRESS_CODES)]


def bit_lines(codes, bit):
    """Breakpoints of one code bit against the count, where it changes, as PWL pairs in lines."""
    pairs = []
    previous = None
    for place, code in enumerate(codes):
        value = code >> bit & 1
        if value != previous:
            if previous is not None:
                pairs.append((place - 0.25, previous))
            pairs.append((place, value))
            previous = value
    pairs.append((len(codes), previous))
    words = [f"{place:g}, {value}" for place, value in pairs]
    return [", " + ", ".join(words[start:start + PAIRS_PER_LINE])
            for start in range(0, len(words), PAIRS_PER_LINE)]


def render_deck(run, levels, reference, specification, header, path, codes, expected):
    context = {"header": str(Path(header).resolve()), "netlist": str(run.netlist.resolve()),
               "vdd": number(run.vdd), "reference": reference, "ibias": number(specification.bias_current),
               "levels": [{"read_mv": f"{level.read_mv:g}", "tail": number(level.tail_v)} for level in levels],
               "bits": [{"index": bit, "lines": bit_lines(codes, bit)} for bit in range(BITS)],
               "codes": len(codes), "parts": parts(codes), "file": SWEEP_FILE, "retry_step": number(RETRY_STEP),
               "gmin": number(GMIN), "stepping_step": number(STEPPING[0]), "stepping_stop": number(STEPPING[1]),
               "current_least": number(expected * CURRENT_BAND[0]),
               "current_most": number(expected * CURRENT_BAND[1]), "tap_most": number(TAP_MOST)}
    return schematic.render("ladder.sp.j2", context, path)


def solved_again(path, first, size):
    """Points solved again, {place in the part: [count, tap, current]}; each line holds the plot's scale first."""
    found = {}
    if not path.is_file():
        return found
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        try:
            place = float(words[1]) - first
        except (ValueError, IndexError):
            raise BenchError(f"{path}: unparsed line: {line}") from None
        if len(words) != 4 or abs(place - round(place)) > 1e-6:
            raise BenchError(f"{path}: unparsed line: {line}")
        if -1e-6 <= place < size:
            found[round(place)] = words[1:]
    return found


def read_sweep(path, part):
    """The lines of one part's sweep."""
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise BenchError(f"{path}: ngspice wrote no sweep file") from None
    values = [line.split() for line in lines if line.strip()]
    size = part["last"] - part["first"] + 1
    if len(values) != size:
        raise BenchError(f"{path}: {len(values)} operating points, not {size}")
    return values


def read_sweeps(folder, levels, codes, expected):
    """Rows (read_mv, code, tap_uv, trim_current_na) from the files that the sweeps wrote, with the points solved
    again in place of the sweeps' own."""
    rows = []
    least, most = (expected * bound for bound in CURRENT_BAND)
    for read, level in enumerate(levels):
        stepped = solved_again(Path(folder) / f"{SWEEP_FILE}_{read}_stepped.txt", 0, len(codes))
        for index, part in enumerate(parts(codes)):
            path = Path(folder) / f"{SWEEP_FILE}_{read}_{index}.txt"
            values = read_sweep(path, part)
            size = len(values)
            again = solved_again(Path(folder) / f"{SWEEP_FILE}_{read}_{index}_again.txt", part["first"], size)
            for offset in range(size):
                values[offset] = stepped.get(part["first"] + offset, again.get(offset, values[offset]))
            for offset, words in enumerate(values):
                count = part["first"] + offset
                try:
                    swept, tap, current = (float(word) for word in words)
                except ValueError:
                    raise BenchError(f"{path}: unparsed line: {' '.join(words)}") from None
                if abs(swept - count) > 1e-6 or not math.isfinite(tap) or not math.isfinite(current):
                    raise BenchError(f"{path}: line for count {count} reads {' '.join(words)}")
                if abs(tap) > TAP_MOST or not least <= abs(current) <= most:
                    raise BenchError(f"{path}: count {count} holds {tap:.4g} V between TRIM and TRIMREF and "
                                     f"{abs(current) * 1e9:.4g} nA of I_L after it was solved again, a false solution")
                rows.append((level.read_mv, codes[count], tap * 1e6, abs(current) * 1e9))
    return rows


def simulate(deck, folder, levels, codes, expected):
    """Run the deck in one ngspice process; the tap rows (read_mv, code, tap_uv, trim_current_na) and seconds."""
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not on PATH")
    log_path = folder / LOG
    errors, settled_by_transient, overflows, stepped = [], [], [], []
    finished = False
    started = time.monotonic()
    with open(log_path, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        try:
            for line in process.stdout:
                log.write(line)
                if TRANSIENT_OP.search(line):
                    settled_by_transient.append(line.strip())
                elif line.startswith("ladder:"):
                    print(line.rstrip(), flush=True)
                    if line.rstrip().endswith("solved again by source stepping"):
                        stepped.append(line.strip())
                    finished = finished or line.strip() == "ladder: done"
                elif OVERFLOW.search(line):
                    overflows.append(line.strip())
                elif NGSPICE_ERROR.search(line):
                    errors.append(line.strip())
        except BenchError:
            process.kill()
            process.wait()
            raise
        returncode = process.wait()
    seconds = time.monotonic() - started
    if errors:
        raise BenchError(f"ngspice reported: {errors[0]} (its output is in {log_path})")
    if returncode != 0:
        raise BenchError(f"ngspice exited with {returncode}; its output is in {log_path}")
    # each point solved again by source stepping goes through one transient, and an operating point settles it
    if len(settled_by_transient) > len(stepped):
        count = len(settled_by_transient) - len(stepped)
        raise BenchError(f"ngspice found no DC solution at {count} operating point{'s' * (count > 1)} and took "
                         f"{'them' if count > 1 else 'it'} from its transient fallback, which need not have settled; "
                         f"see {log_path}")
    if not finished:
        raise BenchError(f"ngspice stopped before the last sweep; its output is in {log_path}")
    if overflows:
        print(f"ladder: {len(overflows)} diverging iterations overflowed a resistor's expression and ngspice "
              f"stepped gmin past them", flush=True)
    return read_sweeps(folder, levels, codes, expected), seconds


def parser():
    result = argparse.ArgumentParser(prog="artrim ladder-bench",
                                     description="Simulate trimladder at every code and both read levels, write the "
                                                 "tap table and print the ladder's figures. Inside sign-off it takes "
                                                 "its corner, supply, folder, header and netlist from the "
                                                 "environment; any of the options below runs it outside sign-off.")
    result.add_argument("--corner", help="corner of the specification (default tt)")
    result.add_argument("--vdd", type=float, help="supply in V (default the corner's)")
    result.add_argument("--run", help="run folder (default build/ladder/CORNER_VDDv)")
    result.add_argument("--netlist", help=f"netlist of {CELL} (default build/netlist/{CELL}.spice)")
    result.add_argument("--predictions", default="design/predictions.toml",
                        help="predictions with the S voltage and gmb/gm (default design/predictions.toml)")
    result.add_argument("--sizes", default="design/sizes.toml", help="sizes with MREF (default design/sizes.toml)")
    result.add_argument("--spec", default="spec.toml", help="specification (default spec.toml)")
    result.add_argument("--every-code", action="store_true",
                        help=f"run all {ladderfigures.CODES} codes rather than the {len(ladderfigures.signoff_codes())} "
                             f"that the figures need")
    return result


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        specification = spec.load_spec(args.spec)
        run = choose_run(args, specification)

        # inputs before any simulation
        levels = read_levels(args.predictions, run.corner.name, run.vdd, specification.read_levels)
        reference = reference_device(args.sizes)
        ports = subcircuit_ports(run.netlist, CELL)
        if [port.upper() for port in ports] != list(PORTS):
            raise BenchError(f"{run.netlist}: {CELL} has the ports {' '.join(ports)}, not {' '.join(PORTS)}")

        # deck
        run.folder.mkdir(parents=True, exist_ok=True)
        (run.folder / TABLE).unlink(missing_ok=True)
        header = run.header
        if header is None:
            # sign-off gives ngspice its own start-up file, so the bench writes one only outside it
            (run.folder / ".spiceinit").write_text("\n".join(SPICE_INIT) + "\n")
            header = corner_header(run.corner, run.vdd, run.folder / HEADER)
        codes = ordered(range(ladderfigures.CODES) if args.every_code else ladderfigures.signoff_codes())
        expected = trim_current(args.sizes)
        deck = render_deck(run, levels, reference, specification, header, run.folder / DECK, codes, expected)
        print(f"ladder: {run.corner.name} at {run.vdd:g} V on {run.netlist}, deck {deck}", flush=True)

        # simulation and table
        for stale in run.folder.glob("taps_*.txt"):
            stale.unlink()
        rows, seconds = simulate(deck, run.folder, levels, codes, expected)
        table_path = ladderfigures.write_taps(run.folder / TABLE, sorted(rows), f"{GENERATOR} from {deck}")
        table = ladderfigures.read_taps(table_path, [level.read_mv for level in levels])
        print(f"ladder: {len(rows)} operating points in {seconds:.1f} s, {len(rows) / seconds:.1f} per second; "
              f"wrote {table_path}", flush=True)

        # figures
        body_effect = {level.read_mv: level.gmb_gm for level in levels}
        found = ladderfigures.figures(table, body_effect)
        for figure in found:
            print(f"ladder: {figure.name}: {figure.where}", flush=True)
        for figure in found:
            print(f"{figure.name} = {figure.value:.6g}", flush=True)
        return 0
    except (BenchError, ladderfigures.LadderError, spec.SpecError, schematic.NetlistError) as error:
        print(f"ladder: {error}", file=sys.stderr, flush=True)
        return 1


if __name__ == "__main__":
    sys.exit(main())
