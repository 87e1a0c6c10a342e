"""Specification reader tests."""

from pathlib import Path

import pytest

from artrim.spec import SpecError, compare_with_limits, load_spec

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "spec.toml"
LIMITS = ROOT / "signoff" / "trimbuf.limits.toml"
CASES = Path(__file__).resolve().parent / "cases" / "spec"


def changed(tmp_path, source, old, new):
    """Copy a file under its own name with one text change, which must match once."""
    text = source.read_text()
    assert text.count(old) == 1, f"{old!r} is not unique in {source.name}"
    path = tmp_path / source.name
    path.write_text(text.replace(old, new))
    return path


def without(tmp_path, source, header, name):
    """Copy a file under its own name without the table entry of one name."""
    blocks = source.read_text().split("\n\n")
    kept = [block for block in blocks if not (block.startswith(header) and f'\nname = "{name}"\n' in block + "\n")]
    assert len(kept) == len(blocks) - 1, f"{header} {name} is not one block in {source.name}"
    path = tmp_path / source.name
    path.write_text("\n\n".join(kept))
    return path


def test_committed_spec_equals_limits():
    spec = load_spec(SPEC)
    assert compare_with_limits(spec, LIMITS) == []

    assert (spec.block, spec.kit) == ("trimbuf", "sky130")
    assert spec.bias_current == pytest.approx(1.0e-6)
    assert spec.read_levels == (0.05, 0.3)
    assert spec.load_cases["all_lrs"].resistance == pytest.approx(3425.0)
    assert spec.load_cases["all_hrs"].resistance == pytest.approx(211475.0)
    assert spec.load_case("all_hrs").capacitance == pytest.approx(2e-12)
    assert {row.name for row in spec.rows if row.kind == "invariant"} == {
        "junction_bias",
        "ladder_monotonic",
        "ladder_cover",
    }
    assert spec.corner("ff").res == "low"
    assert spec.row("quiescent_current").at == {"vdd": (1.8,)}


def test_unknown_names_are_refused():
    spec = load_spec(SPEC)
    for lookup, name in ((spec.row, "offset"), (spec.corner, "hot"), (spec.load_case, "all_open")):
        with pytest.raises(SpecError, match=f"no such .*{name}|{name}.*no such"):
            lookup(name)


DIFFERENCES = [
    ("spec", "max = 100\n", "max = 100.001\n", "row residual_offset: max is 100 in trimbuf.limits.toml but 100.001"),
    ("spec", "max = 30\n", "max = 29.999\n", "row quiescent_current: max is 30"),
    ("spec", "min = 5\n", "min = 4.999\n", "row trim_range: min is 5 in trimbuf.limits.toml but 4.999"),
    ("spec", "min = 55\n", "min = 55.001\n", "row phase_margin: min is 55"),
    ("spec", 'unit = "deg"', 'unit = "rad"', 'row phase_margin: unit is "deg"'),
    ("spec", 'max = 100\nunit = "uV"\nsamples = 40', 'max = 100\nunit = "uV"\nsamples = 20',
     "row residual_offset: samples"),
    ("spec", 'max = 50\nunit = "uV"\nsamples = 40\ncorners = ["tt", "ss", "ff", "sf", "fs"]',
     'max = 50\nunit = "uV"\nsamples = 40\ncorners = ["tt", "ss", "ff", "sf"]', "row search_step: corners"),
    ("spec", "at = {vdd = 1.8}", "at = {vdd = [1.8, 1.98]}", "row quiescent_current: at"),
    ("spec", 'kind = "stretch"\nmin = 66', 'kind = "binding"\nmin = 66',
     "row loop_gain_stretch: stretch is true"),
    ("spec", 'name = "ss"\nprocess = "ss"\nvdd = 1.62', 'name = "ss"\nprocess = "ss"\nvdd = 1.65',
     "corner ss: vdd is 1.62"),
    ("spec", 'res = "low"\ncap = "low"', 'res = "low"\ncap = "high"', 'corner ff: cap is "low"'),
    ("limits", 'name = "fs"\nprocess', 'name = "fs_hot"\nprocess',
     "corner fs_hot: in trimbuf.limits.toml, named fs in spec.toml"),
    ("limits", 'kit = "sky130"', 'kit = "nokit"', 'kit: "nokit" in trimbuf.limits.toml'),
]


@pytest.mark.parametrize("side, old, new, expected", DIFFERENCES)
def test_difference_is_listed(tmp_path, side, old, new, expected):
    spec_path, limits_path = SPEC, LIMITS
    if side == "spec":
        spec_path = changed(tmp_path, SPEC, old, new)
    else:
        limits_path = changed(tmp_path, LIMITS, old, new)
    differences = compare_with_limits(load_spec(spec_path), limits_path)
    assert any(expected in line for line in differences), differences


def test_row_missing_from_spec(tmp_path):
    differences = compare_with_limits(load_spec(without(tmp_path, SPEC, "[[row]]", "area")), LIMITS)
    assert differences == ["row area: in trimbuf.limits.toml but missing from spec.toml"]


def test_row_and_corner_missing_from_limits(tmp_path):
    limits_path = without(tmp_path, LIMITS, "[[spec]]", "tap_settling")
    assert compare_with_limits(load_spec(SPEC), limits_path) == [
        "row tap_settling: in spec.toml but missing from trimbuf.limits.toml"
    ]
    limits_path = without(tmp_path, limits_path, "[[corner]]", "sf")
    assert "corner sf: in spec.toml but missing from trimbuf.limits.toml" in compare_with_limits(
        load_spec(SPEC), limits_path
    )


REFUSALS = [
    ('kit = "sky130"', 'kit = "nokit"', 'kit: "nokit" is not a supported kit'),
    ("max_v = 1.98", "max_v = 1.99", "supply.max_v: 1.99 V is above"),
    ("min_v = 1.62", "min_v = 1.61", "supply.min_v: 1.61 V is below"),
    ("min_v = 1.62\nnominal_v = 1.8\nmax_v = 1.98", "min_v = 1.9\nnominal_v = 1.8\nmax_v = 1.7", "empty supply range"),
    ("nominal_v = 1.8", "nominal_v = 1.5", "supply.nominal_v: 1.5 V is outside the supply range"),
    ("ibias_ua = 1.0", "ibias_ua = 0.0", "bias.ibias_ua: 0 uA is at or below zero"),
    ("levels_v = [0.05, 0.3]", "levels_v = [0.0, 0.3]", "read.levels_v[1]: 0 V is at or below zero"),
    ("levels_v = [0.05, 0.3]", "levels_v = [-0.05, 0.3]", "read.levels_v[1]: -0.05 V is at or below zero"),
    ("levels_v = [0.05, 0.3]", "levels_v = [0.05, 0.621]", "read.levels_v[2]: 0.621 V is above the lowest supply"),
    ("levels_v = [0.05, 0.3]", "levels_v = [0.05, 0.05]", "duplicate read level"),
    ("lrs = 13.7e3", "lrs = 0", "load.cell_ohm.lrs: 0 Ohm is at or below zero"),
    ("line_capacitance_f = 2.0e-12", "line_capacitance_f = -2.0e-12",
     "line_capacitance_f: -2e-12 F is at or below zero"),
    ('state = "hrs"', 'state = "open"', 'load.case[all_hrs].state: "open" is not one of'),
    ('block = "trimbuf"', 'block = "trimbuf"\ncolour = "blue"', "colour: unknown key"),
    ('unit = "um2"', 'unit = "um2"\nweight = 1', "row[area].weight: unknown key"),
    ('name = "sf"\nprocess', 'name = "ss"\nprocess', 'duplicate corner name "ss"'),
    ('name = "fs"\nprocess', 'name = "fs_hot"\nprocess', 'row[residual_offset].corners[5]: unknown corner "fs"'),
    ('process = "fs"', 'process = "slow"', 'corner[fs].process: "slow" is not one of'),
    ('name = "ss"\nprocess = "ss"\nvdd = 1.62', 'name = "ss"\nprocess = "ss"\nvdd = 1.5',
     "corner[ss].vdd: 1.5 V is outside"),
    ('vdd = 1.8\ntemp', 'vdd = "1.8"\ntemp', "corner[tt].vdd: expected a number, got a string"),
    ("at = {temp = 125}", "at = {temp = 150}", "row[tree_leakage].at.temp: 150 C is outside"),
    ('kind = "invariant"\nmin = 100', 'kind = "goal"\nmin = 100', 'row[ladder_cover].kind: "goal" is not one of'),
    ("max = 30\n", "", "row[quiescent_current].min: a binding row needs a min or a max"),
    ("min = 66\n", "min = 66\nmax = 60\n", "row[loop_gain_stretch].max: max 60 is below min 66"),
    ('unit = "uVrms"\n', "", "row[input_noise].unit: missing"),
]


@pytest.mark.parametrize("old, new, expected", REFUSALS)
def test_spec_is_refused(tmp_path, old, new, expected):
    path = changed(tmp_path, SPEC, old, new)
    with pytest.raises(SpecError) as refusal:
        load_spec(path)
    assert expected in str(refusal.value)
    assert str(path) in str(refusal.value)
    assert "\n" not in str(refusal.value)


def test_bounds_themselves_are_accepted(tmp_path):
    path = changed(tmp_path, SPEC, "levels_v = [0.05, 0.3]", "levels_v = [0.05, 0.62]")
    assert load_spec(path).read_levels == (0.05, 0.62)


def test_duplicate_row_is_refused(tmp_path):
    text = SPEC.read_text()
    area = text[text.index('[[row]]\nname = "area"') :]
    path = tmp_path / "spec.toml"
    path.write_text(text + "\n" + area)
    with pytest.raises(SpecError, match='row\\[15\\].name: duplicate row name "area"'):
        load_spec(path)


def test_garbled_files_are_refused():
    with pytest.raises(SpecError, match="garbled_spec.toml: not valid TOML.*line 15"):
        load_spec(CASES / "garbled_spec.toml")
    with pytest.raises(SpecError, match="garbled_limits.toml: not valid TOML.*line 12"):
        compare_with_limits(load_spec(SPEC), CASES / "garbled_limits.toml")


def test_missing_files_are_refused(tmp_path):
    with pytest.raises(SpecError, match="absent.toml: no such file"):
        load_spec(tmp_path / "absent.toml")
    with pytest.raises(SpecError, match="absent.toml: no such file"):
        compare_with_limits(load_spec(SPEC), tmp_path / "absent.toml")


def test_limits_row_without_name_is_refused(tmp_path):
    limits_path = changed(tmp_path, LIMITS, 'name = "area"\n', "")
    with pytest.raises(SpecError, match=r"spec\[14\].name: missing"):
        compare_with_limits(load_spec(SPEC), limits_path)


def test_design_targets_are_read():
    spec = load_spec(SPEC)
    assert spec.unity_gain_frequency == pytest.approx(1.5e6)
    assert spec.offset_sigma == pytest.approx(2e-3)


def test_design_targets_are_optional(tmp_path):
    text = SPEC.read_text()
    start = text.index("[design]")
    path = tmp_path / "spec.toml"
    path.write_text(text[:start] + text[text.index("\n\n", start) + 2:])
    spec = load_spec(path)
    assert (spec.unity_gain_frequency, spec.offset_sigma) == (None, None)


@pytest.mark.parametrize("old, new, message", [
    ("unity_gain_hz = 1.5e6", "unity_gain_hz = 0.0", r"design.unity_gain_hz: 0 Hz is at or below zero"),
    ("offset_sigma_mv = 2.0", "offset_sigma_mv = -0.1", r"design.offset_sigma_mv: -0.1 mV is at or below zero"),
    ("offset_sigma_mv = 2.0", "offset_sigma_mv = \"2\"", r"design.offset_sigma_mv: expected a number"),
    ("offset_sigma_mv = 2.0", "", r"design.offset_sigma_mv: missing"),
    ("offset_sigma_mv = 2.0", "offset_sigma_mv = 2.0\nspeed = 1", r"design.speed: unknown key"),
])
def test_design_targets_are_checked(tmp_path, old, new, message):
    with pytest.raises(SpecError, match=message):
        load_spec(changed(tmp_path, SPEC, old, new))
