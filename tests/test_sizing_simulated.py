"""Sizing predictions against simulation."""

import math
import os
import shutil
import statistics
import subprocess
import time
import tomllib
from pathlib import Path

import jinja2
import pytest

from artrim import benches, cells, ngspice, predictions, schematic
from artrim.spec import load_spec

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "sizing"
SPEC = ROOT / "spec.toml"
SIZES = ROOT / "design" / "sizes.toml"
PREDICTIONS = ROOT / "design" / "predictions.toml"

BOUND = 0.25

# Monte Carlo of the offset
OFFSET_CORNER = "tt"
INSTANCES = 40
SEED = 1

# drift between the read levels
DRIFT_CORNER = "sf"
DRIFT_VDD = 1.62
TAIL_DEVICE = "@m.xdut.xmtail.msky130_fd_pr__pfet_01v8"


class Miss(AssertionError):
    """A simulated figure beyond the bound of its prediction."""


@pytest.fixture(scope="module")
def specification():
    return load_spec(SPEC)


@pytest.fixture(scope="module")
def sizes():
    return benches.load_sizes(SIZES)


def predicted(table, **where):
    """The one entry of a predictions table that matches every key."""
    with open(PREDICTIONS, "rb") as stream:
        entries = tomllib.load(stream)[table]
    found = [entry for entry in entries
             if all(math.isclose(entry[key], value) if isinstance(value, float) else entry[key] == value
                    for key, value in where.items())]
    assert len(found) == 1, f"{PREDICTIONS}: {len(found)} [[{table}]] entries at {where}"
    return found[0]


def hrs_case(specification, level):
    """The loop bench's case of the least load current at one read level."""
    found = [case for case in benches.loop_cases(specification)
             if case["state"] == "hrs" and math.isclose(case["read_v"], level)]
    assert len(found) == 1
    return found[0]


def netlists(folder):
    """bufcore and trimpair netlisted by xschem from the sizes, as `artrim netlist` writes them."""
    trimpair = cells.build_netlist("trimpair", folder, cells.pair_from_sizes(SIZES))
    bufcore = cells.build_netlist("bufcore", folder, SIZES)
    print(f"netlisted {bufcore} and {trimpair}", flush=True)
    return bufcore, trimpair


def templates():
    loader = jinja2.ChoiceLoader([jinja2.FileSystemLoader(CASES), jinja2.FileSystemLoader(schematic.TEMPLATES)])
    return jinja2.Environment(loader=loader, undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def run_ngspice(folder, deck):
    """Figures that one ngspice run of the deck prints, each printed once."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set, so ngspice cannot find the kit's models"

    print(f"running ngspice on {folder / deck}", flush=True)
    started = time.monotonic()
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / Path(deck).with_suffix(".log")).write_text(output)
    print(f"ngspice finished in {time.monotonic() - started:.1f} s with exit {result.returncode}", flush=True)
    assert result.returncode == 0, output
    errors = [line for line in output.splitlines() if ngspice.ERROR.search(line)]
    assert not errors, output

    printed = {}
    for line in output.splitlines():
        match = predictions.FIGURE_LINE.match(line)
        if match:
            try:
                printed.setdefault(match[1].lower(), []).append(float(match[2]))
            except ValueError:
                continue
    return printed


def figure(printed, name):
    values = printed.get(name.lower())
    assert values, f"ngspice printed no {name}"
    assert len(set(values)) == 1, f"ngspice printed {name} with different values {values}"
    assert math.isfinite(values[0]), f"ngspice printed {name} as {values[0]}"
    return values[0]


def relative_error(predicted_value, simulated_value):
    assert simulated_value != 0, "a simulated figure of zero has no relative error"
    return (predicted_value - simulated_value) / abs(simulated_value)


def misses(rows):
    """Titles of the rows whose prediction is beyond the bound of the simulation."""
    return [title for title, expected, simulated in rows if abs(relative_error(expected, simulated)) > BOUND]


def test_offset_sigma_against_monte_carlo(tmp_path, specification, sizes):
    corner = specification.corner(OFFSET_CORNER)
    case = hrs_case(specification, min(specification.read_levels))
    bufcore, trimpair = netlists(tmp_path / "build")

    # one deck of every buffer
    context = {"count": INSTANCES, "seed": SEED, "models": benches.corner_models(corner, mismatch=True),
               "temperature": benches.number(corner.temp), "vdd": benches.number(corner.vdd),
               "ibias": benches.number(specification.bias_current), "case": case,
               "source": benches.trim_source(sizes), "string": benches.trim_string(sizes),
               "bufcore": bufcore, "trimpair": trimpair}
    deck = tmp_path / "offset_monte_carlo.sp"
    deck.write_text(templates().get_template("offset_monte_carlo.sp.j2").render(**context))
    printed = run_ngspice(tmp_path, deck.name)

    # offsets and their spread
    offsets = [figure(printed, f"offset_{index}_v") * 1e3 for index in range(1, INSTANCES + 1)]
    for index, offset in enumerate(offsets, start=1):
        print(f"buffer {index}: offset {offset:+.4f} mV", flush=True)
    mean = statistics.mean(offsets)
    sigma = statistics.stdev(offsets)
    expected = predicted("offset", corner=OFFSET_CORNER)["sigma_mv"]
    error = relative_error(expected, sigma)
    print(f"mean {mean:+.4f} mV, sigma {sigma:.4f} mV over {INSTANCES} buffers at seed {SEED}; "
          f"predicted sigma {expected:.4f} mV, error {100 * error:+.1f} %", flush=True)

    # each buffer drew its own mismatch
    assert len(set(offsets)) == INSTANCES
    if abs(error) > BOUND:
        raise Miss(f"sigma {sigma:.4f} mV against the predicted {expected:.4f} mV, {100 * error:+.1f} %")


def test_drift_terms_at_sf(tmp_path, specification, sizes):
    corner = specification.corner(DRIFT_CORNER)
    levels = sorted(specification.read_levels)
    bufcore, trimpair = netlists(tmp_path / "build")

    # the loop bench at the corner, with the tail current read first
    standalone = {"models": benches.corner_models(corner), "temperature": benches.number(corner.temp),
                  "vdd": benches.number(DRIFT_VDD), "netlists": [str(trimpair), str(bufcore)]}
    hrs = [hrs_case(specification, level) for level in levels]
    drift = {"load": hrs[0]["load"], "resistance": hrs[0]["resistance"], "capacitance": hrs[0]["capacitance"],
             "tail_device": TAIL_DEVICE,
             "levels": [{"read": case["read"], "read_mv": case["read_mv"],
                         "tail": f"tail_{benches.read_name(case['read_v'])}_ua"} for case in hrs]}
    context = {**benches.loop_context(sizes, specification, standalone=standalone), "drift": drift}
    deck = tmp_path / "drift_loop.sp"
    deck.write_text(templates().get_template("drift_loop.sp.j2").render(**context))
    printed = run_ngspice(tmp_path, deck.name)

    # simulated and predicted figures
    entry = predicted("drift", corner=DRIFT_CORNER, vdd=DRIFT_VDD)
    tails = [figure(printed, level["tail"]) for level in drift["levels"]]
    gains = [figure(printed, case["gain"]) for case in hrs]
    rows = [("tail current at 50 mV (uA)", entry["tail_50mv_ua"], tails[0]),
            ("tail current at 300 mV (uA)", entry["tail_300mv_ua"], tails[1]),
            ("tail current change (uA)", entry["tail_300mv_ua"] - entry["tail_50mv_ua"], tails[1] - tails[0]),
            ("all-HRS gain at 50 mV (ratio)", 10 ** (entry["gain_hrs_50mv_db"] / 20), 10 ** (gains[0] / 20)),
            ("all-HRS gain at 300 mV (ratio)", 10 ** (entry["gain_hrs_300mv_db"] / 20), 10 ** (gains[1] / 20))]
    print(f"{DRIFT_CORNER} at {DRIFT_VDD:g} V: gain {gains[0]:.3f} dB and {gains[1]:.3f} dB simulated, "
          f"{entry['gain_hrs_50mv_db']:.3f} dB and {entry['gain_hrs_300mv_db']:.3f} dB predicted", flush=True)
    for title, expected, simulated in rows:
        error = relative_error(expected, simulated)
        print(f"{title:<32} predicted {expected:>11.5g} simulated {simulated:>11.5g} error {100 * error:+7.1f} %",
              flush=True)
    missed = misses(rows)
    if missed:
        raise Miss(f"beyond {100 * BOUND:g} %: {', '.join(missed)}")


@pytest.mark.parametrize("expected, simulated, miss", [
    (1.249, 1.0, False), (1.251, 1.0, True), (0.751, 1.0, False), (0.749, 1.0, True),
    (-0.009, -0.008, False), (-0.009, 0.009, True), (0.009, -0.009, True),
])
def test_bound_of_a_prediction(expected, simulated, miss):
    assert misses([("figure", expected, simulated)]) == (["figure"] if miss else [])


@pytest.mark.parametrize("output, message", [
    ("", "printed no offset_1_v"),
    ("offset_1_v = garbled\n", "printed no offset_1_v"),
    ("offset_1_v = nan\n", "as nan"),
    ("offset_1_v = 1e-3\noffset_1_v = 2e-3\n", "different values"),
])
def test_missing_or_garbled_figure_fails(tmp_path, monkeypatch, output, message):
    monkeypatch.setattr(subprocess, "run", lambda *args, **kwargs: subprocess.CompletedProcess(args, 0, output, ""))
    printed = run_ngspice(tmp_path, "deck.sp")
    with pytest.raises(AssertionError, match=message):
        figure(printed, "offset_1_v")


def test_prediction_that_is_not_there_fails():
    with pytest.raises(AssertionError, match="0 \\[\\[drift\\]\\] entries"):
        predicted("drift", corner=DRIFT_CORNER, vdd=1.7)
