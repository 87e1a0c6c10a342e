"""Device curves from the tables."""

import bisect
import math
from dataclasses import dataclass
from functools import lru_cache

import numpy as np
from artrim import lookup

QUANTITIES = ("GM_ID", "GDS_ID", "GMB_GM", "CGG_W", "CGD_W", "CDD_W")
FLOOR = 1e-12  # A/um, below this the curve is junction leakage


@dataclass(frozen=True)
class Point:
    """One device's ratios at a bias, per um of width where a ratio has W."""

    vgs: float
    density: float
    gm_id: float
    gds_id: float
    gmb_gm: float
    cgg_w: float
    cgd_w: float
    cdd_w: float


class Curve:
    """Ratios along VGS at one length, drain and body voltage on the table's grid."""

    def __init__(self, table, length, drain, body):
        vgs = table.axes["VGS"]
        bias = {"L": length, "VDS": drain, "VSB": body}
        density = np.asarray(table.look_up("ID_W", VGS=vgs, **bias), dtype=float)
        values = {name: np.asarray(table.look_up(name, VGS=vgs, **bias), dtype=float) for name in QUANTITIES}

        # keep the rising part above leakage
        keep = density > FLOOR
        start = int(np.argmax(keep))
        rising = np.concatenate(([True], np.diff(density[start:]) > 0))
        end = start + (int(np.argmin(rising)) if not rising.all() else rising.size)
        self.vgs = vgs[start:end]
        self.density = density[start:end]
        if self.vgs.size < 4:
            raise lookup.TableError(f"{table.device} at {table.corner}: no rising current at L {length:g}, "
                                    f"VDS {drain:g}, VSB {body:g}")
        self.values = {name: value[start:end] for name, value in values.items()}
        self.logs = np.log(self.density)
        self.log_list = self.logs.tolist()
        self.vgs_list = self.vgs.tolist()
        self.rows = np.vstack([self.values[name] for name in QUANTITIES]).T.tolist()
        self.where = f"{table.device} at {table.corner}, L {length:g}, VDS {drain:g}, VSB {body:g}"

    def at_density(self, density):
        if not self.density[0] <= density <= self.density[-1]:
            raise lookup.TableError(f"{self.where}: ID/W {density:.4g} A/um is outside what the table reaches, "
                                    f"{self.density[0]:.4g} to {self.density[-1]:.4g}")
        log = math.log(density)
        upper, weight = self.place(self.log_list, log)
        vgs = self.vgs_list[upper - 1] * (1 - weight) + self.vgs_list[upper] * weight
        return vgs, density, self.along(upper, weight)

    def at_vgs(self, vgs):
        if not self.vgs[0] <= vgs <= self.vgs[-1]:
            raise lookup.TableError(f"{self.where}: VGS {vgs:.4g} V is outside the rising part of the table, "
                                    f"{self.vgs[0]:.4g} to {self.vgs[-1]:.4g}")
        upper, weight = self.place(self.vgs_list, vgs)
        log = self.log_list[upper - 1] * (1 - weight) + self.log_list[upper] * weight
        return vgs, math.exp(log), self.along(upper, weight)

    @staticmethod
    def place(axis, value):
        upper = min(max(bisect.bisect_left(axis, value), 1), len(axis) - 1)
        return upper, (value - axis[upper - 1]) / (axis[upper] - axis[upper - 1])

    def along(self, upper, weight):
        """Every quantity between two of the table's points, linear in log density."""
        low, high = self.rows[upper - 1], self.rows[upper]
        return dict(zip(QUANTITIES, (a + (b - a) * weight for a, b in zip(low, high))))


def neighbours(axis, value, name, where):
    """The grid points either side of a value, and the weight of the upper one."""
    if not axis[0] - lookup.EDGE <= value <= axis[-1] + lookup.EDGE:
        raise lookup.TableError(f"{where}: {name} {value:.4g} V is outside the table, {axis[0]:g} to {axis[-1]:g}")
    value = min(max(value, axis[0]), axis[-1])
    upper = bisect.bisect_left(axis, value)
    if upper == 0:
        return (0, 0), 0.0
    lower = upper - 1
    weight = (value - axis[lower]) / (axis[upper] - axis[lower])
    return (lower, upper), float(weight)


class Device:
    """One device at one corner, with curves cached on the table's grid."""

    def __init__(self, table):
        self.table = table
        self.name = table.device
        self.corner = table.corner
        self.drains = table.axes["VDS"].tolist()
        self.bodies = table.axes["VSB"].tolist()

    @lru_cache(maxsize=None)
    def curve(self, length, drain_index, body_index):
        axes = self.table.axes
        return Curve(self.table, length, float(axes["VDS"][drain_index]), float(axes["VSB"][body_index]))

    def point(self, length, drain, body, density=None, vgs=None):
        """Ratios at a current density or a gate voltage, interpolated between grid curves of VDS and VSB."""
        if (density is None) == (vgs is None):
            raise ValueError("give either density or vgs")
        where = f"{self.name} at {self.corner}, L {length:g}"
        if not self.table.axes["L"][0] <= length <= self.table.axes["L"][-1]:
            raise lookup.TableError(f"{where}: length outside the table")
        drains, drain_weight = neighbours(self.drains, drain, "VDS", where)
        bodies, body_weight = neighbours(self.bodies, body, "VSB", where)

        # blend the four neighbouring curves
        total = {"vgs": 0.0, "log": 0.0}
        total.update({name: 0.0 for name in QUANTITIES})
        for drain_index, drain_share in zip(drains, (1 - drain_weight, drain_weight)):
            for body_index, body_share in zip(bodies, (1 - body_weight, body_weight)):
                share = drain_share * body_share
                if share == 0:
                    continue
                curve = self.curve(length, drain_index, body_index)
                gate, current, values = curve.at_density(density) if density is not None else curve.at_vgs(vgs)
                total["vgs"] += share * gate
                total["log"] += share * math.log(current)
                for name in QUANTITIES:
                    total[name] += share * values[name]
        return Point(vgs=total["vgs"], density=math.exp(total["log"]), gm_id=total["GM_ID"],
                     gds_id=total["GDS_ID"], gmb_gm=total["GMB_GM"], cgg_w=total["CGG_W"],
                     cgd_w=total["CGD_W"], cdd_w=total["CDD_W"])

    @lru_cache(maxsize=4096)
    def diode(self, length, density, body=0.0):
        """A diode-connected device: VDS equal to VGS."""
        vgs = self.point(length, 0.6, body, density=density).vgs
        for _ in range(6):
            vgs = self.point(length, vgs, body, density=density).vgs
        return self.point(length, vgs, body, density=density)
