"""Testbenches of the amplifier."""

import argparse
import math
import re
import sys
from pathlib import Path

from artrim import models, schematic, spec, tomlfile
from artrim.layout.tech import TechError

PREDICTION_CORNER = "tt"
GAIN_LOAD = "all_lrs"

# AC sweep of the loop bench
POINTS_PER_DECADE = 40
START_HZ = 0.1
STOP_HZ = 1e9

MODEL = re.compile(r"[a-z][a-z0-9_]*")


class BenchError(Exception):
    """Sizes or netlists that a bench cannot be written from."""


def number(value):
    """A number as SPICE reads it, to six significant digits."""
    return f"{value:.6g}"


def load_sizes(path):
    return tomlfile.read(path, BenchError)


def _table(sizes, *keys):
    where = ""
    table = sizes
    for key in keys:
        where = f"{where}.{key}" if where else key
        if not isinstance(table, dict) or key not in table:
            raise BenchError(f"sizes: {where}: missing")
        table = table[key]
    if not isinstance(table, dict):
        raise BenchError(f"sizes: {where}: expected a table")
    return table, where


def _positive(table, where, key):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise BenchError(f"sizes: {where}.{key}: missing or not a number")
    if not math.isfinite(value) or value <= 0:
        raise BenchError(f"sizes: {where}.{key}: {value} is not a positive number")
    return float(value)


def trim_source(sizes):
    """The ladder's trim-current source, as the bench stand-in draws it."""
    table, where = _table(sizes, "ladder", "device", "MTRIMSOURCE")
    model = table.get("model")
    if not isinstance(model, str) or not MODEL.fullmatch(model):
        raise BenchError(f"sizes: {where}.model: missing or not a model name")
    fingers = table.get("fingers")
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise BenchError(f"sizes: {where}.fingers: missing or not a positive integer")
    return {"model": model,
            "width": number(_positive(table, where, "width_um")),
            "length": number(_positive(table, where, "length_um")),
            "fingers": fingers}


def trim_string(sizes):
    """Ideal coarse string: two halves of the span over the bottom offset above TAIL."""
    table, where = _table(sizes, "trim")
    current = _positive(table, where, "current_ua") * 1e-6
    span = _positive(table, where, "span_mv") * 1e-3
    bottom = _positive(table, where, "bottom_mv") * 1e-3
    return {"upper": number(span / 2 / current),
            "lower": number(span / 2 / current),
            "bottom": number(bottom / current)}


def read_name(level):
    return f"{round(level * 1000)}mv"


def loop_cases(specification):
    """Every load case at every read level, with the names of its figures."""
    gain_level = min(specification.read_levels)
    if GAIN_LOAD not in specification.load_cases:
        raise BenchError(f"{specification.path}: no load case {GAIN_LOAD} for the loop gain figure")
    cases = []
    for load in specification.load_cases.values():
        for level in specification.read_levels:
            key = f"{load.state}_{read_name(level)}"
            cases.append({"key": key, "load": load.name, "state": load.state,
                          "read": number(level), "read_v": level, "read_mv": number(level * 1000),
                          "resistance": number(load.resistance), "capacitance": number(load.capacitance),
                          "gain": f"gain_{key}_db", "ugf": f"ugf_{key}_hz", "pm": f"pm_{key}_deg",
                          "gmb_gm": f"gmb_gm_{key}",
                          "loop_gain_case": load.name == GAIN_LOAD and level == gain_level})
    return cases


def supply_levels(specification):
    return [{"read": number(level), "read_mv": number(level * 1000), "iq": f"iq_{read_name(level)}_ua"}
            for level in specification.read_levels]


def _stand_in(sizes, specification):
    return {"ibias": number(specification.bias_current), "source": trim_source(sizes),
            "string": trim_string(sizes)}


def loop_context(sizes, specification, standalone=None, probe=None):
    cases = loop_cases(specification)
    gain_case = next(case["key"] for case in cases if case["loop_gain_case"])
    return {**_stand_in(sizes, specification), "cases": cases, "gain_case": gain_case,
            "points": POINTS_PER_DECADE, "start": number(START_HZ), "stop": number(STOP_HZ),
            "standalone": standalone, "probe": probe}


def supply_context(sizes, specification):
    return {**_stand_in(sizes, specification), "levels": supply_levels(specification)}


def render_benches(sizes, specification, folder):
    """Write the loop and supply decks that sign-off runs."""
    folder = Path(folder)
    loop = schematic.render("loop.sp.j2", loop_context(sizes, specification), folder / "loop.sp")
    supply = schematic.render("supply.sp.j2", supply_context(sizes, specification), folder / "supply.sp")
    return loop, supply


def statements(path):
    """Lines of a SPICE netlist with continuations joined and comments dropped."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise BenchError(f"{path}: no such netlist") from None
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"{path}: cannot read: {error}") from None
    lines = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuit_lines(path, name):
    """The element lines of a subcircuit in a SPICE netlist, each split into words."""
    inside = None
    for line in statements(path):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = []
        elif words[0].lower() == ".ends" and inside is not None:
            return inside
        elif inside is not None:
            inside.append(words)
    raise BenchError(f"{path}: no subcircuit {name}")


def input_device(bufcore, trimpair):
    """The @m path of trimpair's device MA inside bufcore, instance XDUT of the loop bench."""
    instances = [words[0] for words in subcircuit_lines(bufcore, "bufcore")
                 if words[0][0].lower() == "x" and "trimpair" in (word.lower() for word in words[1:])]
    if len(instances) != 1:
        raise BenchError(f"{bufcore}: bufcore holds {len(instances)} trimpair instances, not one")
    devices = [words for words in subcircuit_lines(trimpair, "trimpair") if words[0].lower() == "xma"]
    if len(devices) != 1:
        raise BenchError(f"{trimpair}: trimpair holds {len(devices)} devices XMA, not one")
    models = [word for word in devices[0][1:] if word.lower().startswith("sky130_fd_pr__")]
    if not models:
        raise BenchError(f"{trimpair}: XMA names no sky130_fd_pr model")
    return f"@m.xdut.{instances[0].lower()}.xma.m{models[0].lower()}"


def corner_models(corner, mismatch=False):
    """The light model cards of a corner, for a deck that runs outside sign-off."""
    try:
        return models.model_cards(corner, mismatch)
    except TechError as error:
        raise BenchError(f"no model cards of corner {corner.name}: {error}") from None


def render_prediction_loop(sizes, specification, bufcore, trimpair, path):
    """The loop deck for a plain ngspice run at the typical corner, printing gmb/gm of MA too."""
    corner = specification.corner(PREDICTION_CORNER)
    standalone = {"models": corner_models(corner), "temperature": number(corner.temp), "vdd": number(corner.vdd),
                  "netlists": [str(Path(trimpair).resolve()), str(Path(bufcore).resolve())]}
    probe = input_device(bufcore, trimpair)
    context = loop_context(sizes, specification, standalone=standalone, probe=probe)
    return schematic.render("loop.sp.j2", context, path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m artrim.benches",
                                     description="Write the loop and supply decks that sign-off runs.")
    parser.add_argument("--sizes", default="design/sizes.toml", help="sizes (default design/sizes.toml)")
    parser.add_argument("--spec", default="spec.toml", help="specification (default spec.toml)")
    parser.add_argument("--output", default="build/benches", help="folder of the decks (default build/benches)")
    args = parser.parse_args(argv)
    try:
        specification = spec.load_spec(args.spec)
        for path in render_benches(load_sizes(args.sizes), specification, args.output):
            print(f"benches: wrote {path}", flush=True)
        return 0
    except (BenchError, spec.SpecError, schematic.NetlistError) as error:
        print(f"benches: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
