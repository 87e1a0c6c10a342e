"""Trim ladder sizing."""

import math
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass

import numpy as np

from artrim import cells, ngspice, resistor, sizing, trimcode
from artrim.ladderdevices import (FINER_SWITCH_WIDTH_UM, LEAK_TEMPERATURES, SOURCE_WIDTHS_UM, SWITCH_WIDTHS_UM,
                                  TAP_VOLTAGES, TOP_VOLTAGES, LadderError)

TAPS = trimcode.STAGE_CODES
FINER_SEGMENTS = TAPS - 1  # the finer string has a tap at both ends

# The longest piece that the kit draws. Every piece costs the ladder testbench time at each of its operating
# points, so segments use as few as they can.
PIECE_LONGEST_UM = cells.LIMITS_NM["res_xhigh_po_0p35"]["length"][1] / 1000


# The kit's res_xhigh_po model turns its resistance negative above about 5 V across a 0.5 um piece, and ngspice's
# Newton steps then find false solutions with volts across the string; a piece of 2 um needs some 15 V.
PIECE_SHORTEST_UM = 2.0

# design rules
SWITCH_RATIO = 100.0  # lower string over its four series switches at their weakest
LOAD_RATIO = 100.0  # fine string over the coarse segment that it loads
FINER_LOAD_RATIO = 10.0  # finer string over the fine segment; the fine overlap makes up the rest
SIGMAS = 4.0
COVER_LEAST = 1.0  # lower span over the upper step
COVER_MOST = 1.04  # upper edge of the design window at nominal
JUMP_LIMIT = 40e-6  # V input-referred, the coarse-boundary jump at every corner
STEP_LIMIT = 50e-6  # V input-referred, the jump with 4 sigma of overlap mismatch
CHANGE_LIMIT = 0.012  # I_L change between the read levels
LEAK_RATIO = 100.0  # finer-string current over the junction leakage on TRIM at 27 C
RATIO_DRIFT = 0.01  # relative change of overlap over step between the resistor corners
SPAN_MARGIN = 1.03  # the coarse string is drawn this much above the span it must give
SOURCE_HEADROOM = 0.1  # V, least drain-source voltage of the trim-current source


# Design

@dataclass(frozen=True)
class Segment:
    """A segment of equal pieces in series."""

    width: float
    length: float
    pieces: int

    def resistance(self, corner="nominal", temperature=27.0):
        return self.pieces * resistor.piece_resistance(self.width, self.length, corner, temperature)

    @property
    def sigma(self):
        return resistor.piece_sigma(self.width, self.length) / math.sqrt(self.pieces)

    @property
    def area(self):
        return self.width * self.length * self.pieces


def segment_for(width, resistance):
    """The fewest pieces of at most PIECE_LONGEST_UM for a resistance, each on the grid."""
    total = resistor.piece_length(width, resistance)
    pieces = max(1, math.ceil(total / PIECE_LONGEST_UM - 1e-9))
    for _ in range(4):
        length = resistor.piece_length(width, resistance / pieces)
        if length <= PIECE_LONGEST_UM:
            break
        pieces += 1
    return Segment(width, sizing.snap(length), pieces)


@dataclass(frozen=True)
class Stage:
    """A string of 16 step segments R whose taps are split by overlap segments r."""

    step: Segment
    overlap: Segment

    def ratio(self, corner="nominal"):
        step = self.step.resistance(corner)
        overlap = self.overlap.resistance(corner)
        return overlap / (step + overlap)

    @property
    def area(self):
        return TAPS * self.step.area + (TAPS + 1) * self.overlap.area


@dataclass(frozen=True)
class Ladder:
    source_width: float
    switch_width: float
    bottom: Segment
    coarse: Stage
    fine: Stage
    finer: Segment  # one of the 15 segments

    @property
    def area(self):
        dummies = 2 * (self.coarse.step.area / self.coarse.step.pieces + self.fine.step.area / self.fine.step.pieces
                       + self.finer.area / self.finer.pieces)
        return self.bottom.area + self.coarse.area + self.fine.area + FINER_SEGMENTS * self.finer.area + dummies


def stage_for(width, total, overlap_share):
    """A 16-step string of a total resistance with overlap r over R + r."""
    pitch = total / (TAPS + overlap_share)
    return Stage(step=segment_for(width, pitch * (1 - overlap_share)),
                 overlap=segment_for(width, pitch * overlap_share))


# Network

class Network:
    """The ladder at one resistor corner as nodal equations, S at 0 V, I_L into the top."""

    def __init__(self, ladder, corner="nominal", temperature=27.0):
        self.ladder = ladder
        coarse_step = ladder.coarse.step.resistance(corner, temperature)
        coarse_overlap = ladder.coarse.overlap.resistance(corner, temperature)
        fine_step = ladder.fine.step.resistance(corner, temperature)
        fine_overlap = ladder.fine.overlap.resistance(corner, temperature)
        finer = ladder.finer.resistance(corner, temperature)
        self.values = {"bottom": ladder.bottom.resistance(corner, temperature), "coarse_step": coarse_step,
                       "coarse_overlap": coarse_overlap, "fine_step": fine_step, "fine_overlap": fine_overlap,
                       "finer": finer}
        self.size = 2 * (TAPS + 1) * 2 + TAPS
        matrix = np.zeros((self.size, self.size))

        def stamp(first, second, resistance):
            conductance = 1.0 / resistance
            for node in (first, second):
                if node is not None:
                    matrix[node, node] += conductance
            if first is not None and second is not None:
                matrix[first, second] -= conductance
                matrix[second, first] -= conductance

        stamp(None, self.lower("coarse", 0), self.values["bottom"])
        for name, step, overlap in (("coarse", coarse_step, coarse_overlap), ("fine", fine_step, fine_overlap)):
            for tap in range(TAPS + 1):
                stamp(self.lower(name, tap), self.upper(name, tap), overlap)
                if tap < TAPS:
                    stamp(self.upper(name, tap), self.lower(name, tap + 1), step)
        for tap in range(FINER_SEGMENTS):
            stamp(self.finer(tap), self.finer(tap + 1), finer)
        self.matrix = matrix

    @staticmethod
    def lower(stage, tap):
        return (0 if stage == "coarse" else 2 * (TAPS + 1)) + tap

    @staticmethod
    def upper(stage, tap):
        return (0 if stage == "coarse" else 2 * (TAPS + 1)) + TAPS + 1 + tap

    @staticmethod
    def finer(tap):
        return 4 * (TAPS + 1) + tap

    @property
    def top(self):
        return self.upper("coarse", TAPS)

    def ends(self, code):
        """Tap and string end of each of the four switched paths of a code."""
        coarse, fine, _ = code
        return ((self.lower("coarse", coarse), self.lower("fine", 0)),
                (self.upper("coarse", coarse + 1), self.upper("fine", TAPS)),
                (self.lower("fine", fine), self.finer(0)),
                (self.upper("fine", fine + 1), self.finer(FINER_SEGMENTS)))

    def solve(self, codes, current, switch):
        """Node voltages above S for each code (coarse, fine, finer); switch(voltage) gives one switch's resistance.

        The switches' resistance follows the voltage of their tap, so the codes are solved twice, the second
        time with the switches at the voltages of the first.
        """
        ends = [self.ends(code) for code in codes]
        injection = np.zeros((len(codes), self.size))
        injection[:, self.top] = current
        voltages = None
        for _ in range(2):
            matrices = np.repeat(self.matrix[np.newaxis], len(codes), axis=0)
            for index, paths in enumerate(ends):
                matrix = matrices[index]
                for tap, end in paths:
                    conductance = 1.0 / (2 * switch(0.0 if voltages is None else voltages[index, tap]))
                    matrix[tap, tap] += conductance
                    matrix[end, end] += conductance
                    matrix[tap, end] -= conductance
                    matrix[end, tap] -= conductance
            voltages = np.linalg.solve(matrices, injection[..., np.newaxis])[..., 0]
        return voltages

    def tap(self, voltages, code):
        return voltages[self.finer(code[2])] - voltages[self.lower("coarse", trimcode.REFERENCE_TAP)]


# Evaluation

@dataclass
class Condition:
    corner: str
    vdd: float
    read: float
    tail: float
    gmb_gm: float

    @property
    def label(self):
        return f"{self.corner} {self.vdd:g} V {self.read * 1000:g} mV"


COARSE_CODES = (0, 1, 6, 7, 8, 9, 14, 15)
FINE_CORNERS = (0, 7)
FINE_CODES = (0, 1, 14, 15)


def conditions(specification, evaluation):
    """Every corner, supply of the rows and read level, with S and gmb/gm from the amplifier."""
    hrs = specification.all_hrs.name
    result = []
    supplies = (specification.supply_min, specification.supply_max)
    for corner in specification.corners:
        for vdd in supplies:
            for read in specification.read_levels:
                operating = evaluation.loops[(corner.name, vdd, hrs, read)]
                result.append(Condition(corner.name, vdd, read, operating.nodes["TAIL"],
                                        operating.figures["gmb_gm"]))
    return result


@dataclass
class Figures:
    """What the ladder bench measures, at one condition, at the codes where each figure is extreme."""

    current: float
    top: float
    span_up: float
    span_down: float
    step_least: float
    cover: dict  # stage: (least, largest)
    jump: float  # coarse boundary, V of body voltage, signed
    jump_input: float  # largest magnitude, input-referred
    finer_current: float
    switch_worst: dict  # stage: four series switches at their weakest


def measure(ladder, network, devices, condition, span=0.0):
    """Tap voltages of the codes that bound each figure at one condition."""
    vdd = condition.vdd

    # A string whose top leaves the characterised range fails its headroom constraint, so the switches there
    # take the resistance at the range's edge.
    def switch(voltage):
        return devices.switch_resistance(ladder.switch_width, vdd, min(condition.tail + voltage, TAP_VOLTAGES[-1]))

    # trim current at the top of the string
    top = condition.tail + sizing.TRIM_BOTTOM + span
    for _ in range(3):
        current = devices.source_current(ladder.source_width, vdd, min(top, TOP_VOLTAGES[-1]))
        voltages = network.solve([(0, 0, 0)], current, switch)[0]
        top = condition.tail + voltages[network.top]

    # every code that bounds a figure, solved together
    codes = {(15, 15, 15), (0, 0, 0)}
    for coarse in COARSE_CODES:
        codes |= {(coarse, 0, 0), (coarse, 15, 15), (min(coarse + 1, 15), 0, 0), (max(coarse - 1, 0), 15, 15)}
    for coarse in FINE_CORNERS:
        for fine in FINE_CODES:
            codes |= {(coarse, fine, 0), (coarse, fine, 15), (coarse, min(fine + 1, 15), 0),
                      (coarse, max(fine - 1, 0), 15)}
    codes |= {(0, 0, finer) for finer in (0, 1, 7, 8, 14, 15)}
    codes = sorted(codes)
    solved = network.solve(codes, current, switch)
    solutions = dict(zip(codes, solved))
    taps = {code: network.tap(solutions[code], code) for code in codes}

    def tap(code):
        return taps[code]

    # coarse stage
    steps, covers, jumps = [], [], []
    for coarse in COARSE_CODES:
        if coarse + 1 < TAPS:
            steps.append(tap((coarse + 1, 0, 0)) - tap((coarse, 0, 0)))
            covers.append((tap((coarse, 15, 15)) - tap((coarse, 0, 0))) / steps[-1])
        if coarse > 0:
            jumps.append(tap((coarse, 0, 0)) - tap((coarse - 1, 15, 15)))

    # fine stage
    fine_steps, fine_covers, fine_jumps = [], [], []
    for coarse in FINE_CORNERS:
        for fine in FINE_CODES:
            if fine + 1 < TAPS:
                fine_steps.append(tap((coarse, fine + 1, 0)) - tap((coarse, fine, 0)))
                fine_covers.append((tap((coarse, fine, 15)) - tap((coarse, fine, 0))) / fine_steps[-1])
            if fine > 0:
                fine_jumps.append(tap((coarse, fine, 0)) - tap((coarse, fine - 1, 15)))

    # finer stage and its current
    finer_steps = [tap((0, 0, finer + 1)) - tap((0, 0, finer)) for finer in (0, 7, 14)]
    lowest = solutions[(0, 0, 0)]
    finer_current = (lowest[network.finer(FINER_SEGMENTS)] - lowest[network.finer(0)]) / (
        FINER_SEGMENTS * network.values["finer"])

    worst = {"coarse": 4 * switch(lowest[network.lower("coarse", 0)]),
             "fine": 4 * switch(lowest[network.lower("fine", 0)])}
    jump = max(jumps, key=abs)
    return Figures(current=current, top=top, span_up=tap((15, 15, 15)), span_down=-tap((0, 0, 0)),
                   step_least=min(steps + fine_steps + finer_steps),
                   cover={"coarse": (min(covers), max(covers)), "fine": (min(fine_covers), max(fine_covers))},
                   jump=jump, jump_input=max(abs(value) for value in jumps + fine_jumps) * abs(condition.gmb_gm),
                   finer_current=finer_current, switch_worst=worst)


@dataclass
class Evaluation:
    ladder: Ladder
    figures: dict  # condition label: (Condition, Figures)
    constraints: list
    leak: dict  # corner: {temperature: (leakage, ratio)}
    change: dict  # (corner, vdd): I_L change between the read levels
    sigma: dict  # stage: relative sigma of overlap and of step

    @property
    def feasible(self):
        return all(constraint.met for constraint in self.constraints)


def leakage(devices, ladder, temperature):
    """Junctions on TRIM and on the finer tree's selected group net, and the trimmed device's."""
    leaks = devices.leak[temperature]
    junctions = 4 + 5  # four level-2 drains on TRIM, and four level-1 drains and a source on the group net
    return junctions * leaks[FINER_SWITCH_WIDTH_UM] + leaks["pair"]


def evaluate(ladder, characterised, specification, points, span):
    """Every constraint of a ladder at every corner, supply and read level."""
    constraints, figures, networks = [], {}, {}
    for condition in points:
        corner = specification.corner(condition.corner)
        if corner.res not in networks:
            networks[corner.res] = Network(ladder, corner.res, corner.temp)
        result = measure(ladder, networks[corner.res], characterised[condition.corner], condition, span)
        figures[condition.label] = (condition, result)
        constraints += condition_constraints(ladder, networks[corner.res], corner, condition, result, span)
    change_constraints, change = current_change(specification, figures)
    leak_constraints, leak = finer_leakage(ladder, characterised, specification, figures)
    constraints += change_constraints + leak_constraints + ratio_drift(ladder) + drawable_pieces(ladder)
    sigmas = {name: {"overlap": stage.overlap.sigma, "step": stage.step.sigma}
              for name, stage in (("coarse", ladder.coarse), ("fine", ladder.fine))}
    return Evaluation(ladder=ladder, figures=figures, constraints=constraints, leak=leak, change=change,
                      sigma=sigmas)


def condition_constraints(ladder, network, corner, condition, result, span):
    """Cover, boundary jump, headroom, span, switches and step at one condition."""
    constraint = sizing.Constraint
    constraints = []
    where = condition.label
    sigma = {name: math.hypot(stage.overlap.sigma, stage.step.sigma)
             for name, stage in (("coarse", ladder.coarse), ("fine", ladder.fine))}

    # cover with the loading, the switches and 4 sigma of mismatch
    for name, stage in (("coarse", ladder.coarse), ("fine", ladder.fine)):
        least, largest = result.cover[name]
        share = stage.overlap.resistance() / (stage.step.resistance() + 2 * stage.overlap.resistance())
        mismatched = least * (1 - SIGMAS * share * sigma[name])
        constraints.append(constraint(f"{name} cover at 4 sigma", where, mismatched * 100, COVER_LEAST * 100,
                                      "min", 1.0, "%"))
        constraints.append(constraint(f"{name} cover", where, largest * 100, COVER_MOST * 100, "max", 1.0, "%"))

    # coarse-boundary jump, nominal and with 4 sigma of overlap mismatch
    overlap = ladder.coarse.overlap.resistance(corner.res) * result.current * abs(condition.gmb_gm)
    constraints.append(constraint("boundary jump", where, result.jump_input * 1e6, JUMP_LIMIT * 1e6, "max",
                                  10.0, "uV"))
    constraints.append(constraint("boundary jump at 4 sigma", where,
                                  (result.jump_input + SIGMAS * overlap * ladder.coarse.overlap.sigma) * 1e6,
                                  STEP_LIMIT * 1e6, "max", 10.0, "uV"))

    # trim-current source below the top of the string
    constraints.append(constraint("headroom of the trim source", where, (condition.vdd - result.top) * 1e3,
                                  SOURCE_HEADROOM * 1e3, "min", 10.0, "mV"))

    # span each way from the reference tap
    constraints.append(constraint("trim span", where, min(result.span_up, result.span_down) * 1e3, span / 2 * 1e3,
                                  "min", 1.0, "mV"))

    # lower strings over their four switches
    fine_string = TAPS * (network.values["fine_step"] + network.values["fine_overlap"])
    finer_string = FINER_SEGMENTS * network.values["finer"]
    for name, string, switches in (("fine", fine_string, result.switch_worst["coarse"]),
                                   ("finer", finer_string, result.switch_worst["fine"])):
        constraints.append(constraint(f"{name} string over its switches", where, string / switches,
                                      SWITCH_RATIO, "min", 10.0, ""))
    constraints.append(constraint("monotonic step", where, result.step_least * 1e6, 0.0, "min", 1.0, "uV"))
    return constraints


def current_change(specification, figures):
    """Change of I_L between the read levels at every corner and both supplies, with its constraints."""
    constraint = sizing.Constraint
    constraints, change = [], {}
    lowest, highest = min(specification.read_levels), max(specification.read_levels)
    for corner in specification.corners:
        for vdd in (specification.supply_min, specification.supply_max):
            low = next(result for condition, result in figures.values()
                       if (condition.corner, condition.vdd, condition.read) == (corner.name, vdd, lowest))
            high = next(result for condition, result in figures.values()
                        if (condition.corner, condition.vdd, condition.read) == (corner.name, vdd, highest))
            value = abs(high.current / low.current - 1)
            change[(corner.name, vdd)] = value
            constraints.append(constraint("trim current change", f"{corner.name} {vdd:g} V", value * 100,
                                          CHANGE_LIMIT * 100, "max", 1.0, "%"))
    return constraints, change


def finer_leakage(ladder, characterised, specification, figures):
    """Junction leakage on TRIM against the finer string's current at every corner, with its constraints."""
    constraint = sizing.Constraint
    constraints, leak = [], {}
    for corner in specification.corners:
        least = min(result.finer_current for condition, result in figures.values() if condition.corner == corner.name)
        leak[corner.name] = {}
        for temperature in LEAK_TEMPERATURES:
            value = leakage(characterised[corner.name], ladder, temperature)
            leak[corner.name][temperature] = (value, least / value)
        constraints.append(constraint("finer current over leakage at 27 C", corner.name,
                                      least / leak[corner.name][27.0][0],
                                      LEAK_RATIO, "min", 10.0, ""))
    return constraints, leak


def ratio_drift(ladder):
    """Drift of each stage's overlap ratio between the resistor corners."""
    constraint = sizing.Constraint
    constraints = []
    for name, stage in (("coarse", ladder.coarse), ("fine", ladder.fine)):
        nominal = stage.ratio()
        for res in ("low", "high"):
            constraints.append(constraint(f"{name} overlap ratio drift", f"{res} resistors",
                                          abs(stage.ratio(res) / nominal - 1) * 100, RATIO_DRIFT * 100, "max", 1.0,
                                          "%"))
    return constraints


def drawable_pieces(ladder):
    """The length of each segment's pieces against the shortest that the ladder allows."""
    constraint = sizing.Constraint
    constraints = []
    for name, segment in (("bottom", ladder.bottom), ("coarse step", ladder.coarse.step),
                          ("coarse overlap", ladder.coarse.overlap), ("fine step", ladder.fine.step),
                          ("fine overlap", ladder.fine.overlap), ("finer segment", ladder.finer)):
        constraints.append(constraint(f"length of a {name} piece", resistor.model_of(segment.width), segment.length,
                                      PIECE_SHORTEST_UM, "min", 0.1, "um"))
    return constraints


# Search

def worst_switch(characterised, specification, points, width):
    """Four series switches at their weakest: the lowest tap at the highest supply, every corner."""
    values = []
    for condition in points:
        if condition.vdd == specification.supply_max:
            devices = characterised[condition.corner]
            voltage = min(condition.tail + sizing.TRIM_BOTTOM, TAP_VOLTAGES[-1])
            values.append(4 * devices.switch_resistance(width, condition.vdd, voltage))
    return max(values)


def least_current(characterised, specification, points, width, span):
    values = []
    for condition in points:
        devices = characterised[condition.corner]
        top = condition.tail + sizing.TRIM_BOTTOM + span * SPAN_MARGIN * 1.4
        values.append((devices.source_current(width, condition.vdd, min(top, TOP_VOLTAGES[-1])), condition))
    return min(values, key=lambda entry: entry[0])


def lowest_resistor_factor(specification, width):
    """Least resistance of a long piece at a corner of the specification, over the nominal."""
    return min(resistor.piece_resistance(width, 20.0, corner.res, corner.temp) for corner in specification.corners) / \
        resistor.piece_resistance(width, 20.0)


def build(characterised, specification, points, span, source_width, coarse_width, switch_width,
          coarse_share=0.03, fine_share=0.06):
    """A ladder from its choices, with every other size from the design rules."""
    current, _ = least_current(characterised, specification, points, source_width, span)

    # coarse string for the span at the lowest current and resistor corner
    factor = lowest_resistor_factor(specification, coarse_width)
    total = span * SPAN_MARGIN / (current * factor)
    coarse = stage_for(coarse_width, total, coarse_share)
    bottom = segment_for(resistor.WIDTHS_UM[0], sizing.TRIM_BOTTOM / current)

    # fine string above the coarse switches and the coarse segment it loads
    coarse_segment = coarse.step.resistance() + 2 * coarse.overlap.resistance()
    switches = worst_switch(characterised, specification, points, switch_width)
    fine_total = max(SWITCH_RATIO * switches * 1.1, LOAD_RATIO * coarse_segment)
    fine = stage_for(resistor.WIDTHS_UM[0], fine_total, fine_share)

    # finer string above the fine switches and the fine segment it loads
    fine_segment = fine.step.resistance() + 2 * fine.overlap.resistance()
    finer_total = max(SWITCH_RATIO * switches * 1.1, FINER_LOAD_RATIO * fine_segment)
    finer = segment_for(resistor.WIDTHS_UM[0], finer_total / FINER_SEGMENTS)
    return Ladder(source_width=source_width, switch_width=switch_width, bottom=bottom, coarse=coarse, fine=fine,
                  finer=finer)


def window(evaluation, stage):
    """Overlap shares that keep the cover and the jump within their limits, from a first evaluation."""
    ladder = evaluation.ladder
    part = getattr(ladder, stage)
    share = part.overlap.resistance() / (part.step.resistance() + part.overlap.resistance())
    least_cover = min(figures.cover[stage][0] for _, figures in evaluation.figures.values())
    largest_cover = max(figures.cover[stage][1] for _, figures in evaluation.figures.values())
    sigma = math.hypot(part.overlap.sigma, part.step.sigma)
    loss = least_cover / (1 + share)
    gain = largest_cover / (1 + share)
    low = (COVER_LEAST / loss - 1) / (1 - SIGMAS * sigma)
    high = COVER_MOST / gain - 1
    if stage == "coarse":
        jump = max(figures.jump_input for _, figures in evaluation.figures.values())
        spread = max(abs(figures.jump) * abs(condition.gmb_gm) * part.overlap.sigma
                     for condition, figures in evaluation.figures.values())
        high = min(high, share * JUMP_LIMIT / jump, share * STEP_LIMIT / (jump + SIGMAS * spread))
    return low, high


def candidate(characterised, specification, points, span, source_width, coarse_width, switch_width):
    """One ladder of the search, its overlap shares set in the middle of their windows."""
    try:
        ladder = build(characterised, specification, points, span, source_width, coarse_width, switch_width)
        first = evaluate(ladder, characterised, specification, points, span)
        shares = [window(first, stage) for stage in ("coarse", "fine")]
        chosen = [(low + high) / 2 if low <= high else high for low, high in shares]
        ladder = build(characterised, specification, points, span, source_width, coarse_width, switch_width,
                       *chosen)
        return evaluate(ladder, characterised, specification, points, span)
    except LadderError as error:
        return str(error)


@dataclass(frozen=True)
class Scope:
    """The parts of the specification that the ladder reads, in a form that worker processes receive."""

    corners: tuple
    supply_min: float
    supply_max: float
    read_levels: tuple

    def corner(self, name):
        return next(corner for corner in self.corners if corner.name == name)


def describe(choice):
    source, coarse, switch = choice
    return f"{source:g} um source, {resistor.model_of(coarse)} coarse string and {switch:g} um switches"


def size(characterised, specification, points, span, report=print, jobs=None):
    """The ladder of least resistor area that meets every constraint, its candidates evaluated side by side."""
    specification = Scope(tuple(specification.corners), specification.supply_min, specification.supply_max,
                          tuple(specification.read_levels))
    choices = [(source, coarse, switch) for source in SOURCE_WIDTHS_UM for coarse in resistor.WIDTHS_UM
               for switch in SWITCH_WIDTHS_UM]
    jobs = jobs or ngspice.cores()
    report(f"size: {len(choices)} ladder candidates, {jobs} at a time")

    # candidates, each reported as it finishes
    results = {}
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(candidate, characterised, specification, points, span, *choice): place
                   for place, choice in enumerate(choices)}
        for finished, future in enumerate(as_completed(futures), start=1):
            place = futures[future]
            result = results[place] = future.result()
            if isinstance(result, str):
                outcome = f"cannot be evaluated: {result}"
            else:
                unmet = sum(not entry.met for entry in result.constraints)
                outcome = ("meets every constraint" if not unmet else
                           f"misses {unmet} constraint{'s' if unmet > 1 else ''}")
                outcome = f"{result.ladder.area:.0f} um2 of resistor, {outcome}"
            report(f"size: ladder candidate {place + 1} ({finished} of {len(choices)} done), "
                   f"{describe(choices[place])}: {outcome}")

    # least area in the order of the choices, so that ties do not depend on which finished first
    best, fallback = None, None
    for place, choice in enumerate(choices):
        result = results[place]
        if isinstance(result, str):
            continue
        slack = min(entry.slack / entry.scale for entry in result.constraints)
        if result.feasible and (best is None or result.ladder.area < best.ladder.area):
            best = result
        if fallback is None or slack > fallback[0]:
            fallback = (slack, result)
    if best is None:
        if fallback is None:
            raise LadderError("no ladder could be evaluated")
        sizing.check_met(fallback[1].constraints, "no ladder meets every constraint; the closest one misses these",
                         LadderError)
    chosen = (best.ladder.source_width, best.ladder.coarse.step.width, best.ladder.switch_width)
    report(f"size: ladder with a {describe(chosen)}, {best.ladder.area:.0f} um2 of resistor")
    return best
