"""Trim testbench of trimbuf."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from artrim import benches, cells, ngspice, schematic, spec, trimcode
from artrim.taptable import Figure

GENERATOR = "artrim trim-bench"
CELL = "trimbuf"
NETLISTS = ("trimpair", "bufcore", "trimladder", "trimbuf")

# Files of the run folder
HEADER = "header.spice"
DECK = "trim.sp"
POINTS = "trim_points.txt"
TABLE = "trim_offsets.csv"

GMIN_SIEMENS = 1e-15
MATCH = 1e-9
COLUMNS = 6 + trimcode.STAGE_CODES  # place, offset, trim, two source-to-body voltages, TOP - S, finer taps
END = trimcode.STAGE_CODES - 1


class TrimError(Exception):
    """A trim run that cannot be set up, did not finish or gave no figure."""


@dataclass(frozen=True)
class Run:
    corner: spec.Corner
    vdd: float
    folder: Path
    netlists: tuple
    header: Path | None


@dataclass(frozen=True)
class Point:
    """One operating point: a code at one read level."""

    level: int
    code: int

    @property
    def label(self):
        return "({}, {}, {})".format(*trimcode.split_code(self.code))


@dataclass(frozen=True)
class Solution:
    offset: float
    trim: float
    trimmed_forward: float
    reference_forward: float
    span: float
    taps: tuple


def end_codes():
    return trimcode.join_code(0, 0, 0), trimcode.join_code(END, END, END)


def bench_codes():
    """The reference code, then every coarse code with the fine and finer stages at both ends."""
    codes = [trimcode.REFERENCE_CODE]
    for coarse in range(trimcode.STAGE_CODES):
        for code in (trimcode.join_code(coarse, 0, 0), trimcode.join_code(coarse, END, END)):
            if code not in codes:
                codes.append(code)
    return codes


def plan(codes, levels):
    """The operating points, level by level, each level starting at the first code."""
    return [Point(level, code) for level in range(len(levels)) for code in codes]


def choose_run(args, specification):
    """Corner, supply, folder, netlists and header: from the options, or from sign-off's environment."""
    own = any(value is not None for value in (args.corner, args.vdd, args.run))
    settings = None if own else benches.signoff_settings(TrimError)
    if settings:
        folder, corner, vdd, header, netlist = settings
        return Run(specification.corner(corner), vdd, folder, (netlist,), header)

    corner = specification.corner(args.corner or "tt")
    vdd = args.vdd if args.vdd is not None else corner.vdd
    if not specification.supply_min - MATCH <= vdd <= specification.supply_max + MATCH:
        raise TrimError(f"--vdd {vdd:g} V is outside the supply range {specification.supply_min:g} V to "
                        f"{specification.supply_max:g} V")
    folder = Path(args.run) if args.run else Path("build") / "trim" / f"{corner.name}_{vdd:g}v"
    netlists = tuple(Path(args.netlists) / f"{name}.spice" for name in NETLISTS)
    return Run(corner, vdd, folder, netlists, None)


def corner_header(corner, vdd, path):
    """Models, temperature and supply of a corner, for a run outside sign-off."""
    try:
        return benches.corner_header(corner, vdd, path, GENERATOR)
    except benches.BenchError as error:
        raise TrimError(str(error)) from None


def read_levels(specification):
    return [{"read": benches.number(level), "read_mv": benches.number(level * 1000)}
            for level in specification.read_levels]


def finer_taps():
    return [benches.ladder_node(cells.ladder_net(f"T{tap}")) for tap in range(trimcode.STAGE_CODES)]


def render_deck(run, specification, header, predictions, codes, path):
    """The deck of one run: every code at every read level, each operating point checked."""
    levels = read_levels(specification)
    points = plan(codes, levels)
    for level in levels:
        level["points"] = []
    for place, point in enumerate(points):
        levels[point.level]["points"].append({"place": place, "label": point.label,
                                              "bits": benches.code_levels(point.code, benches.number(run.vdd))})
    load = specification.all_hrs

    # Run the highest read level first: started from its solution, the first point of a lower level takes about 30
    # Newton iterations, and started from a lower level's, dynamic gmin stepping.
    order = sorted(levels, key=lambda level: float(level["read"]), reverse=True)
    context = {"header": str(Path(header).resolve()), "netlists": [str(path.resolve()) for path in run.netlists],
               "vdd": benches.number(run.vdd), "ibias": benches.number(specification.bias_current),
               "levels": order, "reference": {"bits": benches.code_levels(trimcode.REFERENCE_CODE, benches.number(run.vdd))},
               "code_bits": list(reversed(range(trimcode.CODE_BITS))),
               "load": {"resistance": benches.number(load.resistance),
                        "capacitance": benches.number(load.capacitance)},
               "check": benches.block_check(predictions), "gmin": benches.number(GMIN_SIEMENS),
               "taps": finer_taps(), "file": POINTS}
    return schematic.render("trim.sp.j2", context, path), points


def read_points(path, count):
    """{place: Solution} of a run's output file, refusing a garbled or short one."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise TrimError(f"{path}: ngspice wrote no operating points") from None
    except (OSError, UnicodeDecodeError) as error:
        raise TrimError(f"{path}: cannot read: {error}") from None
    found = {}
    for line_number, line in enumerate(lines, start=1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise TrimError(f"{path}: line {line_number}: not a row of numbers: {line.strip()}") from None
        if len(values) != COLUMNS:
            raise TrimError(f"{path}: line {line_number}: {len(values)} values, not {COLUMNS}")
        if not all(math.isfinite(value) for value in values):
            raise TrimError(f"{path}: line {line_number}: a value that is not a finite number")
        place = values[0]
        if place != round(place) or not 0 <= place < count or round(place) in found:
            raise TrimError(f"{path}: line {line_number}: place {place:g} is not a new one of the {count} points")
        found[round(place)] = Solution(*values[1:6], tuple(values[6:]))
    if len(found) != count:
        raise TrimError(f"{path}: {len(found)} operating points, not {count}")
    return found


def trim_range(offsets):
    """The smaller of the two directions of the offset change from the reference code to each end code, in mV,
    over every read level.

    offsets: {read_mv: {code: offset in V}} holding the reference code and both end codes at each level.
    """
    if not offsets:
        raise TrimError("no read level to take the trim range at")
    low, high = end_codes()
    least = None
    for read_mv, by_code in offsets.items():
        for code, name in ((low, "lowest"), (high, "highest")):
            for needed in (trimcode.REFERENCE_CODE, code):
                if needed not in by_code:
                    raise TrimError(f"no offset at code {Point(0, needed).label} at the {read_mv:g} mV read")
            change = abs(by_code[code] - by_code[trimcode.REFERENCE_CODE]) * 1e3
            if least is None or change < least.value:
                least = Figure("range_mv", change, f"from the reference code to the {name} code at the "
                                                   f"{read_mv:g} mV read")
    return least


def forward_bias(solutions):
    """The largest source-to-body voltage of either input device, signed, in mV.

    solutions: {(read_mv, code): Solution}
    """
    if not solutions:
        raise TrimError("no operating point to take the junction bias from")
    largest = None
    for (read_mv, code), solution in solutions.items():
        for value, device in ((solution.trimmed_forward, "trimmed"), (solution.reference_forward, "reference")):
            if largest is None or value * 1e3 > largest.value:
                largest = Figure("forward_mv", value * 1e3, f"{device} device at code {Point(0, code).label} at the "
                                                          f"{read_mv:g} mV read")
    return largest


def write_table(path, solutions, deck):
    """The offset and body difference at every code that the run solved, for the user guide and datasheet."""
    lines = [f"# trim offsets of {CELL}, written by {GENERATOR} from {deck}",
             "read_mv,code,coarse,fine,finer,offset_uv,trim_mv,forward_mv"]
    for (read_mv, code), solution in sorted(solutions.items()):
        coarse, fine, finer = trimcode.split_code(code)
        forward = max(solution.trimmed_forward, solution.reference_forward)
        lines.append(f"{read_mv:g},{code},{coarse},{fine},{finer},{solution.offset * 1e6:.4f},"
                     f"{solution.trim * 1e3:.6f},{forward * 1e3:.4f}")
    path = Path(path)
    path.write_text("\n".join(lines) + "\n")
    return path


def simulate(deck, start_up):
    """Run the deck: the seconds and the number of operating points solved again."""
    said = []

    def progress(piece):
        if piece.startswith("trim:"):
            said.append(piece.strip())
            print(piece.rstrip(), flush=True)

    try:
        result = ngspice.run(deck, TrimError, "trim: done", start_up=start_up, recovered=(ngspice.OVERFLOW,),
                             on_line=progress)
    except TrimError as error:
        unsolved = [line for line in said if "no operating point that passes" in line]
        raise TrimError(f"{unsolved[-1]}; {error}" if unsolved else str(error)) from None
    if result.recovered:
        print(f"trim: {result.recovered} diverging iterations overflowed a resistor's expression and ngspice "
              f"stepped gmin past them", flush=True)
    again = [line for line in said if line.endswith("operating points solved again")]
    if len(again) != 1:
        raise TrimError(f"{deck}: ngspice printed no count of the operating points solved again; see {result.log}")
    return result.seconds, int(again[0].split()[1])


def parser():
    result = argparse.ArgumentParser(prog="artrim trim-bench",
                                     description="Simulate trimbuf as a unity-gain buffer with the all-HRS load at "
                                                 "its end codes, its reference code and every coarse code, and "
                                                 "print the trim range and the junction bias. Inside sign-off it "
                                                 "takes its corner, supply, folder, header and netlist from the "
                                                 "environment; any of the options below runs it outside sign-off.")
    result.add_argument("--corner", help="corner of the specification (default tt)")
    result.add_argument("--vdd", type=float, help="supply in V (default the corner's)")
    result.add_argument("--run", help="run folder (default build/trim/CORNER_VDDv)")
    result.add_argument("--netlists", default="build/netlist",
                        help=f"folder of the netlists of {', '.join(NETLISTS)} (default build/netlist)")
    result.add_argument("--predictions", default="design/predictions.toml",
                        help="predictions with the ladder's points (default design/predictions.toml)")
    result.add_argument("--spec", default="spec.toml", help="specification (default spec.toml)")
    return result


def run_bench(run, specification, predictions, codes):
    """Simulate the codes at every read level: {(read_mv, code): Solution}, the points, seconds and points
    solved again."""
    run.folder.mkdir(parents=True, exist_ok=True)
    for stale in (POINTS, TABLE):
        (run.folder / stale).unlink(missing_ok=True)
    header = run.header
    if header is None:
        header = corner_header(run.corner, run.vdd, run.folder / HEADER)
    deck, points = render_deck(run, specification, header, predictions, codes, run.folder / DECK)

    # Sign-off gives ngspice its own start-up file, so the bench writes one only outside it.
    seconds, again = simulate(deck, ngspice.SPICE_INIT if run.header is None else ())
    found = read_points(run.folder / POINTS, len(points))
    levels = [level * 1000 for level in specification.read_levels]
    solutions = {(round(levels[point.level], 6), point.code): found[place] for place, point in enumerate(points)}
    return solutions, deck, seconds, again


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        specification = spec.load_spec(args.spec)
        run = choose_run(args, specification)
        for path in run.netlists:
            if not path.is_file():
                raise TrimError(f"{path}: no such netlist")
        print(f"trim: {run.corner.name} at {run.vdd:g} V on {', '.join(map(str, run.netlists))}, deck in "
              f"{run.folder}", flush=True)

        # simulation and table
        codes = bench_codes()
        solutions, deck, seconds, again = run_bench(run, specification, args.predictions, codes)
        table = write_table(run.folder / TABLE, solutions, deck)
        print(f"trim: {len(solutions)} operating points, {again} solved again, one model load, in {seconds:.1f} s; "
              f"wrote {table}", flush=True)

        # figures
        offsets = {}
        for (read_mv, code), solution in solutions.items():
            offsets.setdefault(read_mv, {})[code] = solution.offset
        found = [trim_range(offsets), forward_bias(solutions)]
        for figure in found:
            print(f"trim: {figure.name}: {figure.where}", flush=True)
        for figure in found:
            print(f"{figure.name} = {figure.value:.6g}", flush=True)
        return 0
    except (TrimError, benches.BenchError, spec.SpecError, schematic.NetlistError) as error:
        print(f"trim: {error}", file=sys.stderr, flush=True)
        return 1


if __name__ == "__main__":
    sys.exit(main())
