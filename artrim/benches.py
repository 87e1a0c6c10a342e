"""Testbenches of the amplifier."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

from artrim import cells, models, schematic, spec, tomlfile, trimcode
from artrim.layout.tech import TechError

PREDICTION_CORNER = "tt"
GAIN_LOAD = "all_lrs"

# AC sweep of the loop bench
POINTS_PER_DECADE = 40
START_HZ = 0.1
STOP_HZ = 1e9

MODEL = re.compile(r"[a-z][a-z0-9_]*")

# Operating-point check of trimbuf: TOP - S within the predicted range widened by this share each way, and the
# closed-loop offset within OFFSET_MOST_V
SPAN_MARGIN = 0.25
OFFSET_MOST_V = 0.02
DUT = "xdut"
CORE = "xcore"
LADDER = "xladder"

# code of the loop and supply decks
MIDDLE_CODE = trimcode.REFERENCE_CODE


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


def _finite(table, where, key):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BenchError(f"{where}.{key}: missing or not a finite number")
    return float(value)


def span_range(path):
    """Least and largest TOP - S that the operating-point check accepts, in V: the range of the ladder's predicted
    points at every corner, supply and read level, widened by SPAN_MARGIN each way."""
    data = tomlfile.read(path, BenchError, "predictions file")
    points = data.get("ladder_point")
    if not isinstance(points, list) or not points:
        raise BenchError(f"{path}: no [[ladder_point]] tables")
    spans = []
    for index, point in enumerate(points, start=1):
        where = f"{path}: ladder_point[{index}]"
        if not isinstance(point, dict):
            raise BenchError(f"{where}: not a table")
        span = _finite(point, where, "top_v") - _finite(point, where, "tail_v")
        if span <= 0:
            raise BenchError(f"{where}: top_v is not above tail_v")
        spans.append(span)
    return min(spans) * (1 - SPAN_MARGIN), max(spans) * (1 + SPAN_MARGIN)


def ladder_node(net):
    """A net of trimladder as seen from the testbench: its ports by trimbuf's nets, the others inside."""
    port = cells.TRIMBUF_NETS["trimladder"].get(net, net)
    if net in cells.TRIMLADDER_PORTS:
        return port.lower()
    return f"{DUT}.{LADDER}.{net.lower()}"


def string_points():
    """The points of each string of trimladder from its bottom up, by their nets."""
    top = cells.TOP_TAP
    coarse = ["S"] + [point for tap in range(top + 1) for point in (f"CL{tap}", f"CU{tap}")]
    fine = [point for tap in range(top + 1) for point in (f"FL{tap}", f"FU{tap}")]
    finer = [f"T{tap}" for tap in range(trimcode.STAGE_CODES)]
    return {name: [cells.ladder_net(point) for point in points]
            for name, points in (("coarse", coarse), ("fine", fine), ("finer", finer))}


def amplifier_nodes():
    """bufcore's inner nets, lower case, in the order of its device table."""
    ports = set(cells.BUFCORE_PORTS)
    nets = []
    for _, _, drain, gate, source, _ in cells.BUFCORE_DEVICES:
        for net in (drain, gate, source):
            if net not in ports and net not in nets:
                nets.append(net)

    # the node between the nulling resistor and the Miller capacitor
    nets.append("COMP")
    return [net.lower() for net in nets]


def block_check(predictions):
    """What the operating-point check of trimbuf reads and the bounds that it holds."""
    least, most = span_range(predictions)
    nodes = [{"param": "start_out", "net": "out", "start": number(0.0)},
             {"param": "start_tail", "net": "tail", "start": number(0.0)}]
    nodes += [{"param": f"start_{net}", "net": f"{DUT}.{CORE}.{net}", "start": number(0.0)}
              for net in amplifier_nodes()]
    steps = []
    for points in string_points().values():
        nodes_of_string = [ladder_node(point) for point in points]
        steps += list(zip(nodes_of_string, nodes_of_string[1:]))
    return {"nodes": nodes, "top": ladder_node("TOP"), "tail": "tail", "out": "out", "inp": "inp",
            "steps": steps, "span_least": number(least), "span_most": number(most),
            "offset_most": number(OFFSET_MOST_V)}


def code_levels(code, high="{vdd}"):
    """The code inputs of a 12-bit code, highest bit first, each at high, the supply parameter by default, or at
    ground."""
    return [{"index": bit, "level": high if code >> bit & 1 else "0"} for bit in reversed(range(trimcode.CODE_BITS))]


SIGNOFF_SETTINGS = ("SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")


def signoff_settings(error):
    """Run folder, corner, supply in V, header and netlist that sign-off gives a command bench, or None outside
    sign-off."""
    if "SIGNOFF_DIR" not in os.environ:
        return None
    settings = {}
    for key in SIGNOFF_SETTINGS:
        if not os.environ.get(key):
            raise error(f"sign-off sets SIGNOFF_DIR but not {key}")
        settings[key] = os.environ[key]
    try:
        vdd = float(settings["SIGNOFF_VDD"])
    except ValueError:
        raise error(f"SIGNOFF_VDD {settings['SIGNOFF_VDD']!r} is not a number") from None
    return (Path(settings["SIGNOFF_DIR"]), settings["SIGNOFF_CORNER"], vdd, Path(settings["SIGNOFF_HEADER"]),
            Path(settings["SIGNOFF_NETLIST"]))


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
    """The read levels of the supply deck, from the highest down, as the loop deck solves them."""
    return [{"read": number(level), "read_mv": number(level * 1000), "iq": f"iq_{read_name(level)}_ua"}
            for level in sorted(specification.read_levels, reverse=True)]


def _stand_in(sizes, specification):
    return {"ibias": number(specification.bias_current), "source": trim_source(sizes),
            "string": trim_string(sizes)}


def _block(specification, predictions):
    return {"ibias": number(specification.bias_current), "code": code_levels(MIDDLE_CODE),
            "check": block_check(predictions)}


def _loop_runs(specification):
    cases = loop_cases(specification)
    gain_case = next(case["key"] for case in cases if case["loop_gain_case"])
    return {"cases": cases, "gain_case": gain_case, "points": POINTS_PER_DECADE, "start": number(START_HZ),
            "stop": number(STOP_HZ)}


def loop_context(sizes, specification, standalone=None, probe=None):
    """bufcore with the ladder stand-in, for the prediction check."""
    return {**_stand_in(sizes, specification), **_loop_runs(specification), "standalone": standalone,
            "probe": probe}


def solving_order(cases):
    """The loop cases from the highest read level down, each step changing either the read level or the load.

    An operating point of the block started from the point of a higher read level at the same load converges in
    some 30 Newton iterations; one started from a lower read level, or from another load at another read level, can
    take dynamic gmin stepping, some 800 iterations.
    """
    levels = sorted({case["read_v"] for case in cases}, reverse=True)
    ordered = []
    for place, level in enumerate(levels):
        at_level = [case for case in cases if case["read_v"] == level]
        ordered += at_level[::-1] if place % 2 else at_level
    return ordered


def block_loop_context(specification, predictions):
    """trimbuf with its own ladder at the middle code, every operating point checked."""
    runs = _loop_runs(specification)
    runs["cases"] = solving_order(runs["cases"])
    return {**_block(specification, predictions), **runs, "standalone": None, "probe": None}


def supply_context(specification, predictions):
    return {**_block(specification, predictions), "levels": supply_levels(specification)}


def render_benches(specification, predictions, folder):
    """Write the loop and supply decks that sign-off runs."""
    folder = Path(folder)
    loop_deck = block_loop_context(specification, predictions)
    supply_deck = supply_context(specification, predictions)
    loop = schematic.render("loop_trimbuf.sp.j2", loop_deck, folder / "loop.sp")
    supply = schematic.render("supply.sp.j2", supply_deck, folder / "supply.sp")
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


def corner_header(corner, vdd, path, generator):
    """Models, temperature and supply of a corner in a file, for a command bench run outside sign-off."""
    lines = [f"* models of corner {corner.name} for {generator}: process {corner.process}, res {corner.res}, "
             f"cap {corner.cap}", *corner_models(corner), f".temp {number(corner.temp)}", f".param vdd={number(vdd)}"]
    path = Path(path)
    path.write_text("\n".join(lines) + "\n")
    return path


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
    parser.add_argument("--predictions", default="design/predictions.toml",
                        help="predictions with the ladder's points (default design/predictions.toml)")
    parser.add_argument("--spec", default="spec.toml", help="specification (default spec.toml)")
    parser.add_argument("--output", default="build/benches", help="folder of the decks (default build/benches)")
    args = parser.parse_args(argv)
    try:
        specification = spec.load_spec(args.spec)
        for path in render_benches(specification, args.predictions, args.output):
            print(f"benches: wrote {path}", flush=True)
        return 0
    except (BenchError, spec.SpecError, schematic.NetlistError) as error:
        print(f"benches: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
