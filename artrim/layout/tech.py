"""SKY130 layers and drawing rules."""

import os
import re
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

KIT = "sky130A"
LAYER_PROPERTIES = "libs.tech/klayout/tech/sky130A.lyp"
GRID_NM = 5
DATABASE_UNIT_UM = 0.001

# Periphery rules of the kit's rule manual, in nm, named as there
RULES = {
    "nwell.1": 840,        # n-well width
    "nwell.2a": 1270,      # n-well spacing
    "difftap.1": 150,      # diff and tap width
    "difftap.2": 420,      # transistor width, diff width across a gate
    "difftap.3": 270,      # diff and tap spacing
    "difftap.8": 180,      # n-well enclosure of p+ diff
    "difftap.9": 340,      # n+ diff spacing to n-well
    "difftap.10": 180,     # n-well enclosure of n+ tap
    "difftap.11": 130,     # p+ tap spacing to n-well
    "poly.1a": 150,        # poly width
    "poly.2": 210,         # poly spacing
    "poly.4": 75,          # poly on field spacing to diff
    "poly.5": 55,          # poly on field spacing to tap
    "poly.7": 250,         # diff extension beyond gate
    "poly.8": 130,         # poly extension beyond diff
    "psd.5a": 125,         # implant enclosure of diff and tap
    "psd.1": 380,          # implant spacing
    "psd.2": 380,          # implant width
    "licon.1": 170,        # licon size
    "licon.2": 170,        # licon spacing
    "licon.5a": 40,        # diff enclosure of licon
    "licon.5c": 60,        # diff enclosure of licon, one direction
    "licon.7": 120,        # tap enclosure of licon, one direction
    "licon.8": 50,         # poly enclosure of licon
    "licon.8a": 80,        # poly enclosure of licon, one direction
    "licon.9": 235,        # poly licon spacing to p+ diff (with psd.5a)
    "licon.11": 55,        # diff licon spacing to gate
    "licon.13": 90,        # npc spacing to diff licon
    "licon.14": 190,       # poly licon spacing to diff
    "licon.15": 100,       # npc enclosure of poly licon
    "npc.1": 270,          # npc width
    "li.1": 170,           # li1 width
    "li.3": 170,           # li1 spacing
    "li.5": 80,            # li1 enclosure of licon, one direction
    "li.6": 56100,         # li1 area, in nm2
    "ct.1": 170,           # mcon size
    "ct.2": 190,           # mcon spacing
    "m1.1": 140,           # met1 width
    "m1.2": 140,           # met1 spacing
    "m1.4": 30,            # met1 enclosure of mcon
    "m1.5": 60,            # met1 enclosure of mcon, one direction
    "via.1a": 150,         # via size
    "via.2": 170,          # via spacing
    "via.4a": 55,          # met1 enclosure of via
    "via.5a": 85,          # met1 enclosure of via, one direction
    "m2.1": 140,           # met2 width
    "m2.2": 140,           # met2 spacing
    "m2.4": 55,            # met2 enclosure of via
    "m2.5": 85,            # met2 enclosure of via, one direction
}

LAYERS_USED = (
    "nwell.drawing", "diff.drawing", "tap.drawing", "psdm.drawing", "nsdm.drawing",
    "poly.drawing", "licon1.drawing", "npc.drawing", "li1.drawing", "mcon.drawing",
    "met1.drawing", "via.drawing", "met2.drawing",
    "li1.label", "li1.pin", "met1.label", "met1.pin", "met2.label", "met2.pin",
    "prBoundary.boundary",
)


class TechError(Exception):
    """The kit's files cannot serve the layout."""


@dataclass(frozen=True)
class Tech:
    layers: dict
    rules: dict

    def layer(self, name):
        try:
            return self.layers[name]
        except KeyError:
            raise TechError(f"layer {name} is not in the kit's layer map") from None

    def rule(self, name):
        return self.rules[name]


def kit_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TechError("PDK_ROOT is not set")
    path = Path(root) / KIT
    if not path.is_dir():
        raise TechError(f"{path} is not a folder: kit {KIT} is missing under PDK_ROOT")
    return path


def read_layer_map(path):
    """Layer names such as nwell.drawing, with GDS layer and datatype, from KLayout layer properties."""
    path = Path(path)
    if not path.is_file():
        raise TechError(f"layer properties {path} are missing")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise TechError(f"layer properties {path} cannot be read: {error}") from None

    layers = {}
    pattern = re.compile(r"^\s*(\w+\.\w+)\s*-\s*(\d+)/(\d+)\s*$")
    for properties in root.iter("properties"):
        name = properties.findtext("name") or ""
        match = pattern.match(name)
        if match:
            layers[match.group(1)] = (int(match.group(2)), int(match.group(3)))
    if not layers:
        raise TechError(f"layer properties {path} name no layers")
    return layers


def load_tech(kit=None):
    kit = Path(kit) if kit else kit_path()
    layers = read_layer_map(kit / LAYER_PROPERTIES)
    missing = [name for name in LAYERS_USED if name not in layers]
    if missing:
        raise TechError(f"the kit's layer map lacks {', '.join(missing)}")
    return Tech(layers=layers, rules=dict(RULES))
