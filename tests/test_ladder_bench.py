"""Ladder bench on the trimladder netlist."""

import os
import stat
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from artrim import ladderbench, ngspice
from artrim.spec import load_spec
from artrim.taptable import FIGURES, signoff_codes
from artrim.trimcode import join_code

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "ladder"
SIZES = ROOT / "design" / "sizes.toml"
LEVELS = [ladderbench.Level(0.05, 1.0136, 0.27318), ladderbench.Level(0.3, 1.2628, 0.27283)]

# Kit resistor at the nominal corner: R = Rsh (L - 0.0592) / Weff + 2 Rhead
SHEET_OHM = 2000.0
LENGTH_LOSS_UM = 0.0592
NARROW = {0.35: (0.271152, 111.95)}  # Weff in um and Rhead in Ohm of the narrowest model


def resistance(width_um, length_um):
    if width_um in NARROW:
        effective, head = NARROW[width_um]
    else:
        effective = width_um - 0.056
        head = 188.2 / (effective + 1.41)
    return SHEET_OHM * (length_um - LENGTH_LOSS_UM) / effective + 2 * head


def parallel(first, second):
    return first * second / (first + second)


def strings():
    """Step and overlap segments of each string in Ohm, from the sizes file."""
    with open(SIZES, "rb") as stream:
        string = tomllib.load(stream)["ladder"]["string"]
    found = {}
    for name in ("coarse", "fine"):
        table = string[name]
        found[name] = (table["step_pieces"] * resistance(table["width_um"], table["step_length_um"]),
                       table["overlap_pieces"] * resistance(table["width_um"], table["overlap_length_um"]))
    table = string["finer"]
    found["finer"] = table["step_pieces"] * resistance(table["width_um"], table["step_length_um"])
    return found


def hand_tap(current, coarse, fine, finer):
    """V(TRIM) - V(TRIMREF) in uV from I_L in nA, the lower strings loading the segments that they span."""
    segments = strings()
    (step, overlap), (fine_step, fine_overlap), finer_step = segments["coarse"], segments["fine"], segments["finer"]

    # fine section loaded by the finer string, fine string loaded into the coarse section
    fine_section = parallel(fine_step + 2 * fine_overlap, 15 * finer_step)
    fine_string = 15 * fine_step + 15 * fine_overlap + fine_section
    coarse_section = parallel(step + 2 * overlap, fine_string)
    fine_current = current * coarse_section / fine_string

    # lower point of the coarse code against TRIMREF, the lower point of coarse tap 8
    if coarse >= 8:
        lower = current * (coarse - 8) * (step + overlap)
    else:
        assert coarse <= 6, "the coarse section of code 7 holds TRIMREF"
        lower = -current * (coarse_section + (7 - coarse) * (step + overlap) - overlap)
    return (lower + fine_current * (fine * (fine_step + fine_overlap) + fine_section * finer / 15)) * 1e-3


def run_command(arguments, folder):
    command = [sys.executable, "-m", "artrim", *arguments]
    print(f"running {' '.join(command)}", flush=True)
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=environment)
    (folder / "command.log").write_text(result.stdout + result.stderr)
    print(result.stdout[-2000:], result.stderr[-2000:], flush=True)
    return result


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    result = run_command(["--build", str(build), "netlist", "trimladder", "--sizes", str(SIZES)], build)
    assert result.returncode == 0, f"the trimladder netlist could not be built: {result.stderr}"
    return build / "netlist" / "trimladder.spice"


def printed_figures(text):
    found = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        if name in FIGURES:
            found[name] = float(value)
    return found


HAND_CODES = {"above_trimref": (11, 5, 9), "below_trimref": (3, 10, 6)}


def typical_setting(netlist, folder):
    """Run, read levels, reference device, specification and model header of a bench at tt and 1.8 V."""
    specification = load_spec(ROOT / "spec.toml")
    corner = specification.corner("tt")
    run = ladderbench.Run(corner, 1.8, folder, netlist, None)
    levels = ladderbench.read_levels(ROOT / "design" / "predictions.toml", "tt", 1.8, specification)
    reference = ladderbench.reference_device(SIZES)
    header = ladderbench.corner_header(corner, 1.8, folder / "header.spice")
    return run, levels, reference, specification, header


@pytest.fixture(scope="module")
def typical_rows(netlist, tmp_path_factory):
    """Taps of the hand-calculation codes at tt and 1.8 V, from the bench's own deck and run."""
    run, levels, reference, specification, header = typical_setting(netlist, tmp_path_factory.mktemp("ladder_tt"))
    codes = [join_code(*code) for code in HAND_CODES.values()]
    points = ladderbench.plan(codes, len(levels))
    print(f"running the ladder decks at tt and 1.8 V for codes {codes}", flush=True)
    expected = ladderbench.trim_current(SIZES)
    solved, seconds, iterations = ladderbench.solve(run, levels, reference, specification, header, points, expected)
    print(f"{len(points)} operating points in {seconds:.1f} s, {iterations} Newton iterations", flush=True)
    rows = ladderbench.tap_rows(points, solved, levels, codes)
    return {(read, code): (tap, current) for read, code, tap, current in rows}


@pytest.mark.parametrize("name", list(HAND_CODES))
def test_tap_voltage_matches_the_hand_calculation(typical_rows, name):
    code = HAND_CODES[name]
    simulated, current = typical_rows[(50, join_code(*code))]
    expected = hand_tap(current, *code)
    print(f"code {code}: I_L {current:.4f} nA, tap {simulated:.2f} uV simulated and {expected:.2f} uV calculated",
          flush=True)
    assert (simulated > 0) == (code[0] >= 8)
    assert simulated == pytest.approx(expected, rel=0.02)


def test_missing_source_voltage_fails_without_figures(netlist, tmp_path):
    result = run_command(["ladder-bench", "--corner", "tt", "--vdd", "1.8", "--run", str(tmp_path),
                          "--netlist", str(netlist), "--predictions", str(CASES / "predictions_without_s.toml")],
                         tmp_path)
    assert result.returncode != 0
    assert "point[1].tail_v: missing or not a number" in result.stderr
    assert printed_figures(result.stdout) == {}
    assert not (tmp_path / ladderbench.TABLE).exists()


def test_passive_corner_swaps_the_resistor_files(tmp_path):
    corner = load_spec(ROOT / "spec.toml").corner("ss")
    text = ladderbench.corner_header(corner, 1.62, tmp_path / "header.spice").read_text()
    print(text, flush=True)
    assert "parameters_res_high.spice" in text and "parameters_cap_high.spice" in text
    assert "res_high__cap_high.spice" in text and "parameters_fet_ss.spice" in text
    assert "_nom" not in text and "typical" not in text and ".lib" not in text
    assert ".temp 27\n" in text and ".param vdd=1.62\n" in text


def test_nominal_corner_takes_the_nominal_passives(tmp_path):
    corner = load_spec(ROOT / "spec.toml").corner("sf")
    text = ladderbench.corner_header(corner, 1.98, tmp_path / "header.spice").read_text()
    assert "parameters_fet_sf.spice" in text and "parameters_res_nom.spice" in text
    assert "res_typical__cap_typical.spice" in text and ".lib" not in text
    assert ".param vdd=1.98\n" in text


def test_deck_holds_the_sources_and_the_port_order(tmp_path):
    specification = load_spec(ROOT / "spec.toml")
    run = ladderbench.Run(specification.corner("tt"), 1.8, tmp_path, tmp_path / "trimladder.spice", None)
    reference = ladderbench.reference_device(ROOT / "tests" / "cases" / "sizes" / "bufcore.toml")
    points = ladderbench.plan(signoff_codes())
    deck = ladderbench.render_deck(run, LEVELS, reference, specification, tmp_path / "header.spice",
                                   tmp_path / "ladder.sp", points)
    text = deck.read_text()
    print(text[:3000], flush=True)
    assert text.startswith("* ladder: ") and "written by artrim ladder-bench from templates/ladder.sp.j2" in text
    assert f'.include "{tmp_path / "header.spice"}"\n.include "{tmp_path / "trimladder.spice"}"\n' in text
    assert "VDD vdd 0 1.8\n" in text and "IBIAS ibias 0 1e-06\n" in text
    assert "XMREF ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=8 nf=1 mult=2 m=2\n" in text
    assert ("XDUT vdd 0 s ibias code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 "
            "trim trimref trimladder\n") in text
    assert "VS base 0 1.0136\nBLEVEL s base V = {pwl(v(count)\n+ , 0, 0, 0.75, 0, 1, 0.2492," in text
    assert "AHOLD" not in text
    assert ".option gmin=1e-15\n" in text and "set num_threads=1\n" in text
    assert "v(xdut.flow) v(xdut.t1)" in text and "v(xdut.t14) v(xdut.fhigh)" in text
    assert text.count("\ndc vcount 0 511 1\n") == 1 and "wrdata taps_sweep.txt placed current trim tap0" in text


def test_decks_that_solve_again_start_from_their_own_solutions(tmp_path):
    specification = load_spec(ROOT / "spec.toml")
    run = ladderbench.Run(specification.corner("tt"), 1.8, tmp_path, tmp_path / "trimladder.spice", None)
    reference = ladderbench.reference_device(ROOT / "tests" / "cases" / "sizes" / "bufcore.toml")
    points = ladderbench.plan(signoff_codes())
    for mode, start in (("settle", "let start = $place\n"), ("steps", "let start = $place - 1\n")):
        text = ladderbench.render_deck(run, LEVELS, reference, specification, tmp_path / "header.spice",
                                       tmp_path / f"{mode}.sp", points, mode, [49, 50]).read_text()
        assert "foreach place 49 50\n" in text and start in text and "AHOLD [vdd] [held] hold\n" in text
        assert f"wrdata taps_{mode}.txt placed current trim tap0" in text and "dc vcount 0 511 1" not in text


def test_plan_runs_every_pair_at_both_levels_in_gray_order():
    points = ladderbench.plan(signoff_codes())
    assert len(points) == 2 * 256
    assert sorted((point.pair, point.level) for point in points) == [(pair, level) for pair in range(256)
                                                                    for level in range(2)]

    # one code input changes between pairs, the level between the two points of a pair
    for first, second in zip(points, points[1:]):
        changed = bin(first.code ^ second.code).count("1")
        assert (changed, first.level != second.level) in ((0, True), (1, False), (2, False))
    applied = [point.finer for point in points]
    assert sorted(applied.count(finer) for finer in range(16)) == [32] * 16


def test_tap_rows_read_each_code_on_its_pair():
    points = [ladderbench.Point(join_code(3, 10, 0), 0), ladderbench.Point(join_code(3, 10, 0), 1)]
    solved = [(41e-9, 0.0, [tap * 1e-6 for tap in range(16)]), (-40e-9, 0.0, [2e-6 * tap for tap in range(16)])]
    rows = ladderbench.tap_rows(points, solved, LEVELS, [join_code(3, 10, 6), join_code(3, 10, 15)])
    assert rows == [(50, join_code(3, 10, 6), pytest.approx(6.0), pytest.approx(41.0)),
                    (50, join_code(3, 10, 15), pytest.approx(15.0), pytest.approx(41.0)),
                    (300, join_code(3, 10, 6), pytest.approx(12.0), pytest.approx(40.0)),
                    (300, join_code(3, 10, 15), pytest.approx(30.0), pytest.approx(40.0))]


def test_missing_point_fails_with_its_place():
    message = "no point at corner ff, vdd 1.7 V, load all_hrs and read_v 0.05 V"
    with pytest.raises(ladderbench.BenchError, match=message):
        ladderbench.read_levels(ROOT / "design" / "predictions.toml", "ff", 1.7, load_spec(ROOT / "spec.toml"))


def fake_ngspice(folder, monkeypatch, body):
    """Put a script named ngspice first on PATH."""
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\n" + body)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    deck = folder / "ladder.sp"
    deck.write_text("* fake\n")
    return deck


@pytest.mark.parametrize("body, message", [
    ("echo 'ladder: done'\necho 'Total iterations = 40'\nexit 3\n", "ngspice exited with 3"),
    ("echo 'Error: no such vector v(trim)'\necho 'Total iterations = 40'\necho 'ladder: done'\n",
     "no such vector v(trim)"),
    ("echo 'ladder: 512 operating points'\n", "stopped before the end of the deck"),
    ("echo 'ladder: done'\n", "printed no count of Newton iterations"),
], ids=["exit_code", "error_line", "stopped_early", "no_iterations"])
def test_failed_simulation_fails(tmp_path, monkeypatch, body, message):
    deck = fake_ngspice(tmp_path, monkeypatch, body)
    with pytest.raises(ladderbench.BenchError) as error:
        ladderbench.simulate(deck, 2, ())
    print(error.value, flush=True)
    assert message in str(error.value)


# Recorded sweeps of the sign-off codes' plan at tt and 1.62 V

RECORDED = CASES / "sweeps"
PLAN = ladderbench.plan(signoff_codes())
TRIM_CURRENT_A = 51.388e-9


def recorded_sweep(folder, name, again=None, change=None):
    """A run folder holding a recorded sweep file, changed by a function of its rows, and a recorded file of
    points solved again if given."""
    lines = (RECORDED / name).read_text().splitlines()
    rows = [[float(word) for word in line.split()] for line in lines if not line.startswith("#")]
    if change:
        change(rows)
    (folder / ladderbench.FILES["sweep"]).write_text(
        "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")
    if again:
        (folder / ladderbench.FILES["settle"]).write_text((RECORDED / again).read_text())
    return folder, len(rows)


def refusal(folder, name, again=None, change=None):
    """The bench's message on a recorded sweep that it must refuse."""
    folder, count = recorded_sweep(folder, name, again, change)
    with pytest.raises(ladderbench.BenchError) as error:
        ladderbench.read_sweeps(folder, PLAN[:count], TRIM_CURRENT_A)
    print(error.value, flush=True)
    return str(error.value)


def test_recorded_point_that_stopped_short_fails_with_its_place(tmp_path):
    message = refusal(tmp_path, "stopped_short.txt")
    assert message.startswith("point 1, code (0, 0, 0) at read level 2: TRIM +0.8810 uV from finer tap 0")
    assert "(and 13 points more)" in message


def test_recorded_point_far_short_fails_alone(tmp_path):
    def keep_only_point_120(rows):
        for place, row in enumerate(rows):
            if place != 120 and abs(row[3] - row[4 + PLAN[place].finer]) > 1e-9:
                row[3] = row[4 + PLAN[place].finer]
    message = refusal(tmp_path, "stopped_short.txt", change=keep_only_point_120)
    assert message.startswith("point 120, code (2, 2, 2) at read level 1: TRIM +4.7471 uV from finer tap 2")
    assert "points more" not in message


def test_recorded_false_solutions_fail_with_the_first_place(tmp_path):
    message = refusal(tmp_path, "false_solutions.txt")
    assert message.startswith("point 49, code (1, 4, 1) at read level 2: 2645 nA of I_L, outside")
    assert "(and 2 points more)" in message


def test_points_solved_again_take_the_place_of_the_first(tmp_path):
    folder, count = recorded_sweep(tmp_path, "false_solutions.txt", again="solved_again.txt")
    solved = ladderbench.read_sweeps(folder, PLAN[:count], TRIM_CURRENT_A)
    mismatches = [(trim - taps[point.finer]) * 1e6 for point, (_, trim, taps) in zip(PLAN, solved)]
    print(f"TRIM against the applied finer tap: at most {max(map(abs, mismatches)):.5f} uV", flush=True)
    assert len(solved) == count and max(abs(value) for value in mismatches) < 0.001


def trim_at(place, shift):
    """Put TRIM of a point of the recorded sweep a given voltage from its applied finer tap."""
    def change(rows):
        rows[place][3] = rows[place][4 + PLAN[place].finer] + shift
    return change


def column_at(place, column, value):
    def change(rows):
        rows[place][column] = value
    return change


@pytest.mark.parametrize("change, fails", [
    (trim_at(0, 1.01e-9), True), (trim_at(0, 0.99e-9), False), (trim_at(0, -1.01e-9), True),
    (column_at(0, 2, 0.5 * TRIM_CURRENT_A * 0.999), True), (column_at(0, 2, 0.5 * TRIM_CURRENT_A * 1.001), False),
    (column_at(0, 2, -2 * TRIM_CURRENT_A * 1.001), True), (column_at(0, 2, 2 * TRIM_CURRENT_A * 0.999), False),
    (column_at(0, 19, 0.5001), True), (column_at(0, 19, -0.4999), False),
], ids=["trim_above_its_tap", "trim_just_inside", "trim_below_its_tap", "current_under_the_band",
        "current_just_inside_the_band", "current_over_the_band", "current_just_under_the_top", "tap_too_far",
        "tap_just_inside"])
def test_limits_of_a_solved_point(tmp_path, change, fails):
    if fails:
        message = refusal(tmp_path, "false_solutions.txt", "solved_again.txt", change)
        assert message.startswith("point 0, code (0, 0, 0) at read level 1")
    else:
        folder, count = recorded_sweep(tmp_path, "false_solutions.txt", "solved_again.txt", change)
        assert len(ladderbench.read_sweeps(folder, PLAN[:count], TRIM_CURRENT_A)) == count


@pytest.mark.parametrize("order", [(3, 7), (7, 3)], ids=["worse_first", "worse_last"])
def test_first_point_of_two_that_miss_is_named(tmp_path, order):
    def change(rows):
        trim_at(order[0], 5e-9)(rows)
        trim_at(order[1], 2e-9)(rows)
    message = refusal(tmp_path, "false_solutions.txt", "solved_again.txt", change)
    assert message.startswith("point 3, ") and "(and 1 points more)" in message


@pytest.mark.parametrize("text, message", [
    (None, "ngspice wrote no sweep file"),
    ("\n".join(f"{place} {place} 5e-08" + " 0.1" * 17 for place in range(11)), "11 operating points, not 12"),
    ("", "0 operating points, not 12"),
    ("0 step" + " 0.1" * 18, "line 1: unparsed"),
    ("0 0 5e-08 0.1", "line 1: 3 values, not 19 finite ones"),
    ("0 12 5e-08" + " 0.1" * 17, "line 1: place 12 is not one of the 12 points"),
    ("0 0 nan" + " 0.1" * 17, "not 19 finite ones"),
], ids=["missing", "one_point_missing", "empty", "garbled", "short", "place_out_of_range", "not_a_number"])
def test_missing_or_garbled_sweep_fails(tmp_path, text, message):
    if text is not None:
        (tmp_path / ladderbench.FILES["sweep"]).write_text(text + "\n")
    with pytest.raises(ladderbench.BenchError) as error:
        ladderbench.read_sweeps(tmp_path, PLAN[:12], TRIM_CURRENT_A)
    print(error.value, flush=True)
    assert message in str(error.value)


def test_netlist_without_a_finer_tap_is_refused(tmp_path):
    netlist = tmp_path / "trimladder.spice"
    netlist.write_text(".subckt trimladder VDD VSS S TRIM TRIMREF\nXR1 FLOW T1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=4\n"
                       "XR2 T1 T2 VSS sky130_fd_pr__res_xhigh_po_0p35 L=4\n.ends\n")
    nets = ladderbench.subcircuit_nets(netlist, "trimladder")
    assert {"flow", "t1", "t2", "trim", "vss"} <= nets
    assert [net for net in ladderbench.finer_taps() if net.lower() not in nets][:2] == ["T3", "T4"]


def settling_iterations(netlist, folder, event_driven):
    """Newton iterations of one point solved again from scratch and then from its own solution, with or without
    the event-driven instance."""
    run, levels, reference, specification, header = typical_setting(netlist, folder)
    points = [ladderbench.Point(join_code(8, 7, 3), 0)] * 2
    deck = ladderbench.render_deck(run, levels, reference, specification, header, folder / "ladder.sp", points,
                                   "settle", [0])

    # sixteen solutions after the first, so that the difference shows over the first's cost
    text = deck.read_text().replace("  let stop = $place + 0.25\n", "  let stop = $place + 1\n")
    if not event_driven:
        text = text.replace("AHOLD [vdd] [held] hold\n", "")
    deck.write_text(text)
    seconds, iterations = ladderbench.simulate(deck, len(points), ngspice.SPICE_INIT)
    print(f"{'with' if event_driven else 'without'} the event-driven instance: {iterations} iterations in "
          f"{seconds:.1f} s", flush=True)
    return iterations


def test_solutions_after_the_first_start_from_the_one_before(netlist, tmp_path):
    for name in ("event_driven", "plain"):
        (tmp_path / name).mkdir()
    event_driven = settling_iterations(netlist, tmp_path / "event_driven", True)
    plain = settling_iterations(netlist, tmp_path / "plain", False)
    assert event_driven < 0.5 * plain
