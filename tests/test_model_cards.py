"""Light model cards against the kit's full sections."""

import math
import os
import re
import shutil
import subprocess
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import pytest

from artrim import models
from artrim.layout.tech import TechError, kit_path
from artrim.spec import load_spec
from artrim.ngspice import SPICE_INIT

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "spec.toml"
SIZES = ROOT / "design" / "sizes.toml"
MATCH = 1e-9  # relative, the printed digits
FREQUENCY = 1e6  # Hz
SUPPLY = 1.8  # V
BIAS = 0.9  # V, gate and drain of both transistors from their source
RESISTOR_VOLTAGE = 1.0  # V
OPERATING_POINT = ("gm", "gds", "gmbs", "vth", "cgg")
MISMATCH_CORNER = "tt"
SEED = 1
JOBS = 2

SPECIFICATION = load_spec(SPEC)
PASSIVE_NAMES = {"res": {"low": "low", "nominal": "nom", "high": "high"},
                 "cap": {"low": "low", "nominal": "nom", "high": "high"},
                 "rescap": {"low": "low", "nominal": "typical", "high": "high"}}  # in the kit's file names


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    width: float | None
    length: float


@dataclass(frozen=True)
class Section:
    name: str
    corner: object
    mismatch: bool = False


def used_devices(path=SIZES):
    """One device of each model and length in the sizes file."""
    with open(path, "rb") as stream:
        data = tomllib.load(stream)
    entries = []

    def walk(table):
        if "model" in table:
            entries.append(table)
        for value in table.values():
            if isinstance(value, dict):
                walk(value)
    walk(data)

    devices = {}
    for entry in entries:
        model = entry["model"]
        for key in ("length_um", "step_length_um", "overlap_length_um"):
            if key in entry:
                name = f"{model}_l{entry[key]:g}".replace(".", "p")
                devices.setdefault(name, Device(name, model, entry.get("width_um"), entry[key]))
    return sorted(devices.values(), key=lambda device: device.name)


DEVICES = used_devices()
SECTIONS = [Section(corner.name, corner) for corner in SPECIFICATION.corners]
SECTIONS.append(Section(f"{MISMATCH_CORNER}_mm", SPECIFICATION.corner(MISMATCH_CORNER), mismatch=True))


def quantities(device):
    """Transistors print their operating point; resistors their DC current, the capacitor its AC current."""
    if device.model.endswith("fet_01v8"):
        return ("id", *OPERATING_POINT)
    return ("current",)


def printed_names():
    return [f"{device.name}_{quantity}" for device in DEVICES for quantity in quantities(device)]


def circuit():
    """One instance of every device, each between sources of its own, and the control lines that print them."""
    lines = [f"vdd vdd 0 {SUPPLY:g}"]
    control = ["op"]
    for device in DEVICES:
        if device.model == "nfet_01v8":
            lines += [f"x{device.name} {device.name}_d {device.name}_g 0 0 sky130_fd_pr__{device.model} "
                      f"l={device.length:g} w={device.width:g} nf=1",
                      f"v{device.name}_d {device.name}_d 0 {BIAS:g}", f"v{device.name}_g {device.name}_g 0 {BIAS:g}"]
        elif device.model == "pfet_01v8":
            lines += [f"x{device.name} {device.name}_d {device.name}_g vdd vdd sky130_fd_pr__{device.model} "
                      f"l={device.length:g} w={device.width:g} nf=1",
                      f"v{device.name}_d {device.name}_d 0 {SUPPLY - BIAS:g}",
                      f"v{device.name}_g {device.name}_g 0 {SUPPLY - BIAS:g}"]
        elif device.model == "cap_mim_m3_1":
            lines += [f"x{device.name} {device.name}_top 0 sky130_fd_pr__{device.model} "
                      f"w={device.width:g} l={device.length:g}",
                      f"v{device.name} {device.name}_top 0 dc 0 ac 1"]
        else:
            lines += [f"x{device.name} {device.name}_top 0 0 sky130_fd_pr__{device.model} l={device.length:g}",
                      f"v{device.name} {device.name}_top 0 {RESISTOR_VOLTAGE:g}"]

    # operating point
    for device in DEVICES:
        if device.model.endswith("fet_01v8"):
            instance = f"@m.x{device.name}.msky130_fd_pr__{device.model}"
            control.append(f"let {device.name}_id = i(v{device.name}_d)")
            control += [f"let {device.name}_{name} = {instance}[{name}]" for name in OPERATING_POINT]
        elif device.model != "cap_mim_m3_1":
            control.append(f"let {device.name}_current = i(v{device.name})")
    names = [name for name in printed_names() if not name.startswith("cap_mim_m3_1")]
    control.append(f"print {' '.join(names)}")

    # A source with 1 V AC on its node delivers -j 2 pi f C into the node.
    control += [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                *(f"let {device.name}_current = imag(i(v{device.name}))" for device in DEVICES
                  if device.model == "cap_mim_m3_1"),
                *(f"print {device.name}_current" for device in DEVICES if device.model == "cap_mim_m3_1")]
    return lines, control


def full_section(section, corner):
    """The kit's section with its passive files swapped for the corner's, as sign-off writes a passive corner."""
    library = kit_path() / models.LIBRARY
    if corner.res == "nominal" and corner.cap == "nominal":
        return [f'.lib "{library}" {section}']
    resistor, capacitor = PASSIVE_NAMES["res"][corner.res], PASSIVE_NAMES["cap"][corner.cap]
    rescap = f"res_{PASSIVE_NAMES['rescap'][corner.res]}__cap_{PASSIVE_NAMES['rescap'][corner.cap]}"
    match = re.search(rf"^\.lib {section}\n(.*?)^\.endl {section}$", library.read_text(), re.S | re.M)
    assert match, f"{library}: no section {section}"
    cards = []
    for line in match[1].splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        line = (line.replace("parameters_res_nom", f"parameters_res_{resistor}")
                .replace("parameters_cap_nom", f"parameters_cap_{capacitor}")
                .replace("res_typical__cap_typical", rescap))
        match = re.match(r"\.include\s+(\S+)$", line, re.IGNORECASE)
        cards.append(f'.include "{library.parent / match[1]}"' if match else line)
    return cards


def deck(title, cards):
    lines, control = circuit()
    return "\n".join([f"* {title}", *cards, ".temp 27", f".option seed={SEED}", *lines, ".control",
                      "set num_threads=1", "set numdgt=10", *control, ".endc", ".end"]) + "\n"


def read_values(output, names):
    """Every expected 'name = value' line, once each, as numbers."""
    found = {}
    for line in output.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not match or match[1] not in names:
            continue
        assert match[1] not in found, f"ngspice printed {match[1]} twice"
        try:
            found[match[1]] = float(match[2])
        except ValueError:
            pytest.fail(f"ngspice printed {match[1]} = {match[2]}, not a number")
        assert math.isfinite(found[match[1]]), f"ngspice printed {match[1]} = {match[2]}"
    missing = [name for name in names if name not in found]
    assert not missing, f"ngspice printed no {', '.join(missing)}"
    return found


def differences(full, light, limit=MATCH):
    """Names whose values differ by more than the limit, relative to the larger; a name missing on one side too."""
    found = []
    for name in sorted(set(full) | set(light)):
        if name not in full or name not in light:
            found.append(name)
            continue
        scale = max(abs(full[name]), abs(light[name]))
        if scale and abs(full[name] - light[name]) / scale > limit:
            found.append(name)
    return found


def simulate(folder, text):
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("\n".join(SPICE_INIT) + "\n")
    (folder / "deck.sp").write_text(text)
    started = time.monotonic()
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    output = result.stdout + result.stderr
    (folder / "deck.log").write_text(output)
    assert result.returncode == 0, f"ngspice exited {result.returncode}; see {folder / 'deck.log'}"
    seconds = time.monotonic() - started
    print(f"model cards: {folder.name} simulated in {seconds:.1f} s", flush=True)
    return read_values(output, printed_names()), seconds


def simulate_side_by_side(folder, decks):
    """Values of each deck, each in one ngspice process with one model load, two at a time."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = {name: pool.submit(simulate, folder / name, text) for name, text in decks.items()}
        return {name: future.result() for name, future in futures.items()}


def compare_devices(section, full, light):
    """A line per device, and the devices whose values differ."""
    differing = []
    for device in DEVICES:
        names = [f"{device.name}_{quantity}" for quantity in quantities(device)]
        found = differences({name: full[name] for name in names}, {name: light[name] for name in names})
        values = ", ".join(f"{name[len(device.name) + 1:]} {full[name]:.10g}" for name in names)
        print(f"model cards: {section} {device.name}: {'differs in ' + ', '.join(found) if found else 'equal'} "
              f"(full {values})", flush=True)
        if found:
            differing.append(device.name)
    return differing


@pytest.mark.parametrize("section", SECTIONS, ids=lambda section: section.name)
def test_light_cards_equal_the_full_section(tmp_path, section):
    name = models.section_name(section.corner, section.mismatch)
    decks = {"full": deck(f"{section.name}: full section", full_section(name, section.corner)),
             "light": deck(f"{section.name}: light cards", models.model_cards(section.corner, section.mismatch))}
    printed = simulate_side_by_side(tmp_path, decks)
    (full, full_seconds), (light, light_seconds) = printed["full"], printed["light"]
    print(f"model cards: {section.name}: full section in {full_seconds:.1f} s, light cards in {light_seconds:.1f} s")
    assert compare_devices(section.name, full, light) == []


def test_wrong_passive_corner_differs(tmp_path):
    ss = SPECIFICATION.corner("ss")
    decks = {"full": deck("ss: full section", full_section("ss", ss)),
             "nominal": deck("ss with nominal passives: light cards",
                             models.model_cards(replace(ss, res="nominal", cap="nominal")))}
    printed = simulate_side_by_side(tmp_path, decks)
    differing = compare_devices("ss with nominal passives", printed["full"][0], printed["nominal"][0])
    assert differing == [device.name for device in DEVICES if not device.model.endswith("fet_01v8")]


# Comparison


@pytest.mark.parametrize("light, flagged", [(1 + 1.1 * MATCH, True), (1 + 0.9 * MATCH, False)])
def test_difference_just_past_the_limit(light, flagged):
    assert (differences({"value": 1.0}, {"value": light}) == ["value"]) is flagged
    assert (differences({"value": light}, {"value": 1.0}) == ["value"]) is flagged


def test_sign_and_zero_in_either_order():
    assert differences({"value": 1e-6}, {"value": -1e-6}) == ["value"]
    assert differences({"value": -1e-6}, {"value": 1e-6}) == ["value"]
    assert differences({"value": 0.0}, {"value": 1e-30}) == ["value"]
    assert differences({"value": 0.0}, {"value": 0.0}) == []


def test_value_on_one_side_only_differs():
    assert differences({"value": 1.0, "other": 2.0}, {"value": 1.0}) == ["other"]
    assert differences({"value": 1.0}, {"value": 1.0, "other": 2.0}) == ["other"]


@pytest.mark.parametrize("output, message", [
    ("", "printed no"),
    ("nfet_01v8_id = garbled\n", "not a number"),
    ("nfet_01v8_id = nan\n", "nfet_01v8_id = nan"),
    ("nfet_01v8_id = 1e-3\nnfet_01v8_id = 1e-3\n", "twice"),
])
def test_missing_or_garbled_output_fails(output, message):
    with pytest.raises((AssertionError, pytest.fail.Exception), match=message):
        read_values(output, ["nfet_01v8_id"])


# Refusals


def fake_kit(folder, corners=SPECIFICATION.corners):
    """A kit of the library and the files that the cards of the corners name, linked from the real kit."""
    kit = kit_path()
    wanted = {models.LIBRARY}
    for corner in corners:
        for mismatch in (False, True):
            for card in models.model_cards(corner, mismatch=mismatch):
                match = re.fullmatch(r'\.include "(.+)"', card)
                if match:
                    path = Path(match[1])
                    wanted.add(path.relative_to(kit))
                    wanted.update(inner.relative_to(kit) for inner in models.included(path))
    for name in wanted:
        target = folder / "sky130A" / name
        target.parent.mkdir(parents=True, exist_ok=True)
        target.symlink_to(kit / name)
    print(f"model cards: fake kit of {len(wanted)} files in {folder}", flush=True)
    return folder / "sky130A"


def rewrite_library(kit, change):
    library = kit / models.LIBRARY
    text = change(library.read_text())
    library.unlink()
    library.write_text(text)


def test_fake_kit_of_the_named_files_runs(tmp_path):
    kit = fake_kit(tmp_path / "root")
    corner = SPECIFICATION.corner("ss")
    cards = models.model_cards(corner, kit=kit)
    real = models.model_cards(corner)
    assert cards == [card.replace(str(kit_path()), str(kit)) for card in real]
    assert not any("corners/" in card or "__lin" in card for card in cards)
    values, _ = simulate(tmp_path / "run", deck("ss: light cards of the fake kit", cards))
    assert len(values) == len(printed_names())


def test_cards_follow_pdk_root(tmp_path, monkeypatch):
    kit = fake_kit(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert models.model_cards(SPECIFICATION.corner("ff"))[-1] == \
        f'.include "{kit / "libs.tech/combined/rescap/res_low__cap_low.spice"}"'


@pytest.mark.parametrize("name, corner", [
    ("rescap/sky130_fd_pr__model__res.model.spice", "tt"),
    ("continuous/parameters_res_high.spice", "ss"),
    ("continuous/parameters_cap_low.spice", "ff"),
    ("continuous/models_fet.spice", "sf"),
])
def test_missing_kit_file_is_refused(tmp_path, name, corner):
    kit = fake_kit(tmp_path)
    (kit / "libs.tech/combined" / name).unlink()
    with pytest.raises(models.ModelError, match=f"{re.escape(name)}, which the kit lacks"):
        models.model_cards(SPECIFICATION.corner(corner), kit=kit)


def test_other_corners_stand_without_a_passive_file(tmp_path):
    kit = fake_kit(tmp_path)
    (kit / "libs.tech/combined/continuous/parameters_res_high.spice").unlink()
    assert len(models.model_cards(SPECIFICATION.corner("tt"), kit=kit)) == 15
    with pytest.raises(models.ModelError, match="section ss with res high and cap high needs"):
        models.model_cards(SPECIFICATION.corner("ss"), kit=kit)


def test_missing_library_is_refused(tmp_path):
    with pytest.raises(models.ModelError, match="no such model library"):
        models.model_cards(SPECIFICATION.corner("tt"), kit=tmp_path / "nokit")


def test_missing_pdk_root_is_refused(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(TechError, match="PDK_ROOT is not set"):
        models.model_cards(SPECIFICATION.corner("tt"))


@pytest.mark.parametrize("change, corner, message", [
    (lambda text: text.replace(".lib ss\n", ".lib slow\n"), "ss", "no section ss"),
    (lambda text: text.replace(".endl fs\n", ""), "fs", "section fs has no .endl before this .lib"),
    (lambda text: text.replace(".lib tt\n", ".lib tt\n.option scale=1\n", 1), "tt", "cannot place '.option scale=1'"),
    (lambda text: text.replace(".lib tt\n", ".lib tt\n.include sonos/tt.spice\n", 1), "tt",
     "neither keep nor drop sonos/tt.spice"),
    (lambda text: re.sub(r"\.include continuous/parameters_res_nom\.spice\n", "", text), "sf",
     "names 0 resistor parameters files, not one"),
    (lambda text: text.replace(".include continuous/models_fet.spice\n",
                               ".include continuous/models_fet.spice\n.include continuous/models_fet.spice\n"),
     "fs", "names 2 transistor models files, not one"),
])
def test_garbled_library_is_refused(tmp_path, change, corner, message):
    kit = fake_kit(tmp_path)
    rewrite_library(kit, change)
    with pytest.raises(models.ModelError, match=re.escape(message)):
        models.model_cards(SPECIFICATION.corner(corner), kit=kit)


def test_mismatch_takes_the_mm_section():
    cards = models.model_cards(SPECIFICATION.corner("ss"), mismatch=True)
    assert cards[0] == ".param MC_MM_SWITCH=1"
    assert models.model_cards(SPECIFICATION.corner("ss"))[0] == ".param MC_MM_SWITCH=0"
    assert cards[-1].endswith('rescap/res_high__cap_high.spice"')


def test_passive_name_outside_the_corners_is_refused():
    with pytest.raises(models.ModelError, match="res 'typical' is not one of low, nominal, high"):
        models.model_cards(replace(SPECIFICATION.corner("tt"), res="typical"))
