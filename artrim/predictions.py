"""Prediction check against ngspice."""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from artrim import benches, ngspice, schematic, spec, tomlfile

CORNER = "tt"
VDD = 1.8
MATCH = 1e-9

FIGURE_LINE = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$")


class PredictionError(Exception):
    """The check could not be run to the end."""


@dataclass(frozen=True)
class Figure:
    key: str
    case_name: str
    title: str
    unit: str
    bound: float | None
    kind: str


# the phase margin is shown only, because sign-off simulates it at every corner
FIGURES = (
    Figure("gain_db", "gain", "loop gain", "dB", 3.0, "absolute"),
    Figure("ugf_hz", "ugf", "unity-gain frequency", "Hz", 0.25, "relative"),
    Figure("gmb_gm", "gmb_gm", "gmb/gm of MA", "", 0.20, "signed"),
    Figure("pm_deg", "pm", "phase margin", "deg", None, "shown"),
)


@dataclass(frozen=True)
class Comparison:
    case: str
    figure: Figure
    predicted: float
    simulated: float
    error: float
    miss: bool
    note: str = ""


def _number(point, where, key):
    value = point.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise PredictionError(f"{where}.{key}: missing or not a number")
    if not math.isfinite(value):
        raise PredictionError(f"{where}.{key}: {value} is not a finite number")
    return float(value)


def _case_label(case):
    return f"{case['load']}, {case['read_mv']} mV"


def read_points(path, cases):
    """The predicted points at the typical corner and nominal supply, one for each case."""
    data = tomlfile.read(path, PredictionError)

    points = data.get("point")
    if not isinstance(points, list) or not points:
        raise PredictionError(f"{path}: no [[point]] tables")

    # select the points of the check
    chosen = {}
    for index, point in enumerate(points, start=1):
        where = f"{path}: point[{index}]"
        if not isinstance(point, dict):
            raise PredictionError(f"{where}: not a table")
        corner = point.get("corner")
        if not isinstance(corner, str):
            raise PredictionError(f"{where}.corner: missing or not a string")
        vdd = _number(point, where, "vdd")
        if corner != CORNER or abs(vdd - VDD) > MATCH:
            continue

        load = point.get("load")
        read = _number(point, where, "read_v")
        matches = [case for case in cases if case["load"] == load and abs(case["read_v"] - read) <= MATCH]
        if not matches:
            raise PredictionError(f"{where}: load {load!r} at read_v {read:g} is no case of the loop bench")
        key = matches[0]["key"]
        if key in chosen:
            raise PredictionError(f"{where}: a second point for {_case_label(matches[0])}")
        chosen[key] = {figure.key: _number(point, where, figure.key) for figure in FIGURES}

    # every case needs its point
    for case in cases:
        if case["key"] not in chosen:
            raise PredictionError(f"{path}: no point at corner {CORNER}, vdd {VDD:g} for {_case_label(case)}")
    return chosen


def simulated_figures(text, cases):
    """Each case's figures from the output of the loop deck, which the ngspice runner has checked."""
    printed = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            printed.setdefault(match[1].lower(), []).append(match[2])

    figures = {}
    for case in cases:
        figures[case["key"]] = {}
        for figure in FIGURES:
            name = case[figure.case_name]
            texts = printed.get(name.lower())
            if not texts:
                raise PredictionError(f"ngspice printed no {name}")
            values = set()
            for value in texts:
                try:
                    number = float(value)
                except ValueError:
                    raise PredictionError(f"ngspice printed {name} as {value!r}, not a number") from None
                if not math.isfinite(number):
                    raise PredictionError(f"ngspice printed {name} as {value!r}, not a finite number")
                values.add(number)
            if len(values) > 1:
                raise PredictionError(f"ngspice printed {name} with {len(values)} different values")
            figures[case["key"]][figure.key] = values.pop()
    return figures


def judge(figure, predicted, simulated):
    """Error of a prediction against the simulation and whether it misses its bound."""
    if figure.kind == "shown":
        return predicted - simulated, False, ""
    if figure.kind == "absolute":
        error = predicted - simulated
        return error, abs(error) > figure.bound, ""
    if simulated == 0:
        raise PredictionError(f"simulated {figure.title} is zero, so a relative error has no meaning")
    error = (predicted - simulated) / abs(simulated)
    if figure.kind == "signed" and (predicted > 0) != (simulated > 0):
        return error, True, "wrong sign"
    return error, abs(error) > figure.bound, ""


def compare(points, simulated, cases):
    comparisons = []
    for case in cases:
        for figure in FIGURES:
            predicted = points[case["key"]][figure.key]
            value = simulated[case["key"]][figure.key]
            error, miss, note = judge(figure, predicted, value)
            comparisons.append(Comparison(_case_label(case), figure, predicted, value, error, miss, note))
    return comparisons


def _error_text(comparison):
    figure = comparison.figure
    if figure.kind in ("absolute", "shown"):
        return f"{comparison.error:+.2f} {figure.unit}"
    return f"{100 * comparison.error:+.1f} %"


def _bound_text(figure):
    if figure.kind == "absolute":
        return f"{figure.bound:g} {figure.unit}"
    if figure.kind == "relative":
        return f"{100 * figure.bound:g} %"
    if figure.kind == "signed":
        return f"{100 * figure.bound:g} % and sign"
    return "shown only"


def report(comparisons):
    """Print the table and the verdict; the number of misses."""
    print(f"{'case':<18} {'figure':<26} {'predicted':>11} {'simulated':>11} {'error':>11}  bound", flush=True)
    for comparison in comparisons:
        figure = comparison.figure
        title = f"{figure.title} ({figure.unit})" if figure.unit else figure.title
        mark = ", ".join(word for word in ("MISS" if comparison.miss else "", comparison.note) if word)
        print(f"{comparison.case:<18} {title:<26} {comparison.predicted:>11.4g} {comparison.simulated:>11.4g} "
              f"{_error_text(comparison):>11}  {_bound_text(figure):<16} {mark}".rstrip(), flush=True)

    bounded = [comparison for comparison in comparisons if comparison.figure.bound is not None]
    misses = sum(comparison.miss for comparison in bounded)
    if misses:
        print(f"prediction check: {misses} of {len(bounded)} figures miss", flush=True)
    else:
        print(f"prediction check: all {len(bounded)} figures within their bounds", flush=True)
    return misses


def simulate(sizes, specification, bufcore, trimpair, run):
    """Run the loop deck in one ngspice process in the run folder; its output."""
    if not os.environ.get("PDK_ROOT"):
        raise PredictionError("PDK_ROOT is not set, so ngspice cannot find the kit's models")
    run = Path(run)
    run.mkdir(parents=True, exist_ok=True)
    deck = benches.render_prediction_loop(sizes, specification, bufcore, trimpair, run / "loop.sp")
    print(f"prediction check: ngspice on {deck}", flush=True)
    # The check runs outside the kit's compatibility mode, as the committed predictions were checked.
    return ngspice.run(deck, PredictionError, "loop: done", start_up=ngspice.ONE_THREAD).output


def parser():
    result = argparse.ArgumentParser(prog="artrim check-predictions",
                                     description="Compare the sizing's predictions with ngspice at the typical "
                                                 "corner on the schematic netlists.")
    result.add_argument("--predictions", default="design/predictions.toml",
                        help="predictions (default design/predictions.toml)")
    result.add_argument("--sizes", default="design/sizes.toml", help="sizes (default design/sizes.toml)")
    result.add_argument("--spec", default="spec.toml", help="specification (default spec.toml)")
    result.add_argument("--netlists", default="build/netlist",
                        help="folder of bufcore.spice and trimpair.spice (default build/netlist)")
    result.add_argument("--run", default="build/predictions", help="run folder (default build/predictions)")
    return result


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        specification = spec.load_spec(args.spec)
        cases = benches.loop_cases(specification)
        points = read_points(args.predictions, cases)
        sizes = benches.load_sizes(args.sizes)
        netlists = Path(args.netlists)
        bufcore, trimpair = netlists / "bufcore.spice", netlists / "trimpair.spice"
        benches.input_device(bufcore, trimpair)

        print(f"prediction check: {args.predictions} at {CORNER}, {VDD:g} V against {bufcore}", flush=True)
        text = simulate(sizes, specification, bufcore, trimpair, args.run)
        simulated = simulated_figures(text, cases)
        misses = report(compare(points, simulated, cases))
        return 1 if misses else 0
    except (PredictionError, benches.BenchError, spec.SpecError, schematic.NetlistError) as error:
        print(f"prediction check: cannot be made: {error}", flush=True)
        return 2


if __name__ == "__main__":
    sys.exit(main())
