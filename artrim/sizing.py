"""What the amplifier and ladder sizing share."""

import math
from dataclasses import dataclass

from artrim import curves, lookup
from artrim.layout import tech

GRID_UM = tech.GRID_NM / 1000  # the kit's manufacturing grid
TRIM_BOTTOM = 0.02  # V, bottom of the coarse span above S


class SizingError(Exception):
    """No sizes meet the constraints, or an input is unusable."""


def snap(value, grid=GRID_UM):
    return round(round(value / grid) * grid, 6)


def snap_up(value, grid=GRID_UM):
    return round(math.ceil(value / grid - 1e-9) * grid, 6)


class Corners:
    """Device curves of both types at every corner of the specification."""

    def __init__(self, specification, folder):
        self.specification = specification
        self.devices = {}
        for corner in specification.corners:
            for device in lookup.DEVICES:
                table = lookup.load(folder, device, corner.name, specification)
                self.devices[(device, corner.name)] = curves.Device(table)

    def __call__(self, model, corner):
        return self.devices[(model, corner)]

    def corner(self, name):
        return self.specification.corner(name)


@dataclass
class Constraint:
    name: str
    where: str
    value: float
    limit: float
    kind: str  # min or max
    scale: float
    unit: str

    @property
    def slack(self):
        return (self.value - self.limit) if self.kind == "min" else (self.limit - self.value)

    @property
    def met(self):
        return self.slack >= 0

    def describe(self):
        sign = ">=" if self.kind == "min" else "<="
        return f"{self.name} at {self.where}: {self.value:.4g} {self.unit}, needs {sign} {self.limit:.4g} {self.unit}"


def worst_by_name(constraints):
    """The constraint of least slack under each name, least first."""
    worst = {}
    for constraint in constraints:
        scaled = constraint.slack / constraint.scale
        if constraint.name not in worst or scaled < worst[constraint.name][0]:
            worst[constraint.name] = (scaled, constraint)
    return [constraint for _, constraint in sorted(worst.values(), key=lambda entry: entry[0])]


def check_met(constraints, heading, error=SizingError):
    """Raise with every unmet constraint under a heading, the one of least slack of each name first."""
    unmet = [constraint for constraint in worst_by_name(constraints) if not constraint.met]
    if unmet:
        lines = "\n".join(f"  {constraint.describe()}" for constraint in unmet)
        raise error(f"{heading}:\n{lines}")
