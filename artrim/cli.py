"""artrim command line."""

import argparse
import sys
import time
from pathlib import Path

from artrim import (benches, block, cells, design, figures, ladderbench, lookup, predictions, sizing, spec, tables,
                    taptable, trimbench)
from artrim.layout.primitives import LayoutError
from artrim.layout.tech import TechError
from artrim.layout.trimpair import PairSize
from artrim.schematic import NetlistError

REFUSALS = (spec.SpecError, cells.CellError, NetlistError, LayoutError, TechError, lookup.TableError,
            sizing.SizingError, figures.TrimTableError, taptable.TapError)


def parse_pair(text):
    """W/L/fingers of the input pair in um, for example 40/1/4."""
    try:
        width, length, fingers = text.split("/")
        return PairSize(width_nm=round(float(width) * 1000), length_nm=round(float(length) * 1000),
                        fingers=int(fingers))
    except ValueError:
        raise argparse.ArgumentTypeError(f"--pair takes W/L/fingers in um, such as 40/1/4, not {text}")


def figure_sources(entries, option):
    """{label: table} of the LABEL=TABLE entries of one figure option, none where the option is absent."""
    entries = entries or []
    sources = dict(entry.split("=", 1) for entry in entries if "=" in entry)
    if len(sources) != len(entries):
        parser().error(f"{option} takes LABEL=TABLE, each label once")
    return sources


def cell_sizes(args):
    """Each cell's size from --pair, the sizes file or the cell's default."""
    path = args.sizes or cells.SIZES
    from_file = args.sizes is not None or path.is_file()
    sizes = {}
    for name in args.cells:
        entry = cells.cell(name)
        if name == "trimpair" and args.pair:
            sizes[name] = args.pair
        elif entry.sized and from_file:
            sizes[name] = entry.sized(path)
        else:
            sizes[name] = entry.size

    # both cells of one run share the input pair
    if args.pair and "trimpair" in sizes and "bufcore" in sizes and args.pair != cells.pair_from_sizes(path):
        raise cells.CellError(f"--pair differs from the [pair] of {path}, which sizes bufcore's input pair")
    return sizes


def parser():
    result = argparse.ArgumentParser(prog="artrim", description="Sizing tool for offset-trimmed read buffers.")
    result.add_argument("--spec", default="spec.toml", help="the tool's input (default spec.toml)")
    result.add_argument("--build", default="build", help="folder for built files (default build)")
    commands = result.add_subparsers(dest="command", required=True)

    check = commands.add_parser("spec", help="read the specification and compare it with the locked limits")
    check.add_argument("--limits", default="signoff/trimbuf.limits.toml")

    drawn = [name for name, entry in cells.CELLS.items() if entry.draw]
    for name, text, default in (("netlist", "render schematics and netlist them with xschem", list(cells.CELLS)),
                                ("layout", "draw layouts into GDS", drawn)):
        command = commands.add_parser(name, help=text)
        command.add_argument("cells", nargs="*", default=default, help=f"cells (default {' '.join(default)})")
        command.add_argument("--pair", type=parse_pair,
                             help="input pair W/L/fingers in um, such as 40/1/4, instead of the sizes file's [pair]")
        command.add_argument("--sizes", type=Path,
                             help=f"sizes file, which bufcore needs and whose [pair] sizes trimpair "
                                  f"(default {cells.SIZES} where it exists)")

    table_command = commands.add_parser("tables", help="sweep nfet_01v8 and pfet_01v8 into gm/ID tables and check them")
    table_command.add_argument("--jobs", type=int, help="ngspice runs at a time (default the cores available)")
    table_command.add_argument("--check-only", action="store_true", help="check the tables already built")

    size_command = commands.add_parser("size", help="size the amplifier from the tables and write its sizes and "
                                                    "predictions")
    size_command.add_argument("--output", default="design", help="folder of sizes.toml and predictions.toml "
                                                                 "(default design)")

    for name, text in (("benches", "write the loop and supply testbenches of trimbuf from the predictions"),
                       ("check-predictions", "compare the sizing's predictions with ngspice at tt"),
                       ("ladder-bench", "simulate trimladder at every code and print the ladder's figures"),
                       ("trim-bench", "simulate trimbuf at its end, reference and coarse codes and print the trim "
                                      "figures")):
        commands.add_parser(name, help=text, add_help=False)

    figure_command = commands.add_parser("figures", help="draw the figures of the user guide from the tables")
    figure_command.add_argument("--output", default="doc/figures", help="folder of the figures (default doc/figures)")
    figure_command.add_argument("--ladder", action="append", metavar="LABEL=TABLE",
                                help="draw only the ladder's tap figure from these tap tables of the ladder bench")
    figure_command.add_argument("--trim", action="append", metavar="LABEL=TABLE",
                                help="draw only the offset figure from these trim tables of the trim bench")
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


def run_sizing(specification, folder, output, build):
    started = time.monotonic()
    sized, evaluation, result, trimladder, characterised = block.size_block(
        specification, folder, Path(build) / "ladder_devices", report=lambda line: print(line, flush=True))
    for path in design.write(output, sized, evaluation, result, specification, trimladder, characterised):
        print(f"size: wrote {path}")
    print(f"size: quiescent current {evaluation.objective * 1e6:.2f} uA at tt and 1.8 V; binding:")
    for constraint in result.binding:
        print(f"size:   {constraint.describe()}")
    for entry in result.bounds:
        print(f"size:   {entry}")
    print(f"size: {result.steps} optimiser steps, {result.evaluations} evaluations in "
          f"{time.monotonic() - started:.0f} s")
    return 0


def main(argv=None):
    # the bench and prediction commands take their own options
    args, options = parser().parse_known_args(argv)
    if args.command == "benches":
        return benches.main(["--spec", args.spec, *options])
    if args.command == "check-predictions":
        return predictions.main(["--spec", args.spec, *options])
    if args.command == "ladder-bench":
        return ladderbench.main(["--spec", args.spec, *options])
    if args.command == "trim-bench":
        return trimbench.main(["--spec", args.spec, *options])
    if options:
        parser().error(f"unrecognized arguments: {' '.join(options)}")
    try:
        specification = spec.load_spec(args.spec)
        if args.command == "spec":
            return show_spec(specification, args.limits)
        if args.command == "tables":
            folder = Path(args.build) / "tables"
            if not args.check_only:
                tables.sweep(specification, folder, args.jobs)
            return check_tables(specification, folder)
        if args.command == "size":
            return run_sizing(specification, Path(args.build) / "tables", args.output, args.build)
        if args.command == "figures" and (args.ladder or args.trim):
            ladder_sources, trim_sources = figure_sources(args.ladder, "--ladder"), figure_sources(args.trim, "--trim")
            if ladder_sources:
                print(f"figures: wrote {figures.ladder_figure(ladder_sources, Path(args.output) / 'ladder_taps.png')}")
            if trim_sources:
                levels = [round(level * 1000, 6) for level in specification.read_levels]
                path = figures.trim_figure(trim_sources, Path(args.output) / "trim_offsets.png", levels)
                print(f"figures: wrote {path}")
            return 0
        if args.command == "figures":
            for path in figures.draw(specification, Path(args.build) / "tables", args.output):
                print(f"figures: wrote {path}")
            return 0

        # check every size before writing anything
        sizes = cell_sizes(args)
        for name, size in sizes.items():
            entry = cells.cell(name)
            if args.command == "netlist":
                entry.context(size)
            elif entry.draw is None:
                raise cells.CellError(f"{name} has no layout yet")
            else:
                size.check()

        build = cells.build_netlist if args.command == "netlist" else cells.build_layout
        for name, size in sizes.items():
            print(f"{name}: wrote {build(name, args.build, size)}")
        return 0
    except REFUSALS as error:
        print(f"artrim: {error}", file=sys.stderr)
        return 1
