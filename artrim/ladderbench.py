"""Ladder testbench of trimladder."""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from artrim import benches, cells, ngspice, schematic, spec, taptable, tomlfile, trimcode

GENERATOR = "artrim ladder-bench"
CELL = "trimladder"

# Files of the run folder
HEADER = "header.spice"
TABLE = "ladder_taps.csv"

# Predictions
MATCH = 1e-9

# ngspice output
PROGRESS = re.compile(r"Reference value\s*:\s*(" + ngspice.NUMBER + r")")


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


def read_levels(path, corner, vdd, specification):
    """S voltage and gmb/gm at each read level, from the predictions at the corner, supply and all-HRS load."""
    load = specification.all_hrs.name
    data = tomlfile.read(path, BenchError, "predictions file")
    points = data.get("point")
    if not isinstance(points, list) or not points:
        raise BenchError(f"{path}: no [[point]] tables")

    levels = []
    for read in specification.read_levels:
        chosen = []
        for index, point in enumerate(points, start=1):
            where = f"{path}: point[{index}]"
            if not isinstance(point, dict):
                raise BenchError(f"{where}: not a table")
            if (point.get("corner") == corner and point.get("load") == load
                    and abs(_number(point, where, "vdd") - vdd) <= MATCH
                    and abs(_number(point, where, "read_v") - read) <= MATCH):
                chosen.append((where, point))
        label = f"corner {corner}, vdd {vdd:g} V, load {load} and read_v {read:g} V"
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


def subcircuit_nets(path, name):
    """The nets of a subcircuit in a SPICE netlist, in lower case: its ports and its elements' nodes."""
    try:
        elements = benches.subcircuit_lines(path, name)
    except benches.BenchError as error:
        raise BenchError(str(error)) from None
    nets = {port.lower() for port in subcircuit_ports(path, name)}
    for words in elements:
        nets.update(word.lower() for word in words[1:] if "=" not in word)
    return nets


def corner_header(corner, vdd, path):
    """Models, temperature and supply of a corner, for a run outside sign-off."""
    try:
        return benches.corner_header(corner, vdd, path, GENERATOR)
    except benches.BenchError as error:
        raise BenchError(str(error)) from None


def choose_run(args, specification):
    """Corner, supply, folder, netlist and header: from the options, or from sign-off's environment."""
    own = any(value is not None for value in (args.corner, args.vdd, args.run, args.netlist))
    settings = None if own else benches.signoff_settings(BenchError)
    if settings:
        folder, corner, vdd, header, netlist = settings
        return Run(specification.corner(corner), vdd, folder, netlist, header)

    corner = specification.corner(args.corner or "tt")
    vdd = args.vdd if args.vdd is not None else corner.vdd
    if not specification.supply_min - MATCH <= vdd <= specification.supply_max + MATCH:
        raise BenchError(f"--vdd {vdd:g} V is outside the supply range {specification.supply_min:g} V to "
                         f"{specification.supply_max:g} V")
    folder = Path(args.run) if args.run else Path("build") / "ladder" / f"{corner.name}_{vdd:g}v"
    netlist = Path(args.netlist) if args.netlist else Path("build") / "netlist" / f"{CELL}.spice"
    return Run(corner, vdd, folder, netlist, None)


PAIRS_PER_LINE = 8
PROGRESS_POINTS = 64
FINER_CODES = trimcode.STAGE_CODES
PAIRS_PER_FINER_CODE = 16  # pairs in a row that apply one finer code

# A point outside these bounds is not solved, and the bench solves it again.
CURRENT_BAND = (0.5, 2.0)  # I_L over the predicted one
TAP_MOST = 0.5  # V, V(TRIM) - V(TRIMREF)
# V, TRIM against its applied finer tap; a solved point holds them within about 0.3 nV, the leakage of the
# finer tree through its two switches, and 1 nV is about 0.05 % of the finer string's current through them
MISMATCH_MOST = 1e-9
SMALL_STEP = 0.0625  # of the count; a power of two ends a sweep exactly on the point
SETTLE = 0.25  # of the count, the solutions of a point solved again that start from its own
GMIN_SIEMENS = 1e-15
BRIDGE = (0.5, 1.0)  # V, thresholds of the event-driven instance that watches VDD

# Ways of solving, each one ngspice run: the sweep; the points that miss a check, from scratch and then from
# their own solution; those that still miss, in small steps from the point before
MODES = ("sweep", "settle", "steps")
FILES = {mode: f"taps_{mode}.txt" for mode in MODES}
DECKS = {mode: f"ladder_{mode}.sp" for mode in MODES}


@dataclass(frozen=True)
class Point:
    """One operating point: a coarse and fine code with the finer code applied there, at one read level."""

    code: int
    level: int

    @property
    def pair(self):
        return self.code // FINER_CODES

    @property
    def finer(self):
        return self.code % FINER_CODES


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


def plan(codes, levels=2):
    """The operating points that give the taps of the codes at every read level.

    TRIM draws no current, so the finer code changes nothing in the strings: one operating point of a coarse and
    fine pair gives every finer code's tap at once, read on the finer string. The pairs run in Gray order, each
    at both read levels in turn, and the finer code applied steps through every value along the run, so that
    each finer code meets the TRIM check at some pairs.
    """
    pairs = ordered(sorted({code // FINER_CODES for code in codes}))
    finer_order = ordered(range(FINER_CODES))
    points = []
    for place, pair in enumerate(pairs):
        finer = finer_order[place // PAIRS_PER_FINER_CODE % FINER_CODES]
        order = range(levels) if place % 2 == 0 else reversed(range(levels))
        points += [Point(pair * FINER_CODES + finer, level) for level in order]
    return points


def step_lines(values):
    """Breakpoints of a value against the count, where it changes, as PWL pairs in lines."""
    pairs = []
    previous = None
    for place, value in enumerate(values):
        if value != previous:
            if previous is not None:
                pairs.append((place - 0.25, previous))
            pairs.append((place, value))
            previous = value
    pairs.append((len(values), previous))
    words = [f"{place:g}, {value}" for place, value in pairs]
    return [", " + ", ".join(words[start:start + PAIRS_PER_LINE])
            for start in range(0, len(words), PAIRS_PER_LINE)]


def finer_taps():
    """Nets of the finer string's taps in trimladder, lowest first."""
    return [cells.ladder_net(f"T{tap}") for tap in range(FINER_CODES)]


def render_deck(run, levels, reference, specification, header, path, points, mode="sweep", again=()):
    """The deck of one way of solving: the whole sweep, or again the points given, from scratch or in small steps
    from the point before, each ending in several solutions that start from its own."""
    shifts = [number(level.tail_v - levels[0].tail_v) for level in levels]
    context = {"mode": mode, "again": list(again), "file": FILES[mode],
               "header": str(Path(header).resolve()), "netlist": str(run.netlist.resolve()),
               "vdd": number(run.vdd), "reference": reference, "ibias": number(specification.bias_current),
               "tail": number(levels[0].tail_v), "levels": [number(level.tail_v) for level in levels],
               "level_lines": step_lines([shifts[point.level] for point in points]),
               "bits": [{"index": bit, "lines": step_lines([point.code >> bit & 1 for point in points])}
                        for bit in range(trimcode.CODE_BITS)],
               "taps": [f"xdut.{net.lower()}" for net in finer_taps()], "points": len(points),
               "gmin": number(GMIN_SIEMENS), "small_step": number(SMALL_STEP), "settle": number(SETTLE),
               "bridge_low": number(BRIDGE[0]), "bridge_high": number(BRIDGE[1])}
    return schematic.render("ladder.sp.j2", context, path)


COLUMNS = 3 + FINER_CODES  # place, I_L, TRIM and the finer taps, each against TRIMREF


def read_points(path, count, required=False):
    """{place: (current, trim, taps)} from one file that the deck wrote; each line holds the plot's scale first."""
    found = {}
    if not path.is_file():
        if required:
            raise BenchError(f"{path}: ngspice wrote no sweep file")
        return found
    for line_number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise BenchError(f"{path}: line {line_number}: unparsed: {line}") from None
        if len(values) != COLUMNS or not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path}: line {line_number}: {len(values)} values, not {COLUMNS} finite ones: {line}")
        place = values[0]
        if abs(place - round(place)) > 1e-6 or not 0 <= round(place) < count:
            raise BenchError(f"{path}: line {line_number}: place {place:g} is not one of the {count} points")
        found[round(place)] = (values[1], values[2], values[3:])
    return found


def problems(point, current, trim, taps, expected):
    """What makes a point unsolved, in words; empty at a solved point."""
    least, most = (expected * bound for bound in CURRENT_BAND)
    found = []
    if not least <= abs(current) <= most:
        found.append(f"{abs(current) * 1e9:.4g} nA of I_L, outside {least * 1e9:.4g} nA to {most * 1e9:.4g} nA")
    farthest = max(abs(value) for value in (trim, *taps))
    if farthest > TAP_MOST:
        found.append(f"a tap {farthest:.4g} V from TRIMREF, beyond {TAP_MOST:g} V")
    mismatch = trim - taps[point.finer]
    if abs(mismatch) > MISMATCH_MOST:
        found.append(f"TRIM {mismatch * 1e6:+.4f} uV from finer tap {point.finer}, which the finer tree joins to "
                     f"it with no current (at most {MISMATCH_MOST * 1e6:g} uV)")
    return found


def missed(points, found, expected):
    """{place: problems} of the points whose solution misses a check, in the order of the sweep."""
    misses = {}
    for place, point in enumerate(points):
        unsolved = problems(point, *found[place], expected)
        if unsolved:
            misses[place] = unsolved
    return misses


def read_sweeps(folder, points, expected):
    """The solved points in the order of the plan, from the files of every way of solving that ran, the later
    ones in place of the earlier."""
    folder = Path(folder)
    found = read_points(folder / FILES["sweep"], len(points), required=True)
    if len(found) != len(points):
        raise BenchError(f"{folder / FILES['sweep']}: {len(found)} operating points, not {len(points)}")
    for mode in MODES[1:]:
        found.update(read_points(folder / FILES[mode], len(points)))
    misses = missed(points, found, expected)
    if misses:
        place, unsolved = next(iter(misses.items()))
        coarse, fine, finer = trimcode.split_code(points[place].code)
        others = f" (and {len(misses) - 1} points more)" if len(misses) > 1 else ""
        raise BenchError(f"point {place}, code ({coarse}, {fine}, {finer}) at read level {points[place].level + 1}: "
                         f"{'; '.join(unsolved)}; ngspice found no solution there that passes these checks"
                         f"{others}, see the logs in {folder}")
    return [found[place] for place in range(len(points))]


def tap_rows(points, solved, levels, codes):
    """Rows (read_mv, code, tap_uv, trim_current_na) of the codes, from the points of their pairs."""
    by_pair = {(point.pair, point.level): values for point, values in zip(points, solved)}
    rows = []
    for level, read in enumerate(levels):
        for code in codes:
            current, _, taps = by_pair[(code // FINER_CODES, level)]
            rows.append((read.read_mv, code, taps[code % FINER_CODES] * 1e6, abs(current) * 1e9))
    return rows


def simulate(deck, count, start_up):
    """Run one deck in one ngspice process in its folder: the seconds and the Newton iterations."""
    shown = 0

    def progress(piece):
        nonlocal shown
        found = PROGRESS.search(piece)
        if found and float(found[1]) >= shown + PROGRESS_POINTS:
            shown = int(float(found[1])) // PROGRESS_POINTS * PROGRESS_POINTS
            print(f"ladder: {shown} of {count} operating points", flush=True)
        if piece.startswith("ladder:"):
            print(piece.rstrip(), flush=True)

    result = ngspice.run(deck, BenchError, "ladder: done", start_up=start_up, recovered=(ngspice.OVERFLOW,),
                         on_line=progress)
    if result.iterations is None:
        raise BenchError(f"ngspice printed no count of Newton iterations; its output is in {result.log}")
    if result.recovered:
        print(f"ladder: {result.recovered} diverging iterations overflowed a resistor's expression and ngspice "
              f"stepped gmin past them", flush=True)
    return result.seconds, result.iterations


def solve(run, levels, reference, specification, header, points, expected):
    """Every point of the plan, solved and checked: the solutions, the seconds and the Newton iterations.

    The sweep solves every point from scratch. The points that miss a check are solved again from scratch and
    then from their own solution, and those that still miss in small steps from the point before; a point that
    misses after that fails the run.
    """
    seconds, iterations = 0.0, 0
    found, again = {}, []
    for mode in MODES:
        if mode != MODES[0] and not again:
            break
        deck = render_deck(run, levels, reference, specification, header, run.folder / DECKS[mode], points, mode,
                           again)
        # Sign-off gives ngspice its own start-up file, so the bench writes one only outside it.
        taken, counted = simulate(deck, len(points), ngspice.SPICE_INIT if run.header is None else ())
        seconds += taken
        iterations += counted
        found.update(read_points(run.folder / FILES[mode], len(points), required=mode == MODES[0]))
        if len(found) != len(points):
            break
        again = sorted(missed(points, found, expected))
        if again:
            print(f"ladder: {len(again)} points miss a check after the {mode} run", flush=True)
    return read_sweeps(run.folder, points, expected), seconds, iterations


def parser():
    result = argparse.ArgumentParser(prog="artrim ladder-bench",
                                     description="Simulate trimladder at every coarse and fine code and both read "
                                                 "levels, write the tap table and print the ladder's figures. Inside "
                                                 "sign-off it takes "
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
                        help=f"write the taps of all {trimcode.CODES} codes rather than the "
                             f"{len(taptable.signoff_codes())} that the figures need, from the same operating "
                             f"points")
    return result


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        specification = spec.load_spec(args.spec)
        run = choose_run(args, specification)

        # inputs before any simulation
        levels = read_levels(args.predictions, run.corner.name, run.vdd, specification)
        reference = reference_device(args.sizes)
        ports = subcircuit_ports(run.netlist, CELL)
        if [port.upper() for port in ports] != list(cells.TRIMLADDER_PORTS):
            raise BenchError(f"{run.netlist}: {CELL} has the ports {' '.join(ports)}, not "
                             f"{' '.join(cells.TRIMLADDER_PORTS)}")

        # deck
        run.folder.mkdir(parents=True, exist_ok=True)
        (run.folder / TABLE).unlink(missing_ok=True)
        header = run.header
        if header is None:
            header = corner_header(run.corner, run.vdd, run.folder / HEADER)
        codes = range(trimcode.CODES) if args.every_code else taptable.signoff_codes()
        points = plan(codes, len(levels))
        expected = trim_current(args.sizes)
        nets = subcircuit_nets(run.netlist, CELL)
        missing = [net for net in finer_taps() if net.lower() not in nets]
        if missing:
            raise BenchError(f"{run.netlist}: {CELL} has no net {', '.join(missing)}, the finer taps that the bench "
                             f"reads")
        print(f"ladder: {run.corner.name} at {run.vdd:g} V on {run.netlist}, decks in {run.folder}", flush=True)

        # simulation and table
        for stale in FILES.values():
            (run.folder / stale).unlink(missing_ok=True)
        solved, seconds, iterations = solve(run, levels, reference, specification, header, points, expected)
        rows = tap_rows(points, solved, levels, codes)
        table_path = taptable.write_taps(run.folder / TABLE, sorted(rows),
                                              f"{GENERATOR} from {run.folder / DECKS['sweep']}")
        table = taptable.read_taps(table_path, [level.read_mv for level in levels])
        print(f"ladder: {len(points)} operating points for {len(rows)} taps in {seconds:.1f} s, "
              f"{iterations} Newton iterations; wrote {table_path}", flush=True)

        # figures
        body_effect = {level.read_mv: level.gmb_gm for level in levels}
        found = taptable.figures(table, body_effect)
        for figure in found:
            print(f"ladder: {figure.name}: {figure.where}", flush=True)
        for figure in found:
            print(f"{figure.name} = {figure.value:.6g}", flush=True)
        print(f"iterations_per_point = {iterations / len(points):.4g}", flush=True)
        return 0
    except (BenchError, taptable.TapError, spec.SpecError, schematic.NetlistError) as error:
        print(f"ladder: {error}", file=sys.stderr, flush=True)
        return 1


if __name__ == "__main__":
    sys.exit(main())
