"""Prediction check."""

import os
import stat
from pathlib import Path

import pytest

from artrim import benches, predictions
from artrim.layout.tech import kit_path
from artrim.predictions import FIGURES, PredictionError
from artrim.spec import load_spec

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "predictions"
BENCH_CASES = ROOT / "tests" / "cases" / "benches"
OUTPUT = CASES / "loop_output.txt"
POINTS = CASES / "predictions.toml"

FIGURE = {figure.key: figure for figure in FIGURES}


@pytest.fixture(scope="module")
def cases():
    return benches.loop_cases(load_spec(ROOT / "spec.toml"))


def changed(tmp_path, path, old, new, count=1):
    text = path.read_text()
    assert text.count(old) >= count, old
    result = tmp_path / path.name
    result.write_text(text.replace(old, new, count))
    return result


def last_line(capsys):
    return capsys.readouterr().out.strip().splitlines()[-1]


def test_recorded_output_is_within_every_bound(cases, capsys):
    points = predictions.read_points(POINTS, cases)
    simulated = predictions.simulated_figures(OUTPUT.read_text(), cases)
    assert simulated["hrs_300mv"] == {"gain_db": 86.93852, "ugf_hz": 3.777777e6, "pm_deg": 82.06758,
                                      "gmb_gm": 0.2681972}
    assert predictions.report(predictions.compare(points, simulated, cases)) == 0
    assert last_line(capsys) == "prediction check: all 12 figures within their bounds"


# a prediction just inside and just past each bound, above and below the simulated figure
@pytest.mark.parametrize("key, simulated, predicted, miss", [
    ("gain_db", 60.0, 62.99, False),
    ("gain_db", 60.0, 63.01, True),
    ("gain_db", 60.0, 57.01, False),
    ("gain_db", 60.0, 56.99, True),
    ("ugf_hz", 2e6, 2e6 * 1.2499, False),
    ("ugf_hz", 2e6, 2e6 * 1.2501, True),
    ("ugf_hz", 2e6, 2e6 * 0.7501, False),
    ("ugf_hz", 2e6, 2e6 * 0.7499, True),
    ("gmb_gm", 0.27, 0.27 * 1.1999, False),
    ("gmb_gm", 0.27, 0.27 * 1.2001, True),
    ("gmb_gm", 0.27, 0.27 * 0.8001, False),
    ("gmb_gm", 0.27, 0.27 * 0.7999, True),
    ("gmb_gm", -0.27, -0.27 * 1.1999, False),
    ("gmb_gm", -0.27, -0.27 * 0.7999, True),
    ("pm_deg", 60.0, 10.0, False),
])
def test_bounds(key, simulated, predicted, miss):
    error, missed, note = predictions.judge(FIGURE[key], predicted, simulated)
    assert missed == miss
    assert note == ""


@pytest.mark.parametrize("simulated, predicted", [(0.27, -0.27), (-0.27, 0.27), (0.27, -0.0001), (0.27, 0.0)])
def test_wrong_sign_misses_whatever_its_size(simulated, predicted):
    error, missed, note = predictions.judge(FIGURE["gmb_gm"], predicted, simulated)
    assert missed and note == "wrong sign"


def test_zero_simulated_figure_cannot_be_judged():
    with pytest.raises(PredictionError, match="zero"):
        predictions.judge(FIGURE["ugf_hz"], 1e6, 0.0)


@pytest.mark.parametrize("old, new, row", [
    ("ugf_hz = 4.0e6", f"ugf_hz = {3.777777e6 * 1.2501!r}", ("all_hrs, 300 mV", "unity-gain frequency (Hz)")),
    ("gmb_gm = 0.27\n\n[[point]]\ncorner = \"tt\"\nvdd = 1.8\nload = \"all_lrs\"\nread_v = 0.3",
     "gmb_gm = -0.27\n\n[[point]]\ncorner = \"tt\"\nvdd = 1.8\nload = \"all_lrs\"\nread_v = 0.3",
     ("all_lrs, 50 mV", "gmb/gm of MA")),
    ("gain_db = 67.0", "gain_db = 65.5", ("all_hrs, 50 mV", "loop gain (dB)")),
])
def test_one_miss_is_marked_and_counted(tmp_path, cases, capsys, old, new, row):
    points = predictions.read_points(changed(tmp_path, POINTS, old, new), cases)
    simulated = predictions.simulated_figures(OUTPUT.read_text(), cases)
    assert predictions.report(predictions.compare(points, simulated, cases)) == 1
    lines = capsys.readouterr().out.strip().splitlines()
    assert lines[-1] == "prediction check: 1 of 12 figures miss"
    marked = [line for line in lines if "MISS" in line]
    case, figure = row
    assert len(marked) == 1 and marked[0].startswith(f"{case} ") and f" {figure} " in marked[0]


def test_wrong_sign_is_named_in_the_table(tmp_path, cases, capsys):
    points = predictions.read_points(changed(tmp_path, POINTS, "gmb_gm = 0.27", "gmb_gm = -0.27"), cases)
    predictions.report(predictions.compare(points, predictions.simulated_figures(OUTPUT.read_text(), cases),
                                           cases))
    assert "MISS, wrong sign" in capsys.readouterr().out


@pytest.mark.parametrize("old, new, message", [
    ("read_v = 0.3\ngain_db = 85.0", "read_v = 0.2\ngain_db = 85.0", "is no case of the loop bench"),
    ("load = \"all_lrs\"\nread_v = 0.3", "load = \"all_lrs\"\nread_v = 0.05", "a second point for all_lrs, 50 mV"),
    ("gain_db = 61.0", "gain_db = \"high\"", r"point\[1\]\.gain_db: missing or not a number"),
    ("gain_db = 61.0", "gain_db = nan", r"point\[1\]\.gain_db: nan is not a finite number"),
    ("ugf_hz = 2.2e6\n", "", r"point\[1\]\.ugf_hz: missing"),
    ("corner = \"tt\"", "corner = 3", r"point\[1\]\.corner: missing or not a string"),
    ("[[point]]\ncorner = \"tt\"", "[[point]\ncorner = \"tt\"", "not valid TOML"),
    ("[[point]]", "[[spot]]", r"no \[\[point\]\] tables"),
])
def test_bad_points_fail(tmp_path, cases, old, new, message):
    path = changed(tmp_path, POINTS, old, new, count=POINTS.read_text().count(old) if "spot" in new else 1)
    with pytest.raises(PredictionError, match=message):
        predictions.read_points(path, cases)


def test_missing_point_fails(tmp_path, cases):
    text = POINTS.read_text()
    start = text.index("[[point]]\ncorner = \"tt\"\nvdd = 1.8\nload = \"all_hrs\"\nread_v = 0.3")
    end = text.index("# points that the check leaves")
    path = tmp_path / "predictions.toml"
    path.write_text(text[:start] + text[end:])
    with pytest.raises(PredictionError, match="no point at corner tt, vdd 1.8 for all_hrs, 300 mV"):
        predictions.read_points(path, cases)


def test_missing_predictions_file_fails(tmp_path, cases):
    with pytest.raises(PredictionError, match="no such file"):
        predictions.read_points(tmp_path / "predictions.toml", cases)


def without(text, name):
    return "\n".join(line for line in text.splitlines() if not line.startswith(name))


@pytest.mark.parametrize("change, message", [
    (lambda text: without(text, "ugf_hrs_300mv_hz"), "ngspice printed no ugf_hrs_300mv_hz"),
    (lambda text: without(text, "gmb_gm_"), "ngspice printed no gmb_gm_lrs_50mv"),
    (lambda text: text.replace("gain_lrs_300mv_db = 7.054791e+01", "gain_lrs_300mv_db = 7.0547.91e+01"),
     "gain_lrs_300mv_db as '7.0547.91e\\+01', not a number"),
    (lambda text: text.replace("pm_hrs_50mv_deg = 7.511080e+01", "pm_hrs_50mv_deg = "),
     "pm_hrs_50mv_deg as '', not a number"),
    (lambda text: text.replace("gmb_gm_hrs_50mv = 2.685247e-01", "gmb_gm_hrs_50mv = nan"),
     "not a finite number"),
    (lambda text: text.replace("ugf_lrs_50mv_hz = 1.995765e+06", "ugf_lrs_50mv_hz = 1.995766e+06"),
     "ugf_lrs_50mv_hz with 2 different values"),
    (lambda text: "", "ngspice printed no gain_lrs_50mv_db"),
])
def test_bad_simulator_output_fails(cases, change, message):
    with pytest.raises(PredictionError, match=message):
        predictions.simulated_figures(change(OUTPUT.read_text()), cases)


def check_arguments(tmp_path, points=POINTS):
    return ["--predictions", str(points), "--sizes", str(BENCH_CASES / "sizes.toml"),
            "--spec", str(ROOT / "spec.toml"), "--netlists", str(BENCH_CASES), "--run", str(tmp_path / "run")]


def recorded(monkeypatch, text):
    def simulate(sizes, specification, bufcore, trimpair, run):
        return text
    monkeypatch.setattr(predictions, "simulate", simulate)


def test_main_passes_on_the_recorded_output(tmp_path, monkeypatch, capsys):
    recorded(monkeypatch, OUTPUT.read_text())
    assert predictions.main(check_arguments(tmp_path)) == 0
    assert last_line(capsys) == "prediction check: all 12 figures within their bounds"


def test_main_fails_on_a_miss(tmp_path, monkeypatch, capsys):
    recorded(monkeypatch, OUTPUT.read_text())
    points = changed(tmp_path, POINTS, "gain_db = 85.0", "gain_db = 90.0")
    assert predictions.main(check_arguments(tmp_path, points)) == 1
    assert last_line(capsys) == "prediction check: 1 of 12 figures miss"


def test_main_fails_on_garbled_output(tmp_path, monkeypatch, capsys):
    recorded(monkeypatch, OUTPUT.read_text().replace("pm_lrs_300mv_deg = 1.099778e+02", "pm_lrs_300mv_deg = x"))
    assert predictions.main(check_arguments(tmp_path)) == 2
    assert "cannot be made: ngspice printed pm_lrs_300mv_deg as 'x'" in last_line(capsys)


def test_main_fails_without_netlists(tmp_path, monkeypatch, capsys):
    recorded(monkeypatch, OUTPUT.read_text())
    arguments = check_arguments(tmp_path)
    arguments[arguments.index("--netlists") + 1] = str(tmp_path)
    assert predictions.main(arguments) == 2
    assert "no such netlist" in last_line(capsys)


def fake_ngspice(folder, monkeypatch, body):
    """Put a script named ngspice first on PATH, with a kit folder set."""
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\n" + body)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    (folder / "sky130A").symlink_to(kit_path())
    monkeypatch.setenv("PDK_ROOT", str(folder))


def test_missing_ngspice_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert predictions.main(check_arguments(tmp_path)) == 2
    assert last_line(capsys).endswith("loop.sp: ngspice is not on PATH")


def test_failing_ngspice_fails(tmp_path, monkeypatch, capsys):
    fake_ngspice(tmp_path, monkeypatch, "echo broken\nexit 3\n")
    assert predictions.main(check_arguments(tmp_path)) == 2
    assert "ngspice exited with 3" in last_line(capsys)
    assert (tmp_path / "run" / "loop.log").read_text() == "broken\n"


def test_ngspice_that_prints_nothing_fails(tmp_path, monkeypatch, capsys):
    fake_ngspice(tmp_path, monkeypatch, "exit 0\n")
    assert predictions.main(check_arguments(tmp_path)) == 2
    assert "ngspice stopped before the end of the deck" in last_line(capsys)


def test_ngspice_that_prints_no_figures_fails(tmp_path, monkeypatch, capsys):
    fake_ngspice(tmp_path, monkeypatch, "echo 'loop: done'\n")
    assert predictions.main(check_arguments(tmp_path)) == 2
    assert "ngspice printed no gain_lrs_50mv_db" in last_line(capsys)


@pytest.mark.parametrize("line, message", [
    ("Error: measure  ugf_hrs_300mv_hz  when(WHEN) : out of interval", "ngspice reported: Error: measure"),
    (" meas ac ugf_hrs_300mv_hz when magnitude=0 fall=1 failed!", "failed!"),
    ("doAnalyses: TRAN:  Timestep too small; simulation(s) aborted", "Timestep too small"),
])
def test_error_line_in_the_output_fails(tmp_path, monkeypatch, capsys, line, message):
    fake_ngspice(tmp_path, monkeypatch, f"cat '{OUTPUT}'\necho '{line}'\necho 'loop: done'\n")
    assert predictions.main(check_arguments(tmp_path)) == 2
    assert message in last_line(capsys)


def test_missing_kit_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert predictions.main(check_arguments(tmp_path)) == 2
    assert "PDK_ROOT is not set" in last_line(capsys)
