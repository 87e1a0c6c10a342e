"""Table sweep and table check tests."""

from pathlib import Path

import numpy as np
import pytest
from table_cases import SLICE, rewritten

from artrim import lookup, models, tables
from artrim.lookup import DeviceTable, TableError
from artrim.spec import load_spec

ROOT = Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "tables"
SPEC = load_spec(ROOT / "spec.toml")

# The kit's nfet_01v8 at L 0.15 um has a weak-inversion slope factor under 1.2 at these corners.
STEEP_NFET = {"tt": 32.79, "ff": 35.94, "sf": 32.79, "fs": 32.79}


def trim_index(body):
    return tables.BODIES.index(body)


def scaled_body_effect(factor, bodies=None):
    """Change gmb at the chosen trim body biases by one factor."""
    def change(struct):
        struct["GMB"] = struct["GMB"].copy()
        for body in bodies or tables.TRIM_BODIES:
            struct["GMB"][..., trim_index(body)] *= factor
    return change


# Body effect of the trimmed device


def test_recorded_body_effect_holds():
    values, breaches = tables.body_effect(DeviceTable(SLICE))
    print(f"recorded gmb/gm {np.round(values, 4)}")
    assert breaches == []
    assert np.all(np.diff(values) < 0)


def test_flipped_sign_fails(tmp_path):
    values, breaches = tables.body_effect(DeviceTable(rewritten(tmp_path, scaled_body_effect(-1))))
    assert np.all(values < 0)
    assert len([line for line in breaches if "not positive" in line]) == len(tables.TRIM_BODIES)


@pytest.mark.parametrize("target, breached", [(0.1499, True), (0.1501, False)])
def test_lower_limit(tmp_path, target, breached):
    lowest = tables.body_effect(DeviceTable(SLICE))[0][-1]
    values, breaches = tables.body_effect(DeviceTable(rewritten(tmp_path, scaled_body_effect(target / lowest))))
    assert values[-1] == pytest.approx(target, abs=2e-5)
    assert any("outside 0.15 to 0.35" in line for line in breaches) is breached


@pytest.mark.parametrize("target, breached", [(0.3501, True), (0.3499, False)])
def test_upper_limit(tmp_path, target, breached):
    highest = tables.body_effect(DeviceTable(SLICE))[0][0]
    values, breaches = tables.body_effect(DeviceTable(rewritten(tmp_path, scaled_body_effect(target / highest))))
    assert values[0] == pytest.approx(target, abs=2e-5)
    assert any("outside 0.15 to 0.35" in line for line in breaches) is breached


def test_rising_body_effect_fails(tmp_path):
    table = DeviceTable(rewritten(tmp_path, scaled_body_effect(1.05, [0.06])))
    values, breaches = tables.body_effect(table)
    assert values[2] > values[1]
    assert breaches == ["gmb/gm does not fall from 40 mV (%.4f) to 60 mV (%.4f)" % (values[1], values[2])]


# Weak-inversion gm/ID


def planted(places):
    """Set gm/ID at given grid places of the slice."""
    def change(struct):
        struct["GM"] = struct["GM"].copy()
        for place, ratio in places:
            struct["GM"][place] = ratio * struct["ID"][place]
    return change


FIRST = (0, 15, 1, 0)
SECOND = (1, 20, 2, 4)


@pytest.mark.parametrize("first, second", [(40.0, 39.0), (39.0, 40.0)])
def test_largest_gm_id_in_either_order(tmp_path, first, second):
    table = DeviceTable(rewritten(tmp_path, planted([(FIRST, first), (SECOND, second)])))
    largest, where = tables.weak_inversion(table)
    place = FIRST if first > second else SECOND
    assert largest == pytest.approx(max(first, second), rel=1e-6)
    assert where == {name: pytest.approx(float(table.axes[name][index]))
                     for name, index in zip(lookup.AXES, place)}


@pytest.mark.parametrize("margin, breached", [(1.0001, True), (0.9999, False)])
def test_ceiling_of_one_thermal_voltage(tmp_path, margin, breached):
    ceiling = 1 / tables.thermal_voltage(DeviceTable(SLICE))
    table = DeviceTable(rewritten(tmp_path, planted([(FIRST, margin * ceiling)])))
    assert any("above 1/UT" in line for line in tables.check(table).breaches) is breached


def test_no_usable_point_fails(tmp_path):
    def starve(struct):
        struct["ID"] = struct["ID"] * 1e-9
        struct["GM"] = struct["GM"] * 1e-9
    with pytest.raises(TableError, match="no point in saturation"):
        tables.weak_inversion(DeviceTable(rewritten(tmp_path, starve)))


# Deck and sweep


def test_decks_bias_each_polarity(tmp_path):
    corner = SPEC.corner("ss")
    cards = models.model_cards(corner)
    for device, gate, body in (("nfet_01v8", "1.98 0.02", "-0.02"), ("pfet_01v8", "-1.98 -0.02", "0.02")):
        run = tables.Run(device, corner, 0.5, tmp_path / device)
        text = tables.write_deck(run, cards).read_text()
        print(f"deck: {device} at ss, L 0.5 um")
        assert text.startswith(f"* {device} at ss, L = 0.5 um: gm/ID table sweep")
        assert f"xm d g 0 b sky130_fd_pr__{device} l=0.5 w=10 nf=1" in text
        assert f"dc vg 0 {gate} vd 0 {gate}" in text
        assert f"alter vb dc = {body}\n" in text
        assert "\n".join(cards) + "\n.temp 27\n" in text
        assert ".lib" not in text and "corners/" not in text and "parameters_res_high.spice" in text
        assert text.count("write sweep.raw") == len(tables.BODIES)
        assert text.rstrip().endswith('echo "tables: done"\n.endc\n.end')


def test_sweep_without_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(TableError, match="ngspice is not on PATH"):
        tables.sweep(SPEC, tmp_path, jobs=1)


def test_sweep_without_the_kit_models_fails_before_any_run(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "root"))
    (tmp_path / "root" / "sky130A").mkdir(parents=True)
    with pytest.raises(models.ModelError, match="no such model library"):
        tables.sweep(SPEC, tmp_path / "tables", jobs=1)
    assert not (tmp_path / "tables").exists()


def write_raw(path, plots):
    """A binary raw file as ngspice writes it."""
    with open(path, "wb") as file:
        for vectors in plots:
            names = list(vectors)
            header = ["Title: synthetic", "Date: none", "Plotname: DC transfer characteristic", "Flags: real",
                      f"No. Variables: {len(names)}", f"No. Points: {len(vectors[names[0]])}", "Variables:"]
            header += [f"\t{index}\t{name}\tnotype" for index, name in enumerate(names)]
            file.write(("\n".join(header) + "\nBinary:\n").encode("ascii"))
            file.write(np.column_stack([vectors[name] for name in names]).astype("<f8").tobytes())


def synthetic_plots(device, polarity, bodies=tables.BODIES, drop=0, sign=1):
    voltages = tables.voltages()
    drain, gate = np.meshgrid(voltages, voltages, indexing="ij")
    gate, drain = gate.ravel()[drop:], drain.ravel()[drop:]
    plots = []
    for body in bodies:
        vectors = {"v(v-sweep)": polarity * gate, "v(g)": polarity * gate, "v(d)": polarity * drain,
                   "v(b)": np.full(gate.size, -polarity * body)}
        for name in tables.PARAMETERS:
            value = sign * (1000 * np.rint(gate / tables.STEP) + np.rint(drain / tables.STEP) + 1e6 * body)
            prefix, suffix = {"id": ("i(", ")"), "vth": ("v(", ")")}.get(name, ("", ""))
            vectors[f"{prefix}@m.xm.msky130_fd_pr__{device}[{name}]{suffix}"] = value
        plots.append(vectors)
    return plots


def test_read_run_places_every_point(tmp_path):
    run = tables.Run("pfet_01v8", SPEC.corner("tt"), 1, tmp_path)
    write_raw(run.raw, synthetic_plots("pfet_01v8", -1))
    fields = tables.read_run(run)

    # the value encodes its own place, VGS first
    gate, drain, body = 31, 40, trim_index(0.06)
    expected = 1000 * gate + drain + 1e6 * 0.06
    assert fields["ID"][gate, drain, body] == pytest.approx(expected)
    assert fields["CGG"][gate, drain, body] == pytest.approx(3 * expected)
    assert fields["CGS"][gate, drain, body] == pytest.approx(0)
    assert fields["CDD"][gate, drain, body] == pytest.approx(3 * expected)


@pytest.mark.parametrize("plots, message", [
    (lambda: synthetic_plots("pfet_01v8", -1, drop=1), "does not cover every VGS and VDS once"),
    (lambda: synthetic_plots("pfet_01v8", -1, bodies=tables.BODIES[:-1]), "11 sweeps"),
    (lambda: synthetic_plots("pfet_01v8", -1, bodies=(0.01,) + tables.BODIES[1:]), "body bias other than 0 V"),
    (lambda: synthetic_plots("pfet_01v8", 1), "VGS left the grid"),
    (lambda: synthetic_plots("nfet_01v8", -1), "0 vectors for id"),
    (lambda: synthetic_plots("pfet_01v8", -1, drop=10201), "holds no VGS point"),
])
def test_read_run_refuses_incomplete_sweeps(tmp_path, plots, message):
    run = tables.Run("pfet_01v8", SPEC.corner("tt"), 1, tmp_path)
    write_raw(run.raw, plots())
    with pytest.raises(TableError, match=message):
        tables.read_run(run)


def test_assemble_writes_a_table_and_refuses_a_sign_slip(tmp_path):
    run = tables.Run("nfet_01v8", SPEC.corner("ff"), 2, tmp_path / "run")
    run.folder.mkdir()
    write_raw(run.raw, synthetic_plots("nfet_01v8", 1))
    path = tables.assemble("nfet_01v8", SPEC.corner("ff"), [run], tmp_path)
    assert path == tmp_path / "nfet_01v8_ff.mat"
    assert path.read_bytes()[:116].decode("ascii").startswith(
        "MATLAB 5.0 MAT-file, generated by artrim tables from the continuous models of sky130A")

    write_raw(run.raw, synthetic_plots("nfet_01v8", 1, sign=-1))
    with pytest.raises(TableError, match="no positive drain current and gm at full drive"):
        tables.assemble("nfet_01v8", SPEC.corner("ff"), [run], tmp_path)


def test_read_run_without_raw_fails(tmp_path):
    with pytest.raises(TableError, match="cannot read"):
        tables.read_run(tables.Run("nfet_01v8", SPEC.corner("tt"), 1, tmp_path))


# Built tables


def built(device, corner):
    return lookup.load(BUILT, device, corner, SPEC)


@pytest.mark.parametrize("corner", [corner.name for corner in SPEC.corners])
def test_built_body_effect(corner):
    values, breaches = tables.body_effect(built("pfet_01v8", corner))
    print(f"pfet_01v8 {corner}: gmb/gm {np.round(values, 4)} at 20 to 100 mV")
    assert breaches == []


@pytest.mark.parametrize("device, corner", [
    pytest.param(device, corner.name, marks=pytest.mark.xfail(
        strict=True, reason=f"listed miss: the kit's nfet_01v8 at L 0.15 um reaches "
                            f"{STEEP_NFET[corner.name]} /V in weak inversion, a slope factor under 1.2"))
    if device == "nfet_01v8" and corner.name in STEEP_NFET else (device, corner.name)
    for device in lookup.DEVICES for corner in SPEC.corners])
def test_built_weak_inversion_below_slope_factor_1_2(device, corner):
    table = built(device, corner)
    largest, where = tables.weak_inversion(table)
    bound = tables.subthreshold_bound(table)
    print(f"{device} {corner}: gm/ID at most {largest:.2f} /V at {where}, bound {bound:.2f} /V")
    assert bound == pytest.approx(32.2, abs=0.1)
    assert largest < bound


@pytest.mark.parametrize("corner", [corner.name for corner in SPEC.corners])
def test_built_tables_pass_the_gate(corner):
    for device in lookup.DEVICES:
        table = built(device, corner)
        assert table.axes["L"].tolist() == list(tables.LENGTHS_UM)
        assert tables.check(table).breaches == []


def test_built_table_refuses_lengths_outside():
    table = built("pfet_01v8", "tt")
    assert table.look_up("GM_ID", VGS=0.7, L=8, VDS=0.8, VSB=0) > 0
    with pytest.raises(TableError, match="L 9 is outside the table, 0.15 to 8"):
        table.look_up("GM_ID", VGS=0.7, L=9, VDS=0.8, VSB=0)
    with pytest.raises(TableError, match="L 0.13 is outside the table, 0.15 to 8"):
        table.look_up("GM_ID", VGS=0.7, L=0.13, VDS=0.8, VSB=0)
