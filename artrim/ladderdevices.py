"""Characterisation of the ladder's devices."""

import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from artrim import models, ngspice, schematic, sizing

# devices
SOURCE_LENGTH_UM = 8.0  # a long narrow pfet gives tens of nA from the 1 uA reference
SOURCE_WIDTHS_UM = (1.0, 2.0, 3.0, 4.0)
SWITCH_LENGTH_UM = 0.15
SWITCH_WIDTHS_UM = (1.0, 2.0, 4.0)  # switches of the coarse and fine trees, which carry the string currents
FINER_SWITCH_WIDTH_UM = 1.0  # the finer tree carries only leakage
# model and finger width in um of each logic device
LOGIC = {"MNANDP": ("pfet_01v8", 0.84), "MNANDN": ("nfet_01v8", 0.84), "MINVP": ("pfet_01v8", 0.84),
         "MINVN": ("nfet_01v8", 0.42)}
LOGIC_LENGTH_UM = 0.15

# characterisation
TAP_VOLTAGES = tuple(round(0.9 + 0.02 * index, 3) for index in range(36))  # V, 0.9 to 1.6, below every supply
TOP_VOLTAGES = tuple(round(0.9 + 0.01 * index, 3) for index in range(71))  # V, 0.9 to 1.6
LEAK_TEMPERATURES = (27.0, 125.0)
LEAK_TAP = 1.0  # V, the lowest tap, where the junctions see the most reverse bias


class LadderError(sizing.SizingError):
    """No ladder meets the constraints, or its devices could not be characterised."""


@dataclass
class Devices:
    """Tree switches, trim-current sources and junction leakage at one corner, from ngspice."""

    corner: str
    switch: dict = field(default_factory=dict)  # (vdd, width): resistance along TAP_VOLTAGES
    source: dict = field(default_factory=dict)  # (vdd, width): current along TOP_VOLTAGES
    leak: dict = field(default_factory=dict)  # temperature: {width: current, "pair": current}
    logic: float = 0.0  # A, one inverter and one NAND2 in their worst input state

    def switch_resistance(self, width, vdd, voltage):
        return self.interpolate(self.switch[(round(vdd, 3), width)], TAP_VOLTAGES, voltage, "a switch")

    def source_current(self, width, vdd, top):
        return self.interpolate(self.source[(round(vdd, 3), width)], TOP_VOLTAGES, top, "the top of the coarse string")

    def interpolate(self, values, axis, voltage, what):
        """A characterised value at a voltage inside the characterised range."""
        if not axis[0] <= voltage <= axis[-1]:
            raise LadderError(f"{self.corner}: {what} at {voltage:.3f} V lies outside the characterised "
                              f"{axis[0]} V to {axis[-1]} V")
        return float(np.interp(voltage, axis, values))


def junctions(width):
    """Drain and source areas and perimeters of one finger, as the kit's xschem symbols write them."""
    return (f"ad={width * 0.29:.6g} as={width * 0.29:.6g} pd={2 * (width + 0.29):.6g} "
            f"ps={2 * (width + 0.29):.6g}")


def device_context(specification, corner, design, nodes):
    reference = design.device("MREF")
    pair = design.device("MA")
    widths = sorted(set(SWITCH_WIDTHS_UM) | {FINER_SWITCH_WIDTH_UM})
    return {
        "corner": corner.name, "models": models.model_cards(corner),
        "supplies": (specification.supply_min, specification.supply_nominal, specification.supply_max),
        "bias": f"{specification.bias_current:.6g}",
        "reference": {"length": f"{reference.length:g}", "width": f"{reference.width:g}",
                      "fingers": int(reference.fingers)},
        "sources": [{"length": f"{SOURCE_LENGTH_UM:g}", "width": f"{width:g}"} for width in SOURCE_WIDTHS_UM],
        "switches": [{"length": f"{SWITCH_LENGTH_UM:g}", "width": f"{width:g}", "value": width,
                      "junctions": junctions(width)} for width in widths],
        "pair": {"length": f"{pair.length:g}", "width": f"{pair.width:g}", "fingers": int(pair.fingers),
                 "source": f"{nodes['TAIL']:.4f}", "drain": f"{nodes['FOLD']:.4f}",
                 "gate": f"{nodes['OUT']:.4f}", "junctions": junctions(pair.width),
                 "body": f"{nodes['TAIL'] + sizing.TRIM_BOTTOM:.4f}"},
        "logic": {name: {"length": f"{LOGIC_LENGTH_UM:g}", "width": f"{width:g}"}
                  for name, (_, width) in LOGIC.items()},
        "taps": TAP_VOLTAGES, "tops": TOP_VOLTAGES, "temperatures": LEAK_TEMPERATURES, "leak_tap": LEAK_TAP,
    }


def parse_devices(corner, text, widths):
    """The lines that the characterisation deck echoes, into Devices."""
    devices = Devices(corner)
    switches, sources = {}, {}
    for line in text.splitlines():
        words = line.split()
        if len(words) < 2 or words[0] != "ladder-devices" or words[1] not in ("switch", "source", "leak", "logic"):
            continue
        words = words[1:]
        if not all(re.fullmatch(ngspice.NUMBER, word) for word in words[1:]):
            raise LadderError(f"{corner}: unreadable characterisation line: {line.strip()}")
        values = [float(word) for word in words[1:]]
        if words[0] == "switch" and len(values) == 2 + len(widths):
            vdd, voltage = round(values[0], 3), values[1]
            for width, current in zip(widths, values[2:]):
                switches.setdefault((vdd, width), {})[voltage] = 1e-3 / abs(current) if current else math.inf
        elif words[0] == "source" and len(values) == 2 + len(SOURCE_WIDTHS_UM):
            vdd, voltage = round(values[0], 3), values[1]
            for width, current in zip(SOURCE_WIDTHS_UM, values[2:]):
                sources.setdefault((vdd, width), {})[voltage] = abs(current)
        elif words[0] == "logic" and len(values) == 3:
            devices.logic = max(devices.logic, abs(values[2]))
        elif words[0] == "leak" and len(values) == 2 + len(widths):
            leaks = {width: abs(current) for width, current in zip(widths, values[1:-1])}
            leaks["pair"] = abs(values[-1])
            devices.leak[values[0]] = leaks
        else:
            raise LadderError(f"{corner}: characterisation line with {len(values)} numbers: {line.strip()}")
    for table, axis, target in ((switches, TAP_VOLTAGES, devices.switch), (sources, TOP_VOLTAGES, devices.source)):
        for key, points in table.items():
            if len(points) != len(axis):
                raise LadderError(f"{corner}: {len(points)} of {len(axis)} characterisation points for {key}")
            target[key] = np.array([points[voltage] for voltage in axis])
    if not devices.switch or not devices.source or not devices.logic or set(devices.leak) != set(LEAK_TEMPERATURES):
        raise LadderError(f"{corner}: the characterisation printed no switch, source or leakage lines")
    return devices


# The ladder's devices are characterised outside the kit's compatibility mode, as the committed sizes were. In
# that mode the decoders' current comes out about 1 % lower.
def characterise_corner(specification, corner, design, nodes, folder):
    folder = Path(folder) / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    context = device_context(specification, corner, design, nodes)
    output = ""
    for name, leakage in (("devices", False), ("leakage", True)):
        deck = schematic.render("ladder_devices.sp.j2", {**context, "leakage": leakage}, folder / f"{name}.sp")
        output += ngspice.run(deck, LadderError, "ladder-devices: done", start_up=ngspice.ONE_THREAD).output
    return parse_devices(corner.name, output, [switch["value"] for switch in context["switches"]])


def characterise(specification, design, nodes, folder, report=print):
    """The ladder's devices at every corner, one ngspice run per corner side by side."""
    report(f"size: characterising the ladder's devices at {len(specification.corners)} corners")
    with ThreadPoolExecutor(max_workers=min(len(specification.corners), ngspice.cores())) as pool:
        futures = {corner.name: pool.submit(characterise_corner, specification, corner, design, nodes[corner.name],
                                            folder)
                   for corner in specification.corners}
        return {name: future.result() for name, future in futures.items()}
