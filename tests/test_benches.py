"""Loop and supply testbenches."""

import math
import shutil
import subprocess
from pathlib import Path

import jinja2
import numpy as np
import pytest

from artrim import benches, models, ngspice, predictions, schematic
from artrim.spec import load_spec

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "benches"
SPEC = ROOT / "spec.toml"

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


def test_loop_deck_runs_every_case(tmp_path, sizes, specification):
    loop, supply = benches.render_benches(sizes, specification, tmp_path)
    text = loop.read_text()
    print(f"rendered {loop}", flush=True)
    assert loop == tmp_path / "loop.sp" and supply == tmp_path / "supply.sp"
    assert "VDD vdd 0 {vdd}\n" in text
    assert ".lib" not in text and ".include" not in text
    assert "XDUT vdd 0 ibias inp inn out tail trim trim bufcore\n" in text
    assert "VPROBE inn out dc 0 ac 1\nIPROBE 0 inn dc 0 ac 0\n" in text
    assert text.count("ac dec 40 0.1 1e+09\n") == 8
    assert text.count("alter rload resistance = 3425\n") == 2
    assert text.count("alter rload resistance = 211475\n") == 2
    assert text.count("alter vinp dc = 0.3\n") == 2
    for key in ("lrs_50mv", "lrs_300mv", "hrs_50mv", "hrs_300mv"):
        assert f"print gain_{key}_db ugf_{key}_hz pm_{key}_deg\n" in text
    assert 'set gain_db = "$&gain_lrs_50mv_db"' in text
    assert text.count("set gain_db") == 1
    assert "[gmbs]" not in text


def test_stand_in_ladder_is_sized_from_the_trim_table(tmp_path, sizes, specification):
    for deck in benches.render_benches(sizes, specification, tmp_path):
        text = deck.read_text()
        assert "IBIAS ibias 0 1e-06\n" in text
        assert "XMTRIMSOURCE top ibias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=8 nf=1 mult=2 m=2\n" in text
        assert "RUPPER top trim 30000\nRLOWER trim bottom 30000\nRBOTTOM bottom tail 20000\n" in text


def test_supply_deck_reads_both_levels(tmp_path, sizes, specification):
    text = benches.render_benches(sizes, specification, tmp_path)[1].read_text()
    assert "XDUT vdd 0 ibias inp out out tail trim trim bufcore\n" in text
    assert "RLOAD" not in text
    assert "let iq_50mv_ua = -1e6*i(vdd)\n" in text and "let iq_300mv_ua = -1e6*i(vdd)\n" in text
    assert text.count("\nop\n") == 2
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
def test_bad_sizes_fail(tmp_path, specification, old, new, message):
    path = tmp_path / "sizes.toml"
    path.write_text((CASES / "sizes.toml").read_text().replace(old, new))
    with pytest.raises(benches.BenchError, match=message):
        benches.render_benches(benches.load_sizes(path), specification, tmp_path / "benches")
    assert not (tmp_path / "benches").exists()


def test_command_writes_both_decks(tmp_path, capsys):
    arguments = ["--sizes", str(CASES / "sizes.toml"), "--spec", str(SPEC), "--output", str(tmp_path)]
    assert benches.main(arguments) == 0
    assert capsys.readouterr().out.splitlines() == [f"benches: wrote {tmp_path / 'loop.sp'}",
                                                    f"benches: wrote {tmp_path / 'supply.sp'}"]


def test_command_without_sizes_writes_nothing(tmp_path, capsys):
    arguments = ["--sizes", str(tmp_path / "sizes.toml"), "--spec", str(SPEC), "--output", str(tmp_path / "out")]
    assert benches.main(arguments) == 1
    assert "sizes.toml: no such file" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_spec_without_the_gain_load_case_fails(tmp_path, sizes):
    path = tmp_path / "spec.toml"
    path.write_text(SPEC.read_text().replace('name = "all_lrs"', 'name = "every_lrs"'))
    with pytest.raises(benches.BenchError, match="no load case all_lrs"):
        benches.render_benches(sizes, load_spec(path), tmp_path)


def test_template_with_a_missing_value_fails(tmp_path):
    with pytest.raises(schematic.NetlistError, match="undefined"):
        schematic.render("loop.sp.j2", {"cases": []}, tmp_path / "loop.sp")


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
    printed = {}
    for line in output.splitlines():
        match = predictions.FIGURE_LINE.match(line)
        if match:
            printed[match[1]] = float(match[2])
    return printed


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


@pytest.mark.parametrize("slope", [10e-6, -10e-6])
def test_supply_deck_prints_the_larger_current(tmp_path, sizes, specification, slope):
    environment = case_templates()
    context = {**benches.supply_context(sizes, specification), "draw_current": 20e-6, "draw_slope": slope}
    (tmp_path / "known_supply.sp").write_text(environment.get_template("known_supply.sp.j2").render(**context))
    printed = run_ngspice(tmp_path, "known_supply.sp")
    low, high = 20 + 1e6 * slope * 0.05, 20 + 1e6 * slope * 0.3
    assert printed["iq_50mv_ua"] == pytest.approx(low, rel=1e-6)
    assert printed["iq_300mv_ua"] == pytest.approx(high, rel=1e-6)
    assert printed["iq_ua"] == pytest.approx(max(low, high), rel=1e-5)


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
