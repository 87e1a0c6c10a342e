"""Ladder sizing equations and constraints."""

from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from artrim import ladder, ladderdevices, resistor, sizing, spec, trimcode

ROOT = Path(__file__).resolve().parent.parent
SPAN = 0.045  # V of body voltage
TAIL = {0.05: 1.05, 0.3: 1.30}  # V, S at each read level
GMB_GM = 0.27


@pytest.fixture(scope="module")
def specification():
    return spec.load_spec(ROOT / "spec.toml")


def amplifier(specification, tail=TAIL):
    """The parts of an amplifier evaluation that the ladder reads: S and gmb/gm at every condition."""
    loops = {}
    for corner in specification.corners:
        for vdd in (specification.supply_min, specification.supply_nominal, specification.supply_max):
            for case in specification.load_cases:
                for read in specification.read_levels:
                    loops[(corner.name, vdd, case, read)] = SimpleNamespace(
                        nodes={"TAIL": tail[read]}, figures={"gmb_gm": GMB_GM})
    return ladder.conditions(specification, SimpleNamespace(loops=loops, span=SPAN))


def devices(specification, switch=20e3, current=50e-9, slope=0.0, leak=1e-15):
    """Devices at every corner with a flat switch resistance and a source current falling by slope per volt."""
    result = {}
    widths = sorted(set(ladderdevices.SWITCH_WIDTHS_UM) | {ladderdevices.FINER_SWITCH_WIDTH_UM})
    for corner in specification.corners:
        entry = ladderdevices.Devices(corner.name, logic=1e-10)
        for vdd in (specification.supply_min, specification.supply_nominal, specification.supply_max):
            for width in widths:
                entry.switch[(round(vdd, 3), width)] = np.full(len(ladderdevices.TAP_VOLTAGES), switch / width)
            for width in ladderdevices.SOURCE_WIDTHS_UM:
                tops = np.array(ladderdevices.TOP_VOLTAGES)
                entry.source[(round(vdd, 3), width)] = current * (1 - slope * (tops - tops[0]))
        entry.leak = {temperature: {**{width: leak for width in widths}, "pair": leak}
                      for temperature in ladderdevices.LEAK_TEMPERATURES}
        result[corner.name] = entry
    return result


def named(evaluation, name):
    return [entry for entry in evaluation.constraints if entry.name == name]


# Resistors

def test_narrow_piece_resistance_against_the_formula():
    print("res_xhigh_po_0p35 of 2.675 um against the kit's formula written out, current-crowding term included",
          flush=True)
    weff = 0.35 - 0.056 - 0.0672 * (0.69 - 0.35)
    head = 188.2 / (weff + 1.41)
    by_hand = 2000 * (2.675 - 0.0592) / weff + 2 * head
    assert by_hand == pytest.approx(19517.9, abs=0.1)
    assert resistor.piece_resistance(0.35, 2.675, temperature=25.0) == pytest.approx(by_hand, rel=1e-9)
    assert resistor.piece_length(0.35, by_hand, temperature=25.0) == pytest.approx(2.675, rel=1e-9)


def test_piece_resistance_of_a_wide_resistor_by_hand():
    print("res_xhigh_po_1p41 of 10 um by hand", flush=True)
    weff = 1.41 - 0.056
    head = 188.2 / (weff + 1.41)
    by_hand = 2000 * (10 - 0.0592) / weff + 2 * head
    assert resistor.piece_resistance(1.41, 10.0, temperature=25.0) == pytest.approx(by_hand, rel=1e-9)
    assert resistor.piece_resistance(1.41, 10.0, "high", 25.0) == pytest.approx(
        2300 * (10 - 0.0592) / weff + 2 * head * 1.125, rel=1e-9)


def test_piece_length_inverts_piece_resistance():
    for width in resistor.WIDTHS_UM:
        length = resistor.piece_length(width, 123e3)
        assert resistor.piece_resistance(width, length) == pytest.approx(123e3, rel=1e-9)


def test_piece_sigma_follows_the_area():
    print("mismatch falls with the square root of the area of the body", flush=True)
    long = resistor.piece_sigma(0.35, 40.0)
    assert long == pytest.approx(0.0464 / np.sqrt(0.35 * 40.0), rel=0.02)
    assert resistor.piece_sigma(0.69, 2.0) < resistor.piece_sigma(0.35, 2.0)


def test_segments_are_on_the_grid_and_no_piece_is_too_long():
    segment = ladder.segment_for(0.35, 2.5e6)
    assert segment.length <= ladder.PIECE_LONGEST_UM
    assert round(segment.length / sizing.GRID_UM, 6) == round(segment.length / sizing.GRID_UM)
    assert segment.resistance() == pytest.approx(2.5e6, rel=1e-3)


# Network

def ideal_ladder():
    coarse = ladder.Stage(ladder.Segment(0.69, 20.0, 1), ladder.Segment(0.69, 1.0, 1))
    fine = ladder.Stage(ladder.Segment(0.35, 30.0, 3), ladder.Segment(0.35, 8.0, 1))
    return ladder.Ladder(source_width=4.0, switch_width=4.0, bottom=ladder.Segment(0.35, 20.0, 2), coarse=coarse,
                         fine=fine, finer=ladder.Segment(0.35, 30.0, 4))


def test_network_tap_matches_a_hand_calculation_with_the_loading():
    print("tap of code (3, 5, 7) against the string currents worked out by hand", flush=True)
    design = ideal_ladder()
    network = ladder.Network(design)
    values = network.values
    current = 50e-9
    switch = 1e3
    voltages = network.solve([(3, 5, 7)], current, lambda voltage: switch)[0]

    # finer string across the fine segment, and fine string across the coarse segment
    finer_path = ladder.FINER_SEGMENTS * values["finer"] + 4 * switch
    fine_segment = values["fine_step"] + 2 * values["fine_overlap"]
    loaded_fine = fine_segment * finer_path / (fine_segment + finer_path)
    fine_string = ladder.TAPS * (values["fine_step"] + values["fine_overlap"]) + values["fine_overlap"]
    fine_path = fine_string - fine_segment + loaded_fine + 4 * switch
    coarse_segment = values["coarse_step"] + 2 * values["coarse_overlap"]
    coarse_pitch = values["coarse_step"] + values["coarse_overlap"]

    # currents and the tap above S
    fine_current = current * coarse_segment / (coarse_segment + fine_path)
    finer_current = fine_current * fine_segment / (fine_segment + finer_path)
    low_coarse = current * (values["bottom"] + 3 * coarse_pitch)
    low_fine = low_coarse + fine_current * 2 * switch
    fine_below = 5 * (values["fine_step"] + values["fine_overlap"])
    low_finer = low_fine + fine_current * fine_below + finer_current * 2 * switch
    tap = low_finer + 7 * finer_current * values["finer"]

    # the loaded coarse segment lies below the reference tap and lowers it
    loaded_coarse = coarse_segment * fine_path / (coarse_segment + fine_path)
    reference = current * (values["bottom"] + trimcode.REFERENCE_TAP * coarse_pitch - coarse_segment + loaded_coarse)
    by_hand = tap - reference
    print(f"network {network.tap(voltages, (3, 5, 7)) * 1e3:.6f} mV, by hand {by_hand * 1e3:.6f} mV", flush=True)
    assert network.tap(voltages, (3, 5, 7)) == pytest.approx(by_hand, rel=1e-3)


def test_network_ends_of_one_code_are_the_interface_taps():
    network = ladder.Network(ideal_ladder())
    ends = network.ends((3, 5, 7))
    assert ends[0] == (network.lower("coarse", 3), network.lower("fine", 0))
    assert ends[1] == (network.upper("coarse", 4), network.upper("fine", 16))
    assert ends[2] == (network.lower("fine", 5), network.finer(0))
    assert ends[3] == (network.upper("fine", 6), network.finer(15))


# Constraints

def test_a_sized_ladder_meets_every_constraint(specification):
    characterised = devices(specification)
    evaluation = amplifier(specification)
    result = ladder.size(characterised, specification, evaluation, SPAN, report=lambda line: None, jobs=2)
    unmet = [entry.describe() for entry in result.constraints if not entry.met]
    print(f"sized: {result.ladder}", flush=True)
    assert not unmet


def test_overlap_just_below_the_window_fails_the_cover(specification):
    print("an overlap just too short for 4 sigma of mismatch fails the cover", flush=True)
    characterised = devices(specification)
    evaluation = amplifier(specification)
    base = ladder.build(characterised, specification, evaluation, SPAN, 4.0, 0.69, 4.0)
    first = ladder.evaluate(base, characterised, specification, evaluation, SPAN)
    low, high = ladder.window(first, "coarse")
    short = ladder.build(characterised, specification, evaluation, SPAN, 4.0, 0.69, 4.0, low * 0.9, 0.06)
    result = ladder.evaluate(short, characterised, specification, evaluation, SPAN)
    assert not all(entry.met for entry in named(result, "coarse cover at 4 sigma"))


def test_overlap_just_above_the_window_fails_the_jump(specification):
    print("an overlap just too long fails the jump or the upper edge of the window", flush=True)
    characterised = devices(specification)
    evaluation = amplifier(specification)
    base = ladder.build(characterised, specification, evaluation, SPAN, 4.0, 0.69, 4.0)
    first = ladder.evaluate(base, characterised, specification, evaluation, SPAN)
    low, high = ladder.window(first, "coarse")
    long = ladder.build(characterised, specification, evaluation, SPAN, 4.0, 0.69, 4.0, high * 1.15, 0.06)
    result = ladder.evaluate(long, characterised, specification, evaluation, SPAN)
    failed = [entry.name for entry in result.constraints if not entry.met]
    assert {"boundary jump", "boundary jump at 4 sigma", "coarse cover"} & set(failed), failed


def test_a_source_that_falls_with_its_drain_fails_the_current_change(specification):
    print("a source losing 10 %/V between reads 0.25 V apart fails the 1.2 % limit", flush=True)
    characterised = devices(specification, slope=0.1)
    evaluation = amplifier(specification)
    design = ladder.build(characterised, specification, evaluation, SPAN, 4.0, 0.69, 4.0)
    result = ladder.evaluate(design, characterised, specification, evaluation, SPAN)
    changes = named(result, "trim current change")
    assert changes and not any(entry.met for entry in changes)
    assert max(entry.value for entry in changes) == pytest.approx(2.5, rel=0.1)


def test_a_source_that_holds_its_current_meets_the_current_change(specification):
    characterised = devices(specification, slope=0.04)
    evaluation = amplifier(specification)
    design = ladder.build(characterised, specification, evaluation, SPAN, 4.0, 0.69, 4.0)
    result = ladder.evaluate(design, characterised, specification, evaluation, SPAN)
    assert all(entry.met for entry in named(result, "trim current change"))


def test_leakage_just_above_a_hundredth_of_the_finer_current_fails(specification):
    evaluation = amplifier(specification)
    characterised = devices(specification)
    design = ladder.build(characterised, specification, evaluation, SPAN, 4.0, 0.69, 4.0)
    first = ladder.evaluate(design, characterised, specification, evaluation, SPAN)
    finer = min(figures.finer_current for _, figures in first.figures.values())
    junctions = 4 + 5 + 1  # the TRIM net's nine switch junctions and the trimmed device, each given this leak
    for factor, met in ((1.02, False), (0.98, True)):
        leak = finer / ladder.LEAK_RATIO / junctions * factor
        result = ladder.evaluate(design, devices(specification, leak=leak), specification, evaluation, SPAN)
        entries = named(result, "finer current over leakage at 27 C")
        print(f"leakage {factor:g} of the limit: ratio {min(entry.value for entry in entries):.2f}", flush=True)
        assert all(entry.met for entry in entries) is met


def test_a_string_top_too_close_to_the_supply_fails_the_headroom(specification):
    print("a span that puts the top of the string 50 mV under VDD fails the headroom", flush=True)
    tail = {0.05: 1.05, 0.3: 1.62 - 0.05 - sizing.TRIM_BOTTOM - SPAN}
    evaluation = amplifier(specification, tail)
    characterised = devices(specification)
    design = ladder.build(characterised, specification, evaluation, SPAN, 4.0, 0.69, 4.0)
    result = ladder.evaluate(design, characterised, specification, evaluation, SPAN)
    assert not all(entry.met for entry in named(result, "headroom of the trim source"))


def test_no_ladder_names_what_binds(specification):
    print("switches of 2 MOhm leave no ladder, and the error names the constraints", flush=True)
    characterised = devices(specification, switch=2e6)
    evaluation = amplifier(specification)
    with pytest.raises(ladder.LadderError, match="no ladder meets every constraint") as raised:
        ladder.size(characterised, specification, evaluation, SPAN, report=lambda line: None, jobs=2)
    print(raised.value, flush=True)
    assert "needs" in str(raised.value)


# Characterisation output

GOOD = """ladder-devices switch 1.62 0.9 1e-8 2e-8 4e-8
ladder-devices leak 27.0 1e-15 2e-15 3e-15 4e-14
"""


def characterisation_text(drop=None, extra=""):
    widths = sorted(set(ladderdevices.SWITCH_WIDTHS_UM) | {ladderdevices.FINER_SWITCH_WIDTH_UM})
    lines = []
    for vdd in (1.62, 1.8, 1.98):
        for voltage in ladderdevices.TAP_VOLTAGES:
            lines.append(f"ladder-devices switch {vdd} {voltage}" + " 1e-8" * len(widths))
        for voltage in ladderdevices.TOP_VOLTAGES:
            lines.append(f"ladder-devices source {vdd} {voltage}" + " -5e-8" * len(ladderdevices.SOURCE_WIDTHS_UM))
    for first, second in ((0, 0), (0, 1), (1, 0), (1, 1)):
        lines.append(f"ladder-devices logic {first} {second} -1e-10")
    for temperature in ladderdevices.LEAK_TEMPERATURES:
        lines.append(f"ladder-devices leak {temperature}" + " -1e-15" * len(widths) + " -4e-14")
    if drop is not None:
        lines = [line for line in lines if drop not in line]
    return "\n".join(lines) + "\n" + extra, widths


def test_characterisation_output_is_read():
    text, widths = characterisation_text()
    result = ladderdevices.parse_devices("tt", text, widths)
    assert result.switch_resistance(1.0, 1.62, 1.0) == pytest.approx(1e5)
    assert result.source_current(4.0, 1.8, 1.2) == pytest.approx(5e-8)
    assert result.leak[27.0]["pair"] == pytest.approx(4e-14)


@pytest.mark.parametrize("drop, extra, message", [
    ("switch 1.98 1.5 ", "", "35 of 36 characterisation points"),
    ("leak 125.0", "", "printed no switch, source or leakage lines"),
    ("logic", "", "printed no switch, source or leakage lines"),
    (None, "ladder-devices switch 1.62 0.9 1e-8 garbled\n", "unreadable characterisation line"),
    (None, "ladder-devices source 1.62 0.9 1e-8\n", "characterisation line with 3 numbers"),
])
def test_incomplete_or_garbled_characterisation_fails(drop, extra, message):
    text, widths = characterisation_text(drop, extra)
    with pytest.raises(ladder.LadderError, match=message):
        ladderdevices.parse_devices("tt", text, widths)


def test_a_switch_outside_the_characterised_taps_fails():
    text, widths = characterisation_text()
    result = ladderdevices.parse_devices("tt", text, widths)
    with pytest.raises(ladder.LadderError, match="outside the characterised"):
        result.switch_resistance(1.0, 1.62, 1.7)
