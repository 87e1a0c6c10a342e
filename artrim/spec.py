"""Specification reader."""

import json
import math
import re
from dataclasses import dataclass
from pathlib import Path
from types import MappingProxyType
from typing import Any, Mapping

from artrim import tomlfile

# Kit
KIT = "sky130"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
MODEL_CORNERS = ("low", "nominal", "high")

# Physical bounds
SUPPLY_FLOOR = 1.62  # V, 1.8 V devices less 10 %
SUPPLY_CEILING = 1.98  # V, 1.8 V devices plus 10 %
READ_HEADROOM = 1.0  # V, input pair and tail above the read level
BIAS_CEILING = 10e-6  # A, a third of the quiescent budget
TEMPERATURE_FLOOR = -40.0  # C, model range
TEMPERATURE_CEILING = 125.0  # C, model range

# Table of the specification
KINDS = ("binding", "invariant", "stretch")
CONDITIONS = ("vdd", "temp")

NAME = re.compile(r"[a-z][a-z0-9_]*")
FIGURE = re.compile(r"[a-z][a-z0-9_]*\.[a-z][a-z0-9_]*")


class SpecError(Exception):
    """A specification or limits file that cannot be used."""


@dataclass(frozen=True)
class LoadCase:
    name: str
    state: str
    cells: int
    cell_resistance: float
    capacitance: float
    about: str | None = None

    @property
    def resistance(self) -> float:
        return self.cell_resistance / self.cells


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "nominal"
    cap: str = "nominal"


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    kind: str
    min: float | None
    max: float | None
    unit: str
    samples: int | None
    corners: tuple[str, ...]
    at: Mapping[str, tuple[float, ...]]
    about: str

    @property
    def stretch(self) -> bool:
        return self.kind == "stretch"


@dataclass(frozen=True)
class Spec:
    path: str
    block: str
    kit: str
    supply_min: float
    supply_nominal: float
    supply_max: float
    bias_current: float
    read_levels: tuple[float, ...]
    cells: int
    cell_resistances: Mapping[str, float]
    line_capacitance: float
    load_cases: Mapping[str, LoadCase]
    corners: tuple[Corner, ...]
    rows: tuple[Row, ...]
    unity_gain_frequency: float | None = None
    offset_sigma: float | None = None

    def row(self, name: str) -> Row:
        for row in self.rows:
            if row.name == name:
                return row
        raise SpecError(f"{self.path}: row[{name}]: no such row")

    def corner(self, name: str) -> Corner:
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise SpecError(f"{self.path}: corner[{name}]: no such corner")

    def load_case(self, name: str) -> LoadCase:
        if name not in self.load_cases:
            raise SpecError(f"{self.path}: load.case[{name}]: no such load case")
        return self.load_cases[name]

    @property
    def all_hrs(self) -> LoadCase:
        """The load case of the highest resistance, with every cell in its high-resistance state."""
        return max(self.load_cases.values(), key=lambda case: case.resistance)

    @property
    def all_lrs(self) -> LoadCase:
        """The load case of the lowest resistance, with every cell in its low-resistance state."""
        return min(self.load_cases.values(), key=lambda case: case.resistance)


def _describe(value: Any) -> str:
    if isinstance(value, bool):
        return "a boolean"
    if isinstance(value, (int, float)):
        return "a number"
    if isinstance(value, str):
        return "a string"
    if isinstance(value, list):
        return "an array"
    if isinstance(value, dict):
        return "a table"
    return "a date or time"


def _show(value: Any) -> str:
    if value is None:
        return "absent"
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, float) and value.is_integer() and abs(value) < 1e15:
        return str(int(value))
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(_show(item) for item in value) + "]"
    if isinstance(value, Mapping):
        return "{" + ", ".join(f"{key} = {_show(item)}" for key, item in value.items()) + "}"
    return str(value)


def _read(path: str | Path) -> dict:
    return tomlfile.read(path, SpecError)


class _Table:
    """Keys of one TOML table, each read once and checked."""

    def __init__(self, path: str, where: str, data: dict):
        self.path = path
        self.where = where
        self.data = data
        self.read: set[str] = set()

    def fail(self, key: str, problem: str) -> SpecError:
        place = f"{self.where}.{key}" if self.where else key
        return SpecError(f"{self.path}: {place}: {problem}")

    def value(self, key: str, required: bool) -> Any:
        self.read.add(key)
        if key not in self.data:
            if required:
                raise self.fail(key, "missing")
            return None
        return self.data[key]

    def number_of(self, key: str, value: Any) -> float:
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise self.fail(key, f"expected a number, got {_describe(value)}")
        if not math.isfinite(value):
            raise self.fail(key, f"{_show(value)} is not a finite number")
        return float(value)

    def number(self, key: str, required: bool = True) -> float | None:
        value = self.value(key, required)
        return None if value is None else self.number_of(key, value)

    def integer(self, key: str, required: bool = True) -> int | None:
        value = self.value(key, required)
        if value is None:
            return None
        if isinstance(value, bool) or not isinstance(value, int):
            raise self.fail(key, f"expected an integer, got {_describe(value)}")
        return value

    def text(self, key: str, required: bool = True) -> str | None:
        value = self.value(key, required)
        if value is None:
            return None
        if not isinstance(value, str):
            raise self.fail(key, f"expected a string, got {_describe(value)}")
        if not value.strip():
            raise self.fail(key, "empty string")
        return value

    def name(self, key: str = "name", pattern: re.Pattern = NAME) -> str:
        value = self.text(key)
        if not pattern.fullmatch(value):
            raise self.fail(key, f"{_show(value)} is not a lower-case name")
        return value

    def choice(self, key: str, choices: tuple[str, ...], required: bool = True) -> str | None:
        value = self.text(key, required)
        if value is not None and value not in choices:
            raise self.fail(key, f"{_show(value)} is not one of {', '.join(choices)}")
        return value

    def array(self, key: str, required: bool = True) -> list | None:
        value = self.value(key, required)
        if value is None:
            return None
        if not isinstance(value, list):
            raise self.fail(key, f"expected an array, got {_describe(value)}")
        if not value:
            raise self.fail(key, "empty array")
        return value

    def table(self, key: str, required: bool = True) -> "_Table | None":
        value = self.value(key, required)
        if value is None:
            return None
        if not isinstance(value, dict):
            raise self.fail(key, f"expected a table, got {_describe(value)}")
        place = f"{self.where}.{key}" if self.where else key
        return _Table(self.path, place, value)

    def tables(self, key: str) -> list["_Table"]:
        entries = self.array(key)
        place = f"{self.where}.{key}" if self.where else key
        tables = []
        for index, entry in enumerate(entries, start=1):
            if not isinstance(entry, dict):
                raise self.fail(f"{key}[{index}]", f"expected a table, got {_describe(entry)}")
            tables.append(_Table(self.path, f"{place}[{index}]", entry))
        return tables

    def close(self) -> None:
        unknown = [key for key in self.data if key not in self.read]
        if unknown:
            raise self.fail(unknown[0], "unknown key")


def _named(tables: list[_Table], what: str) -> list[tuple[str, _Table]]:
    """Read each entry's name, refuse a repeated one and name later keys by it."""
    seen = set()
    named = []
    for table in tables:
        name = table.name()
        if name in seen:
            raise table.fail("name", f"duplicate {what} name {_show(name)}")
        seen.add(name)
        table.where = f"{table.where.rsplit('[', 1)[0]}[{name}]"
        named.append((name, table))
    return named


def _within(table: _Table, key: str, value: float, low: float, high: float, unit: str, what: str) -> None:
    if not low <= value <= high:
        raise table.fail(key, f"{_show(value)} {unit} is outside the {what} {low:g} {unit} to {high:g} {unit}")


def _supply(top: _Table) -> tuple[float, float, float]:
    supply = top.table("supply")
    low = supply.number("min_v")
    nominal = supply.number("nominal_v")
    high = supply.number("max_v")
    supply.close()

    # Check against the kit
    if low < SUPPLY_FLOOR:
        raise supply.fail("min_v", f"{_show(low)} V is below the kit's 1.8 V device floor {SUPPLY_FLOOR:g} V")
    if high > SUPPLY_CEILING:
        raise supply.fail("max_v", f"{_show(high)} V is above the kit's 1.8 V device ceiling {SUPPLY_CEILING:g} V")
    if low > high:
        raise supply.fail("max_v", f"empty supply range, min_v {_show(low)} V is above max_v {_show(high)} V")
    _within(supply, "nominal_v", nominal, low, high, "V", "supply range")
    return low, nominal, high


def _bias(top: _Table) -> float:
    bias = top.table("bias")
    current = bias.number("ibias_ua")
    bias.close()
    if current <= 0:
        raise bias.fail("ibias_ua", f"{_show(current)} uA is at or below zero")
    if current * 1e-6 > BIAS_CEILING:
        raise bias.fail("ibias_ua", f"{_show(current)} uA is above the ceiling {BIAS_CEILING * 1e6:g} uA")
    return current * 1e-6


def _read_levels(top: _Table, supply_min: float) -> tuple[float, ...]:
    read = top.table("read")
    levels = read.array("levels_v")
    read.close()

    ceiling = supply_min - READ_HEADROOM
    values = []
    for index, level in enumerate(levels, start=1):
        key = f"levels_v[{index}]"
        level = read.number_of(key, level)
        if level <= 0:
            raise read.fail(key, f"{_show(level)} V is at or below zero")
        if level > ceiling:
            headroom = f"the lowest supply less {READ_HEADROOM:g} V of input headroom"
            raise read.fail(key, f"{_show(level)} V is above {headroom}, {ceiling:g} V")
        if level in values:
            raise read.fail(key, f"duplicate read level {_show(level)} V")
        values.append(level)
    return tuple(values)


def _design(top: _Table) -> tuple[float | None, float | None]:
    design = top.table("design", required=False)
    if design is None:
        return None, None
    frequency = design.number("unity_gain_hz")
    sigma = design.number("offset_sigma_mv")
    design.close()
    if frequency <= 0:
        raise design.fail("unity_gain_hz", f"{_show(frequency)} Hz is at or below zero")
    if sigma <= 0:
        raise design.fail("offset_sigma_mv", f"{_show(sigma)} mV is at or below zero")
    return frequency, sigma * 1e-3


def _load(top: _Table) -> tuple[int, dict[str, float], float, dict[str, LoadCase]]:
    load = top.table("load")
    cells = load.integer("cells")
    if cells < 1:
        raise load.fail("cells", f"{cells} cells, at least one is needed")
    capacitance = load.number("line_capacitance_f")
    if capacitance <= 0:
        raise load.fail("line_capacitance_f", f"{_show(capacitance)} F is at or below zero")

    # Cell states
    states = load.table("cell_ohm")
    if not states.data:
        raise load.fail("cell_ohm", "no cell states")
    resistances = {}
    for state in states.data:
        if not NAME.fullmatch(state):
            raise states.fail(state, "not a lower-case name")
        resistance = states.number(state)
        if resistance <= 0:
            raise states.fail(state, f"{_show(resistance)} Ohm is at or below zero")
        resistances[state] = resistance

    # Load cases
    cases = {}
    for name, case in _named(load.tables("case"), "load case"):
        state = case.choice("state", tuple(resistances))
        about = case.text("about", required=False)
        case.close()
        cases[name] = LoadCase(name, state, cells, resistances[state], capacitance, about)
    load.close()
    return cells, resistances, capacitance, cases


def _corners(top: _Table, supply_min: float, supply_max: float) -> tuple[Corner, ...]:
    corners = []
    for name, corner in _named(top.tables("corner"), "corner"):
        process = corner.choice("process", PROCESSES)
        vdd = corner.number("vdd")
        _within(corner, "vdd", vdd, supply_min, supply_max, "V", "supply range")
        temp = corner.number("temp")
        _within(corner, "temp", temp, TEMPERATURE_FLOOR, TEMPERATURE_CEILING, "C", "temperature range")
        res = corner.choice("res", MODEL_CORNERS, required=False) or "nominal"
        cap = corner.choice("cap", MODEL_CORNERS, required=False) or "nominal"
        corner.close()
        corners.append(Corner(name, process, vdd, temp, res, cap))
    return tuple(corners)


def _conditions(row: _Table, supply_min: float, supply_max: float) -> Mapping[str, tuple[float, ...]]:
    at = row.table("at", required=False)
    if at is None:
        return MappingProxyType({})
    if not at.data:
        raise row.fail("at", "empty table")
    conditions = {}
    for key in at.data:
        if key not in CONDITIONS:
            raise at.fail(key, f"unknown condition, expected one of {', '.join(CONDITIONS)}")
        value = at.value(key, required=True)
        values = at.array(key) if isinstance(value, list) else [value]
        numbers = tuple(at.number_of(key, item) for item in values)
        for number in numbers:
            if key == "vdd":
                _within(at, key, number, supply_min, supply_max, "V", "supply range")
            else:
                _within(at, key, number, TEMPERATURE_FLOOR, TEMPERATURE_CEILING, "C", "temperature range")
        conditions[key] = numbers
    return MappingProxyType(conditions)


def _rows(top: _Table, corner_names: set[str], supply_min: float, supply_max: float) -> tuple[Row, ...]:
    rows = []
    for name, row in _named(top.tables("row"), "row"):
        figure = row.name("figure", FIGURE)
        kind = row.choice("kind", KINDS)
        low = row.number("min", required=False)
        high = row.number("max", required=False)
        unit = row.text("unit")
        samples = row.integer("samples", required=False)
        corners = row.array("corners", required=False) or []
        at = _conditions(row, supply_min, supply_max)
        about = row.text("about")
        row.close()

        # Check the limits and conditions
        if low is None and high is None and kind != "stretch":
            raise row.fail("min", f"a {kind} row needs a min or a max")
        if low is not None and high is not None and low > high:
            raise row.fail("max", f"max {_show(high)} is below min {_show(low)}")
        if samples is not None and samples < 1:
            raise row.fail("samples", f"{samples} samples, at least one is needed")
        for index, corner in enumerate(corners, start=1):
            if not isinstance(corner, str):
                raise row.fail(f"corners[{index}]", f"expected a string, got {_describe(corner)}")
            if corner not in corner_names:
                raise row.fail(f"corners[{index}]", f"unknown corner {_show(corner)}")
            if corners.index(corner) != index - 1:
                raise row.fail(f"corners[{index}]", f"duplicate corner {_show(corner)}")
        rows.append(Row(name, figure, kind, low, high, unit, samples, tuple(corners), at, about))
    return tuple(rows)


def load_spec(path: str | Path) -> Spec:
    """Read and check the specification file."""
    top = _Table(str(path), "", _read(path))
    block = top.name("block")
    kit = top.text("kit")
    if kit != KIT:
        raise top.fail("kit", f"{_show(kit)} is not a supported kit, only {_show(KIT)}")

    supply_min, supply_nominal, supply_max = _supply(top)
    bias_current = _bias(top)
    read_levels = _read_levels(top, supply_min)
    cells, resistances, capacitance, cases = _load(top)
    corners = _corners(top, supply_min, supply_max)
    rows = _rows(top, {corner.name for corner in corners}, supply_min, supply_max)
    unity_gain_frequency, offset_sigma = _design(top)
    top.close()

    return Spec(
        path=str(path),
        block=block,
        kit=kit,
        supply_min=supply_min,
        supply_nominal=supply_nominal,
        supply_max=supply_max,
        bias_current=bias_current,
        read_levels=read_levels,
        cells=cells,
        cell_resistances=MappingProxyType(resistances),
        line_capacitance=capacitance,
        load_cases=MappingProxyType(cases),
        corners=corners,
        rows=rows,
        unity_gain_frequency=unity_gain_frequency,
        offset_sigma=offset_sigma,
    )


def _plain(value: Any) -> Any:
    """Turn a value into a comparable one: numbers as floats, arrays as tuples."""
    if isinstance(value, bool) or value is None or isinstance(value, str):
        return value
    if isinstance(value, (int, float)):
        return float(value)
    if isinstance(value, (list, tuple)):
        return tuple(_plain(item) for item in value)
    if isinstance(value, Mapping):
        return tuple(sorted((key, _plain(item)) for key, item in value.items()))
    return value


def _comparable(key: str, value: Any) -> Any:
    """Compare a lone condition value as an array of one."""
    if key == "at" and isinstance(value, Mapping):
        value = {name: item if isinstance(item, (list, tuple)) else [item] for name, item in value.items()}
    return _plain(value)


def _limits_entries(data: dict, key: str, path: str) -> list[dict]:
    entries = data.get(key, [])
    if not isinstance(entries, list):
        raise SpecError(f"{path}: {key}: expected an array of tables, got {_describe(entries)}")
    for index, entry in enumerate(entries, start=1):
        if not isinstance(entry, dict):
            raise SpecError(f"{path}: {key}[{index}]: expected a table, got {_describe(entry)}")
        if not isinstance(entry.get("name"), str):
            raise SpecError(f"{path}: {key}[{index}].name: missing or not a string")
    return entries


def _limits_corner(entry: dict) -> dict:
    fields = {key: value for key, value in entry.items() if key != "name"}
    fields.setdefault("res", "nominal")
    fields.setdefault("cap", "nominal")
    return fields


def _limits_row(entry: dict) -> dict:
    fields = {key: value for key, value in entry.items() if key != "name"}
    fields.setdefault("stretch", False)
    for key in ("min", "max", "samples"):
        fields.setdefault(key, None)
    return fields


def _spec_corner(corner: Corner) -> dict:
    return {
        "process": corner.process,
        "vdd": corner.vdd,
        "temp": corner.temp,
        "res": corner.res,
        "cap": corner.cap,
    }


def _spec_row(row: Row) -> dict:
    return {
        "figure": row.figure,
        "min": row.min,
        "max": row.max,
        "unit": row.unit,
        "samples": row.samples,
        "corners": row.corners or None,
        "at": dict(row.at) or None,
        "stretch": row.stretch,
        "about": row.about,
    }


def _compare_entries(
    what: str, theirs: list[dict], ours: dict[str, dict], limits: str, spec: str, detect_renames: bool
) -> list[str]:
    differences = []
    their_names = [entry["name"] for entry in theirs]
    our_names = list(ours)

    # Repeated names in the limits
    for name in dict.fromkeys(their_names):
        if their_names.count(name) > 1:
            differences.append(f"{what} {name}: named {their_names.count(name)} times in {limits}")

    # Renamed, missing and extra entries
    renamed = set()
    if detect_renames:
        for their_name, our_name in zip(their_names, our_names):
            if their_name != our_name and their_name not in ours and our_name not in their_names:
                differences.append(f"{what} {their_name}: in {limits}, named {our_name} in {spec}")
                renamed.update((their_name, our_name))
    for name in dict.fromkeys(their_names):
        if name not in ours and name not in renamed:
            differences.append(f"{what} {name}: in {limits} but missing from {spec}")
    for name in our_names:
        if name not in their_names and name not in renamed:
            differences.append(f"{what} {name}: in {spec} but missing from {limits}")

    # Fields of entries on both sides
    for index, entry in enumerate(theirs):
        name = entry["name"]
        if name not in ours or their_names.index(name) != index:
            continue
        their_fields = entry["fields"]
        our_fields = ours[name]
        for key in list(their_fields) + [key for key in our_fields if key not in their_fields]:
            their_value = their_fields.get(key)
            our_value = our_fields.get(key)
            if key not in our_fields:
                differences.append(f"{what} {name}: {key} is {_show(their_value)} in {limits} but not held in {spec}")
            elif _comparable(key, their_value) != _comparable(key, our_value):
                differences.append(
                    f"{what} {name}: {key} is {_show(their_value)} in {limits} but {_show(our_value)} in {spec}"
                )
    return differences


def compare_with_limits(spec: Spec, limits_path: str | Path) -> list[str]:
    """List every difference between the specification and the locked limits."""
    data = _read(limits_path)
    limits = Path(limits_path).name
    ours = Path(spec.path).name
    differences = []

    # Top-level keys
    for key in data:
        if key not in ("kind", "kit", "corner", "spec"):
            differences.append(f"{key}: in {limits} but not held in {ours}")
    if data.get("kit") != spec.kit:
        differences.append(f"kit: {_show(data.get('kit'))} in {limits} but {_show(spec.kit)} in {ours}")

    # Corners
    corners = [
        {"name": entry["name"], "fields": _limits_corner(entry)}
        for entry in _limits_entries(data, "corner", str(limits_path))
    ]
    our_corners = {corner.name: _spec_corner(corner) for corner in spec.corners}
    differences += _compare_entries("corner", corners, our_corners, limits, ours, detect_renames=True)

    # Rows
    rows = [
        {"name": entry["name"], "fields": _limits_row(entry)}
        for entry in _limits_entries(data, "spec", str(limits_path))
    ]
    our_rows = {row.name: _spec_row(row) for row in spec.rows}
    differences += _compare_entries("row", rows, our_rows, limits, ours, detect_renames=False)
    return differences
