"""Schematics rendered from templates and netlisted by xschem."""

import os
import re
import stat

import klayout.db as db
import pytest

from artrim import cells, schematic
from artrim.layout import trimpair
from artrim.layout.tech import load_tech
from netlist_cases import instances


@pytest.fixture(scope="module")
def pair_netlist(tmp_path_factory):
    return cells.build_netlist("trimpair", tmp_path_factory.mktemp("build")).read_text()


def devices(text):
    """Name, four nets, model, L, W and fingers of each MOS device."""
    return [(name[1:], *nets, model, parameters["L"], parameters["W"], parameters["m"])
            for name, (nets, model, parameters) in instances(text).items()]


def test_pair_netlist_has_ports_in_order(pair_netlist):
    assert ".subckt trimpair " + " ".join(trimpair.PORTS) + "\n" in pair_netlist


def test_pair_netlist_devices(pair_netlist):
    found = {name: rest for name, *rest in devices(pair_netlist)}
    assert found["MA"] == ["D_A", "G_A", "S", "BODYA", "sky130_fd_pr__pfet_01v8", "1", "10", "4"]
    assert found["MB"] == ["D_B", "G_B", "S", "BODYB", "sky130_fd_pr__pfet_01v8", "1", "10", "4"]
    assert found["MDUMMYA"][:4] == ["S", "S", "S", "BODYA"]
    assert found["MDUMMYB"][:4] == ["S", "S", "S", "BODYB"]


def test_schematic_and_layout_hold_the_same_fingers(pair_netlist):
    tech = load_tech()
    layout, cell = trimpair.draw(trimpair.PairSize(), tech)
    poly = db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer("poly.drawing")))).merged()
    diff = db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer("diff.drawing")))).merged()
    assert (poly & diff).count() == sum(int(device[-1]) for device in devices(pair_netlist))


def test_nfet_row_netlist(tmp_path):
    text = cells.build_netlist("nfetrow", tmp_path).read_text()
    assert ".subckt nfetrow G D S VSS\n" in text
    nets, model, parameters = instances(text)["XM"]
    assert (nets, model) == (["D", "G", "S", "VSS"], "sky130_fd_pr__nfet_01v8")
    assert (parameters["L"], parameters["W"], parameters["nf"], parameters["m"]) == ("0.15", "2", "1", "2")


def test_fingers_are_a_multiplier_that_the_mismatch_sees(pair_netlist):
    # the kit divides each device's threshold mismatch by sqrt(w l mult), so mult must equal m
    for name, (nets, model, parameters) in instances(pair_netlist).items():
        assert parameters["mult"] == parameters["m"], name
        assert "ad" in parameters and "as" in parameters, name


def fake_xschem(folder, body):
    path = folder / "xschem"
    path.write_text("#!/bin/sh\n" + body)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return folder


def test_missing_xschem_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(schematic.NetlistError, match="xschem is not on PATH"):
        cells.build_netlist("trimpair", tmp_path / "build")


def test_failing_xschem_fails(tmp_path, monkeypatch):
    folder = fake_xschem(tmp_path, "echo broken >&2\nexit 3\n")
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(schematic.NetlistError, match="exit 3"):
        cells.build_netlist("trimpair", tmp_path / "build")


def test_xschem_output_without_subcircuit_fails(tmp_path, monkeypatch):
    folder = fake_xschem(tmp_path, 'out=""; while [ $# -gt 1 ]; do [ "$1" = -o ] && out=$2; '
                                   '[ "$1" = -N ] && name=$2; shift; done\necho "* empty" > "$out/$name"\n')
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(schematic.NetlistError, match="no subcircuit trimpair"):
        cells.build_netlist("trimpair", tmp_path / "build")


def test_template_with_a_missing_value_fails(tmp_path):
    with pytest.raises(schematic.NetlistError, match="undefined"):
        schematic.render("trimpair.sch.j2", {"ports": []}, tmp_path / "bad.sch")


def test_unknown_cell_fails(tmp_path):
    with pytest.raises(cells.CellError, match="unknown cell nocell"):
        cells.build_netlist("nocell", tmp_path)
