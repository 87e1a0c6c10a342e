"""artrim command line."""

import argparse
import sys
from pathlib import Path

from artrim import cells, figures, lookup, spec, tables
from artrim.layout.primitives import LayoutError
from artrim.layout.tech import TechError
from artrim.layout.trimpair import PairSize
from artrim.schematic import NetlistError

REFUSALS = (spec.SpecError, cells.CellError, NetlistError, LayoutError, TechError, lookup.TableError)


def parse_pair(text):
    """W/L/fingers of the input pair in um, for example 40/1/4."""
    try:
        width, length, fingers = text.split("/")
        return PairSize(width=round(float(width) * 1000), length=round(float(length) * 1000),
                        fingers=int(fingers))
    except ValueError:
        raise argparse.ArgumentTypeError(f"--pair takes W/L/fingers in um, such as 40/1/4, not {text}")


def parser():
    result = argparse.ArgumentParser(prog="artrim", description="Sizing tool for offset-trimmed read buffers.")
    result.add_argument("--spec", default="spec.toml", help="the tool's input (default spec.toml)")
    result.add_argument("--build", default="build", help="folder for built files (default build)")
    commands = result.add_subparsers(dest="command", required=True)

    check = commands.add_parser("spec", help="read the specification and compare it with the locked limits")
    check.add_argument("--limits", default="signoff/trimbuf.limits.toml")

    for name, text in (("netlist", "render schematics and netlist them with xschem"),
                       ("layout", "draw layouts into GDS")):
        command = commands.add_parser(name, help=text)
        command.add_argument("cells", nargs="*", default=list(cells.CELLS), help="cells (default all)")
        command.add_argument("--pair", type=parse_pair, help="input pair W/L/fingers in um, such as 40/1/4")

    table_command = commands.add_parser("tables", help="sweep nfet_01v8 and pfet_01v8 into gm/ID tables and check them")
    table_command.add_argument("--jobs", type=int, help="ngspice runs at a time (default the cores available)")
    table_command.add_argument("--check-only", action="store_true", help="check the tables already built")

    figure_command = commands.add_parser("figures", help="draw the figures of the user guide from the tables")
    figure_command.add_argument("--output", default="doc/figures", help="folder of the figures (default doc/figures)")
    return result


def show_spec(specification, limits):
    differences = spec.compare_with_limits(specification, limits)
    kinds = {}
    for row in specification.rows:
        kinds[row.kind] = kinds.get(row.kind, 0) + 1
    print(f"block {specification.block} on {specification.kit}")
    print(f"supply {specification.supply_min} V to {specification.supply_max} V, "
          f"read levels {', '.join(f'{level * 1000:g} mV' for level in specification.read_levels)}")
    for case in specification.load_cases.values():
        print(f"load {case.name}: {case.resistance:.6g} Ohm and {case.capacitance * 1e12:g} pF")
    print(f"corners {', '.join(corner.name for corner in specification.corners)}")
    print(f"rows {', '.join(f'{count} {kind}' for kind, count in kinds.items())}")
    for line in differences:
        print(f"differs: {line}")
    if differences:
        print(f"spec.toml differs from {limits} in {len(differences)} places")
        return 1
    print(f"spec.toml equals {limits}")
    return 0


def check_tables(specification, folder):
    breaches = 0
    for device in lookup.DEVICES:
        for corner in specification.corners:
            table = lookup.load(folder, device, corner.name, specification)
            name = f"{device} {corner.name}"
            checked = tables.check(table)
            if checked.body_effect is not None:
                print(f"check: {name}: gmb/gm {' '.join(f'{value:.4f}' for value in checked.body_effect)} at "
                      f"{', '.join(f'{body * 1000:g}' for body in tables.TRIM_BODIES)} mV reverse bias")
            place = ", ".join(f"{axis} {value:g}" for axis, value in checked.where.items())
            slope_factor = 1 / (checked.largest * tables.thermal_voltage(table))
            print(f"check: {name}: gm/ID at most {checked.largest:.2f} /V at {place}, a slope factor of "
                  f"{slope_factor:.3f}; 1/(n UT) is {tables.subthreshold_bound(table):.2f} /V "
                  f"at n = {tables.SLOPE_FACTOR:g}")
            for line in checked.breaches:
                print(f"check: {name}: {line}")
            breaches += len(checked.breaches)
    print(f"check: {breaches} breaches")
    return 1 if breaches else 0


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        specification = spec.load_spec(args.spec)
        if args.command == "spec":
            return show_spec(specification, args.limits)
        if args.command == "tables":
            folder = Path(args.build) / "tables"
            if not args.check_only:
                tables.sweep(specification, folder, args.jobs)
            return check_tables(specification, folder)
        if args.command == "figures":
            for path in figures.draw(specification, Path(args.build) / "tables", args.output):
                print(f"figures: wrote {path}")
            return 0

        # check every size before writing anything
        sizes = {}
        for name in args.cells:
            entry = cells.cell(name)
            sizes[name] = args.pair if name == "trimpair" and args.pair else entry.size
            sizes[name].check()

        build = cells.build_netlist if args.command == "netlist" else cells.build_layout
        for name, size in sizes.items():
            print(f"{name}: wrote {build(name, args.build, size)}")
        return 0
    except REFUSALS as error:
        print(f"artrim: {error}", file=sys.stderr)
        return 1
