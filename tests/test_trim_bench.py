"""Trim testbench of trimbuf."""

import math
import os
import re
import shutil
import tomllib
from pathlib import Path

import jinja2
import pytest

from artrim import benches, cells, ngspice, schematic, trimbench, trimcode
from artrim.spec import load_spec
from artrim.trimcode import join_code

ROOT = Path(__file__).resolve().parents[1]
TRIM_CASES = ROOT / "tests" / "cases" / "trim"
CHECK_CASES = ROOT / "tests" / "cases" / "opcheck"
SIZES = ROOT / "design" / "sizes.toml"
PREDICTIONS = ROOT / "design" / "predictions.toml"
SPECIFICATION = load_spec(ROOT / "spec.toml")
RANGE_LIMIT_MV = SPECIFICATION.row("trim_range").min

REFERENCE = trimcode.REFERENCE_CODE
LOWEST, HIGHEST = trimbench.end_codes()
FINER_TOP = join_code(trimcode.REFERENCE_TAP, 0, trimcode.STAGE_CODES - 1)


def label(code):
    return trimbench.Point(0, code).label


# Trim range

def offsets(lowest_mv, highest_mv, reference_mv=0.4):
    """{code: offset in V} of one read level, with the offset lowest_mv above the reference code's at the lowest
    code and highest_mv below it at the highest."""
    return {REFERENCE: reference_mv * 1e-3, LOWEST: (reference_mv + lowest_mv) * 1e-3,
            HIGHEST: (reference_mv - highest_mv) * 1e-3}


@pytest.mark.parametrize("lowest, highest, name", [(6.0, 7.0, "lowest"), (7.0, 6.0, "highest")],
                         ids=["lowest_smaller", "highest_smaller"])
def test_trim_range_is_the_smaller_direction(lowest, highest, name):
    figure = trimbench.trim_range({50: offsets(lowest, highest)})
    print(f"trim range: {figure.value:.6g} mV, {figure.where}", flush=True)
    assert figure.name == "range_mv"
    assert figure.value == pytest.approx(6.0, abs=1e-9)
    assert figure.where == f"from the reference code to the {name} code at the 50 mV read"


@pytest.mark.parametrize("smaller_read", [50, 300], ids=["first_read_smaller", "last_read_smaller"])
def test_trim_range_is_the_smaller_read_level(smaller_read):
    by_level = {read: offsets(6.5, 7.0) for read in (50, 300)}
    by_level[smaller_read] = offsets(6.8, 6.2)
    figure = trimbench.trim_range(by_level)
    print(f"trim range: {figure.value:.6g} mV, {figure.where}", flush=True)
    assert figure.value == pytest.approx(6.2, abs=1e-9)
    assert figure.where.endswith(f"highest code at the {smaller_read} mV read")


@pytest.mark.parametrize("shift, below", [(-0.001, True), (0.001, False)], ids=["just_under", "just_over"])
def test_trim_range_about_the_limit(shift, below):
    figure = trimbench.trim_range({50: offsets(8.0, RANGE_LIMIT_MV + shift), 300: offsets(8.0, 8.0)})
    print(f"trim range: {figure.value:.6g} mV against the limit of {RANGE_LIMIT_MV:g} mV", flush=True)
    assert figure.value == pytest.approx(RANGE_LIMIT_MV + shift, abs=1e-9)
    assert (figure.value < RANGE_LIMIT_MV) == below


@pytest.mark.parametrize("code", [REFERENCE, LOWEST, HIGHEST], ids=["reference", "lowest", "highest"])
def test_missing_code_fails(code):
    by_level = {50: offsets(6.0, 7.0), 300: offsets(6.0, 7.0)}
    del by_level[300][code]
    with pytest.raises(trimbench.TrimError) as error:
        trimbench.trim_range(by_level)
    print(error.value, flush=True)
    assert str(error.value) == f"no offset at code {label(code)} at the 300 mV read"


def test_no_read_level_fails():
    with pytest.raises(trimbench.TrimError, match="no read level"):
        trimbench.trim_range({})


# Junction bias

def solution(trimmed_mv, reference_mv):
    return trimbench.Solution(offset=0.0, trim=0.0, trimmed_forward=trimmed_mv * 1e-3,
                              reference_forward=reference_mv * 1e-3, span=0.076, taps=(0.0,) * trimcode.STAGE_CODES)


def case_solutions(name):
    """The two points of a points file of the cases: the reference code and the lowest code at the 50 mV read."""
    found = trimbench.read_points(TRIM_CASES / name, 2)
    return {(50.0, REFERENCE): found[0], (50.0, LOWEST): found[1]}


def test_body_below_the_source_gives_a_positive_figure():
    figure = trimbench.forward_bias(case_solutions("body_below_source.txt"))
    print(f"junction bias: {figure.value:.6g} mV, {figure.where}", flush=True)
    assert figure.name == "forward_mv"
    assert figure.value == pytest.approx(1.0, abs=1e-9)
    assert figure.where == "trimmed device at code (0, 0, 0) at the 50 mV read"


def test_body_above_the_source_gives_a_negative_figure():
    figure = trimbench.forward_bias(case_solutions("two_points.txt"))
    print(f"junction bias: {figure.value:.6g} mV, {figure.where}", flush=True)
    assert figure.value == pytest.approx(-20.6892, abs=1e-9)
    assert figure.where == "trimmed device at code (0, 0, 0) at the 50 mV read"


@pytest.mark.parametrize("first, second, where", [
    ((-15.0, -48.0), (-20.0, -47.0), f"trimmed device at code {label(LOWEST)} at the 50 mV read"),
    ((-20.0, -47.0), (-15.0, -48.0), f"trimmed device at code {label(HIGHEST)} at the 300 mV read"),
    ((-30.0, -12.0), (-40.0, -48.0), f"reference device at code {label(LOWEST)} at the 50 mV read"),
    ((-40.0, -48.0), (-12.0, -30.0), f"trimmed device at code {label(HIGHEST)} at the 300 mV read"),
], ids=["first_point_larger", "last_point_larger", "reference_device_larger", "trimmed_device_larger"])
def test_forward_bias_is_the_largest(first, second, where):
    figure = trimbench.forward_bias({(50.0, LOWEST): solution(*first), (300.0, HIGHEST): solution(*second)})
    print(f"junction bias: {figure.value:.6g} mV, {figure.where}", flush=True)
    largest = max(*first, *second)
    assert figure.value == pytest.approx(largest, abs=1e-9)
    assert figure.where == where


def test_no_point_fails():
    with pytest.raises(trimbench.TrimError, match="no operating point"):
        trimbench.forward_bias({})


# Operating points file

def test_points_file_is_read():
    found = trimbench.read_points(TRIM_CASES / "two_points.txt", 2)
    assert sorted(found) == [0, 1]
    assert found[1].offset == pytest.approx(7.5731e-3) and found[1].trim == pytest.approx(-2.7512e-2)
    assert found[0].span == pytest.approx(7.599064e-2)
    assert len(found[0].taps) == trimcode.STAGE_CODES and found[0].taps[-1] == pytest.approx(2.311209e-4)


@pytest.mark.parametrize("name, message", [
    ("garbled.txt", "line 2: not a row of numbers: 1 7.573100e-03 -2.751200e-O2"),
    ("short_row.txt", "line 2: 21 values, not 22"),
    ("not_finite.txt", "line 2: a value that is not a finite number"),
    ("repeated_place.txt", "line 2: place 0 is not a new one of the 2 points"),
    ("place_out_of_range.txt", "line 2: place 2 is not a new one of the 2 points"),
    ("missing_point.txt", "1 operating points, not 2"),
    ("no_such_file.txt", "ngspice wrote no operating points"),
], ids=["garbled", "short_row", "not_finite", "repeated_place", "place_out_of_range", "missing_point",
        "missing_file"])
def test_bad_points_file_fails(name, message):
    path = TRIM_CASES / name
    with pytest.raises(trimbench.TrimError) as error:
        trimbench.read_points(path, 2)
    print(error.value, flush=True)
    assert str(error.value).startswith(f"{path}: ")
    assert message in str(error.value)


# Operating-point check in ngspice, on forced nodes

class CheckRunError(Exception):
    """A run of the forced deck that the runner refused."""


JUST = 1e-6  # V, past or short of a bound
VALUES = re.compile(rf"^opcheck: TOP - S ({ngspice.NUMBER}) V .*, OUT - INP ({ngspice.NUMBER}) V .*, "
                    rf"least tap step ({ngspice.NUMBER}) V \(above 0\)$")
BAD = re.compile(r"^opcheck: check_bad (\S+)$")


@pytest.fixture(scope="module")
def check():
    return benches.block_check(PREDICTIONS)


def templates():
    loader = jinja2.ChoiceLoader([jinja2.FileSystemLoader(CHECK_CASES),
                                  jinja2.FileSystemLoader(schematic.TEMPLATES)])
    return jinja2.Environment(loader=loader, undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def read_nodes(path):
    """{node: volts} of a recorded point, one node and its value a line."""
    nodes = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        assert len(words) == 2, f"{path}: line {number}: not a node and a value: {line}"
        assert words[0] not in nodes, f"{path}: line {number}: node {words[0]} again"
        nodes[words[0]] = float(words[1])
    return nodes


def ladder_nodes(check):
    """TAIL and every point of the ladder that the check reads, once each."""
    found = [check["tail"], check["top"]]
    for low, high in check["steps"]:
        found += [node for node in (low, high) if node not in found]
    return found


def checked_nodes(check):
    return [check["out"], check["inp"], *ladder_nodes(check)]


def sound_nodes():
    return read_nodes(CHECK_CASES / "sound_tt.txt")


def follow_tail(nodes, check, tail):
    """Move TAIL and every point of the ladder by the same voltage."""
    shift = tail - nodes[check["tail"]]
    for node in ladder_nodes(check):
        nodes[node] += shift


def set_span(nodes, check, span):
    """Stretch the ladder about TAIL to a TOP - S of span, every step in proportion."""
    tail = nodes[check["tail"]]
    ratio = span / (nodes[check["top"]] - tail)
    for node in ladder_nodes(check):
        nodes[node] = tail + (nodes[node] - tail) * ratio


def set_step(nodes, check, net, step):
    """Put a point of a string step volts above the point below it."""
    node = benches.ladder_node(cells.ladder_net(net))
    lows = [low for low, high in check["steps"] if high == node]
    assert len(lows) == 1, f"the check reads no single step into {node}"
    nodes[node] = nodes[lows[0]] + step


def span_at(bound, shift):
    def change(nodes, check):
        set_span(nodes, check, float(check[bound]) + shift)
    return change


def offset_at(sign, shift):
    def change(nodes, check):
        nodes[check["out"]] = nodes[check["inp"]] + sign * (float(check["offset_most"]) + shift)
    return change


def steps_at(*changes):
    def change(nodes, check):
        for net, step in changes:
            set_step(nodes, check, net, step)
    return change


def judged(folder, title, nodes, check, left_out=()):
    """check_bad and the span, offset and least step that the check logged, from one ngspice run of the forced
    nodes."""
    forced = [{"net": node, "volts": f"{nodes[node]:.15g}"} for node in checked_nodes(check) if node not in left_out]
    deck = folder / "forced.sp"
    deck.write_text(templates().get_template("forced.sp.j2").render(title=title, forced=forced, check=check))
    print(f"opcheck: {title}: running {deck}", flush=True)
    result = ngspice.run(deck, CheckRunError, "opcheck: done")
    lines = result.output.splitlines()
    bad = [match for match in map(BAD.match, lines) if match]
    values = [match for match in map(VALUES.match, lines) if match]
    assert len(bad) == 1 and len(values) == 1, f"{result.log}: not one check_bad line and one line of values"
    print(f"{values[0][0]}; check_bad {bad[0][1]}", flush=True)
    assert bad[0][1] in ("0", "1"), f"{result.log}: check_bad {bad[0][1]} is neither 0 nor 1"
    span, offset, least = (float(value) for value in values[0].groups())
    return bad[0][1] == "1", span, offset, least


def test_dotted_node_names_are_forced_at_the_top_level(tmp_path, check):
    """ngspice takes xdut.xladder.t7 as a plain node name of the deck, so the check reads the forced values."""
    nodes = sound_nodes()
    refused, span, offset, least = judged(tmp_path, "sound point at tt", nodes, check)
    assert not refused

    # ngspice logs six digits
    assert span == pytest.approx(nodes[check["top"]] - nodes[check["tail"]], rel=1e-5)
    assert offset == pytest.approx(nodes[check["out"]] - nodes[check["inp"]], rel=1e-5)
    deck = (tmp_path / "forced.sp").read_text()
    assert f" {benches.ladder_node(cells.ladder_net('T7'))} 0 " in deck


@pytest.mark.parametrize("ladder", ["follows_tail", "left_at_the_sound_point"])
def test_recorded_false_solution_is_refused(tmp_path, check, ladder):
    nodes = sound_nodes()
    recorded = read_nodes(CHECK_CASES / "false_solution_ss.txt")
    if ladder == "follows_tail":
        follow_tail(nodes, check, recorded.pop("tail"))
    nodes.update(recorded)
    refused, span, offset, least = judged(tmp_path, f"false solution at ss, the ladder {ladder}", nodes, check)
    assert refused
    assert offset == pytest.approx(1.568, abs=1e-6)
    assert nodes[check["tail"]] == -253.4


@pytest.mark.parametrize("change, refused", [
    (span_at("span_least", -JUST), True),
    (span_at("span_least", JUST), False),
    (span_at("span_most", JUST), True),
    (span_at("span_most", -JUST), False),
    (offset_at(1, JUST), True),
    (offset_at(-1, JUST), True),
    (offset_at(1, -JUST), False),
    (offset_at(-1, -JUST), False),
    (steps_at(("T7", 0.0)), True),
    (steps_at(("FL9", -1e-7)), True),
    (steps_at(("CU3", -1e-7)), True),
    (steps_at(("CL0", 0.0)), True),
    (steps_at(("TOP", 0.0)), True),
    (steps_at(("T7", 1e-7)), False),
], ids=["span_under_least", "span_just_over_least", "span_over_most", "span_just_under_most", "offset_over_most",
        "offset_under_minus_most", "offset_just_inside_most", "offset_just_inside_minus_most", "finer_step_at_zero",
        "fine_step_below_zero", "coarse_step_below_zero", "first_coarse_step_at_zero", "last_coarse_step_at_zero",
        "finer_step_just_above_zero"])
def test_bounds_of_the_check(tmp_path, check, change, refused):
    nodes = sound_nodes()
    change(nodes, check)
    assert judged(tmp_path, "one bound", nodes, check)[0] == refused


@pytest.mark.parametrize("changes, least, refused", [
    ((("FL9", 0.0), ("T3", 5e-7)), 0.0, True),
    ((("FL9", 5e-7), ("T3", 0.0)), 0.0, True),
    ((("FL9", 2e-7), ("T3", 5e-7)), 2e-7, False),
    ((("FL9", 5e-7), ("T3", 2e-7)), 2e-7, False),
], ids=["least_first_at_zero", "least_last_at_zero", "least_first_above_zero", "least_last_above_zero"])
def test_least_step_of_two_is_taken(tmp_path, check, changes, least, refused):
    nodes = sound_nodes()
    steps_at(*changes)(nodes, check)
    found = judged(tmp_path, "two short steps", nodes, check)
    assert found[0] == refused
    assert found[3] == pytest.approx(least, abs=1e-12)


@pytest.mark.parametrize("node", ["out", "top"])
def test_node_that_the_deck_lacks_fails_the_run(tmp_path, check, node):
    with pytest.raises(CheckRunError) as error:
        judged(tmp_path, f"no node {check[node]}", sound_nodes(), check, left_out=(check[node],))
    print(error.value, flush=True)
    assert f"ngspice reported: Warning from checkvalid: vector {check[node]} is not available" in str(error.value)


# Real ngspice: the trim deck at tt and 1.8 V

TYPICAL_VDD = 1.8
TYPICAL_CODES = [REFERENCE, FINER_TOP, LOWEST, HIGHEST]


def netlists(folder):
    """The netlists of the trim deck, netlisted by xschem from the sizes as `artrim netlist` writes them."""
    found = []
    for name in trimbench.NETLISTS:
        size = cells.pair_from_sizes(SIZES) if name == "trimpair" else SIZES
        found.append(cells.build_netlist(name, folder, size))
    print(f"netlisted {', '.join(str(path) for path in found)}", flush=True)
    return tuple(found)


@pytest.fixture(scope="module")
def typical_solutions(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set, so the bench cannot find the kit's models"
    folder = tmp_path_factory.mktemp("trim_tt")
    run = trimbench.Run(SPECIFICATION.corner("tt"), TYPICAL_VDD, folder / "run", netlists(folder / "build"), None)
    print(f"running the trim deck at tt and {TYPICAL_VDD:g} V for codes "
          f"{', '.join(label(code) for code in TYPICAL_CODES)}", flush=True)
    solutions, deck, seconds, again = trimbench.run_bench(run, SPECIFICATION, PREDICTIONS, TYPICAL_CODES)
    print(f"{len(solutions)} operating points of {deck}, {again} solved again, in {seconds:.1f} s", flush=True)
    return solutions


def hand_range(corner, vdd):
    """The least over the read levels of the ladder's smaller span times gmb/gm of the trimmed device, in mV, from
    the predicted ladder points of the supply nearest vdd, averaged over two supplies as near."""
    with open(PREDICTIONS, "rb") as stream:
        points = [point for point in tomllib.load(stream)["ladder_point"] if point["corner"] == corner]
    assert points, f"{PREDICTIONS}: no ladder point at {corner}"
    nearest = min(abs(point["vdd"] - vdd) for point in points)
    by_level = {}
    for point in points:
        if math.isclose(abs(point["vdd"] - vdd), nearest, abs_tol=1e-9):
            trim = min(point["span_up_mv"], point["span_down_mv"]) * point["gmb_gm"]
            print(f"hand trim range: {point['vdd']:g} V, {point['read_v'] * 1000:g} mV read: span "
                  f"{point['span_up_mv']:g} mV up and {point['span_down_mv']:g} mV down, gmb/gm {point['gmb_gm']:g}, "
                  f"{trim:.4f} mV", flush=True)
            by_level.setdefault(point["read_v"], []).append(trim)
    return min(sum(values) / len(values) for values in by_level.values())


def test_trim_range_matches_the_hand_calculation(typical_solutions):
    offsets_by_level = {}
    for (read_mv, code), found in typical_solutions.items():
        offsets_by_level.setdefault(read_mv, {})[code] = found.offset
    figure = trimbench.trim_range(offsets_by_level)
    expected = hand_range("tt", TYPICAL_VDD)
    print(f"trim range: {figure.value:.4f} mV simulated ({figure.where}), {expected:.4f} mV calculated", flush=True)

    # sign: a higher code lowers OUT - INP
    for read_mv, by_code in offsets_by_level.items():
        print(f"{read_mv:g} mV read: OUT - INP {by_code[LOWEST] * 1e3:.4f} mV at {label(LOWEST)}, "
              f"{by_code[REFERENCE] * 1e3:.4f} mV at {label(REFERENCE)}, {by_code[HIGHEST] * 1e3:.4f} mV at "
              f"{label(HIGHEST)}", flush=True)
        assert by_code[HIGHEST] < by_code[REFERENCE] < by_code[LOWEST]
    assert figure.value == pytest.approx(expected, rel=0.2)


def test_finer_tap_equals_trim_with_its_code_applied(typical_solutions):
    levels = sorted({read_mv for read_mv, _ in typical_solutions})
    assert len(levels) == len(SPECIFICATION.read_levels)
    for read_mv in levels:
        tap = typical_solutions[(read_mv, REFERENCE)].taps[-1]
        trim = typical_solutions[(read_mv, FINER_TOP)].trim
        print(f"{read_mv:g} mV read: finer tap 15 {tap * 1e6:.6f} uV at {label(REFERENCE)}, TRIM {trim * 1e6:.6f} uV "
              f"at {label(FINER_TOP)}, {(trim - tap) * 1e6:+.6f} uV apart", flush=True)
        assert abs(trim - tap) < 0.1e-6
