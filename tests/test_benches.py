"""Loop and supply testbenches."""

import math
import re
import shutil
import subprocess
from pathlib import Path

import jinja2
import numpy as np
import pytest

from artrim import benches, models, ngspice, predictions, schematic, trimbench, trimcode
from artrim.spec import load_spec

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "benches"
SPEC = ROOT / "spec.toml"
PREDICTIONS = ROOT / "design" / "predictions.toml"
LADDER_POINTS = CASES / "ladder_points.toml"
CODE_SOURCES = "".join(f"VCODE{bit} code{bit} 0 {{vdd}}\n" if bit == 11 else f"VCODE{bit} code{bit} 0 0\n"
                       for bit in reversed(range(trimcode.CODE_BITS)))
CODE_NETS = " ".join(f"code{bit}" for bit in reversed(range(trimcode.CODE_BITS)))

# Known loop of the Tian test
KNOWN_LOOP = {
    "first_gain": 3e-6,  # A/V times V: the first transconductance is this over the read level
    "first_resistance": 10e6,
    "first_capacitance": 50e-12,
    "second_gm": 100e-6,
    "output_resistance": 100e3,
    "output_capacitance": 1e-12,
}


@pytest.fixture(scope="module")
def specification():
    return load_spec(SPEC)


@pytest.fixture(scope="module")
def sizes():
    return benches.load_sizes(CASES / "sizes.toml")


def test_loop_deck_runs_every_case(tmp_path, specification):
    loop, supply = benches.render_benches(specification, PREDICTIONS, tmp_path)
    text = loop.read_text()
    print(f"rendered {loop}", flush=True)
    assert loop == tmp_path / "loop.sp" and supply == tmp_path / "supply.sp"
    assert text.startswith("* loop: loop gain of trimbuf as a unity-gain buffer at the middle code")
    assert "VDD vdd 0 {vdd}\n" in text
    assert ".lib" not in text and ".include" not in text
    assert f"XDUT vdd 0 ibias inp inn out {CODE_NETS} trim trimref tail trimbuf\n" in text
    assert "VPROBE inn out dc 0 ac 1\nIPROBE 0 inn dc 0 ac 0\n" in text
    assert text.count("ac dec 40 0.1 1e+09\n") == 8
    for key in ("lrs_50mv", "lrs_300mv", "hrs_50mv", "hrs_300mv"):
        assert f"print gain_{key}_db ugf_{key}_hz pm_{key}_deg\n" in text
    assert 'set gain_db = "$&gain_lrs_50mv_db"' in text
    assert text.count("set gain_db") == 1
    assert "[gmbs]" not in text


def test_loop_deck_checks_every_operating_point(tmp_path, specification):
    text = benches.render_benches(specification, PREDICTIONS, tmp_path)[0].read_text()

    # the case applied, solved, checked and remembered, then applied again for both ac runs
    applied = "alter rload resistance = 3425\nalter cload capacitance = 2e-12\nalter vinp dc = 0.3\n"
    assert text.count(applied) == 2
    assert text.count(f"{applied}op\n") == 1
    assert text.count("\nreset\n") == 4
    assert text.count("set solved_again = 0\n") == 1
    assert text.count('echo "loop: case lrs_300mv: no operating point that passes the check') == 1

    # the operating point of each ac, kept by ngspice in the plot before the ac's own
    assert "\n.option keepopinfo\n" in text
    assert text.count("\nsetplot previous\n") == 8
    assert text.count("the operating point of the ac misses its check") == 8
    assert text.count("quit 3\n") == 12
    assert text.rstrip().endswith('echo "loop: done"\n.endc\n.end')


@pytest.mark.parametrize("levels", ["[0.05, 0.3]", "[0.3, 0.05]"], ids=["lowest_first", "highest_first"])
def test_decks_solve_the_highest_read_level_first(tmp_path, levels):
    path = tmp_path / "spec.toml"
    text = SPEC.read_text()
    assert "levels_v = [0.05, 0.3]" in text
    path.write_text(text.replace("levels_v = [0.05, 0.3]", f"levels_v = {levels}"))
    loop, supply = benches.render_benches(load_spec(path), PREDICTIONS, tmp_path / "out")
    cases = re.findall(r"^\* case (\w+):", loop.read_text(), re.MULTILINE)
    reads = re.findall(r"^\* read level (\S+) mV$", supply.read_text(), re.MULTILINE)
    print(f"spec levels {levels}: cases {', '.join(cases)}; supply levels {', '.join(reads)} mV", flush=True)
    assert cases == ["lrs_300mv", "hrs_300mv", "hrs_50mv", "lrs_50mv"]
    assert reads == ["300", "50"]


@pytest.mark.parametrize("levels", [(0.05, 0.2, 0.3), (0.3, 0.05, 0.2)], ids=["rising", "mixed"])
def test_solving_order_changes_one_thing_a_step(levels):
    cases = [{"key": f"{load}_{level}", "read_v": level} for load in ("lrs", "hrs") for level in levels]
    order = [case["key"] for case in benches.solving_order(cases)]
    print(f"levels {levels}: {', '.join(order)}", flush=True)
    assert order == ["lrs_0.3", "hrs_0.3", "hrs_0.2", "lrs_0.2", "lrs_0.05", "hrs_0.05"]


def test_decks_run_at_the_middle_code(tmp_path, specification):
    assert benches.MIDDLE_CODE == trimcode.REFERENCE_CODE == 2048
    for deck in benches.render_benches(specification, PREDICTIONS, tmp_path):
        text = deck.read_text()
        print(f"{deck.name}: code sources {CODE_SOURCES.count('{vdd}')} at the supply", flush=True)
        assert CODE_SOURCES in text


@pytest.mark.parametrize("code, high", [(0, []), (2048, [11]), (0xA53, [11, 9, 6, 4, 1, 0]), (4095, list(range(12)))])
def test_code_levels(code, high):
    levels = benches.code_levels(code)
    assert [level["index"] for level in levels] == list(reversed(range(trimcode.CODE_BITS)))
    assert [level["index"] for level in levels if level["level"] == "{vdd}"] == sorted(high, reverse=True)
    assert all(level["level"] == "0" for level in levels if level["index"] not in high)


def test_code_levels_at_a_number():
    levels = benches.code_levels(2049, "1.62")
    assert [level["level"] for level in levels] == ["1.62"] + ["0"] * 10 + ["1.62"]


def test_decks_that_hold_the_ladder_carry_no_rshunt(tmp_path, specification):
    loop, supply = benches.render_benches(specification, PREDICTIONS, tmp_path)
    run = trimbench.Run(specification.corner("tt"), 1.8, tmp_path, (tmp_path / "trimbuf.spice",), None)
    trim, _ = trimbench.render_deck(run, specification, tmp_path / "header.spice", PREDICTIONS,
                                    [trimcode.REFERENCE_CODE], tmp_path / "trim.sp")
    for deck in (loop, supply, trim):
        text = deck.read_text()
        instances = [line for line in text.splitlines() if line.startswith("XDUT ")]
        print(f"{deck.name}: {instances[0]}", flush=True)
        assert len(instances) == 1 and instances[0].endswith(" trimbuf")
        assert "rshunt" not in text.lower()


def test_prediction_deck_keeps_the_stand_in_ladder(tmp_path, sizes, specification):
    text = schematic.render("loop.sp.j2", benches.loop_context(sizes, specification), tmp_path / "loop.sp").read_text()
    assert "XDUT vdd 0 ibias inp inn out tail trim trim bufcore\n" in text
    assert "IBIAS ibias 0 1e-06\n" in text
    assert "XMTRIMSOURCE top ibias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=8 nf=1 mult=2 m=2\n" in text
    assert "RUPPER top trim 30000\nRLOWER trim bottom 30000\nRBOTTOM bottom tail 20000\n" in text
    assert ".option rshunt=1e12\n" in text
    assert "trimbuf" not in text and ".nodeset" not in text
    assert text.count("alter rload resistance = 3425\n") == 2
    assert text.count("\nop\n") == 0


def test_supply_deck_reads_both_levels(tmp_path, specification):
    text = benches.render_benches(specification, PREDICTIONS, tmp_path)[1].read_text()
    assert text.startswith("* supply: quiescent current of trimbuf at the middle code without load")
    assert f"XDUT vdd 0 ibias inp out out {CODE_NETS} trim trimref tail trimbuf\n" in text
    assert "RLOAD" not in text
    assert "alter vinp dc = 0.05\nop\n" in text
    assert "let iq_50mv_ua = -1e6*i(vdd)\n" in text and "let iq_300mv_ua = -1e6*i(vdd)\n" in text

    # each level solved and checked before its current is read, the first remembered for the second
    assert text.count("\nop\n") == 2
    assert text.count("  op\n") == 2
    assert text.index("supply: the 50 mV read: no operating point") < text.index("let iq_50mv_ua")
    assert text.count("\nreset\n") == 1
    assert 'echo "iq_ua = $iq_largest"' in text


def test_prediction_deck_loads_the_kit_and_probes_the_trimmed_device(tmp_path, sizes, specification):
    deck = benches.render_prediction_loop(sizes, specification, CASES / "bufcore.spice", CASES / "trimpair.spice",
                                          tmp_path / "loop.sp")
    text = deck.read_text()
    cards = models.model_cards(specification.corner("tt"))
    assert "\n".join(cards) + "\n.temp 27\n.param vdd=1.8\n" in text
    assert ".lib" not in text and "corners/" not in text
    assert f'.include "{CASES / "trimpair.spice"}"\n.include "{CASES / "bufcore.spice"}"\n' in text
    probe = "@m.xdut.xpair.xma.msky130_fd_pr__pfet_01v8"
    assert f"let gmb_gm_hrs_300mv = {probe}[gmbs]/{probe}[gm]\n" in text


def test_prediction_deck_without_the_kit_fails(tmp_path, monkeypatch, sizes, specification):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    (tmp_path / "sky130A").mkdir()
    with pytest.raises(benches.BenchError, match="no model cards of corner tt: .*no such model library"):
        benches.render_prediction_loop(sizes, specification, CASES / "bufcore.spice", CASES / "trimpair.spice",
                                       tmp_path / "loop.sp")


PAIR = "XPAIR INN INP FOLDA FOLDB TAIL TRIM TRIMREF\n+ VSS trimpair\n"


@pytest.mark.parametrize("pairs, message", [
    ("", "0 trimpair instances"),
    (PAIR + "XSECOND INN INP FOLDA FOLDB TAIL TRIM TRIMREF VSS trimpair\n", "2 trimpair instances"),
])
def test_bufcore_without_one_pair_fails(tmp_path, pairs, message):
    text = (CASES / "bufcore.spice").read_text()
    assert PAIR in text
    path = tmp_path / "bufcore.spice"
    path.write_text(text.replace(PAIR, pairs))
    with pytest.raises(benches.BenchError, match=message):
        benches.input_device(path, CASES / "trimpair.spice")


def test_pair_without_the_trimmed_device_fails(tmp_path):
    path = tmp_path / "trimpair.spice"
    path.write_text((CASES / "trimpair.spice").read_text().replace("XMA ", "XMC "))
    with pytest.raises(benches.BenchError, match="0 devices XMA"):
        benches.input_device(CASES / "bufcore.spice", path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(benches.BenchError, match="no such netlist"):
        benches.input_device(tmp_path / "bufcore.spice", CASES / "trimpair.spice")


@pytest.mark.parametrize("old, new, message", [
    ("[ladder.device.MTRIMSOURCE]", "[ladder.device.MTRIMMER]", "ladder.device.MTRIMSOURCE: missing"),
    ("span_mv = 60.0", "span_mv = 0.0", "trim.span_mv: 0.0 is not a positive number"),
    ("bottom_mv = 20.0", "bottom_mv = \"20\"", "trim.bottom_mv: missing or not a number"),
    ("fingers = 2", "fingers = 2.5", "fingers: missing or not a positive integer"),
    ("model = \"pfet_01v8\"", "model = \"pfet 01v8\"", "model: missing or not a model name"),
    ("[trim]", "[trim\n", "not valid TOML"),
])
def test_bad_stand_in_sizes_fail(tmp_path, specification, old, new, message):
    path = tmp_path / "sizes.toml"
    path.write_text((CASES / "sizes.toml").read_text().replace(old, new))
    with pytest.raises(benches.BenchError, match=message):
        benches.loop_context(benches.load_sizes(path), specification)


# text of tests/cases/benches/ladder_points.toml, what replaces it at every place, and the refusal
LADDER_POINT_FAULTS = [
    ("top_v = 1.0893", "top_v = \"1.0893\"", "ladder_point\\[1\\].top_v: missing or not a finite number"),
    ("top_v = 1.3391", "top_v = nan", "ladder_point\\[2\\].top_v: missing or not a finite number"),
    ("tail_v = 1.0136", "", "ladder_point\\[1\\].tail_v: missing or not a finite number"),
    ("tail_v = 1.2628", "tail_v = 1.3391", "ladder_point\\[2\\]: top_v is not above tail_v"),
    ("[[ladder_point]]", "[[point]]", "no \\[\\[ladder_point\\]\\] tables"),
    ("read_v = 0.3\n", "read_v = 0.3\n[ladder_point]\n", "not valid TOML"),
]


@pytest.mark.parametrize("context", ["block_loop_context", "supply_context"])
@pytest.mark.parametrize("old, new, message", LADDER_POINT_FAULTS,
                         ids=["top_not_a_number", "top_not_finite", "tail_missing", "top_below_tail", "no_points",
                              "garbled"])
def test_garbled_ladder_points_fail(tmp_path, specification, context, old, new, message):
    text = LADDER_POINTS.read_text()
    assert old in text
    path = tmp_path / "predictions.toml"
    path.write_text(text.replace(old, new))
    with pytest.raises(benches.BenchError, match=message) as error:
        getattr(benches, context)(specification, path)
    print(f"{context}: {error.value}", flush=True)


@pytest.mark.parametrize("context", ["block_loop_context", "supply_context"])
def test_missing_predictions_fail(tmp_path, specification, context):
    path = tmp_path / "predictions.toml"
    with pytest.raises(benches.BenchError, match=re.escape(f"{path}: no such predictions file")) as error:
        getattr(benches, context)(specification, path)
    print(f"{context}: {error.value}", flush=True)


def test_sound_ladder_points_give_the_check(specification):
    check = benches.block_loop_context(specification, LADDER_POINTS)["check"]
    assert float(check["span_least"]) == pytest.approx(0.0757 * 0.75)
    assert float(check["span_most"]) == pytest.approx(0.0763 * 1.25)
    assert benches.supply_context(specification, LADDER_POINTS)["check"] == check


def test_command_writes_both_decks(tmp_path, capsys):
    arguments = ["--predictions", str(PREDICTIONS), "--spec", str(SPEC), "--output", str(tmp_path)]
    assert benches.main(arguments) == 0
    assert capsys.readouterr().out.splitlines() == [f"benches: wrote {tmp_path / 'loop.sp'}",
                                                    f"benches: wrote {tmp_path / 'supply.sp'}"]


def test_command_without_predictions_writes_nothing(tmp_path, capsys):
    arguments = ["--predictions", str(tmp_path / "predictions.toml"), "--spec", str(SPEC), "--output",
                 str(tmp_path / "out")]
    assert benches.main(arguments) == 1
    assert "predictions.toml: no such predictions file" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_spec_without_the_gain_load_case_fails(tmp_path):
    path = tmp_path / "spec.toml"
    path.write_text(SPEC.read_text().replace('name = "all_lrs"', 'name = "every_lrs"'))
    with pytest.raises(benches.BenchError, match="no load case all_lrs"):
        benches.render_benches(load_spec(path), PREDICTIONS, tmp_path / "out")
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("template", ["loop.sp.j2", "loop_trimbuf.sp.j2", "supply.sp.j2"])
def test_template_with_a_missing_value_fails(tmp_path, template):
    with pytest.raises(schematic.NetlistError, match="undefined"):
        schematic.render(template, {"cases": [], "levels": []}, tmp_path / "deck.sp")


def case_templates():
    """Templates of the known circuits, which extend the bench templates."""
    loader = jinja2.ChoiceLoader([jinja2.FileSystemLoader(CASES), jinja2.FileSystemLoader(schematic.TEMPLATES)])
    return jinja2.Environment(loader=loader, undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def ngspice_output(folder, deck):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    print(f"running ngspice on {deck}", flush=True)
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    return output


def run_ngspice(folder, deck):
    output = ngspice_output(folder, deck)
    assert not [line for line in output.splitlines() if ngspice.ERROR.search(line)], output
    return printed_figures(output)


def known_loop_figures(case):
    """Gain, unity-gain frequency and phase margin of the known loop, from its transfer function."""
    first_gm = KNOWN_LOOP["first_gain"] / case["read_v"]
    resistance = 1 / (1 / KNOWN_LOOP["output_resistance"] + 1 / float(case["resistance"]))
    capacitance = KNOWN_LOOP["output_capacitance"] + float(case["capacitance"])
    frequency = np.logspace(-1, 9, 1_000_001)
    s = 2j * np.pi * frequency
    first = first_gm * KNOWN_LOOP["first_resistance"] / (
        1 + s * KNOWN_LOOP["first_resistance"] * KNOWN_LOOP["first_capacitance"])
    second = KNOWN_LOOP["second_gm"] * resistance / (1 + s * resistance * capacitance)
    gain = first * second
    crossing = np.nonzero(np.abs(gain) < 1)[0][0]
    phase = np.degrees(np.unwrap(np.angle(gain)))
    return {"gain_db": 20 * math.log10(abs(gain[0])), "ugf_hz": frequency[crossing],
            "pm_deg": 180 + phase[crossing]}


def write_known_loop(folder, sizes, specification, **changes):
    context = {**benches.loop_context(sizes, specification), **KNOWN_LOOP, **changes}
    (folder / "known_loop.sp").write_text(case_templates().get_template("known_loop.sp.j2").render(**context))
    return context


def test_tian_formula_on_a_known_loop(tmp_path, sizes, specification):
    context = write_known_loop(tmp_path, sizes, specification)
    printed = run_ngspice(tmp_path, "known_loop.sp")

    # each case against its transfer function
    cases = context["cases"]
    expected = {case["key"]: known_loop_figures(case) for case in cases}
    for case in cases:
        known = expected[case["key"]]
        print(f"{case['key']}: gain {printed[case['gain']]:.3f} dB, ugf {printed[case['ugf']]:.4g} Hz, "
              f"pm {printed[case['pm']]:.2f} deg; known {known['gain_db']:.3f} dB, {known['ugf_hz']:.4g} Hz, "
              f"{known['pm_deg']:.2f} deg", flush=True)
        assert printed[case["gain"]] == pytest.approx(known["gain_db"], abs=0.01)
        assert printed[case["ugf"]] == pytest.approx(known["ugf_hz"], rel=0.005)
        assert printed[case["pm"]] == pytest.approx(known["pm_deg"], abs=0.2)

    # the least of each lies inside the case order, so neither the first nor the last case stands in for it
    least_pm = min(cases, key=lambda case: expected[case["key"]]["pm_deg"])
    least_ugf = min(cases, key=lambda case: expected[case["key"]]["ugf_hz"])
    assert cases.index(least_pm) not in (0, len(cases) - 1)
    assert cases.index(least_ugf) not in (0, len(cases) - 1)
    assert least_pm != least_ugf
    assert printed["pm_deg"] == pytest.approx(printed[least_pm["pm"]], rel=1e-5)
    assert printed["ugf_hz"] == pytest.approx(printed[least_ugf["ugf"]], rel=1e-5)
    assert printed["gain_db"] == pytest.approx(printed["gain_lrs_50mv_db"], rel=1e-5)


# Made-up operating-point check of the known circuits: TOP - S from 40 mV to 60 mV around a span of 50 mV
SPAN_LEAST = 0.04
SPAN_MOST = 0.06
SPAN = 0.05


def made_up_check(out, inp):
    return {"nodes": [{"param": "start_shift", "net": "shift", "start": "0"}], "top": "top", "tail": "tail",
            "out": out, "inp": inp, "steps": [("tail", "top")], "span_least": benches.number(SPAN_LEAST),
            "span_most": benches.number(SPAN_MOST), "offset_most": benches.number(benches.OFFSET_MOST_V)}


def run_checked(folder, deck, done):
    """The output of a deck through the checked runner, and its refusal or None."""
    print(f"running ngspice on {folder / deck}", flush=True)
    try:
        return ngspice.run(folder / deck, benches.BenchError, done).output, None
    except benches.BenchError as error:
        print(error, flush=True)
        return (folder / deck).with_suffix(".log").read_text(), str(error)


def printed_figures(output):
    printed = {}
    for line in output.splitlines():
        match = predictions.FIGURE_LINE.match(line)
        if match:
            printed[match[1]] = float(match[2])
    return printed


def write_known_supply(folder, specification, span, shift, slope):
    context = {**benches.supply_context(specification, PREDICTIONS), "check": made_up_check("inp", "inp"),
               "draw_current": 20e-6, "draw_slope": slope, "span": benches.number(span),
               "shift": benches.number(shift)}
    (folder / "known_supply.sp").write_text(case_templates().get_template("known_supply.sp.j2").render(**context))


@pytest.mark.parametrize("slope", [10e-6, -10e-6])
def test_supply_deck_prints_the_larger_current(tmp_path, specification, slope):
    write_known_supply(tmp_path, specification, SPAN, 0, slope)
    output, refusal = run_checked(tmp_path, "known_supply.sp", "supply: done")
    assert refusal is None
    printed = printed_figures(output)
    low, high = 20 + 1e6 * slope * 0.05, 20 + 1e6 * slope * 0.3
    assert printed["iq_50mv_ua"] == pytest.approx(low, rel=1e-6)
    assert printed["iq_300mv_ua"] == pytest.approx(high, rel=1e-6)
    assert printed["iq_ua"] == pytest.approx(max(low, high), rel=1e-5)
    assert "supply: 0 operating points solved again" in output


# TOP - S of the first operating point, and its shift in every one after the first remembered point
@pytest.mark.parametrize("span, shift, failure", [
    (SPAN, SPAN_MOST - SPAN - 1e-4, None),
    (SPAN, SPAN_MOST - SPAN + 1e-4, "the 50 mV read: no operating point that passes the check"),
    (SPAN_LEAST + 1e-4, 0, None),
    (SPAN_LEAST - 1e-4, 0, "the 300 mV read: no operating point that passes the check"),
    (SPAN_MOST + 1e-4, 0, "the 300 mV read: no operating point that passes the check"),
], ids=["shift_inside", "shift_past", "span_inside", "span_under", "span_over"])
def test_supply_deck_checks_each_level(tmp_path, specification, span, shift, failure):
    write_known_supply(tmp_path, specification, span, shift, 10e-6)
    output, refusal = run_checked(tmp_path, "known_supply.sp", "supply: done")
    if failure is None:
        assert refusal is None
        assert "iq_ua = 23" in output
        return
    assert "ngspice exited with 3" in refusal
    assert f"supply: {failure}" in output
    assert "iq_ua" not in output


def write_known_block_loop(folder, specification, span, shift):
    context = {**benches.block_loop_context(specification, PREDICTIONS), **KNOWN_LOOP,
               "check": made_up_check("out", "inn"), "span": benches.number(span), "shift": benches.number(shift)}
    template = case_templates().get_template("known_block_loop.sp.j2")
    (folder / "known_block_loop.sp").write_text(template.render(**context))
    return context


def test_block_loop_deck_on_a_known_loop(tmp_path, specification):
    context = write_known_block_loop(tmp_path, specification, SPAN, SPAN_MOST - SPAN - 1e-4)
    output, refusal = run_checked(tmp_path, "known_block_loop.sp", "loop: done")
    assert refusal is None
    printed = printed_figures(output)
    for case in context["cases"]:
        known = known_loop_figures(case)
        print(f"{case['key']}: gain {printed[case['gain']]:.3f} dB, ugf {printed[case['ugf']]:.4g} Hz, "
              f"pm {printed[case['pm']]:.2f} deg; known {known['gain_db']:.3f} dB, {known['ugf_hz']:.4g} Hz, "
              f"{known['pm_deg']:.2f} deg", flush=True)
        assert printed[case["gain"]] == pytest.approx(known["gain_db"], abs=0.01)
        assert printed[case["ugf"]] == pytest.approx(known["ugf_hz"], rel=0.005)
        assert printed[case["pm"]] == pytest.approx(known["pm_deg"], abs=0.2)
    assert printed["pm_deg"] == pytest.approx(min(printed[case["pm"]] for case in context["cases"]), rel=1e-5)
    assert printed["ugf_hz"] == pytest.approx(min(printed[case["ugf"]] for case in context["cases"]), rel=1e-5)
    assert printed["gain_db"] == pytest.approx(printed["gain_lrs_50mv_db"], rel=1e-5)
    assert "loop: 0 operating points solved again" in output


AC_MISS = "case lrs_300mv, voltage injection: the operating point of the ac misses its check"
OPERATING_POINT_MISS = "case lrs_300mv: no operating point that passes the check"


# TOP - S of the first operating point, and its shift in every one after the first remembered point
@pytest.mark.parametrize("span, shift, failure", [
    (SPAN, SPAN_MOST - SPAN + 1e-4, AC_MISS),
    (SPAN, SPAN_LEAST - SPAN - 1e-4, AC_MISS),
    (SPAN_LEAST - 1e-4, 0, OPERATING_POINT_MISS),
    (SPAN_MOST + 1e-4, 0, OPERATING_POINT_MISS),
], ids=["ac_over", "ac_under", "op_under", "op_over"])
def test_loop_point_past_the_check_stops_the_run(tmp_path, specification, span, shift, failure):
    write_known_block_loop(tmp_path, specification, span, shift)
    output, refusal = run_checked(tmp_path, "known_block_loop.sp", "loop: done")
    assert "ngspice exited with 3" in refusal
    assert f"loop: {failure}" in output
    assert "pm_deg" not in output


def test_positive_feedback_has_no_phase_margin(tmp_path, sizes, specification):
    write_known_loop(tmp_path, sizes, specification, second_gm=-KNOWN_LOOP["second_gm"])
    output = ngspice_output(tmp_path, "known_loop.sp")
    assert "the loop gain is negative at DC, so the feedback is positive" in output
    assert "pm_deg = -180\n" in output


def test_loop_without_a_crossing_prints_no_figure(tmp_path, sizes, specification):
    write_known_loop(tmp_path, sizes, specification, first_gain=1e-12)
    output = ngspice_output(tmp_path, "known_loop.sp")
    assert [line for line in output.splitlines() if ngspice.ERROR.search(line)]
    assert "pm_deg = \n" in output and "ugf_hz = \n" in output
