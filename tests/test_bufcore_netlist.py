"""Amplifier netlist from a sizes file."""

import os
import re
import stat
import tomllib
from pathlib import Path

import pytest

from artrim import cells, schematic
from artrim.cli import main, parser
from artrim.layout import trimpair
from netlist_cases import instances

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "tests" / "cases" / "sizes" / "bufcore.toml"
SPEC = ROOT / "spec.toml"

PORTS = "VDD VSS IBIAS INP INN OUT TAIL TRIM TRIMREF"

# name: drain, gate, source, body, model as the topology draws them
DEVICES = {
    "MREF": ("IBIAS", "IBIAS", "VDD", "VDD", "pfet_01v8"),
    "MTAIL": ("TAIL", "IBIAS", "VDD", "VDD", "pfet_01v8"),
    "MFEEDN": ("NBIAS", "IBIAS", "VDD", "VDD", "pfet_01v8"),
    "MFEEDC": ("NCAS", "IBIAS", "VDD", "VDD", "pfet_01v8"),
    "MFEEDO": ("NOUT", "IBIAS", "VDD", "VDD", "pfet_01v8"),
    "MBIASN": ("NBIAS", "NBIAS", "VSS", "VSS", "nfet_01v8"),
    "MBIASC": ("NCAS", "NCAS", "VSS", "VSS", "nfet_01v8"),
    "MBIASO": ("NOUT", "NOUT", "VSS", "VSS", "nfet_01v8"),
    "MBIASP": ("PCAS", "PCAS", "VDD", "VDD", "pfet_01v8"),
    "MSINKP": ("PCAS", "NBIAS", "VSS", "VSS", "nfet_01v8"),
    "MSINKA": ("FOLDA", "NBIAS", "VSS", "VSS", "nfet_01v8"),
    "MSINKB": ("FOLDB", "NBIAS", "VSS", "VSS", "nfet_01v8"),
    "MCASNA": ("MIRROR", "NCAS", "FOLDA", "VSS", "nfet_01v8"),
    "MCASNB": ("FIRST", "NCAS", "FOLDB", "VSS", "nfet_01v8"),
    "MCASPA": ("MIRROR", "PCAS", "UPPERA", "VDD", "pfet_01v8"),
    "MCASPB": ("FIRST", "PCAS", "UPPERB", "VDD", "pfet_01v8"),
    "MLOADA": ("UPPERA", "MIRROR", "VDD", "VDD", "pfet_01v8"),
    "MLOADB": ("UPPERB", "MIRROR", "VDD", "VDD", "pfet_01v8"),
    "MOUT": ("OUT", "FIRST", "VDD", "VDD", "pfet_01v8"),
    "MSINKO": ("OUT", "NOUT", "VSS", "VSS", "nfet_01v8"),
    "MDECAP": ("VSS", "NOUT", "VSS", "VSS", "nfet_01v8"),
}
PAIR = {"G_A": "INN", "G_B": "INP", "D_A": "FOLDA", "D_B": "FOLDB", "S": "TAIL",
        "BODYA": "TRIM", "BODYB": "TRIMREF", "VSS": "VSS"}


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    folder = tmp_path_factory.mktemp("build")
    print(f"netlisting bufcore from {SIZES}", flush=True)
    cells.build_netlist("bufcore", folder, SIZES)
    return folder


@pytest.fixture(scope="module")
def netlist(build):
    return (build / "netlist" / "bufcore.spice").read_text()


def body(text):
    """Lines between .subckt and .ends, without comments."""
    lines = text.split(".subckt bufcore ", 1)[1].split("\n.ends", 1)[0].splitlines()[1:]
    return [line for line in lines if not line.startswith(("*", "+"))]


def changed(tmp_path, old, new):
    text = SIZES.read_text()
    assert old in text
    path = tmp_path / "sizes.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def pair_device(text):
    nets, model, parameters = instances(text)["XMA"]
    assert (nets, model) == (["D_A", "G_A", "S", "BODYA"], "sky130_fd_pr__pfet_01v8")
    return parameters["L"], parameters["W"], parameters["m"]


def test_ports_in_order(netlist):
    assert f".subckt bufcore {PORTS}\n" in netlist
    assert cells.cell("bufcore").ports == tuple(PORTS.split())


def test_every_device_has_its_nets_and_sizes(netlist):
    sizes = tomllib.loads(SIZES.read_text())["device"]
    found = {name[1:]: entry for name, entry in instances(netlist).items() if name.startswith("XM")}
    assert sorted(found) == sorted(DEVICES)
    for name, (drain, gate, source, bulk, model) in DEVICES.items():
        print(f"checking {name}", flush=True)
        size = sizes[name]
        nets, symbol, parameters = found[name]
        assert nets == [drain, gate, source, bulk]
        assert symbol == f"sky130_fd_pr__{model}"
        assert size["model"] == model
        assert float(parameters["L"]) == size["length_um"]
        assert float(parameters["W"]) == size["width_um"]
        assert int(parameters["m"]) == int(parameters["mult"]) == size["fingers"]
        assert parameters["nf"] == "1"


def test_nothing_else_in_the_netlist(netlist):
    names = sorted(line.split()[0] for line in body(netlist))
    assert names == sorted([f"X{name}" for name in DEVICES] + ["XRZERO", "XCMILLER", "XPAIR"])


def test_resistor_line(netlist):
    nets, model, parameters = instances(netlist)["XRZERO"]
    assert (nets, model) == (["FIRST", "COMP", "VSS"], "sky130_fd_pr__res_xhigh_po_0p35")
    assert (parameters["L"], parameters["mult"], parameters["m"]) == ("2", "1", "1")


def test_capacitor_line(netlist):
    nets, model, parameters = instances(netlist)["XCMILLER"]
    assert (nets, model) == (["COMP", "OUT"], "sky130_fd_pr__cap_mim_m3_1")
    assert (parameters["W"], parameters["L"], parameters["MF"], parameters["m"]) == ("30", "30", "1", "1")


def test_trimpair_is_called_with_its_ports_in_order(netlist):
    nets = " ".join(PAIR[port] for port in trimpair.PORTS)
    assert f"XPAIR {nets} trimpair\n" in netlist
    assert "INN INP FOLDA FOLDB TAIL TRIM TRIMREF VSS" == nets
    assert ".subckt trimpair" not in netlist


def test_symbols_hold_the_ports_in_order(build):
    for name, ports in (("trimpair", trimpair.PORTS), ("bufcore", tuple(PORTS.split()))):
        text = (build / "xschem" / f"{name}.sym").read_text()
        assert tuple(re.findall(r"^B 5 .*\{name=(\w+) dir=inout\}$", text, re.M)) == ports
        assert "spice_primitive=true" in text


def test_command_writes_bufcore_and_trimpair_from_one_sizes_file(tmp_path, capsys):
    build = tmp_path / "build"
    assert main(["--spec", str(SPEC), "--build", str(build), "netlist", "trimpair", "bufcore",
                 "--sizes", str(SIZES)]) == 0
    out = capsys.readouterr().out
    print(out, flush=True)
    assert f"bufcore: wrote {build / 'netlist' / 'bufcore.spice'}" in out
    pair = (build / "netlist" / "trimpair.spice").read_text()
    assert pair_device(pair) == ('1', '10', '4')


def test_default_sizes_file_sizes_trimpair(tmp_path, monkeypatch, capsys):
    (tmp_path / "design").mkdir()
    sizes = changed(tmp_path, "width_um = 40.0\nlength_um = 1.0\nfingers = 4",
                    "width_um = 20.0\nlength_um = 2.0\nfingers = 8")
    sizes.rename(tmp_path / "design" / "sizes.toml")
    monkeypatch.chdir(tmp_path)
    assert main(["--spec", str(SPEC), "netlist", "trimpair"]) == 0
    pair = (tmp_path / "build" / "netlist" / "trimpair.spice").read_text()
    assert pair_device(pair) == ('2', '2.5', '8')


def test_pair_option_still_sizes_trimpair(tmp_path):
    build = tmp_path / "build"
    assert main(["--spec", str(SPEC), "--build", str(build), "netlist", "trimpair", "--pair", "80/1/8",
                 "--sizes", str(SIZES)]) == 0
    pair = (build / "netlist" / "trimpair.spice").read_text()
    assert pair_device(pair) == ('1', '10', '8')


def test_pair_option_that_differs_from_the_sizes_of_bufcore_writes_nothing(tmp_path, capsys):
    build = tmp_path / "build"
    assert main(["--spec", str(SPEC), "--build", str(build), "netlist", "trimpair", "bufcore",
                 "--pair", "80/1/8", "--sizes", str(SIZES)]) == 1
    assert "--pair differs from the [pair]" in capsys.readouterr().err
    assert not build.exists()


def test_command_without_a_sizes_file_writes_nothing(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert main(["--spec", str(SPEC), "netlist", "trimpair", "bufcore"]) == 1
    assert "design/sizes.toml: no such sizes file" in capsys.readouterr().err
    assert not (tmp_path / "build").exists()


def test_bad_sizes_file_writes_nothing(tmp_path, capsys):
    sizes = changed(tmp_path, "[device.MOUT]", "[device.MOUTPUT]")
    build = tmp_path / "build"
    assert main(["--spec", str(SPEC), "--build", str(build), "netlist", "nfetrow", "bufcore",
                 "--sizes", str(sizes)]) == 1
    assert "no [device.MOUT]" in capsys.readouterr().err
    assert not build.exists()


def test_bufcore_has_no_layout(tmp_path, capsys):
    assert "bufcore" not in parser().parse_args(["layout"]).cells
    assert main(["--spec", str(SPEC), "--build", str(tmp_path / "build"), "layout", "bufcore",
                 "--sizes", str(SIZES)]) == 1
    assert "bufcore has no layout yet" in capsys.readouterr().err


def test_sizes_file_loads():
    sizes = cells.load_sizes(SIZES)
    assert sizes.find("device", "MOUT", "pfet_01v8") == cells.Size("pfet_01v8", 10000, 500, 6)
    assert sizes.find("resistor", "RZERO", "res_xhigh_po_0p35") == cells.Size("res_xhigh_po_0p35", 350, 2000)
    assert sizes.pair_size() == trimpair.PairSize(width_nm=40000, length_nm=1000, fingers=4)


@pytest.mark.parametrize("old, new", [
    ("width_um = 8.0\nlength_um = 4.0\nfingers = 2", "width_um = 0.42\nlength_um = 0.15\nfingers = 2"),
    ("[device.MBIASN]\nmodel = \"nfet_01v8\"\nwidth_um = 1.0\nlength_um = 2.0",
     "[device.MBIASN]\nmodel = \"nfet_01v8\"\nwidth_um = 0.42\nlength_um = 0.15"),
    ("[resistor.RZERO]\nmodel = \"res_xhigh_po_0p35\"\nwidth_um = 0.35\nlength_um = 2.0",
     "[resistor.RZERO]\nmodel = \"res_xhigh_po_0p35\"\nwidth_um = 0.35\nlength_um = 0.5"),
    ("width_um = 30.0\nlength_um = 30.0", "width_um = 2.0\nlength_um = 30.0"),
    ("width_um = 40.0\nlength_um = 1.0\nfingers = 4", "width_um = 1.68\nlength_um = 0.15\nfingers = 4"),
], ids=["pfet at the minimum", "nfet at the minimum", "resistor at the minimum", "capacitor at both limits",
        "pair at the minimum"])
def test_sizes_at_the_kit_limits_load(tmp_path, old, new):
    cells.load_sizes(changed(tmp_path, old, new))


@pytest.mark.parametrize("old, new, message", [
    ("[device.MOUT]", "[device.MOUTPUT]", "no [device.MOUT]"),
    ("[resistor.RZERO]", "[resistor.RNULL]", "no [resistor.RZERO]"),
    ("[capacitor.CMILLER]", "[capacitor.CCOMP]", "no [capacitor.CMILLER]"),
    ("[pair]", "[pairs]", "no [pair]"),
    ("[device.MREF]\nmodel = \"pfet_01v8\"", "[device.MREF]\nmodel = \"nfet_01v8\"",
     "[device.MREF] model is nfet_01v8, not pfet_01v8"),
    ("[device.MREF]\nmodel = \"pfet_01v8\"", "[device.MREF]\nmodel = \"nokit_pfet\"",
     "model 'nokit_pfet' is not one of nfet_01v8, pfet_01v8"),
    ("width_um = 8.0\nlength_um = 4.0\nfingers = 2", "width_um = 8.0025\nlength_um = 4.0\nfingers = 2",
     "[device.MREF] width_um = 8.0025 is off the 0.005 um grid"),
    ("width_um = 8.0\nlength_um = 4.0\nfingers = 2", "width_um = 8.0\nlength_um = 4.003\nfingers = 2",
     "[device.MREF] length_um = 4.003 is off the 0.005 um grid"),
    ("width_um = 8.0\nlength_um = 4.0\nfingers = 2", "width_um = 0.415\nlength_um = 4.0\nfingers = 2",
     "width_um = 0.415 is below the kit's minimum of 0.42 um for pfet_01v8"),
    ("width_um = 8.0\nlength_um = 4.0\nfingers = 2", "width_um = 8.0\nlength_um = 0.145\nfingers = 2",
     "length_um = 0.145 is below the kit's minimum of 0.15 um for pfet_01v8"),
    ("[device.MBIASN]\nmodel = \"nfet_01v8\"\nwidth_um = 1.0\nlength_um = 2.0",
     "[device.MBIASN]\nmodel = \"nfet_01v8\"\nwidth_um = 0.415\nlength_um = 2.0",
     "width_um = 0.415 is below the kit's minimum of 0.42 um for nfet_01v8"),
    ("[device.MBIASN]\nmodel = \"nfet_01v8\"\nwidth_um = 1.0\nlength_um = 2.0",
     "[device.MBIASN]\nmodel = \"nfet_01v8\"\nwidth_um = 1.0\nlength_um = 0.145",
     "length_um = 0.145 is below the kit's minimum of 0.15 um for nfet_01v8"),
    ("width_um = 0.35\nlength_um = 2.0", "width_um = 0.355\nlength_um = 2.0",
     "width_um = 0.355 is not 0.35 um, the only width of res_xhigh_po_0p35"),
    ("width_um = 0.35\nlength_um = 2.0", "width_um = 0.35\nlength_um = 0.495",
     "length_um = 0.495 is below the kit's minimum of 0.5 um for res_xhigh_po_0p35"),
    ("width_um = 30.0\nlength_um = 30.0", "width_um = 1.995\nlength_um = 30.0",
     "width_um = 1.995 is below the kit's minimum of 2 um for cap_mim_m3_1"),
    ("width_um = 30.0\nlength_um = 30.0", "width_um = 30.0\nlength_um = 30.005",
     "length_um = 30.005 is above the kit's maximum of 30 um for cap_mim_m3_1"),
    ("width_um = 40.0\nlength_um = 1.0\nfingers = 4", "width_um = 40.0\nlength_um = 1.0\nfingers = 6",
     "[pair] fingers must be a multiple of 4"),
    ("width_um = 40.0\nlength_um = 1.0\nfingers = 4", "width_um = 1.66\nlength_um = 1.0\nfingers = 4",
     "[pair] fingers of 0.415 um are below the kit's minimum of 0.42 um for pfet_01v8"),
    ("width_um = 8.0\nlength_um = 4.0\nfingers = 2", "width_um = 8.0\nlength_um = 4.0\nfingers = 0",
     "fingers is not a whole number of at least 1: 0"),
    ("width_um = 8.0\nlength_um = 4.0\nfingers = 2", "width_um = 8.0\nlength_um = 4.0\nfingers = 2.5",
     "fingers is not a whole number of at least 1: 2.5"),
    ("width_um = 8.0\nlength_um = 4.0\nfingers = 2", "width_um = \"8\"\nlength_um = 4.0\nfingers = 2",
     "[device.MREF] width_um is not a number: '8'"),
    ("width_um = 8.0\nlength_um = 4.0\nfingers = 2", "width_um = 8.0\nfingers = 2",
     "[device.MREF] has no length_um"),
    ("width_um = 8.0\nlength_um = 4.0\nfingers = 2", "width_um = 8.0\nlength_um = 4.0\nfingers = 2\nlenght_um = 4.0",
     "[device.MREF] has an unknown key lenght_um"),
    ("[device.MREF]", "[device.MREF", "not valid TOML"),
])
def test_bad_sizes_fail(tmp_path, old, new, message):
    print(f"expecting: {message}", flush=True)
    with pytest.raises(cells.CellError) as error:
        cells.build_netlist("bufcore", tmp_path / "build", changed(tmp_path, old, new))
    assert message in str(error.value)
    assert not (tmp_path / "build").exists()


def test_missing_sizes_file_fails(tmp_path):
    with pytest.raises(cells.CellError, match="no such sizes file"):
        cells.build_netlist("bufcore", tmp_path / "build", tmp_path / "nothing.toml")


def test_missing_symbol_fails(tmp_path, monkeypatch):
    body = ('out=""; while [ $# -gt 1 ]; do [ "$1" = -o ] && out=$2; [ "$1" = -N ] && name=$2; shift; done\n'
            'printf ".subckt bufcore VDD\\n*  XPAIR -  trimpair  IS MISSING !!!!\\n.ends\\n" > "$out/$name"\n')
    path = tmp_path / "xschem"
    path.write_text("#!/bin/sh\n" + body)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(schematic.NetlistError, match="no symbol for an instance of bufcore.sch"):
        cells.build_netlist("bufcore", tmp_path / "build", SIZES)


def test_netlist_does_not_depend_on_the_working_folder(tmp_path, monkeypatch, netlist):
    monkeypatch.chdir(tmp_path)
    text = cells.build_netlist("bufcore", tmp_path / "build", SIZES).read_text()
    assert body(text) == body(netlist)
