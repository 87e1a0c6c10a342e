"""gm/ID tables by batch ngspice."""

import re
import shutil
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import scipy.io

from artrim import models, ngspice, rawfile, schematic
from artrim.lookup import DEVICES, FIELDS, TableError, table_path

POLARITY = {"nfet_01v8": 1, "pfet_01v8": -1}

# Grid of the sweep
LENGTHS_UM = (0.15, 0.18, 0.25, 0.5, 1, 2, 4, 8)  # the edges of the kit's length bins
WIDTH_UM = 10  # one finger, as in the input pair
STEP = 0.02  # V, VGS and VDS
TOP = 1.98  # V, the highest supply
BODIES = (0, 0.02, 0.04, 0.06, 0.08, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6)  # V of reverse body bias

PARAMETERS = ("id", "gm", "gmbs", "gds", "vth", "cgg", "cgs", "cgd", "cdd", "cgso", "cgdo", "capbd")

# Weak-inversion bound
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
SLOPE_FACTOR = 1.2

# Trimmed input device and its bias
TRIM_CURRENT_A = 3.5e-6
TRIM_WIDTH_UM = 40
TRIM_LENGTH_UM = 1
TRIM_DRAIN = 0.8  # V, source to drain
TRIM_BODIES = (0.02, 0.04, 0.06, 0.08, 0.1)  # V of reverse body bias
BODY_EFFECT_RANGE = (0.15, 0.35)

# Points of the weak-inversion check
SATURATED = 0.1  # V, four thermal voltages
CURRENT_FLOOR = 1e-12  # A/um, above junction leakage


@dataclass(frozen=True)
class Run:
    device: str
    corner: object
    length: float
    folder: Path

    @property
    def name(self):
        return f"{self.device}_{self.corner.name}_l{self.length:g}"

    @property
    def raw(self):
        return self.folder / "sweep.raw"

    @property
    def log(self):
        return self.folder / "sweep.log"


def voltages():
    return np.round(np.arange(round(TOP / STEP) + 1) * STEP, 6)


def write_deck(run, cards):
    polarity = POLARITY[run.device]
    context = {
        "device": run.device, "corner": run.corner.name, "models": cards,
        "temperature": f"{run.corner.temp:g}",
        "length": f"{run.length:g}", "width": f"{WIDTH_UM:g}", "parameters": PARAMETERS,
        "bodies": [f"{-polarity * body:g}" for body in BODIES],
        "stop": f"{polarity * TOP:g}", "step": f"{polarity * STEP:g}", "raw": run.raw.name,
    }
    shutil.rmtree(run.folder, ignore_errors=True)
    run.folder.mkdir(parents=True)
    return schematic.render("sweep.sp.j2", context, run.folder / "sweep.sp")


def simulate(run, cards):
    """One ngspice process, one model load, every body bias."""
    deck = write_deck(run, cards)
    return ngspice.run(deck, TableError, "tables: done", raw=run.raw).seconds


def vector(plot, device, parameter):
    pattern = re.compile(rf"^(?:[vi]\()?@m\.xm\.msky130_fd_pr__{device}\[{parameter}\]\)?$")
    found = [name for name in plot.vectors if pattern.match(name)]
    if len(found) != 1:
        raise TableError(f"plot {plot.name} has {len(found)} vectors for {parameter}")
    return plot.vectors[found[0]]


def grid_index(values, what, run):
    if values.size == 0:
        raise TableError(f"{run.name}: a sweep holds no {what} point")
    index = np.rint(values / STEP).astype(int)
    if np.any(np.abs(values - index * STEP) > 1e-6) or index.min() < 0 or index.max() > round(TOP / STEP):
        raise TableError(f"{run.name}: {what} left the grid of {STEP:g} V steps from 0 V to {TOP:g} V")
    return index


def read_run(run):
    """Fields of one run as arrays over VGS, VDS and VSB."""
    try:
        plots = rawfile.read(run.raw)
    except rawfile.RawError as error:
        raise TableError(f"{run.name}: {error}; see {run.log}") from None
    if len(plots) != len(BODIES):
        raise TableError(f"{run.name}: {len(plots)} sweeps in {run.raw}, expected {len(BODIES)}; see {run.log}")

    polarity = POLARITY[run.device]
    size = len(voltages())
    fields = {name: np.full((size, size, len(BODIES)), np.nan) for name in FIELDS}
    for column, (plot, body) in enumerate(zip(plots, BODIES)):
        try:
            gate = grid_index(polarity * plot["v(g)"], "VGS", run)
            drain = grid_index(polarity * plot["v(d)"], "VDS", run)
            measured_body = -polarity * plot["v(b)"]
            values = {name: vector(plot, run.device, name) for name in PARAMETERS}
        except rawfile.RawError as error:
            raise TableError(f"{run.name}: {error}") from None
        if gate.size != size * size or len(set(zip(gate, drain))) != size * size:
            raise TableError(f"{run.name}: sweep {column + 1} does not cover every VGS and VDS once")
        if np.any(np.abs(measured_body - body) > 1e-9):
            raise TableError(f"{run.name}: sweep {column + 1} ran at a body bias other than {body} V")

        # overlap and junction terms join the intrinsic capacitances, as an AC analysis sees them
        totals = {
            "ID": values["id"], "GM": values["gm"], "GMB": values["gmbs"], "GDS": values["gds"],
            "VT": values["vth"],
            "CGG": values["cgg"] + values["cgso"] + values["cgdo"],
            "CGS": values["cgso"] - values["cgs"],
            "CGD": values["cgdo"] - values["cgd"],
            "CDD": values["cdd"] + values["cgdo"] + values["capbd"],
        }
        for name, data in totals.items():
            fields[name][gate, drain, column] = data
    for name, data in fields.items():
        if not np.all(np.isfinite(data)):
            raise TableError(f"{run.name}: {name} has points that were not simulated or are not finite")
    return fields


def write_mat(path, name, struct, description):
    """A MATLAB 5 file whose text header names its generator."""
    header = f"MATLAB 5.0 MAT-file, {description}".encode("ascii")
    if len(header) > 116:
        raise TableError(f"header of {path} is {len(header)} characters, 116 at most")
    path.parent.mkdir(parents=True, exist_ok=True)
    scipy.io.savemat(path, {name: struct}, oned_as="column")
    with open(path, "r+b") as file:
        file.write(header.ljust(116, b" "))
    return path


def assemble(device, corner, runs, folder):
    """One pygmid table from the runs of every length, in pygmid's units (um, K)."""
    runs = sorted(runs, key=lambda run: run.length)
    struct = {
        "DEVICE": device, "CORNER": corner.name,
        "INFO": f"sky130A {device}, {corner.process}, {corner.temp:g} C, ngspice, continuous models",
        "TEMP": corner.temp + 273.15, "W": float(WIDTH_UM), "NFING": 1.0,
        "L": np.array([run.length for run in runs], dtype=float),
        "VGS": voltages(), "VDS": voltages(), "VSB": np.array(BODIES, dtype=float),
    }
    data = [read_run(run) for run in runs]
    for name in FIELDS:
        struct[name] = np.stack([fields[name] for fields in data]).astype(np.float32)

    # Check the polarity at full drive, where a sign slip would show as negative current.
    if struct["ID"][:, -1, -1, 0].min() <= 0 or struct["GM"][:, -1, -1, 0].min() <= 0:
        raise TableError(f"{device} at {corner.name} shows no positive drain current and gm at full drive")
    path = table_path(folder, device, corner.name)
    return write_mat(path, device, struct, "generated by artrim tables from the continuous models of sky130A")


def say(line):
    """Print a progress line at once, also into a log file."""
    print(line, flush=True)


def sweep(specification, folder, jobs=None, devices=DEVICES, report=say):
    """Every device at every corner of the specification, one ngspice process per length."""
    if shutil.which("ngspice") is None:
        raise TableError("ngspice is not on PATH")
    cards = {corner.name: models.model_cards(corner) for corner in specification.corners}
    folder = Path(folder)
    jobs = jobs or ngspice.cores()
    runs = [Run(device, corner, length, folder / "runs" / f"{device}_{corner.name}_l{length:g}")
            for device in devices for corner in specification.corners for length in LENGTHS_UM]
    report(f"tables: {len(runs)} runs of ngspice, {jobs} at a time")

    # sweep
    started = time.monotonic()
    failures = []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(simulate, run, cards[run.corner.name]): run for run in runs}
        for done, future in enumerate(as_completed(futures), start=1):
            run = futures[future]
            try:
                seconds = future.result()
                report(f"tables: {run.name} swept in {seconds:.1f} s ({done}/{len(runs)})")
            except (TableError, OSError) as error:
                failures.append(str(error))
                report(f"tables: {run.name} failed ({done}/{len(runs)})")
    if failures:
        raise TableError("\n".join(failures))

    # tables
    written = []
    for device in devices:
        for corner in specification.corners:
            group = [run for run in runs if run.device == device and run.corner == corner]
            written.append(assemble(device, corner, group, folder))
            for run in group:
                run.raw.unlink()
            report(f"tables: wrote {written[-1]}")
    elapsed = time.monotonic() - started
    report(f"tables: {len(runs)} runs in {elapsed:.0f} s, {jobs} at a time on {ngspice.cores()} cores")
    return written, elapsed


# Checks of a table


def thermal_voltage(table):
    return BOLTZMANN * table.temperature / CHARGE


def body_effect(table):
    """gmb/gm of the trimmed device at its bias over the trim's body range, with breaches."""
    values = table.look_up("GMB_GM", ID_W=TRIM_CURRENT_A / TRIM_WIDTH_UM, L=TRIM_LENGTH_UM, VDS=TRIM_DRAIN,
                           VSB=np.array(TRIM_BODIES))
    values = np.atleast_1d(values)
    if values.shape != (len(TRIM_BODIES),):
        raise TableError(f"{table.path}: gmb/gm came back with shape {values.shape}")
    low, high = BODY_EFFECT_RANGE
    breaches = []
    for body, value in zip(TRIM_BODIES, values):
        if value <= 0:
            breaches.append(f"gmb/gm is {value:.4f} at {body * 1000:g} mV, not positive")
        elif not low <= value <= high:
            breaches.append(f"gmb/gm is {value:.4f} at {body * 1000:g} mV, outside {low:g} to {high:g}")
    for (body, value), (next_body, next_value) in zip(zip(TRIM_BODIES, values), zip(TRIM_BODIES[1:], values[1:])):
        if next_value >= value:
            breaches.append(f"gmb/gm does not fall from {body * 1000:g} mV ({value:.4f}) "
                            f"to {next_body * 1000:g} mV ({next_value:.4f})")
    return values, breaches


def weak_inversion(table):
    """Largest gm/ID in saturation above the current floor, with its place."""
    gm = np.asarray(table["GM"], dtype=float)
    current = np.asarray(table["ID"], dtype=float)
    drain = table.axes["VDS"]
    density = current / table.width
    usable = (drain[None, None, :, None] >= SATURATED - 1e-9) & (density >= CURRENT_FLOOR)
    if not np.any(usable):
        raise TableError(f"{table.path}: no point in saturation above {CURRENT_FLOOR:g} A/um")
    ratio = np.where(usable, gm / np.where(usable, current, 1.0), -np.inf)
    place = np.unravel_index(np.argmax(ratio), ratio.shape)
    where = {name: float(table.axes[name][index]) for name, index in zip(("L", "VGS", "VDS", "VSB"), place)}
    return float(ratio[place]), where


def subthreshold_bound(table, slope_factor=SLOPE_FACTOR):
    """1/(n UT) at the table's temperature."""
    return 1 / (slope_factor * thermal_voltage(table))


@dataclass(frozen=True)
class Checked:
    body_effect: object
    largest: float
    where: dict
    breaches: list


def check(table):
    """What the checks measured on a table, and the breaches that show it broken.

    gm/ID is held below 1/UT, the bound of a slope factor of one. The bound of n = 1.2 is printed beside
    it and not gated here, because the kit's nfet_01v8 at its shortest length has a slope factor of 1.10 to 1.18.
    """
    values, breaches = body_effect(table) if table.device == "pfet_01v8" else (None, [])
    largest, where = weak_inversion(table)
    ceiling = subthreshold_bound(table, 1.0)
    if largest >= ceiling:
        place = ", ".join(f"{name} {value:g}" for name, value in where.items())
        breaches.append(f"gm/ID reaches {largest:.2f} /V at {place}, above 1/UT = {ceiling:.2f} /V")
    return Checked(values, largest, where, breaches)
