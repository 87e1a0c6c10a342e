"""Raw file reader tests."""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from artrim import rawfile

DECK = Path(__file__).resolve().parent / "cases" / "raw" / "plots.sp"


@pytest.fixture(scope="module")
def case(tmp_path_factory):
    """The raw file of the case deck, written by ngspice."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    folder = tmp_path_factory.mktemp("raw")
    shutil.copy(DECK, folder)
    result = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    assert result.returncode == 0, result.stdout + result.stderr
    print(f"raw case: ngspice wrote {folder / 'plots.raw'}")
    return folder / "plots.raw"


def altered(case, tmp_path, old, new):
    data = case.read_bytes()
    assert data.count(old) == 1, f"{old!r} is not unique in {case.name}"
    path = tmp_path / case.name
    path.write_bytes(data.replace(old, new))
    return path


def test_reads_real_and_complex_plots(case):
    plots = rawfile.read(case)
    assert [plot.name for plot in plots] == ["DC transfer characteristic", "AC Analysis"]

    # divider of 1k over 3k
    sweep = plots[0]
    assert np.allclose(sweep["v(v-sweep)"], [0, 0.25, 0.5, 0.75, 1])
    assert np.allclose(sweep["v(out)"], 0.75 * sweep["v(in)"])
    assert np.allclose(sweep["i(vin)"], -sweep["v(in)"] / 4e3)

    # pole at 1/(2 pi 750 Ohm 1 nF)
    ac = plots[1]
    frequency = ac["frequency"].real
    expected = 0.75 / (1 + 2j * np.pi * frequency * 750 * 1e-9)
    assert np.iscomplexobj(ac["v(out)"])
    assert np.allclose(ac["v(out)"], expected, rtol=1e-6)


def test_missing_vector_is_named(case):
    with pytest.raises(rawfile.RawError, match="no vector v\\(nowhere\\)"):
        rawfile.read(case)[0]["v(nowhere)"]


def test_missing_and_empty_files_fail(tmp_path):
    with pytest.raises(rawfile.RawError, match="cannot read"):
        rawfile.read(tmp_path / "absent.raw")
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    with pytest.raises(rawfile.RawError, match="holds no plot"):
        rawfile.read(empty)


def test_cut_off_data_fails(case, tmp_path):
    path = tmp_path / case.name
    path.write_bytes(case.read_bytes()[:-8])
    with pytest.raises(rawfile.RawError, match="cut off"):
        rawfile.read(path)


@pytest.mark.parametrize("old, new, message", [
    (b"Plotname: AC Analysis", b"Plotnam: AC Analysis", "unexpected header line"),
    (b"Flags: real", b"Flags: other", "neither real nor complex"),
    (b"No. Points: 5", b"No. Points: five", "point count"),
    (b"\t0\tv(v-sweep)", b"\t1\tv(v-sweep)", "not variable 0"),
    (b"No. Variables: 4\nNo. Points: 5", b"No. Variables: 3\nNo. Points: 5", "expected Binary"),
])
def test_garbled_headers_fail(case, tmp_path, old, new, message):
    with pytest.raises(rawfile.RawError, match=message):
        rawfile.read(altered(case, tmp_path, old, new))
