"""Loop and supply testbenches of trimbuf, simulated."""

import math
import os
import re
import shutil
import tomllib
from pathlib import Path

import pytest

from artrim import benches, cells, ngspice, predictions, trimbench
from artrim.spec import load_spec

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "design" / "sizes.toml"
PREDICTIONS = ROOT / "design" / "predictions.toml"
SPECIFICATION = load_spec(ROOT / "spec.toml")
NETLISTS = ("trimpair", "bufcore", "trimladder", "trimbuf")
CORNER = "tt"
VDD = 1.8

# simulated quiescent current against the sum of the predicted branch currents
CURRENT_BOUND = 0.10

SOLVED_AGAIN = re.compile(r"^(loop|supply): (\d+) operating points solved again$", re.MULTILINE)


def netlists(folder):
    """The netlists of the block, netlisted by xschem from the sizes as `artrim netlist` writes them."""
    found = []
    for name in NETLISTS:
        size = cells.pair_from_sizes(SIZES) if name == "trimpair" else SIZES
        found.append(cells.build_netlist(name, folder, size))
    print(f"netlisted {', '.join(str(path) for path in found)}", flush=True)
    return found


def standalone(deck, header, netlist_paths):
    """A copy of a sign-off deck that includes the models and the cells after its title, as sign-off does."""
    lines = deck.read_text().splitlines(keepends=True)
    includes = "".join(f'.include "{Path(path).resolve()}"\n' for path in (header, *netlist_paths))
    path = deck.with_name(f"standalone_{deck.name}")
    path.write_text(lines[0] + includes + "".join(lines[1:]))
    return path


@pytest.fixture(scope="module")
def decks(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set, so the decks cannot find the kit's models"
    folder = tmp_path_factory.mktemp("block_benches")
    found = netlists(folder / "build")
    header = trimbench.corner_header(SPECIFICATION.corner(CORNER), VDD, folder / "header.spice")
    loop, supply = benches.render_benches(SPECIFICATION, PREDICTIONS, folder / "benches")
    return {"loop": standalone(loop, header, found), "supply": standalone(supply, header, found)}


def simulate(deck, bench):
    """The figures that one checked ngspice run of the deck prints, and the operating points solved again."""
    print(f"running ngspice on {deck}", flush=True)
    result = ngspice.run(deck, benches.BenchError, f"{bench}: done")
    figures = {}
    for line in result.output.splitlines():
        match = predictions.FIGURE_LINE.match(line)
        if match:
            figures[match[1]] = float(match[2])
    again = SOLVED_AGAIN.findall(result.output)
    assert len(again) == 1 and again[0][0] == bench, f"{deck}: no count of the operating points solved again"
    print(f"{deck.name}: {result.seconds:.1f} s, {again[0][1]} operating points solved again", flush=True)
    return figures


@pytest.fixture(scope="module")
def supply_figures(decks):
    return simulate(decks["supply"], "supply")


@pytest.fixture(scope="module")
def loop_figures(decks):
    return simulate(decks["loop"], "loop")


def branch_currents(read_v):
    """The predicted quiescent current and its branches at the typical corner and one read level, in uA."""
    with open(PREDICTIONS, "rb") as stream:
        entries = [entry for entry in tomllib.load(stream)["current"]
                   if entry["corner"] == CORNER and math.isclose(entry["read_v"], read_v, abs_tol=1e-9)]
    assert len(entries) == 1, f"{PREDICTIONS}: {len(entries)} [[current]] tables at {CORNER}, {read_v:g} V read"
    branches = {key: value for key, value in entries[0].items() if key.endswith("_ua") and key != "iq_ua"}
    return entries[0]["iq_ua"], branches


@pytest.mark.parametrize("read_v", SPECIFICATION.read_levels, ids=lambda level: benches.read_name(level))
def test_quiescent_current_matches_the_branch_currents(supply_figures, read_v):
    total, branches = branch_currents(read_v)
    summed = sum(branches.values())
    simulated = supply_figures[f"iq_{benches.read_name(read_v)}_ua"]
    error = (simulated - summed) / summed
    print(f"{read_v * 1000:g} mV read: {simulated:.4f} uA simulated, {summed:.4f} uA from "
          f"{', '.join(f'{key} {value:g}' for key, value in branches.items())}, {100 * error:+.2f} %", flush=True)
    assert summed == pytest.approx(total, rel=1e-3)
    assert abs(error) <= CURRENT_BOUND


def test_supply_figure_is_the_larger_level(supply_figures):
    levels = [supply_figures[f"iq_{benches.read_name(level)}_ua"] for level in SPECIFICATION.read_levels]
    limit = SPECIFICATION.row("quiescent_current").max
    print(f"iq_ua {supply_figures['iq_ua']:.4f} uA against at most {limit:g} uA", flush=True)
    assert supply_figures["iq_ua"] == pytest.approx(max(levels), rel=1e-4)
    assert supply_figures["iq_ua"] <= limit


def test_loop_deck_meets_the_predictions_of_every_case(loop_figures):
    cases = benches.loop_cases(SPECIFICATION)
    points = predictions.read_points(PREDICTIONS, cases)
    bounded = [figure for figure in predictions.FIGURES if figure.key in ("gain_db", "ugf_hz")]
    misses = []
    for case in cases:
        for figure in bounded:
            predicted = points[case["key"]][figure.key]
            simulated = loop_figures[case[figure.case_name]]
            error, miss, _ = predictions.judge(figure, predicted, simulated)
            print(f"{case['key']}: {figure.title} {simulated:.4g} simulated, {predicted:.4g} predicted, error "
                  f"{error:+.3g}{', MISS' if miss else ''}", flush=True)
            if miss:
                misses.append(f"{case['key']} {figure.title}")
    assert not misses


def test_loop_figures_meet_their_rows(loop_figures):
    gain, margin = SPECIFICATION.row("loop_gain").min, SPECIFICATION.row("phase_margin").min
    print(f"gain_db {loop_figures['gain_db']:.3f} dB (at least {gain:g}), pm_deg {loop_figures['pm_deg']:.3f} deg "
          f"(at least {margin:g}), ugf_hz {loop_figures['ugf_hz']:.4g} Hz", flush=True)
    cases = benches.loop_cases(SPECIFICATION)
    assert loop_figures["pm_deg"] == pytest.approx(min(loop_figures[case["pm"]] for case in cases), rel=1e-4)
    assert loop_figures["ugf_hz"] == pytest.approx(min(loop_figures[case["ugf"]] for case in cases), rel=1e-4)
    assert loop_figures["gain_db"] >= gain and loop_figures["pm_deg"] >= margin
