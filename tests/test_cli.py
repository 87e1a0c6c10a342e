"""Command line."""

from pathlib import Path

import pytest

from artrim.cli import main

ROOT = Path(__file__).resolve().parent.parent


def test_spec_equals_the_locked_limits(capsys):
    assert main(["--spec", str(ROOT / "spec.toml"), "spec",
                 "--limits", str(ROOT / "signoff/trimbuf.limits.toml")]) == 0
    assert "spec.toml equals" in capsys.readouterr().out


def test_spec_that_differs_from_the_limits_fails(tmp_path, capsys):
    text = (ROOT / "spec.toml").read_text()
    changed = tmp_path / "spec.toml"
    changed.write_text(text.replace("max = 100\n", "max = 101\n", 1))
    assert main(["--spec", str(changed), "spec", "--limits", str(ROOT / "signoff/trimbuf.limits.toml")]) == 1
    assert "differs: row residual_offset" in capsys.readouterr().out


@pytest.mark.parametrize("command", ["netlist", "layout"])
def test_bad_spec_writes_nothing(tmp_path, capsys, command):
    garbled = tmp_path / "spec.toml"
    garbled.write_text("[supply\nmin_v = 1.62\n")
    build = tmp_path / "build"
    assert main(["--spec", str(garbled), "--build", str(build), command]) == 1
    assert "artrim:" in capsys.readouterr().err
    assert not build.exists()


def test_missing_spec_writes_nothing(tmp_path, capsys):
    build = tmp_path / "build"
    assert main(["--spec", str(tmp_path / "spec.toml"), "--build", str(build), "layout"]) == 1
    assert "no such file" in capsys.readouterr().err
    assert not build.exists()


def test_size_that_cannot_be_drawn_writes_nothing(tmp_path, capsys):
    build = tmp_path / "build"
    assert main(["--spec", str(ROOT / "spec.toml"), "--build", str(build), "layout", "--pair", "40/1/6"]) == 1
    assert "multiple of 4" in capsys.readouterr().err
    assert not build.exists()


def test_garbled_pair_size_is_refused(capsys):
    with pytest.raises(SystemExit):
        main(["layout", "--pair", "40x1"])
    assert "W/L/fingers" in capsys.readouterr().err


def test_layout_writes_the_cells(tmp_path):
    build = tmp_path / "build"
    assert main(["--spec", str(ROOT / "spec.toml"), "--build", str(build), "layout", "trimpair"]) == 0
    assert (build / "gds" / "trimpair.gds").stat().st_size > 0
