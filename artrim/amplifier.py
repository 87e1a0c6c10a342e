"""Amplifier sizing."""

import math
from dataclasses import dataclass, field

import numpy as np

from artrim import cells, lookup, resistor
from artrim.sizing import TRIM_BOTTOM, Constraint, Corners, SizingError, check_met, snap, snap_up, worst_by_name

# bias family
UNIT_CURRENT = 0.5e-6  # A, one finger of every IBIAS mirror
SOURCE_LENGTH_UM = 4.0  # PMOS current sources
SOURCE_AMPERES_PER_UM = 2e-8  # weak inversion for the least loss of current at low headroom
TRIM_GUESS = 40e-9  # A, I_L while the amplifier is optimised, before the ladder chooses its source

# input pair
PAIR_LENGTH_UM = 1.0
PAIR_FINGER_UM = 10.0  # the tables' width
PAIR_AMPERES_PER_UM = 4e-8  # weak inversion keeps S low

# folded cascode
SINK_LENGTH_UM = 8.0
SINK_AMPERES_PER_UM = 7e-8  # weak inversion, where a wider sink adds less offset
CASCODE_LENGTH_UM = 0.5  # both cascodes
NMOS_CASCODE_AMPERES_PER_UM = 5e-8
PMOS_CASCODE_AMPERES_PER_UM = 5e-8
LOAD_LENGTH_UM = 2.0  # mirror load
LOAD_AMPERES_PER_UM = 1e-7
FOLD_TARGET = 0.25  # V, sink drains at tt
UPPER_TARGET = 0.3  # V, mirror load source to drain at tt

# output stage
OUTPUT_LENGTH_UM = 0.5
OUTPUT_FINGER_UM = 10.0
OUTPUT_SINK_LENGTH_UM = 1.0
OUTPUT_SINK_AMPERES_PER_UM = 1e-7  # at the bias diode
DECAP_LENGTH_UM = 8.0
DECAP_RATIO = 4.0  # gate capacitance on the output sink's gate over the sink's own
DECAP_DRAIN = 0.02  # V, the first drain voltage of the tables with current; the capacitor has none
MAXIMUM_FINGER_UM = 10.0

# bias diodes for the cascode gates
DIODE_LENGTHS_UM = (1.0, 2.0, 4.0, 8.0)
MINIMUM_WIDTH_UM = cells.LIMITS_NM["nfet_01v8"]["width"][0] / 1000  # the kit's least MOS width
BIN_WIDTH_UM = 7.0  # least finger in the model bin of the tables; narrower fingers differ by tens of mV

# compensation
# cap_mim_m3_1 is Ca (W + dW) (L + dW) in the kit's model, Ca in F/um2 and dW in um
MIM = {"low": (1.78e-15, 0.055), "nominal": (2.0e-15, 0.15), "high": (2.23e-15, 0.245)}
MIM_SIDE_UM = tuple(side / 1000 for side in cells.LIMITS_NM["cap_mim_m3_1"]["width"])  # as the kit draws

# nulling resistor, booked at the resistor model's nominal temperature
RESISTOR_WIDTH_UM = cells.LIMITS_NM["res_xhigh_po_0p35"]["width"][0] / 1000  # drawn
RESISTOR_LENGTH_UM = (cells.LIMITS_NM["res_xhigh_po_0p35"]["length"][0] / 1000, 100.0)

# design margins
SATURATION_MARGIN = 0.05  # V above 2/(gm/ID)
PHASE_RESERVE = 8.0  # degrees above the row, for the poles that the small model leaves out and the layout
FOLD_SHARE = 0.25  # least folded current as a share of the sink current

# offset and drift
DRIFT_TRIM = 5e-3  # V, the trim at which the drift is booked
DRIFT_LIMIT = 60e-6  # V, the amplifier's share
SPAN_SIGMAS = 4.5
MISMATCH = {"nfet_01v8": 3.356e-3, "pfet_01v8": 5.856e-3}  # V um, sw_mm_vth0 of the kit's models

# Junction capacitance of one drain or source per um of finger, with the schematic's default areas; the
# tables leave it out. ngspice 45 gives these at tt with 0.3 V of reverse bias.
JUNCTION_FARADS_PER_UM = {"nfet_01v8": 0.57e-15, "pfet_01v8": 0.48e-15}

SUPPLIES = (1.62, 1.8, 1.98)


@dataclass(frozen=True)
class Size:
    """One device: finger width and length in um, fingers, and its design current in A."""

    model: str
    width: float
    length: float
    fingers: int | float
    current: float = 0.0

    @property
    def total(self):
        return self.width * self.fingers


@dataclass
class Design:
    """Every size of bufcore, and the span that the ladder is to give."""

    devices: dict
    capacitance: float
    capacitor_side: float
    resistance: float
    resistor_length: float
    span: float = 0.06
    tail_current: float = 0.0
    fold_current: float = 0.0
    sink_current: float = 0.0

    def device(self, name):
        return self.devices[name]


@dataclass
class Condition:
    corner: str
    vdd: float
    read: float
    load: str | None

    @property
    def label(self):
        return f"{self.corner} {self.vdd:g} V {self.load or 'no_load'} {self.read * 1000:g} mV"


@dataclass
class Operating:
    """Node voltages, currents and small-signal values of one condition."""

    condition: Condition
    nodes: dict = field(default_factory=dict)
    currents: dict = field(default_factory=dict)
    points: dict = field(default_factory=dict)
    saturation: dict = field(default_factory=dict)
    figures: dict = field(default_factory=dict)


def saturation_voltage(point):
    return 2.0 / point.gm_id


def decibels(value):
    return 20.0 * math.log10(value)


# Equations

def junction(*sizes):
    """Junction capacitance of one diffusion of each device on a node."""
    return sum(JUNCTION_FARADS_PER_UM[size.model] * size.total for size in sizes)


def unity_gain_frequency(gm1, gain2, capacitance):
    """gm1 A2 / (2 pi Cc (1 + A2)), the loop's crossing with a second stage of finite gain."""
    return gm1 * gain2 / (2 * math.pi * capacitance * (1 + gain2))


def output_pole(gm2, conductance2, capacitance1, capacitance2, miller):
    """(gm2 + G2) / (2 pi (C2 + C1 + C1 C2 / Cc)), the split second pole."""
    return (gm2 + conductance2) / (2 * math.pi * (capacitance2 + capacitance1 + capacitance1 * capacitance2 / miller))


def second_stage_gain(gm2, gds2, sink_conductance, load_conductance):
    return gm2 / (gds2 + sink_conductance + load_conductance)


def cascode_resistance(gm, gmb, gds, below):
    """Output resistance of a cascode over a resistance below its source."""
    return (1 + (gm + gmb) * below) / gds + below


def offset_sigma(pair, sink, load):
    """Input-referred offset sigma from three matched pairs, each (sigma of VT, gm over gm1)."""
    return math.sqrt(2 * sum((sigma * ratio) ** 2 for sigma, ratio in (pair, sink, load)))


def threshold_sigma(model, finger, length, fingers=1):
    """Sigma of VT of one device of fingers in parallel; the kit scales nfet_01v8's by its size factors."""
    sigma = MISMATCH[model] / math.sqrt(finger * length * fingers)
    if model == "nfet_01v8":
        sigma *= (0.008 * 8 / length + 0.992) * (0.035 * 7 / finger + 0.965) * (0.001 * 56 / (finger * length) + 0.999)
    return sigma


def finite_gain_drift(low_read, low_gain, high_read, high_gain):
    """Change of V_read / A between the read levels."""
    return low_read / low_gain - high_read / high_gain


def drift_terms(trim, folded_share, gm1, body_effect, gains):
    """Magnitudes of the three drift terms between two read levels at a trim.

    gm1 and body_effect are pairs at the lower and the higher read level, gains a pair of
    (read level, loop gain). The folded-cascode part of the trim scales with 1/gm1.
    """
    tail = trim * folded_share * abs(gm1[0] / gm1[1] - 1)
    body = trim * abs(body_effect[1] / body_effect[0] - 1)
    gain = abs(finite_gain_drift(gains[0][0], gains[0][1], gains[1][0], gains[1][1]))
    return tail, body, gain


@dataclass(frozen=True)
class Loop:
    """Small-signal loop of both stages, solved on the nodes FIRST and OUT at each frequency.

    The first stage drives gm1 into FIRST with G1 and C1. The nulling resistor and the Miller capacitor
    in series, and the output device's gate-drain capacitance, join FIRST to OUT, which holds G2 and C2.
    Above gate_zero, OUT drags the output sink's gate and G2 rises by the coupling. The folding nodes
    add a pole and the mirror a pole with its zero an octave above.
    """

    gm1: float
    conductance1: float
    node1: float
    resistance: float
    miller: float
    bridge: float
    gm2: float
    conductance2: float
    node2: float
    coupling: float = 0.0
    gate_zero: float = math.inf
    fold_pole: float = math.inf
    mirror_pole: float = math.inf

    @property
    def gain(self):
        return self.gm1 * self.gm2 / (self.conductance1 * self.conductance2)

    def response(self, frequency):
        s = 2j * math.pi * frequency
        conductance2 = self.conductance2
        if math.isfinite(self.gate_zero):
            ratio = s / (2 * math.pi * self.gate_zero)
            conductance2 += self.coupling * ratio / (1 + ratio)
        series = s * self.miller / (1 + s * self.miller * self.resistance) + s * self.bridge
        first = self.conductance1 + s * self.node1 + series
        forward = self.gm2 - series
        second = conductance2 + s * self.node2 + series
        value = self.gm1 * forward / (first * second + series * forward)
        if math.isfinite(self.fold_pole):
            value /= 1 + s / (2 * math.pi * self.fold_pole)
        if math.isfinite(self.mirror_pole):
            value *= (1 + s / (4 * math.pi * self.mirror_pole)) / (1 + s / (2 * math.pi * self.mirror_pole))
        return value

    def crossing(self):
        """Unity-gain frequency in Hz and phase margin in degrees, the phase unwrapped from 1 Hz."""
        low, high = 1.0, 1e11
        if abs(self.response(low)) < 1:
            raise SizingError(f"the loop gain {abs(self.response(low)):.3g} is below one")
        for _ in range(60):
            middle = math.sqrt(low * high)
            if abs(self.response(middle)) > 1:
                low = middle
            else:
                high = middle
        frequency = math.sqrt(low * high)
        sweep = np.logspace(0, math.log10(frequency), max(2, int(40 * math.log10(frequency)) + 1))
        phase = np.unwrap(np.angle([self.response(value) for value in sweep]))
        return frequency, 180.0 + math.degrees(phase[-1])


# Operating points

class Amplifier:
    """bufcore at one set of sizes, evaluated from the device curves."""

    def __init__(self, design, corners, specification, trim=None):
        self.design = design
        self.corners = corners
        self.specification = specification
        self.trim = trim

    def trim_current(self, corner, vdd, top):
        """I_L at a corner, supply and voltage of the top of the coarse string; the guess until the ladder is sized."""
        return TRIM_GUESS if self.trim is None else self.trim(corner, vdd, top)

    def point(self, name, corner, drain, body=0.0, current=None, vgs=None):
        size = self.design.device(name)
        device = self.corners(size.model, corner)
        density = None if current is None else current / size.total
        return device.point(size.length, drain, body, density=density, vgs=vgs)

    def current(self, name, corner, vgs, drain, body=0.0):
        size = self.design.device(name)
        point = self.corners(size.model, corner).point(size.length, drain, body, vgs=vgs)
        return point.density * size.total, point

    def diode(self, name, corner, current):
        size = self.design.device(name)
        return self.corners(size.model, corner).diode(size.length, current / size.total)

    def output_gm(self, condition):
        """gm of the output device at a condition, from the bias alone."""
        corner = condition.corner
        reference = self.diode("MREF", corner, self.specification.bias_current)
        fed, _ = self.current("MFEEDO", corner, reference.vgs, condition.vdd - 0.5)
        diode = self.diode("MBIASO", corner, fed)
        sink_current, _ = self.current("MSINKO", corner, diode.vgs, condition.read)
        case = self.specification.load_case(condition.load)
        current = sink_current + condition.read / case.resistance
        output = self.point("MOUT", corner, condition.vdd - condition.read, 0.0, current=current)
        return output.gm_id * current

    def operate(self, condition):
        """Node voltages, currents, saturation margins and small-signal figures at one condition."""
        result = Operating(condition)
        self.bias(result)
        self.first_stage(result)
        load_conductance = self.output_stage(result)
        result.saturation = self.saturation_margins(result)
        self.small_signal(result, load_conductance)
        return result

    def bias(self, result):
        """The reference, the bias diodes fed from it and the PMOS cascode bias."""
        corner, vdd = result.condition.corner, result.condition.vdd
        nodes, currents, points = result.nodes, result.currents, result.points
        bias = self.specification.bias_current

        # reference and bias diodes
        reference = self.diode("MREF", corner, bias)
        source_gate = reference.vgs
        nodes["IBIAS"] = vdd - source_gate
        currents["MREF"] = bias
        points["MREF"] = reference
        gates = {}
        for feed, diode in (("MFEEDN", "MBIASN"), ("MFEEDC", "MBIASC"), ("MFEEDO", "MBIASO")):
            drop = 0.7
            for _ in range(4):
                fed, _ = self.current(feed, corner, source_gate, vdd - drop)
                point = self.diode(diode, corner, fed)
                drop = point.vgs
            currents[feed] = fed
            gates[diode] = point.vgs
            points[diode] = point
        nodes["NBIAS"], nodes["NCAS"], nodes["NOUT"] = gates["MBIASN"], gates["MBIASC"], gates["MBIASO"]

        # PMOS cascode bias
        pcas = vdd - 1.0
        for _ in range(4):
            branch, _ = self.current("MSINKP", corner, nodes["NBIAS"], pcas)
            diode = self.diode("MBIASP", corner, branch)
            pcas = vdd - diode.vgs
        currents["MSINKP"] = branch
        nodes["PCAS"] = pcas

    def first_stage(self, result):
        """The input pair, the folded cascode and the mirror load, solved together by fixed-point iteration."""
        condition = result.condition
        corner, vdd, read = condition.corner, condition.vdd, condition.read
        nodes, currents, points = result.nodes, result.currents, result.points
        span = self.design.span
        source_gate = points["MREF"].vgs
        pcas = nodes["PCAS"]

        body = TRIM_BOTTOM + span / 2
        tail = vdd - read - 1.0
        fold = FOLD_TARGET
        upper = vdd - UPPER_TARGET
        mirror = vdd - 1.0
        for _ in range(20):
            previous = (tail, fold, upper, mirror)
            tail_current, tail_point = self.current("MTAIL", corner, source_gate, vdd - tail)
            trim_current = self.trim_current(corner, vdd, tail + TRIM_BOTTOM + span)
            pair_current = tail_current + trim_current
            pair = self.point("MA", corner, tail - fold, body, current=pair_current / 2)
            tail = read + pair.vgs
            sink_current, sink = self.current("MSINKA", corner, nodes["NBIAS"], fold)
            fold_current = sink_current - pair_current / 2
            if fold_current <= 0:
                raise SizingError(f"{condition.label}: the sinks carry {sink_current * 1e6:.3g} uA, less than "
                                  f"half the pair current {pair_current * 1e6:.3g} uA")
            cascode_n = self.point("MCASNA", corner, mirror - fold, fold, current=fold_current)
            fold = nodes["NCAS"] - cascode_n.vgs
            cascode_p = self.point("MCASPA", corner, upper - mirror, vdd - upper, current=fold_current)
            upper = pcas + cascode_p.vgs
            load = self.point("MLOADA", corner, vdd - upper, 0.0, current=fold_current)
            mirror = vdd - load.vgs
            if max(abs(a - b) for a, b in zip(previous, (tail, fold, upper, mirror))) < 1e-6:
                break

        nodes.update({"TAIL": tail, "FOLD": fold, "UPPER": upper, "MIRROR": mirror, "TOP": tail + TRIM_BOTTOM + span})
        currents.update({"MTAIL": tail_current, "trim": trim_current, "pair": pair_current, "MSINKA": sink_current,
                         "fold": fold_current})
        points.update({"MTAIL": tail_point, "MA": pair, "MSINKA": sink, "MCASNA": cascode_n, "MCASPA": cascode_p,
                       "MLOADA": load})

    def output_stage(self, result):
        """The output device, its sink and the load, and the cascodes on FIRST; the load's conductance."""
        condition = result.condition
        corner, vdd, read = condition.corner, condition.vdd, condition.read
        nodes, currents, points = result.nodes, result.currents, result.points
        fold, upper, fold_current = nodes["FOLD"], nodes["UPPER"], currents["fold"]

        output_sink_current, output_sink = self.current("MSINKO", corner, nodes["NOUT"], read)
        load_current = 0.0
        load_conductance = 0.0
        if condition.load is not None:
            case = self.specification.load_case(condition.load)
            load_conductance = 1.0 / case.resistance
            load_current = read * load_conductance
        output_current = output_sink_current + load_current
        output = self.point("MOUT", corner, vdd - read, 0.0, current=output_current)
        first = vdd - output.vgs
        cascode_n_output = self.point("MCASNB", corner, max(first - fold, 0.0), fold, current=fold_current)
        cascode_p_output = self.point("MCASPB", corner, max(upper - first, 0.0), vdd - upper,
                                      current=fold_current)

        nodes.update({"FIRST": first, "OUT": read})
        currents.update({"MSINKO": output_sink_current, "MOUT": output_current, "load": load_current})
        points.update({"MCASNB": cascode_n_output, "MCASPB": cascode_p_output, "MOUT": output,
                       "MSINKO": output_sink})
        return load_conductance

    @staticmethod
    def saturation_margins(result):
        """Drain-source voltage above 2/(gm/ID) of each device in the signal path."""
        vdd = result.condition.vdd
        nodes, points = result.nodes, result.points
        tail, fold, upper, mirror, first = (nodes[name] for name in ("TAIL", "FOLD", "UPPER", "MIRROR", "FIRST"))
        return {
            "MTAIL": (vdd - tail) - saturation_voltage(points["MTAIL"]),
            "MA": (tail - fold) - saturation_voltage(points["MA"]),
            "MSINKA": fold - saturation_voltage(points["MSINKA"]),
            "MCASNA": (mirror - fold) - saturation_voltage(points["MCASNA"]),
            "MCASNB": (first - fold) - saturation_voltage(points["MCASNB"]),
            "MCASPA": (upper - mirror) - saturation_voltage(points["MCASPA"]),
            "MCASPB": (upper - first) - saturation_voltage(points["MCASPB"]),
            "MLOADA": (vdd - upper) - saturation_voltage(points["MLOADA"]),
        }

    def small_signal(self, result, load_conductance):
        """The loop's gains, poles and zeros, its crossing and phase margin, into the figures of the result."""
        design = self.design
        capacitance = self.corners.corner(result.condition.corner)
        gm1, resistance1, gain1 = self.first_stage_gain(result)
        gm2, gain2, conductance2 = self.second_stage_gain(result, load_conductance)
        nodes = self.node_capacitances(result)
        coupling, gate_zero = self.sink_gate(result)

        # loop
        loop_gain = gain1 * gain2
        crossing0 = unity_gain_frequency(gm1, gain2, nodes["miller"])
        pole2 = output_pole(gm2, conductance2, nodes["node1"], nodes["node2"], nodes["miller"])
        loop = Loop(gm1=gm1, conductance1=1 / resistance1, node1=nodes["node1"],
                    resistance=resistor_value(design.resistor_length, capacitance.res),
                    miller=capacitor_value(design.capacitor_side, capacitance.cap), bridge=nodes["bridge"], gm2=gm2,
                    conductance2=conductance2, node2=nodes["node2"], coupling=coupling, gate_zero=gate_zero,
                    fold_pole=nodes["fold_pole"], mirror_pole=nodes["mirror_pole"])
        frequency, margin = loop.crossing()

        points, currents = result.points, result.currents
        result.figures.update({
            "gm1": gm1, "gain1": gain1, "gain2": gain2, "gm2": gm2, "conductance2": conductance2,
            "loop_gain": loop_gain, "gain_db": decibels(loop_gain), "ugf0_hz": crossing0,
            "ugf_hz": frequency, "pm_deg": margin, "output_pole_hz": pole2, "fold_pole_hz": nodes["fold_pole"],
            "mirror_pole_hz": nodes["mirror_pole"], "gate_zero_hz": gate_zero,
            "node1": nodes["node1"], "node2": nodes["node2"], "miller": nodes["miller"],
            "gmb_gm": points["MA"].gmb_gm, "sink_ratio": points["MSINKA"].gm_id * currents["MSINKA"] / gm1,
            "load_ratio": points["MLOADA"].gm_id * currents["fold"] / gm1,
        })

    @staticmethod
    def first_stage_gain(result):
        """gm1, the output resistance of the folded cascode and the first stage's gain."""
        points, currents = result.points, result.currents
        fold_current = currents["fold"]
        half = currents["pair"] / 2
        pair = points["MA"]
        gm1 = pair.gm_id * half
        sink = points["MSINKA"]
        below = 1.0 / (sink.gds_id * currents["MSINKA"] + pair.gds_id * half)
        cascode_n = points["MCASNB"]
        down = cascode_resistance(cascode_n.gm_id * fold_current, cascode_n.gmb_gm * cascode_n.gm_id * fold_current,
                                  cascode_n.gds_id * fold_current, below)
        load = points["MLOADA"]
        cascode_p = points["MCASPB"]
        up = cascode_resistance(cascode_p.gm_id * fold_current, cascode_p.gmb_gm * cascode_p.gm_id * fold_current,
                                cascode_p.gds_id * fold_current, 1.0 / (load.gds_id * fold_current))
        resistance1 = down * up / (down + up)
        return gm1, resistance1, gm1 * resistance1

    @staticmethod
    def second_stage_gain(result, load_conductance):
        """gm2, the second stage's gain and the conductance on OUT."""
        points, currents = result.points, result.currents
        output = points["MOUT"]
        output_current = currents["MOUT"]
        gm2 = output.gm_id * output_current
        gds2 = output.gds_id * output_current
        sink_conductance = points["MSINKO"].gds_id * currents["MSINKO"]
        gain2 = second_stage_gain(gm2, gds2, sink_conductance, load_conductance)
        return gm2, gain2, gds2 + sink_conductance + load_conductance

    def node_capacitances(self, result):
        """Miller and bridging capacitance, the capacitances on FIRST and OUT, and the poles of the folding nodes
        and of the mirror."""
        design = self.design
        capacitance = self.corners.corner(result.condition.corner)
        points = result.points
        fold_current = result.currents["fold"]
        output, output_sink = points["MOUT"], points["MSINKO"]
        pair, sink, load = points["MA"], points["MSINKA"], points["MLOADA"]
        cascode_n, cascode_p = points["MCASNB"], points["MCASPB"]

        # first and output nodes
        size_out = design.device("MOUT")
        size_n = design.device("MCASNB")
        size_p = design.device("MCASPB")
        bridge = output.cgd_w * size_out.total
        miller = capacitor_value(design.capacitor_side, capacitance.cap) + bridge
        node1 = ((output.cgg_w - output.cgd_w) * size_out.total + cascode_n.cdd_w * size_n.total
                 + cascode_p.cdd_w * size_p.total + junction(size_n, size_p))
        line = 0.0
        if result.condition.load is not None:
            line = self.specification.load_case(result.condition.load).capacitance
        node2 = (line + output.cdd_w * size_out.total + output_sink.cdd_w * design.device("MSINKO").total
                 + junction(size_out, design.device("MSINKO")))

        # folding nodes and mirror
        size_pair = design.device("MA")
        size_sink = design.device("MSINKA")
        fold_node = (pair.cdd_w * size_pair.total + sink.cdd_w * size_sink.total
                     + (cascode_n.cgg_w - cascode_n.cgd_w) * size_n.total + junction(size_pair, size_sink, size_n))
        fold_pole = cascode_n.gm_id * fold_current * (1 + cascode_n.gmb_gm) / (2 * math.pi * fold_node)
        size_load = design.device("MLOADA")
        mirror_node = (2 * load.cgg_w * size_load.total + points["MCASNA"].cdd_w * design.device("MCASNA").total
                       + points["MCASPA"].cdd_w * design.device("MCASPA").total
                       + junction(design.device("MCASNA"), design.device("MCASPA")))
        mirror_pole = load.gm_id * fold_current / (2 * math.pi * mirror_node)
        return {"bridge": bridge, "miller": miller, "node1": node1, "node2": node2, "fold_pole": fold_pole,
                "mirror_pole": mirror_pole}

    def sink_gate(self, result):
        """Coupling of OUT into the output sink's gate, which its gate-drain capacitance drags along in triode,
        and the zero above which it acts."""
        design = self.design
        points, currents = result.points, result.currents
        output_sink = points["MSINKO"]
        size_sink = design.device("MSINKO")
        size_diode = design.device("MBIASO")
        diode = points["MBIASO"]
        decap = self.point("MDECAP", result.condition.corner, DECAP_DRAIN, vgs=result.nodes["NOUT"])
        gate_node = (output_sink.cgg_w * size_sink.total + diode.cgg_w * size_diode.total
                     + decap.cgg_w * design.device("MDECAP").total)
        gate_conductance = diode.gm_id * currents["MFEEDO"]
        coupling = output_sink.gm_id * currents["MSINKO"] * output_sink.cgd_w * size_sink.total / gate_node
        return coupling, gate_conductance / (2 * math.pi * gate_node)


# Building a design

def source_width():
    return snap(UNIT_CURRENT / SOURCE_AMPERES_PER_UM)


def fingers_of(current, exact):
    count = current / UNIT_CURRENT
    return count if exact else max(1, math.ceil(count - 1e-6))


def device_width(current, density, exact, finger=MAXIMUM_FINGER_UM):
    """Finger width and count for a current at a density."""
    total = current / density
    if exact:
        return total / max(1.0, total / finger), max(1.0, total / finger)
    fingers = max(1, math.ceil(total / finger - 1e-9))
    width = max(BIN_WIDTH_UM, snap_up(total / fingers))
    return width, fingers


def diode_size(device, model, current, vgs, least=BIN_WIDTH_UM):
    """The shortest diode at least a width wide that drops vgs at a current, or the longest at that width."""
    for length in DIODE_LENGTHS_UM:
        density = device.point(length, vgs, 0.0, vgs=vgs).density
        width = current / density
        if width >= least:
            return Size(model, snap_up(width), length, 1, current)
    return Size(model, least, DIODE_LENGTHS_UM[-1], 1, current)


def capacitor_side(capacitance, corner="nominal"):
    """Side of a square cap_mim_m3_1 for a capacitance."""
    area, growth = MIM[corner]
    return math.sqrt(capacitance / area) - growth


def capacitor_value(side, corner="nominal"):
    area, growth = MIM[corner]
    return area * (side + growth) ** 2


def resistor_length(resistance):
    return resistor.piece_length(RESISTOR_WIDTH_UM, resistance, resistor.TEMPERATURE_NOMINAL)


def resistor_value(length, corner="nominal"):
    return resistor.piece_resistance(RESISTOR_WIDTH_UM, length, corner, resistor.TEMPERATURE_NOMINAL)


def build(variables, corners, specification, exact=True, span=0.06, pair=None):
    """A design from the optimiser's variables.

    They are the tail, folded and output-sink current in A, the Miller capacitance in F, and the nulling
    resistance as a multiple of 1/gm2 at the phase-margin design case.
    """
    tail, fold, output_sink, capacitance, nulling = variables
    tt = "tt"
    devices = {}
    unit = source_width()

    # PMOS sources
    devices["MREF"] = Size("pfet_01v8", unit, SOURCE_LENGTH_UM, fingers_of(specification.bias_current, exact),
                           specification.bias_current)
    devices["MTAIL"] = Size("pfet_01v8", unit, SOURCE_LENGTH_UM, fingers_of(tail, exact), tail)
    for name in ("MFEEDN", "MFEEDC", "MFEEDO"):
        devices[name] = Size("pfet_01v8", unit, SOURCE_LENGTH_UM, 1, UNIT_CURRENT)
    tail_current = devices["MTAIL"].fingers * UNIT_CURRENT
    pair_current = tail_current + TRIM_GUESS

    # input pair
    pair_finger, pair_fingers = pair or (PAIR_FINGER_UM, pair_current / 2 / PAIR_AMPERES_PER_UM / PAIR_FINGER_UM)
    for name in ("MA", "MB"):
        devices[name] = Size("pfet_01v8", pair_finger, PAIR_LENGTH_UM, pair_fingers, pair_current / 2)

    # sinks, the same finger as their bias diode
    sink_finger = max(BIN_WIDTH_UM, snap_up(UNIT_CURRENT / SINK_AMPERES_PER_UM))
    sink_current = pair_current / 2 + fold
    sink_fingers = sink_current / UNIT_CURRENT if exact else max(1, math.ceil(sink_current / UNIT_CURRENT - 1e-6))
    if not exact:
        fold = sink_fingers * UNIT_CURRENT - pair_current / 2
        sink_current = sink_fingers * UNIT_CURRENT
    devices["MBIASN"] = Size("nfet_01v8", sink_finger, SINK_LENGTH_UM, 1, UNIT_CURRENT)
    devices["MSINKP"] = Size("nfet_01v8", sink_finger, SINK_LENGTH_UM, 1, UNIT_CURRENT)
    for name in ("MSINKA", "MSINKB"):
        devices[name] = Size("nfet_01v8", sink_finger, SINK_LENGTH_UM, sink_fingers, sink_current)

    # cascodes and mirror load
    for names, model, density, length in ((("MCASNA", "MCASNB"), "nfet_01v8", NMOS_CASCODE_AMPERES_PER_UM,
                                           CASCODE_LENGTH_UM),
                                          (("MCASPA", "MCASPB"), "pfet_01v8", PMOS_CASCODE_AMPERES_PER_UM,
                                           CASCODE_LENGTH_UM),
                                          (("MLOADA", "MLOADB"), "pfet_01v8", LOAD_AMPERES_PER_UM, LOAD_LENGTH_UM)):
        width, count = device_width(fold, density, exact)
        for name in names:
            devices[name] = Size(model, width, length, count, fold)

    # cascode bias diodes, sized at tt for the target drains
    nfet = corners("nfet_01v8", tt)
    pfet = corners("pfet_01v8", tt)
    cascode_n = nfet.point(CASCODE_LENGTH_UM, 0.4, FOLD_TARGET, density=NMOS_CASCODE_AMPERES_PER_UM)
    devices["MBIASC"] = diode_size(nfet, "nfet_01v8", UNIT_CURRENT, FOLD_TARGET + cascode_n.vgs, MINIMUM_WIDTH_UM)
    cascode_p = pfet.point(CASCODE_LENGTH_UM, 0.4, UPPER_TARGET, density=PMOS_CASCODE_AMPERES_PER_UM)
    devices["MBIASP"] = diode_size(pfet, "pfet_01v8", UNIT_CURRENT, UPPER_TARGET + cascode_p.vgs)

    # output sink, booked at its current at the highest read level
    highest = max(specification.read_levels)
    diode_finger = max(BIN_WIDTH_UM, snap_up(min(MAXIMUM_FINGER_UM, UNIT_CURRENT / OUTPUT_SINK_AMPERES_PER_UM)))
    diode_fingers = max(1, round(UNIT_CURRENT / OUTPUT_SINK_AMPERES_PER_UM / diode_finger))
    devices["MBIASO"] = Size("nfet_01v8", diode_finger, OUTPUT_SINK_LENGTH_UM, diode_fingers, UNIT_CURRENT)
    diode = nfet.diode(OUTPUT_SINK_LENGTH_UM, UNIT_CURRENT / (diode_finger * diode_fingers))
    saturated = nfet.point(OUTPUT_SINK_LENGTH_UM, highest, 0.0, vgs=diode.vgs).density
    output_sink_fingers = output_sink / (saturated * diode_finger)
    if not exact:
        output_sink_fingers = max(1, math.ceil(output_sink_fingers - 1e-6))
    devices["MSINKO"] = Size("nfet_01v8", diode_finger, OUTPUT_SINK_LENGTH_UM, output_sink_fingers, output_sink)

    # output device, wide enough for the largest load at the lowest supply
    devices["MOUT"] = output_size(corners, specification, output_sink, exact)

    # gate capacitor of the output sink, so that the sink's gate-drain capacitance in triode moves its gate less
    sink = devices["MSINKO"]
    sink_gate = nfet.point(OUTPUT_SINK_LENGTH_UM, min(specification.read_levels), 0.0, vgs=diode.vgs).cgg_w * sink.total
    decap = nfet.point(DECAP_LENGTH_UM, DECAP_DRAIN, 0.0, vgs=diode.vgs).cgg_w
    decap_fingers = DECAP_RATIO * sink_gate / (decap * MAXIMUM_FINGER_UM)
    if not exact:
        decap_fingers = max(1, math.ceil(decap_fingers - 1e-6))
    devices["MDECAP"] = Size("nfet_01v8", MAXIMUM_FINGER_UM, DECAP_LENGTH_UM, decap_fingers)

    side = capacitor_side(capacitance)
    if not exact:
        side = min(max(MIM_SIDE_UM[0], snap(side)), MIM_SIDE_UM[1])
        capacitance = capacitor_value(side)
    design = Design(devices=devices, capacitance=capacitance, capacitor_side=side, resistance=0.0,
                    resistor_length=0.0, span=span, tail_current=tail_current, fold_current=fold,
                    sink_current=sink_current)
    resistance = nulling * nulling_resistance(design, corners, specification)
    length = min(max(RESISTOR_LENGTH_UM[0], resistor_length(resistance)), RESISTOR_LENGTH_UM[1])
    if not exact:
        length = snap_up(length)
    design.resistor_length = length
    design.resistance = resistor_value(length)
    return design


def output_size(corners, specification, output_sink, exact):
    """Width of the output device for the largest load current at the lowest supply at every corner."""
    highest = max(specification.read_levels)
    largest = max(highest / case.resistance for case in specification.load_cases.values())
    current = largest + output_sink
    vdd = specification.supply_min
    densities = []
    for corner in specification.corners:
        pfet = corners("pfet_01v8", corner.name)
        nfet = corners("nfet_01v8", corner.name)
        cascode = nfet.point(CASCODE_LENGTH_UM, 0.4, FOLD_TARGET, density=NMOS_CASCODE_AMPERES_PER_UM)
        lowest_first = FOLD_TARGET + saturation_voltage(cascode) + 2 * SATURATION_MARGIN
        densities.append(pfet.point(OUTPUT_LENGTH_UM, vdd - highest, 0.0, vgs=vdd - lowest_first).density)
    width, count = device_width(current, min(densities), exact, OUTPUT_FINGER_UM)
    return Size("pfet_01v8", width, OUTPUT_LENGTH_UM, count, current)


def nulling_resistance(design, corners, specification):
    """1/gm2 at the phase-margin design case, all-HRS at the lowest read, the largest over the corners."""
    lowest = min(specification.read_levels)
    case = specification.all_hrs
    values = []
    amplifier = Amplifier(design, corners, specification)
    for corner in specification.corners:
        for vdd in (specification.supply_min, specification.supply_max):
            values.append(1 / amplifier.output_gm(Condition(corner.name, vdd, lowest, case.name)))
    return max(values)


# Evaluation over corners

@dataclass
class Evaluation:
    design: Design
    loops: dict
    quiescent: dict
    sigma: dict
    spans: dict
    drift: dict
    constraints: list
    supply: dict = field(default_factory=dict)

    @property
    def span(self):
        return max(self.spans.values())

    @property
    def objective(self):
        return max(value for (corner, _), value in self.quiescent.items() if corner == "tt")


def branches(operating, bias):
    """Currents drawn from VDD, branch by branch."""
    currents = operating.currents
    return {"reference": bias,
            "bias_branches": currents["MFEEDN"] + currents["MFEEDC"] + currents["MFEEDO"] + currents["MSINKP"],
            "tail": currents["MTAIL"], "trim": currents["trim"], "folded": 2 * currents["fold"],
            "output_sink": currents["MSINKO"]}


def quiescent_current(operating, bias):
    return sum(branches(operating, bias).values())


def sigma_parts(amplifier, operating):
    """Offset sigma and the share of the folded-cascode devices in its square."""
    design = amplifier.design
    figures = operating.figures
    pair = design.device("MA")
    sink = design.device("MSINKA")
    load = design.device("MLOADA")
    parts = ((threshold_sigma(pair.model, pair.width, pair.length, pair.fingers), 1.0),
             (threshold_sigma(sink.model, sink.width, sink.length, sink.fingers), figures["sink_ratio"]),
             (threshold_sigma(load.model, load.width, load.length, load.fingers), figures["load_ratio"]))
    sigma = offset_sigma(*parts)
    folded = offset_sigma((0.0, 0.0), parts[1], parts[2])
    return sigma, (folded / sigma) ** 2, parts


def evaluate(design, corners, specification, supplies=SUPPLIES, trim=None):
    """Every figure of a design at every corner, supply, load case and read level.

    trim(corner, vdd, top) gives I_L once the ladder has chosen its source; until then the amplifier books a guess.
    """
    amplifier = Amplifier(design, corners, specification, trim)
    lowest, highest = min(specification.read_levels), max(specification.read_levels)
    gain_row = specification.row("loop_gain")
    phase_row = specification.row("phase_margin")
    current_row = specification.row("quiescent_current")
    range_row = specification.row("trim_range")
    hrs = specification.all_hrs.name
    lrs = specification.all_lrs.name
    constraints = []
    loops, quiescent, sigma, spans, drift, supply = {}, {}, {}, {}, {}, {}

    # loops
    for corner in specification.corners:
        for vdd in sorted(set(supplies) | {corner.vdd}):
            for case in specification.load_cases:
                for read in specification.read_levels:
                    operating = amplifier.operate(Condition(corner.name, vdd, read, case))
                    loops[(corner.name, vdd, case, read)] = operating
                    where = operating.condition.label
                    if vdd in gain_row.at.get("vdd", (vdd,)) and case == lrs and read == lowest:
                        constraints.append(Constraint("loop gain", where, operating.figures["gain_db"],
                                                      gain_row.min, "min", 10.0, "dB"))
                    if vdd in phase_row.at.get("vdd", (vdd,)):
                        constraints.append(Constraint("phase margin", where, operating.figures["pm_deg"],
                                                      phase_row.min + PHASE_RESERVE, "min", 10.0, "deg"))
                        constraints.append(Constraint("unity-gain frequency", where,
                                                      operating.figures["ugf_hz"] * 1e-6,
                                                      specification.unity_gain_frequency * 1e-6, "min", 1.0,
                                                      "MHz"))
                    for name, margin in operating.saturation.items():
                        constraints.append(Constraint(f"headroom of {name}", where, margin, SATURATION_MARGIN,
                                                      "min", 0.1, "V"))
                    share = operating.currents["fold"] / operating.currents["MSINKA"]
                    constraints.append(Constraint("folded current share", where, share, FOLD_SHARE, "min",
                                                  0.1, ""))

    # quiescent current
    for corner in specification.corners:
        for vdd in current_row.at.get("vdd", (specification.supply_nominal,)):
            for read in specification.read_levels:
                operating = amplifier.operate(Condition(corner.name, vdd, read, None))
                value = quiescent_current(operating, specification.bias_current)
                quiescent[(corner.name, read)] = value
                supply[(corner.name, read)] = operating
                constraints.append(Constraint("quiescent current", operating.condition.label, value * 1e6,
                                              current_row.max, "max", 1.0, "uA"))

    # offset sigma and span
    for corner in specification.corners:
        operating = loops[(corner.name, corner.vdd, hrs, lowest)]
        value, share, parts = sigma_parts(amplifier, operating)
        sigma[corner.name] = {"sigma": value, "folded_share": share, "parts": parts,
                              "gmb_gm": operating.figures["gmb_gm"]}
        constraints.append(Constraint("offset sigma", corner.name, value * 1e3, specification.offset_sigma * 1e3,
                                      "max", 0.1, "mV"))
        reach = max(SPAN_SIGMAS * value, range_row.min * 1e-3)
        spans[corner.name] = 2 * reach / abs(operating.figures["gmb_gm"])

    # drift between the read levels
    for corner in specification.corners:
        for vdd in sorted(set(supplies) | {corner.vdd}):
            low = loops[(corner.name, vdd, hrs, lowest)]
            high = loops[(corner.name, vdd, hrs, highest)]
            tail_term, body_term, gain_term = drift_terms(
                DRIFT_TRIM, sigma[corner.name]["folded_share"], (low.figures["gm1"], high.figures["gm1"]),
                (low.figures["gmb_gm"], high.figures["gmb_gm"]),
                ((lowest, low.figures["loop_gain"]), (highest, high.figures["loop_gain"])))
            total = tail_term + body_term + gain_term
            drift[(corner.name, vdd)] = {"tail_uv": tail_term * 1e6, "gmb_uv": body_term * 1e6,
                                         "gain_uv": gain_term * 1e6, "total_uv": total * 1e6,
                                         "tail_50mv_ua": low.currents["MTAIL"] * 1e6,
                                         "tail_300mv_ua": high.currents["MTAIL"] * 1e6,
                                         "gain_hrs_50mv_db": low.figures["gain_db"],
                                         "gain_hrs_300mv_db": high.figures["gain_db"]}
            where = f"{corner.name} {vdd:g} V"
            constraints.append(Constraint("offset drift", where, total * 1e6, DRIFT_LIMIT * 1e6, "max", 10.0, "uV"))

    return Evaluation(design=design, loops=loops, quiescent=quiescent, sigma=sigma, spans=spans, drift=drift,
                      constraints=constraints, supply=supply)


# Optimiser

# The nulling resistor stays between 1/gm2 and 1.5/gm2 of the design case. A larger one puts its zero below
# the output pole, where the loop's small model no longer holds.
NULLING_RANGE = (1.0, 1.5)
VARIABLES = ("tail current", "folded current", "output sink current", "Miller capacitance",
             "nulling resistance over 1/gm2")
SCALES = (1e-6, 1e-6, 1e-6, 1e-12, 1.0)
UNITS = ("uA", "uA", "uA", "pF", "/gm2")
BOUNDS = ((1.0, 20.0), (0.5, 10.0), (1.0, 40.0),
          (capacitor_value(MIM_SIDE_UM[0]) * 1e12, capacitor_value(MIM_SIDE_UM[1]) * 1e12), NULLING_RANGE)
# SLSQP finds the least current near where it starts, so the sizing starts from each of these and keeps
# the least that meets every constraint.
STARTS = ((6.0, 2.0, 10.0, 1.5, 1.5), (3.0, 1.0, 3.0, 1.8, 1.5), (10.0, 3.0, 20.0, 1.0, 1.0))
OPTIMISER_STEPS = 60
TOLERANCE = 1e-4
ROUNDING = 0.05  # scaled slack the optimiser keeps, so that sizes on the grid still meet every constraint


@dataclass
class Result:
    variables: tuple
    evaluation: Evaluation
    steps: int
    evaluations: int
    binding: list
    feasible: bool
    bounds: list = field(default_factory=list)


def optimise(corners, specification, report=print, start=STARTS[0], bounds=BOUNDS, pair=None):
    """Least quiescent current that meets every constraint, from a fixed start."""
    from scipy.optimize import minimize

    if specification.unity_gain_frequency is None or specification.offset_sigma is None:
        raise SizingError(f"{specification.path} gives no [design] table; the sizing needs its unity_gain_hz "
                          f"and offset_sigma_mv")
    cache = {}
    supplies = (specification.supply_min, specification.supply_max)

    def evaluated(scaled):
        key = tuple(round(float(value), 12) for value in scaled)
        if key not in cache:
            variables = tuple(value * scale for value, scale in zip(key, SCALES))
            try:
                design = build(variables, corners, specification, pair=pair)
                cache[key] = evaluate(design, corners, specification, supplies)
            except (SizingError, lookup.TableError) as error:
                cache[key] = error
        return cache[key]

    def objective(scaled):
        result = evaluated(scaled)
        return 1e3 if isinstance(result, Exception) else result.objective * 1e6

    def slacks(scaled):
        result = evaluated(scaled)
        if isinstance(result, Exception):
            return -np.ones(count)
        return np.array([constraint.slack / constraint.scale - ROUNDING for constraint in result.constraints])

    first = evaluated(start)
    if isinstance(first, Exception):
        raise SizingError(f"the starting point cannot be evaluated: {first}")
    count = len(first.constraints)
    steps = []

    def step(scaled):
        steps.append(1)
        result = evaluated(scaled)
        if not isinstance(result, Exception):
            shown = ", ".join(f"{value:.3f} {unit}" for value, unit in zip(scaled, UNITS))
            report(f"size: step {len(steps)}: {shown}, quiescent current {result.objective * 1e6:.3f} uA")

    solution = minimize(objective, np.array(start), method="SLSQP", bounds=bounds, callback=step,
                        constraints=[{"type": "ineq", "fun": slacks}],
                        options={"maxiter": OPTIMISER_STEPS, "ftol": TOLERANCE})
    final = evaluated(solution.x)
    if isinstance(final, Exception):
        raise SizingError(f"the optimiser ended where the design cannot be evaluated: {final}")
    variables = tuple(float(value) * scale for value, scale in zip(solution.x, SCALES))
    feasible = all(constraint.slack >= 0 for constraint in final.constraints)
    binding = [constraint for constraint in worst_by_name(final.constraints)
               if constraint.slack / constraint.scale < 2 * ROUNDING]
    held = []
    for name, value, (low, high), unit in zip(VARIABLES, solution.x, bounds, UNITS):
        if low < high and min(value - low, high - value) < 1e-3 * (high - low):
            edge = "least" if value - low < high - value else "largest"
            held.append(f"{name} at its {edge}, {value:.4g} {unit}")
    return Result(variables=variables, evaluation=final, steps=len(steps), evaluations=len(cache),
                  binding=binding, feasible=feasible, bounds=held)


def pair_fingers(width):
    """Finger width and count of one input device: a multiple of four fingers, each nearest the tables' width."""
    choices = []
    for count in range(4, 4 * math.ceil(width / BIN_WIDTH_UM / 4) + 8, 4):
        finger = snap(width / count)
        if finger >= BIN_WIDTH_UM:
            choices.append((abs(finger - PAIR_FINGER_UM), count, finger))
    if not choices:
        return BIN_WIDTH_UM, 4
    _, count, finger = min(choices)
    return finger, count


INFEASIBLE = "no sizes meet every constraint; at the optimiser's best point these bind"


def size(specification, tables, report=print, corners=None):
    """Optimise, round onto the grid and evaluate everywhere; raise with the binding constraints if none fits."""
    corners = corners or Corners(specification, tables)
    results = []
    for number, start in enumerate(STARTS, start=1):
        report(f"size: start {number} of {len(STARTS)}: {start}")
        results.append(optimise(corners, specification, report, start))
    feasible = [entry for entry in results if entry.feasible]
    if feasible:
        result = min(feasible, key=lambda entry: entry.evaluation.objective)
    else:
        result = max(results, key=lambda entry: min(constraint.slack / constraint.scale
                                                     for constraint in entry.evaluation.constraints))
    check_met(result.evaluation.constraints, INFEASIBLE)
    result.steps = sum(entry.steps for entry in results)
    result.evaluations = sum(entry.evaluations for entry in results)

    # fix the tail and the pair on whole fingers, and optimise the rest again
    tail = math.ceil(result.variables[0] / UNIT_CURRENT - 1e-6) * UNIT_CURRENT
    pair_current = tail + TRIM_GUESS
    pair = pair_fingers(pair_current / 2 / PAIR_AMPERES_PER_UM)
    start = (tail / SCALES[0],) + tuple(value / scale for value, scale in zip(result.variables[1:], SCALES[1:]))
    bounds = ((start[0], start[0]),) + BOUNDS[1:]
    report(f"size: tail {tail * 1e6:g} uA and pair {pair[1]} fingers of {pair[0]:g} um fixed, optimising the "
           f"rest again")
    first = result
    result = optimise(corners, specification, report, start, bounds, pair)
    result.steps += first.steps
    result.evaluations += first.evaluations
    result.bounds = [entry for entry in first.bounds if entry.startswith(VARIABLES[0])] + result.bounds
    check_met(result.evaluation.constraints, INFEASIBLE)

    # round onto the grid and settle the span
    span = result.evaluation.span
    for _ in range(3):
        design = build(result.variables, corners, specification, exact=False, span=span, pair=pair)
        evaluation = evaluate(design, corners, specification)
        if abs(evaluation.span - span) < 1e-4:
            break
        span = evaluation.span
    check_met(evaluation.constraints, "the sizes on the kit's grid miss these constraints")
    return design, evaluation, result
