"""ngspice runner tests."""

import os
import re
import shutil
import stat
from pathlib import Path

import pytest

from artrim import ngspice

CASES = Path(__file__).resolve().parent / "cases" / "ngspice"
DONE = "divider: done"
OVERFLOW = re.compile(r"^Error: .* out of range for ")


class RunError(Exception):
    """A run that the runner refused."""


def copy_deck(folder, name):
    folder.mkdir(exist_ok=True)
    return Path(shutil.copy(CASES / name, folder / name))


def fake_ngspice(folder, monkeypatch, case, code=0, raw=None):
    """Put a script named ngspice first on PATH that replays a recorded log below its first line, writes the raw
    file with the text given and exits with a code; the divider deck for it to run."""
    tools = folder / "tools"
    tools.mkdir()
    lines = ["#!/bin/sh", f"tail -n +2 '{CASES / case}'"]
    if raw is not None:
        lines.append(f"printf '%s' '{raw}' > divider.raw")
    lines.append(f"exit {code}")
    script = tools / "ngspice"
    script.write_text("\n".join(lines) + "\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    return copy_deck(folder / "run", "divider.sp")


def run(deck, **options):
    print(f"ngspice runner: {deck.name}", flush=True)
    return ngspice.run(deck, RunError, DONE, raw=deck.with_name("divider.raw"), **options)


def refused(deck, message, **options):
    with pytest.raises(RunError) as error:
        run(deck, **options)
    print(f"ngspice runner: refused: {error.value}", flush=True)
    assert message in str(error.value)
    return error.value


# Real ngspice

def test_real_divider_passes_with_its_iterations(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = copy_deck(tmp_path, "divider.sp")
    result = run(deck)
    print(f"ngspice runner: {result.iterations} iterations in {result.seconds:.3f} s", flush=True)
    assert isinstance(result.iterations, int) and result.iterations > 0
    assert result.recovered == 0 and result.seconds > 0
    assert result.log == deck.with_suffix(".log") and result.log.read_text() == result.output
    assert "v(out)[4] = 7.500000e-01" in result.output
    assert (tmp_path / ".spiceinit").read_text().splitlines() == list(ngspice.SPICE_INIT)
    assert (tmp_path / "divider.raw").stat().st_size > 0


def test_real_transient_operating_point_fails(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    refused(copy_deck(tmp_path, "transient_op.sp"), "Note: Transient op started")


# Recorded output

def test_recorded_iterations_are_read(tmp_path, monkeypatch):
    deck = fake_ngspice(tmp_path, monkeypatch, "divider.txt", raw="raw")
    result = run(deck, start_up=())
    assert result.iterations == 15 and result.recovered == 0
    assert result.output == (CASES / "divider.txt").read_text().split("\n", 1)[1]
    assert not (deck.parent / ".spiceinit").exists()


def test_recovered_overflow_is_counted(tmp_path, monkeypatch):
    deck = fake_ngspice(tmp_path, monkeypatch, "overflow.txt", raw="raw")
    pieces = []
    result = run(deck, recovered=(OVERFLOW,), on_line=pieces.append)
    assert result.recovered == 1 and result.iterations == 15
    assert " Reference value :  0.00000e+00" in pieces and " Reference value :  5.00000e-01" in pieces


@pytest.mark.parametrize("case, code, raw, message", [
    ("transient_op.txt", 0, "raw", "took an operating point from a transient (Note: Transient op started)"),
    ("no_such_vector.txt", 0, "raw", "Error: no such vector as v(nowhere). (error line 1 of 2)"),
    ("unavailable_vector.txt", 0, "raw", "vector nowhere is not available or has zero length"),
    ("overflow.txt", 0, "raw", "Error: exp argument out of range for xr1"),
    ("divider.txt", 1, "raw", "ngspice exited with 1"),
    ("stopped.txt", 0, "raw", "stopped before the end of the deck, with no line 'divider: done'"),
    ("garbled_iterations.txt", 0, "raw", "unparsed count of Newton iterations: Total iterations = 1S"),
    ("divider.txt", 0, None, "ngspice wrote no"),
    ("divider.txt", 0, "", "ngspice wrote an empty"),
], ids=["transient_operating_point", "error_line", "unavailable_vector", "unrecovered_overflow", "exit_code",
        "no_done_line", "garbled_iterations", "missing_raw", "empty_raw"])
def test_failed_run_fails(tmp_path, monkeypatch, case, code, raw, message):
    deck = fake_ngspice(tmp_path, monkeypatch, case, code, raw)
    error = refused(deck, message)
    assert str(deck) in str(error) and str(deck.with_suffix(".log")) in str(error)


def test_stale_raw_fails(tmp_path, monkeypatch):
    deck = fake_ngspice(tmp_path, monkeypatch, "divider.txt")
    stale = deck.with_name("divider.raw")
    stale.write_text("from an earlier run\n")
    refused(deck, f"ngspice wrote no {stale}")
    assert not stale.exists()


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    refused(copy_deck(tmp_path, "divider.sp"), "ngspice is not on PATH")


def test_missing_deck_fails(tmp_path, monkeypatch):
    deck = fake_ngspice(tmp_path, monkeypatch, "divider.txt", raw="raw")
    deck.unlink()
    refused(deck, "no such deck")


def test_stderr_does_not_cut_a_printed_line(tmp_path, monkeypatch):
    print("ngspice runner: a note on stderr in the middle of a line on stdout", flush=True)
    tools = tmp_path / "tools"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text("#!/bin/sh\n"
                      "printf 'devices source 1.8 '\n"
                      "printf 'Note: Starting dynamic gmin stepping\\n' >&2\n"
                      "printf '1.58 2e-08\\n'\n"
                      f"echo '{DONE}'\n"
                      "printf x > divider.raw\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    result = run(copy_deck(tmp_path / "run", "divider.sp"))
    assert "devices source 1.8 1.58 2e-08\n" in result.output.splitlines(keepends=True)
