"""Ladder bench on the trimladder netlist."""

import os
import stat
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from artrim import ladderbench
from artrim.ladderfigures import FIGURES, join_code, signoff_codes
from artrim.spec import load_spec

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "ladder"
SIZES = CASES / "sizes.toml"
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


@pytest.fixture(scope="module")
def typical_rows(netlist, tmp_path_factory):
    """Taps of the hand-calculation codes at tt and 1.8 V, from the bench's own deck and run."""
    folder = tmp_path_factory.mktemp("ladder_tt")
    specification = load_spec(ROOT / "spec.toml")
    corner = specification.corner("tt")
    run = ladderbench.Run(corner, 1.8, folder, netlist, None)
    levels = ladderbench.read_levels(ROOT / "design" / "predictions.toml", "tt", 1.8, specification.read_levels)
    reference = ladderbench.reference_device(ROOT / "design" / "sizes.toml")
    header = ladderbench.corner_header(corner, 1.8, folder / "header.spice")
    codes = ladderbench.ordered([join_code(*code) for code in HAND_CODES.values()])
    deck = ladderbench.render_deck(run, levels, reference, specification, header, folder / "ladder.sp", codes,
                                   42e-9)
    print(f"running the ladder deck at tt and 1.8 V for codes {codes}", flush=True)
    rows, seconds = ladderbench.simulate(deck, folder, levels, codes, 42e-9)
    print(f"{len(rows)} operating points in {seconds:.1f} s", flush=True)
    return {(read, code): (tap, current) for read, code, tap, current in rows}


@pytest.mark.parametrize("name", list(HAND_CODES))
def test_tap_voltage_matches_the_hand_calculation(typical_rows, name):
    code = HAND_CODES[name]
    simulated, current = typical_rows[(50, join_code(*code))]
    expected = hand_tap(current, *code)
    print(f"code {code}: I_L {current:.4f} nA, tap {simulated:.2f} uV simulated and {expected:.2f} uV by hand",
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


def test_nominal_corner_loads_the_process_section(tmp_path):
    corner = load_spec(ROOT / "spec.toml").corner("sf")
    text = ladderbench.corner_header(corner, 1.98, tmp_path / "header.spice").read_text()
    assert text.splitlines()[1].endswith("sky130.lib.spice\" sf")


def test_deck_holds_the_sources_and_the_port_order(tmp_path):
    specification = load_spec(ROOT / "spec.toml")
    run = ladderbench.Run(specification.corner("tt"), 1.8, tmp_path, tmp_path / "trimladder.spice", None)
    reference = ladderbench.reference_device(ROOT / "tests" / "cases" / "sizes" / "bufcore.toml")
    deck = ladderbench.render_deck(run, LEVELS, reference, specification, tmp_path / "header.spice",
                                   tmp_path / "ladder.sp", ladderbench.ordered(signoff_codes()), 40e-9)
    text = deck.read_text()
    print(text, flush=True)
    assert text.startswith("* ladder: ") and "written by artrim ladder-bench from templates/ladder.sp.j2" in text
    assert f'.include "{tmp_path / "header.spice"}"\n.include "{tmp_path / "trimladder.spice"}"\n' in text
    assert "VDD vdd 0 1.8\n" in text and "IBIAS ibias 0 1e-06\n" in text
    assert "XMREF ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=8 nf=1 mult=2 m=2\n" in text
    assert ("XDUT vdd 0 s ibias code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 "
            "trim trimref trimladder\n") in text
    assert ".option gmin=1e-15\n" in text and "set num_threads=1\n" in text
    assert "VS s 0 1.0136\n" in text and "alter vs dc = 1.2628\n" in text
    assert text.count("\ndc vcount ") == 2 * 3 and text.count("\n      dc vcount ") == 2 * 3


def test_missing_point_fails_with_its_place():
    message = "no point at corner ff, vdd 1.7 V, load all_hrs and read_v 0.05 V"
    with pytest.raises(ladderbench.BenchError, match=message):
        ladderbench.read_levels(ROOT / "design" / "predictions.toml", "ff", 1.7, (0.05, 0.3))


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
    ("echo 'ladder: done'\nexit 3\n", "ngspice exited with 3"),
    ("echo 'Error: no such vector v(trim)'\necho 'ladder: done'\n", "no such vector v(trim)"),
    ("echo 'Note: Transient op started'\necho 'ladder: done'\n",
     "ngspice found no DC solution at 1 operating point and took it from its transient fallback, which need not "
     "have settled"),
    ("echo 'ladder: 256 of 4096 codes'\n", "stopped before the last sweep"),
], ids=["exit_code", "error_line", "transient_fallback", "stopped_early"])
def test_failed_simulation_fails(tmp_path, monkeypatch, body, message):
    deck = fake_ngspice(tmp_path, monkeypatch, body)
    with pytest.raises(ladderbench.BenchError) as error:
        ladderbench.simulate(deck, tmp_path, LEVELS, [0, 1], 40e-9)
    print(error.value, flush=True)
    assert message in str(error.value)
