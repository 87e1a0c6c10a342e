"""Table points against direct operating points."""

import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

from artrim import lookup, models, tables
from artrim.ngspice import SPICE_INIT
from artrim.spec import load_spec

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "spec.toml"
TABLES = ROOT / "build" / "tables"
SIGN = {"nfet_01v8": 1, "pfet_01v8": -1}
NODES = ("source", "gate", "drain", "body")
OPERATING_POINT = ("gm", "gmbs", "id") + NODES
FREQUENCY = 1e6  # Hz
TRIM_DENSITY = tables.TRIM_CURRENT_A / tables.TRIM_WIDTH_UM  # A/um, the trimmed input device

# Table name of each quantity
TABLE_NAMES = {"gm/ID": "GM_ID", "gmb/gm": "GMB_GM", "ID": "ID", "CGG": "CGG", "CDD": "CDD"}


@dataclass(frozen=True)
class Point:
    name: str
    device: str
    corner: str
    length: float  # um
    gate: float | None  # V of VGS; None takes the grid VGS nearest the trim density
    drain: float  # V of VDS
    body: float  # V of reverse body bias
    source: float  # V at the source node
    capacitance: bool = False


POINTS = (
    Point("trim", "pfet_01v8", "tt", 1, None, 0.8, 0.06, 1.2),
    Point("strong", "pfet_01v8", "tt", 1, 1.2, 0.4, 0.2, 1.2, capacitance=True),
    Point("nfet", "nfet_01v8", "ss", 0.5, 1.0, 0.6, 0.3, 0.5),
)

CHECKS = (
    [(point.name, quantity, 0.01) for point in POINTS for quantity in ("gm/ID", "gmb/gm", "ID")]
    + [(point.name, quantity, 0.02) for point in POINTS if point.capacitance for quantity in ("CGG", "CDD")]
)


def node_voltages(point, gate):
    """Potential of each terminal, placed around the source node by the device's sign."""
    sign = SIGN[point.device]
    return {"source": point.source, "gate": point.source + sign * gate, "drain": point.source + sign * point.drain,
            "body": point.source - sign * point.body}


def circuit(device, corner, length, width):
    return "\n".join([
        f"* {device} at {corner.name}, L = {length:g} um: direct operating points",
        *models.model_cards(corner),
        f".temp {corner.temp:g}",
        f"xm drain gate source body sky130_fd_pr__{device} l={length:g} w={width:g} nf=1",
        *(f"v{node} {node} 0 dc 0 ac 0" for node in NODES),
        ".end",
    ]) + "\n"


def printed_names(point):
    names = OPERATING_POINT + (("gate_current", "drain_current") if point.capacitance else ())
    return [f"{point.name}_{name}" for name in names]


def commands(point, gate):
    """Control lines of one point: bias, operating point, prints under the point's name."""
    instance = f"@m.xm.msky130_fd_pr__{point.device}"
    lines = [f"alter v{node} dc = {voltage:.6f}" for node, voltage in node_voltages(point, gate).items()]

    # ID is the drain source's current, a route apart from the model's own id.
    lines += [
        "op",
        f"let {point.name}_gm = {instance}[gm]",
        f"let {point.name}_gmbs = {instance}[gmbs]",
        f"let {point.name}_id = {-SIGN[point.device]} * i(vdrain)",
        *(f"let {point.name}_{node} = v({node})" for node in NODES),
        f"print {' '.join(f'{point.name}_{name}' for name in OPERATING_POINT)}",
    ]
    if point.capacitance:
        for node in ("gate", "drain"):
            lines += [
                f"alter v{node} acmag = 1",
                f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                f"let {point.name}_{node}_current = imag(v{node}#branch)",
                f"print {point.name}_{node}_current",
                f"alter v{node} acmag = 0",
            ]
    return lines


def parse(output, expected):
    """Every expected 'name = value' line, once each, as numbers."""
    found = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", output, re.M):
        if name in expected:
            assert name not in found, f"ngspice printed {name} twice"
            try:
                found[name] = float(value)
            except ValueError:
                pytest.fail(f"ngspice printed {name} = {value}, not a number")
    missing = [name for name in expected if name not in found]
    assert not missing, f"ngspice printed no {', '.join(missing)}:\n{output[-3000:]}"
    return found


def grid_index(table, axis, value):
    """Index of a value that must lie on the table's grid, so that no lookup interpolates."""
    place = np.flatnonzero(np.abs(table.axes[axis] - value) < 1e-9)
    assert place.size == 1, f"{axis} {value:g} is not a grid point of {table.path}"
    return int(place[0])


def trim_gate(table, point):
    """Grid VGS whose current density at the point is nearest the trim density."""
    length, drain, body = (grid_index(table, axis, value)
                           for axis, value in (("L", point.length), ("VDS", point.drain), ("VSB", point.body)))
    density = np.asarray(table["ID"], dtype=float)[length, :, drain, body] / table.width
    index = int(np.argmin(np.abs(np.log(density / TRIM_DENSITY))))
    print(f"table point: trim density {TRIM_DENSITY * 1e6:.4f} uA/um, nearest on the grid "
          f"{density[index] * 1e6:.4f} uA/um at VGS {table.axes['VGS'][index]:g}")
    return float(table.axes["VGS"][index])


def direct_values(point, printed):
    gm, gmbs, current = (printed[f"{point.name}_{name}"] for name in ("gm", "gmbs", "id"))
    values = {"gm/ID": gm / current, "gmb/gm": gmbs / gm, "ID": current}

    # A source with 1 V AC on its node delivers -j 2 pi f C into the node.
    if point.capacitance:
        for node, field in (("gate", "CGG"), ("drain", "CDD")):
            values[field] = -printed[f"{point.name}_{node}_current"] / (2 * math.pi * FREQUENCY)
    return values


@pytest.fixture(scope="module")
def points(tmp_path_factory):
    """Bias, table values and direct values of every point, one model load per circuit."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    specification = load_spec(SPEC)
    folder = tmp_path_factory.mktemp("points")

    # tables and gate voltages
    loaded = {}
    gates = {}
    for point in POINTS:
        if (point.device, point.corner) not in loaded:
            loaded[point.device, point.corner] = lookup.load(TABLES, point.device, point.corner, specification)
        table = loaded[point.device, point.corner]
        gates[point.name] = point.gate if point.gate is not None else trim_gate(table, point)
        for axis, value in (("L", point.length), ("VGS", gates[point.name]), ("VDS", point.drain),
                            ("VSB", point.body)):
            grid_index(table, axis, value)

    # One process per circuit, side by side, because a second circuit in one ngspice process loads slowly.
    groups = {}
    for point in POINTS:
        groups.setdefault((point.device, point.corner, point.length), []).append(point)
    processes = []
    for (device, corner, length), members in groups.items():
        run = folder / f"{device}_{corner}_l{length:g}"
        run.mkdir()
        width = loaded[device, corner].width
        lines = [f"* table points of {device} at {corner}", ".control", "set numdgt=10", "source circuit.cir"]
        for point in members:
            lines += commands(point, gates[point.name])
        lines += [".endc", ".end"]
        (run / "circuit.cir").write_text(circuit(device, specification.corner(corner), length, width))
        (run / "points.sp").write_text("\n".join(lines) + "\n")
        (run / ".spiceinit").write_text("\n".join(SPICE_INIT) + "\n")
        processes.append((run, subprocess.Popen(["ngspice", "-b", "points.sp"], cwd=run, stdout=subprocess.PIPE,
                                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, text=True)))
    print(f"table points: {len(POINTS)} points in {len(processes)} ngspice processes")

    # simulate
    output = []
    for run, process in processes:
        text, _ = process.communicate()
        (run / "points.log").write_text(text)
        assert process.returncode == 0, f"ngspice exited {process.returncode}; see {run / 'points.log'}"
        output.append(text)
    printed = parse("\n".join(output), [name for point in POINTS for name in printed_names(point)])

    # Check that every terminal sat where the deck put it.
    for point in POINTS:
        for node, voltage in node_voltages(point, gates[point.name]).items():
            assert printed[f"{point.name}_{node}"] == pytest.approx(voltage, abs=1e-6), f"{point.name} {node}"

    # values
    found = {}
    for point in POINTS:
        table = loaded[point.device, point.corner]
        bias = {"VGS": gates[point.name], "L": point.length, "VDS": point.drain, "VSB": point.body}
        direct = direct_values(point, printed)
        tabled = {quantity: float(table.look_up(TABLE_NAMES[quantity], **bias)) for quantity in direct}
        found[point.name] = (point, gates[point.name], tabled, direct)
    return found


@pytest.mark.parametrize("name, quantity, tolerance", CHECKS)
def test_table_agrees_with_direct_point(points, name, quantity, tolerance):
    point, gate, tabled, direct = points[name]
    error = tabled[quantity] / direct[quantity] - 1
    print(f"table point: {point.device} {point.corner} L {point.length:g} VGS {gate:g} VDS {point.drain:g} "
          f"VSB {point.body:g}: {quantity} table {tabled[quantity]:.5g} direct {direct[quantity]:.5g} "
          f"({100 * error:+.2f} %)")
    assert direct[quantity] > 0, f"{quantity} of the direct point is {direct[quantity]:g}, not positive"
    assert abs(error) <= tolerance
