"""Trim ladder netlist from a sizes file."""

import os
import re
import shutil
import subprocess
import time
from pathlib import Path

import pytest

from artrim import cells, models, ngspice, predictions
from artrim.cli import main
from artrim.spec import load_spec
from netlist_cases import instances

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "tests" / "cases" / "ladder" / "sizes.toml"
BUFCORE_SIZES = ROOT / "tests" / "cases" / "sizes" / "bufcore.toml"
SPEC = ROOT / "spec.toml"

PORTS = ("VDD VSS S IBIAS CODE[11] CODE[10] CODE[9] CODE[8] CODE[7] CODE[6] CODE[5] CODE[4] CODE[3] CODE[2] "
         "CODE[1] CODE[0] TRIM TRIMREF")
PFET = "sky130_fd_pr__pfet_01v8"
NFET = "sky130_fd_pr__nfet_01v8"

# pieces of the case's sizes: bottom, coarse and fine of 16 steps and 17 overlaps, finer of 15 steps
PIECES = 7 + (16 * 2 + 17 * 1) + (16 * 3 + 17 * 1) + 15 * 3
DUMMIES = {"S": ("0p35", "9.71"), "TOP": ("1p41", "29.38"), "CLOW": ("0p35", "31.75"), "CHIGH": ("0p35", "31.75"),
           "FLOW": ("0p35", "45.2"), "FHIGH": ("0p35", "45.2")}

# the tap nets of each string from the bottom up, with the points that carry another net's name
COARSE_TAPS = ["S"] + [f"C{side}{tap}" for tap in range(17) for side in "LU"]
FINE_TAPS = [f"F{side}{tap}" for tap in range(17) for side in "LU"]
FINER_TAPS = [f"T{tap}" for tap in range(16)]
NAMED = {"CL8": "TRIMREF", "CU16": "TOP", "FL0": "CLOW", "FU16": "CHIGH", "T0": "FLOW", "T15": "FHIGH"}

# tree output: stage, the net of input k, level-1 and level-2 sizes
TREES = {
    "CLOW": ("COARSE", lambda k: f"CL{k}", "MCOARSE1", "MCOARSE2"),
    "CHIGH": ("COARSE", lambda k: f"CU{k + 1}", "MCOARSE1", "MCOARSE2"),
    "FLOW": ("FINE", lambda k: f"FL{k}", "MFINE1", "MFINE2"),
    "FHIGH": ("FINE", lambda k: f"FU{k + 1}", "MFINE1", "MFINE2"),
    "TRIM": ("FINER", lambda k: f"T{k}", "MFINER1", "MFINER2"),
}
STAGE_BITS = {"COARSE": 8, "FINE": 4, "FINER": 0}


def net(point):
    return NAMED.get(point, point)


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    folder = tmp_path_factory.mktemp("build")
    print(f"netlisting trimladder from {SIZES}", flush=True)
    cells.build_netlist("trimladder", folder, SIZES)
    return folder


@pytest.fixture(scope="module")
def netlist(build):
    return (build / "netlist" / "trimladder.spice").read_text()


@pytest.fixture(scope="module")
def found(netlist):
    return instances(netlist)


def body(text):
    """Lines between .subckt and .ends, without comments, continuation lines joined."""
    joined = re.sub(r"\n\+ ?", " ", text)
    lines = joined.split(".subckt trimladder ", 1)[1].split("\n.ends", 1)[0].splitlines()[1:]
    return [line for line in lines if line.strip() and not line.startswith("*")]


def changed(tmp_path, old, new, source=SIZES):
    text = source.read_text()
    assert old in text
    path = tmp_path / "sizes.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def named(found, pattern):
    return {name: entry for name, entry in found.items() if re.fullmatch(pattern, name)}


def test_ports_in_order(netlist):
    header = re.sub(r"\n\+ ?", " ", netlist)
    assert f".subckt trimladder {PORTS}\n" in header
    assert cells.cell("trimladder").ports == tuple(PORTS.split())


def test_device_counts(found):
    switches = named(found, r"XM(CLOW|CHIGH|FLOW|FHIGH|TRIM)_(TAP\d+|GROUP\d)")
    nands = named(found, r"XM(COARSE|FINE|FINER)_(HI|LO)_N\d_(PA|PB|NA|NB)")
    inverters = named(found, r"XMCODE_N\d+_[PN]")
    dummies = named(found, r"XRDUMMY_\w+")
    pieces = {name: entry for name, entry in found.items() if name.startswith("XR") and name not in dummies}
    print(f"{len(switches)} switches, {len(nands)} NAND2 devices, {len(inverters)} inverter devices, "
          f"{len(pieces)} resistor pieces, {len(dummies)} dummies", flush=True)

    assert len(switches) == 5 * (16 + 4)
    assert all(entry[1] == PFET and entry[0][3] == "VDD" for entry in switches.values())
    assert len(nands) == 3 * 8 * 4
    assert sorted(entry[1] for entry in nands.values()) == [NFET] * 48 + [PFET] * 48
    assert len(inverters) == 12 * 2
    assert sorted(entry[1] for entry in inverters.values()) == [NFET] * 12 + [PFET] * 12
    assert len(pieces) == PIECES
    assert len(dummies) == 6
    assert len(found) == 1 + len(switches) + len(nands) + len(inverters) + len(pieces) + len(dummies)
    assert "XMTRIMSOURCE" in found


def test_every_instance_name_is_unique(netlist):
    names = [line.split()[0] for line in body(netlist)]
    assert len(names) == len(set(names)) == 1 + 100 + 96 + 24 + PIECES + 6


def test_devices_have_their_sizes(found):
    sizes = cells.load_ladder(SIZES).devices
    kinds = {r"XMTRIMSOURCE": "MTRIMSOURCE", r"XM.*_(PA|PB)": "MNANDP", r"XM.*_(NA|NB)": "MNANDN",
             r"XMCODE_N\d+_P": "MINVP", r"XMCODE_N\d+_N": "MINVN"}
    for output, (_, _, first, second) in TREES.items():
        kinds[rf"XM{output}_TAP\d+"] = first
        kinds[rf"XM{output}_GROUP\d"] = second
    for name, (nets, model, parameters) in found.items():
        if name.startswith("XR"):
            continue
        matches = [size for pattern, size in kinds.items() if re.fullmatch(pattern, name)]
        assert len(matches) == 1, name
        size = sizes[matches[0]]
        assert model == f"sky130_fd_pr__{size.model}", name
        assert parameters["L"] == cells.microns(size.length_nm), name
        assert parameters["W"] == cells.microns(size.width_nm), name
        assert parameters["m"] == parameters["mult"] == str(size.fingers), name
        assert parameters["nf"] == "1", name


def test_trim_source_drives_the_top_from_ibias(found):
    nets, model, parameters = found["XMTRIMSOURCE"]
    assert (nets, model) == (["TOP", "IBIAS", "VDD", "VDD"], PFET)
    assert (parameters["L"], parameters["W"], parameters["m"]) == ("8", "2.5", "1")


def chain(found, start):
    """Nets and resistor pieces from start up, each piece from its M end to its P end."""
    upward = {}
    for name, (nets, model, parameters) in found.items():
        if name.startswith("XR") and not name.startswith("XRDUMMY"):
            low, high, bulk = nets
            assert bulk == "VSS", name
            assert low not in upward, f"two pieces leave {low}"
            upward[low] = (high, model.removeprefix("sky130_fd_pr__res_xhigh_po_"), parameters["L"])
    nets, pieces = [start], []
    while nets[-1] in upward:
        high, model, length = upward[nets[-1]]
        nets.append(high)
        pieces.append((model, length))
    return nets, pieces


def segments(found, taps):
    """Pieces between neighbouring taps of the string that starts at the first."""
    print(f"tracing the string from {net(taps[0])} to {net(taps[-1])}", flush=True)
    nets, pieces = chain(found, net(taps[0]))
    where = [nets.index(net(tap)) for tap in taps]
    assert where == sorted(where), [net(tap) for tap in taps]
    assert where[-1] == len(nets) - 1, f"the string goes on above {net(taps[-1])} to {nets[-1]}"
    return [pieces[low:high] for low, high in zip(where, where[1:])]


def test_coarse_string_from_s_to_top(found):
    parts = segments(found, COARSE_TAPS)
    assert parts[0] == [("0p35", "9.71")] * 7
    assert parts[1::2] == [[("1p41", "1.79")]] * 17
    assert parts[2::2] == [[("1p41", "29.38")] * 2] * 16
    assert net("CU16") == "TOP"


def test_trimref_is_the_lower_point_of_coarse_tap_8(found):
    nets, _ = chain(found, "S")
    assert nets.count("TRIMREF") == 1
    position = nets.index("TRIMREF")
    assert nets[position - 2] == "CU7" and nets[position + 1] == "CU8"
    assert "CL8" not in nets
    assert found["XMCLOW_TAP8"][0][2] == "TRIMREF"


def test_fine_string_from_clow_to_chigh(found):
    parts = segments(found, FINE_TAPS)
    assert parts[0::2] == [[("0p35", "6.1")]] * 17
    assert parts[1::2] == [[("0p35", "31.75")] * 3] * 16


def test_finer_string_from_flow_to_fhigh(found):
    assert segments(found, FINER_TAPS) == [[("0p35", "45.2")] * 3] * 15


def test_dummies_sit_on_the_ends_of_the_strings(found):
    for end, (model, length) in DUMMIES.items():
        nets, symbol, parameters = found[f"XRDUMMY_{end}"]
        assert (nets, symbol) == ([end, end, "VSS"], f"sky130_fd_pr__res_xhigh_po_{model}")
        assert parameters["L"] == length, end


@pytest.mark.parametrize("output", TREES)
def test_tree_traced_from_the_netlist(found, output):
    stage, tap, first, second = TREES[output]
    select = re.compile(rf"{stage}_(HI|LO)_N\d")
    switches = [nets for name, (nets, model, parameters) in found.items()
                if model == PFET and select.fullmatch(nets[1])]
    print(f"tracing {output} through {len(switches)} switches of the {stage.lower()} stage", flush=True)

    def paths(start):
        """Every chain of switches from start, source to drain, to a net that no switch leaves."""
        leaving = [nets for nets in switches if nets[2] == start]
        if not leaving:
            return [[start]]
        return [[start, nets[1], *rest] for nets in leaving for rest in paths(nets[0])]

    for k in range(16):
        found_paths = paths(net(tap(k)))
        assert found_paths == [[net(tap(k)), f"{stage}_LO_N{k % 4}", f"{output}_G{k // 4}", f"{stage}_HI_N{k // 4}",
                                output]], k
        touching = [nets for nets in switches if net(tap(k)) in (nets[0], nets[2])]
        assert len(touching) == 1, k


def test_predecoders_are_drawn_from_the_code_bits(found):
    for stage, low in STAGE_BITS.items():
        for line, bit in (("HI", low + 2), ("LO", low)):
            for number in range(4):
                output = f"{stage}_{line}_N{number}"
                inputs = [f"CODE[{bit + 1}]" if number & 2 else f"CODE_N{bit + 1}",
                          f"CODE[{bit}]" if number & 1 else f"CODE_N{bit}"]
                assert found[f"XM{output}_PA"][0] == [output, inputs[0], "VDD", "VDD"]
                assert found[f"XM{output}_PB"][0] == [output, inputs[1], "VDD", "VDD"]
                assert found[f"XM{output}_NA"][0] == [output, inputs[0], f"{output}_MID", "VSS"]
                assert found[f"XM{output}_NB"][0] == [f"{output}_MID", inputs[1], "VSS", "VSS"]
    for bit in range(12):
        assert found[f"XMCODE_N{bit}_P"][0] == [f"CODE_N{bit}", f"CODE[{bit}]", "VDD", "VDD"]
        assert found[f"XMCODE_N{bit}_N"][0] == [f"CODE_N{bit}", f"CODE[{bit}]", "VSS", "VSS"]


def test_netlist_has_no_ideal_element(netlist):
    lines = body(netlist)
    ideal = [line for line in lines if line[0].upper() in "RCLVIEGFHB"]
    assert not ideal, ideal[:3]
    assert all(line.startswith("X") for line in lines)


def decoder_deck(netlist_path):
    """One model load, then the 16 codes put on all three stages at once."""
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set, so ngspice cannot find the kit's models"
    codes = " ".join(f"code{bit}" for bit in reversed(range(12)))
    lines = [
        "* decoder logic of trimladder at tt and 1.8 V",
        *models.model_cards(load_spec(SPEC).corner("tt")),
        f'.include "{netlist_path}"',
        "VDD vdd 0 1.8",
        "VS s 0 0.9",
        "VBIAS ibias 0 1.8",
        *(f"VCODE{bit} code{bit} 0 0" for bit in reversed(range(12))),
        f"X1 vdd 0 s ibias {codes} trim trimref trimladder",
        ".control",
        "set num_threads=1",
        "foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15",
        "  let bit3 = floor($code / 8)",
        "  let bit2 = floor($code / 4) - 2 * floor($code / 8)",
        "  let bit1 = floor($code / 2) - 2 * floor($code / 4)",
        "  let bit0 = $code - 2 * floor($code / 2)",
    ]
    for low in STAGE_BITS.values():
        lines += [f"  alter vcode{low + bit} dc = 1.8 * bit{bit}" for bit in range(4)]
    probes = [f"v(code{bit})" for bit in range(12)]
    probes += [f"v(x1.{stage.lower()}_{line}_n{number})" for stage in STAGE_BITS for line in ("hi", "lo")
               for number in range(4)]
    lines += ["  op", "  echo code = $code", f"  print {' '.join(probes)}", "end", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_codes(output):
    """Voltages printed after each code, by code."""
    printed, current = {}, None
    for line in output.splitlines():
        match = re.fullmatch(r"code = (\d+)", line.strip())
        if match:
            current = printed.setdefault(int(match[1]), {})
            continue
        match = re.fullmatch(r"(v\([\w.]+\)) = (\S+)", line.strip())
        if match:
            assert current is not None, f"ngspice printed {line} before any code"
            current[match[1]] = float(match[2])
    return printed


def test_decoder_asserts_one_line_of_each_pair_at_every_code(build, tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = tmp_path / "decoder.sp"
    deck.write_text(decoder_deck(build / "netlist" / "trimladder.spice"))
    print(f"running ngspice on {deck}", flush=True)
    started = time.monotonic()
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (tmp_path / "decoder.log").write_text(output)
    print(f"ngspice finished in {time.monotonic() - started:.1f} s with exit {result.returncode}", flush=True)
    assert result.returncode == 0, output
    errors = [line for line in output.splitlines() if ngspice.ERROR.search(line)]
    assert not errors, errors[:5]

    # asserted below 0.2 VDD, released above 0.8 VDD, nothing between
    supply = 1.8
    printed = read_codes(output)
    assert sorted(printed) == list(range(16))
    for code, voltages in printed.items():
        assert len(voltages) == 12 + 24, f"code {code}: {sorted(voltages)}"
        for stage, low in STAGE_BITS.items():
            applied = sum(1 << bit for bit in range(4) if voltages[f"v(code{low + bit})"] > supply / 2)
            assert applied == code, f"{stage} stage got {applied}, not {code}"
            for line, expected in (("hi", code >> 2), ("lo", code & 3)):
                levels = [voltages[f"v(x1.{stage.lower()}_{line}_n{number})"] for number in range(4)]
                asserted = [number for number, level in enumerate(levels) if level < 0.2 * supply]
                released = [number for number, level in enumerate(levels) if level > 0.8 * supply]
                print(f"code {code:2d} {stage.lower():6s} {line.upper()}_N: "
                      f"{' '.join(f'{level:.3f}' for level in levels)}", flush=True)
                assert asserted == [expected], f"code {code}, {stage} {line}: asserted {asserted}"
                assert len(released) == 3, f"code {code}, {stage} {line}: {levels}"


def test_command_writes_the_trimladder_netlist(tmp_path, capsys):
    build = tmp_path / "build"
    assert main(["--spec", str(SPEC), "--build", str(build), "netlist", "trimladder", "--sizes", str(SIZES)]) == 0
    out = capsys.readouterr().out
    print(out, flush=True)
    assert f"trimladder: wrote {build / 'netlist' / 'trimladder.spice'}" in out
    assert (build / "xschem" / "trimladder.sym").is_file()


def test_netlist_does_not_depend_on_the_working_folder(tmp_path, monkeypatch, netlist):
    monkeypatch.chdir(tmp_path)
    text = cells.build_netlist("trimladder", tmp_path / "build", SIZES).read_text()
    assert body(text) == body(netlist)


def test_one_sizes_file_sizes_bufcore_and_the_ladder(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text(BUFCORE_SIZES.read_text() + "\n" + SIZES.read_text())
    assert cells.load_sizes(path).find("resistor", "RZERO", "res_xhigh_po_0p35").length_nm == 2000
    cells.bufcore_context(path)
    assert cells.load_ladder(path).devices["MTRIMSOURCE"] == cells.Size("pfet_01v8", 2500, 8000, 1)


def test_sizes_file_loads():
    ladder = cells.load_ladder(SIZES)
    assert ladder.devices["MINVN"] == cells.Size("nfet_01v8", 420, 150, 1)
    assert ladder.strings["bottom"]["segment"] == cells.Segment("res_xhigh_po_0p35", 350, 9710, 7)
    assert ladder.strings["coarse"] == {"step": cells.Segment("res_xhigh_po_1p41", 1410, 29380, 2),
                                        "overlap": cells.Segment("res_xhigh_po_1p41", 1410, 1790, 1)}
    assert ladder.strings["finer"] == {"step": cells.Segment("res_xhigh_po_0p35", 350, 45200, 3)}


COARSE = 'model = "res_xhigh_po_1p41"\nwidth_um = 1.41\nstep_length_um = 29.38'


@pytest.mark.parametrize("old, new", [
    (COARSE, 'model = "res_xhigh_po_0p35"\nwidth_um = 0.35\nstep_length_um = 29.38'),
    (COARSE, 'model = "res_xhigh_po_0p69"\nwidth_um = 0.69\nstep_length_um = 29.38'),
    (COARSE, 'model = "res_xhigh_po_2p85"\nwidth_um = 2.85\nstep_length_um = 29.38'),
    (COARSE, 'model = "res_xhigh_po_5p73"\nwidth_um = 5.73\nstep_length_um = 29.38'),
    ("overlap_length_um = 1.79", "overlap_length_um = 0.5"),
    ("step_length_um = 29.38", "step_length_um = 100.0"),
    ("width_um = 2.5\nlength_um = 8.0", "width_um = 0.42\nlength_um = 0.15"),
], ids=["0p35", "0p69", "2p85", "5p73", "resistor at the minimum", "resistor at the maximum", "pfet at the minimum"])
def test_ladder_sizes_at_the_kit_limits_load(tmp_path, old, new):
    cells.load_ladder(changed(tmp_path, old, new))


INVN = '[ladder.device.MINVN]\nmodel = "nfet_01v8"\nwidth_um = 0.42\nlength_um = 0.15\nfingers = 1\n'


@pytest.mark.parametrize("old, new, message", [
    (INVN, "", "no [ladder.device.MINVN]"),
    ("[ladder.string.finer]", "[ladder.string.finest]", "no [ladder.string.finer]"),
    (INVN, INVN + "\n[ladder.device.MEXTRA]\n" + INVN.split("\n", 1)[1], "[ladder.device] has an unknown table MEXTRA"),
    ("width_um = 2.5\nlength_um = 8.0\nfingers = 1", "width_um = 2.5\nlength_um = 8.0",
     "[ladder.device.MTRIMSOURCE] has no fingers"),
    ("step_length_um = 31.75\nstep_pieces = 3\n", "step_length_um = 31.75\n",
     "[ladder.string.fine] has no step_pieces"),
    ("reference_tap = 8\n", "", "[ladder] has no reference_tap"),
    ("reference_tap = 8\n", "reference_tap = 8\nsteps = 16\n", "[ladder] has an unknown key steps"),
    ("step_length_um = 45.2\nstep_pieces = 3", "step_length_um = 45.2\nstep_pieces = 3\noverlap_length_um = 1.0",
     "[ladder.string.finer] has an unknown key overlap_length_um"),
    ("step_length_um = 29.38", "step_length_um = 29.383",
     "[ladder.string.coarse] step_length_um = 29.383 is off the 0.005 um grid"),
    ("width_um = 2.0\nlength_um = 0.15", "width_um = 2.002\nlength_um = 0.15",
     "[ladder.device.MCOARSE1] width_um = 2.002 is off the 0.005 um grid"),
    ("overlap_length_um = 1.79", "overlap_length_um = 0.495",
     "[ladder.string.coarse] overlap_length_um = 0.495 is below the kit's minimum of 0.5 um for res_xhigh_po_1p41"),
    ("length_um = 9.71", "length_um = 0.495",
     "[ladder.string.bottom] length_um = 0.495 is below the kit's minimum of 0.5 um for res_xhigh_po_0p35"),
    ("step_length_um = 45.2", "step_length_um = 100.005",
     "[ladder.string.finer] step_length_um = 100.005 is above the kit's maximum of 100 um for res_xhigh_po_0p35"),
    ("width_um = 2.5\nlength_um = 8.0", "width_um = 2.5\nlength_um = 0.145",
     "[ladder.device.MTRIMSOURCE] length_um = 0.145 is below the kit's minimum of 0.15 um for pfet_01v8"),
    ("width_um = 1.41\n", "width_um = 1.415\n",
     "[ladder.string.coarse] width_um = 1.415 is not 1.41 um, the only width of res_xhigh_po_1p41"),
    (COARSE, COARSE.replace("1p41", "nokit"),
     "[ladder.string.coarse] model 'res_xhigh_po_nokit' is not one of res_xhigh_po_0p35, res_xhigh_po_0p69"),
    ('[ladder.device.MNANDN]\nmodel = "nfet_01v8"', '[ladder.device.MNANDN]\nmodel = "pfet_01v8"',
     "[ladder.device.MNANDN] model is pfet_01v8, not nfet_01v8"),
    ('[ladder.device.MINVP]\nmodel = "pfet_01v8"', '[ladder.device.MINVP]\nmodel = "res_xhigh_po_0p35"',
     "[ladder.device.MINVP] model 'res_xhigh_po_0p35' is not one of nfet_01v8, pfet_01v8"),
    ("width_um = 2.5\nlength_um = 8.0\nfingers = 1", "width_um = 2.5\nlength_um = 8.0\nfingers = 1.5",
     "[ladder.device.MTRIMSOURCE] fingers is not a whole number of at least 1: 1.5"),
    ("pieces = 7", "pieces = 0", "[ladder.string.bottom] pieces is not a whole number of at least 1: 0"),
    ("overlap_pieces = 1\n\n[ladder.string.fine]", "overlap_pieces = \"1\"\n\n[ladder.string.fine]",
     "[ladder.string.coarse] overlap_pieces is not a whole number of at least 1: '1'"),
    ("bits = [4, 4, 4]", "bits = [5, 4, 3]", "[ladder] bits = [5, 4, 3] is not [4, 4, 4]"),
    ("bits = [4, 4, 4]", "bits = [4.0, 4, 4]", "[ladder] bits = [4.0, 4, 4] is not [4, 4, 4]"),
    ("bits = [4, 4, 4]", "bits = [4, 4, 4, 4]", "[ladder] bits = [4, 4, 4, 4] is not [4, 4, 4]"),
    ("reference_tap = 8", "reference_tap = 7", "[ladder] reference_tap = 7 is not 8"),
    ("[ladder]\n", "[ladder\n", "not valid TOML"),
])
def test_bad_ladder_sizes_fail(tmp_path, old, new, message):
    print(f"expecting: {message}", flush=True)
    path = changed(tmp_path, old, new)
    with pytest.raises(cells.CellError) as error:
        cells.build_netlist("trimladder", tmp_path / "build", path)
    assert message in str(error.value)
    assert str(error.value).startswith(f"{path}: ")
    assert not (tmp_path / "build").exists()


def test_bufcore_sizes_without_a_ladder_fail(tmp_path):
    with pytest.raises(cells.CellError, match=re.escape(f"{BUFCORE_SIZES}: no [ladder]")):
        cells.build_netlist("trimladder", tmp_path / "build", BUFCORE_SIZES)


def test_missing_sizes_file_fails(tmp_path):
    with pytest.raises(cells.CellError, match="no such sizes file"):
        cells.build_netlist("trimladder", tmp_path / "build", tmp_path / "nothing.toml")
