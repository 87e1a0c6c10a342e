"""Tap table of the trim ladder and its figures."""

import csv
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from artrim import codetable
from artrim.trimcode import STAGE_CODES, STAGES, join_code, split_code

COLUMNS = ("read_mv", "code", "coarse", "fine", "finer", "tap_uv", "trim_current_na")
FIGURES = ("step_min_uv", "cover_pct", "cover_max_pct", "jump_max_uv", "il_change_pct")
ENDS = (0, STAGE_CODES - 1)
SAMPLED = (0, 7, 8, 15)  # coarse and fine codes at which sign-off runs every finer code


class TapError(Exception):
    """A tap table that the figures cannot be computed from."""


@dataclass(frozen=True)
class TapTable:
    """Tap voltages and trim currents indexed [read level, coarse, fine, finer]."""

    path: str
    read_levels_mv: tuple[float, ...]
    tap_uv: np.ndarray
    trim_current_na: np.ndarray


@dataclass(frozen=True)
class Figure:
    name: str
    value: float
    where: str


def signoff_codes():
    """The codes that sign-off runs: every coarse and fine code with the finer code at both ends, and every finer
    code at four coarse and four fine codes. They hold every cover, every boundary jump, every coarse and fine step
    with the stages below at their ends, and every finer step at the sampled codes."""
    codes = {join_code(coarse, fine, finer) for coarse in range(STAGE_CODES) for fine in range(STAGE_CODES)
             for finer in ENDS}
    codes |= {join_code(coarse, fine, finer) for coarse in SAMPLED for fine in SAMPLED for finer in range(STAGE_CODES)}
    return sorted(codes)


def read_taps(path, read_levels_mv=None, required=None):
    """The tap table of a ladder run, with at least the required codes (sign-off's by default) at every read
    level, or TapError. Codes that the run left out hold NaN."""
    required = signoff_codes() if required is None else required
    entries = {}
    for key, (number, fields) in codetable.read(path, COLUMNS, TapError, "tap table").items():
        entries[key] = tuple(codetable.number_of(fields, column, path, number, TapError)
                             for column in ("tap_uv", "trim_current_na"))

    # every code at every read level
    found = codetable.read_levels(entries, path, read_levels_mv, TapError)
    for level in found:
        lacking = [code for code in required if (level, code) not in entries]
        if lacking:
            raise TapError(f"{path}: {len(lacking)} of the {len(required)} codes that the figures need lack a row "
                           f"at the {level:g} mV read, the first code {lacking[0]}")
    shape = (len(found), STAGE_CODES, STAGE_CODES, STAGE_CODES)
    taps, currents = np.full(shape, np.nan), np.full(shape, np.nan)
    for (level, code), (tap, current) in entries.items():
        index = found.index(level)
        taps[(index, *split_code(code))], currents[(index, *split_code(code))] = tap, current
    return TapTable(str(path), tuple(found), taps, currents)


def _place(table, level, coarse, fine=None):
    code = f"coarse {coarse}" + (f", fine {fine}" if fine is not None else "")
    return f"{code} at the {table.read_levels_mv[level]:g} mV read"


def step_min(table):
    """Least signed step of any stage in its own code, the other stages held."""
    least = None
    for axis, stage in enumerate(STAGES, start=1):
        steps = np.diff(table.tap_uv, axis=axis)
        if np.all(np.isnan(steps)):
            raise TapError(f"{table.path}: no two neighbouring {stage} codes, so the {stage} stage has no step")
        index = np.unravel_index(int(np.nanargmin(steps)), steps.shape)
        value = float(steps[index])
        if least is None or value < least.value:
            start = [int(place) for place in index[1:]]
            after = list(start)
            after[axis - 1] += 1
            where = (f"{stage} step at the {table.read_levels_mv[index[0]]:g} mV read from (coarse, fine, finer) "
                     f"({', '.join(map(str, start))}) to ({', '.join(map(str, after))})")
            least = Figure("step_min_uv", value, where)
    return least


def cover_ratios(table):
    """Span of each fine and finer string over one step of the stage above, in percent, with its place."""
    taps = table.tap_uv
    ratios = []
    for level in range(len(table.read_levels_mv)):
        for coarse in range(STAGE_CODES):
            below = coarse if coarse < STAGE_CODES - 1 else coarse - 1
            span = taps[level, coarse, 15, 15] - taps[level, coarse, 0, 0]
            step = taps[level, below + 1, 0, 0] - taps[level, below, 0, 0]
            ratios.append((span, step, f"fine string at {_place(table, level, coarse)}"))
            for fine in range(STAGE_CODES):
                below = fine if fine < STAGE_CODES - 1 else fine - 1
                span = taps[level, coarse, fine, 15] - taps[level, coarse, fine, 0]
                step = taps[level, coarse, below + 1, 0] - taps[level, coarse, below, 0]
                ratios.append((span, step, f"finer string at {_place(table, level, coarse, fine)}"))
    found = []
    for span, step, where in ratios:
        if step == 0:
            raise TapError(f"{table.path}: the step above the {where} is zero, so its cover has no value")
        found.append((100 * span / step, where))
    return found


def cover(table):
    ratios = cover_ratios(table)
    least = min(ratios, key=lambda ratio: ratio[0])
    most = max(ratios, key=lambda ratio: ratio[0])
    return Figure("cover_pct", least[0], least[1]), Figure("cover_max_pct", most[0], most[1])


def jump_max(table, body_effect):
    """Largest boundary jump of the coarse and fine codes, input-referred by gmb/gm of each read level."""
    taps = table.tap_uv
    largest = None
    for level, read_mv in enumerate(table.read_levels_mv):
        ratio = _body_effect(table, body_effect, read_mv)
        jumps = [(taps[level, coarse, 0, 0] - taps[level, coarse - 1, 15, 15],
                  f"coarse boundary at {_place(table, level, coarse)}") for coarse in range(1, STAGE_CODES)]
        jumps += [(taps[level, coarse, fine, 0] - taps[level, coarse, fine - 1, 15],
                   f"fine boundary at {_place(table, level, coarse, fine)}")
                  for coarse in range(STAGE_CODES) for fine in range(1, STAGE_CODES)]
        for jump, where in jumps:
            value = abs(float(jump)) * ratio
            if largest is None or value > largest.value:
                largest = Figure("jump_max_uv", value, f"{where}, {jump:+.3f} uV of body voltage")
    return largest


def _body_effect(table, body_effect, read_mv):
    for level, ratio in body_effect.items():
        if abs(float(level) - read_mv) < 1e-6:
            usable = isinstance(ratio, (int, float)) and not isinstance(ratio, bool) and math.isfinite(ratio)
            if not usable or ratio <= 0:
                raise TapError(f"gmb/gm {ratio!r} at the {read_mv:g} mV read is not a positive number")
            return float(ratio)
    raise TapError(f"no gmb/gm for the {read_mv:g} mV read of {table.path}")


def il_change(table):
    """Largest change of I_L from the lowest to the highest read level over the codes, in percent."""
    if len(table.read_levels_mv) < 2:
        raise TapError(f"{table.path}: one read level only, so I_L has no change")
    low, high = table.trim_current_na[0], table.trim_current_na[-1]
    if np.any(low[~np.isnan(low)] <= 0):
        raise TapError(f"{table.path}: I_L at the {table.read_levels_mv[0]:g} mV read is not positive at every "
                          f"code")
    change = np.abs(high / low - 1) * 100
    if np.all(np.isnan(change)):
        raise TapError(f"{table.path}: no code at both read levels, so I_L has no change")
    index = np.unravel_index(int(np.nanargmax(change)), change.shape)
    code = index[0] * STAGE_CODES ** 2 + index[1] * STAGE_CODES + index[2]
    return Figure("il_change_pct", float(change[index]),
                  f"code {code}, {low[index]:.4f} nA at {table.read_levels_mv[0]:g} mV and {high[index]:.4f} nA at "
                  f"{table.read_levels_mv[-1]:g} mV")


def figures(table, body_effect):
    """Every figure of the ladder bench, in the order that it prints them."""
    least, most = cover(table)
    return [step_min(table), least, most, jump_max(table, body_effect), il_change(table)]


def write_taps(path, rows, generator):
    """A tap table from rows of (read_mv, code, tap_uv, trim_current_na), with a first line naming its generator."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        stream.write(f"# generated by {generator}\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(COLUMNS)
        for read_mv, code, tap, current in rows:
            writer.writerow([f"{read_mv:g}", code, *split_code(code), f"{tap:.4f}", f"{current:.6f}"])
    return path
