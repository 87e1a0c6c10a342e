"""Device tables through pygmid."""

import contextlib
import io
from pathlib import Path

import numpy as np
import pygmid

DEVICES = ("nfet_01v8", "pfet_01v8")
AXES = ("L", "VGS", "VDS", "VSB")
FIELDS = ("ID", "GM", "GMB", "GDS", "VT", "CGG", "CGS", "CGD", "CDD")
SCALARS = ("W", "NFING", "TEMP")
TEXTS = ("DEVICE", "CORNER", "INFO")
RATIOS = ("GM_ID", "ID_W")

# Let a lookup land on a grid edge written with less precision
EDGE = 1e-9


class TableError(Exception):
    """A table that is missing, cannot be read, or cannot answer a lookup."""


def table_path(folder, device, corner):
    return Path(folder) / f"{device}_{corner}.mat"


def text_of(value):
    """Text of a MATLAB char array, which pygmid reads as single characters."""
    return "".join(str(character) for character in np.asarray(value).ravel()).strip()


class DeviceTable:
    """One device at one corner, read through pygmid's Lookup."""

    def __init__(self, path):
        self.path = Path(path)
        if not self.path.is_file():
            raise TableError(f"no table {self.path}; make tables builds it")

        # pygmid passes on whatever scipy raises for a file that is not a table
        try:
            self.table = pygmid.Lookup(str(self.path))
        except Exception as error:
            raise TableError(f"{self.path} is not a readable table ({type(error).__name__}: {error})") from None

        # fields
        missing = [name for name in AXES + FIELDS + SCALARS + TEXTS if name not in self.table]
        if missing:
            raise TableError(f"{self.path} lacks {', '.join(missing)}")
        self.axes = {}
        for name in AXES:
            axis = np.atleast_1d(np.asarray(self.table[name], dtype=float))
            if axis.ndim != 1 or axis.size < 2 or not np.all(np.isfinite(axis)) or np.any(np.diff(axis) <= 0):
                raise TableError(f"{self.path}: axis {name} is not a rising row of two or more numbers")
            self.axes[name] = axis
        shape = tuple(axis.size for axis in self.axes.values())
        for name in FIELDS:
            data = np.asarray(self.table[name])
            if data.shape != shape:
                raise TableError(f"{self.path}: {name} has shape {data.shape}, the axes give {shape}")
            if not np.all(np.isfinite(data)):
                raise TableError(f"{self.path}: {name} holds values that are not finite")
        self.device = text_of(self.table["DEVICE"])
        self.corner = text_of(self.table["CORNER"])
        self.info = text_of(self.table["INFO"])
        self.width = float(self.table["W"])
        self.temperature = float(self.table["TEMP"])

    def __getitem__(self, name):
        return self.table[name]

    def check_range(self, name, value):
        axis = self.axes[name]
        values = np.atleast_1d(np.asarray(value, dtype=float))
        if values.size == 0 or not np.all(np.isfinite(values)):
            raise TableError(f"{self.device} at {self.corner}: {name} {value} is not a number")
        low, high = axis[0], axis[-1]
        outside = values[(values < low - EDGE) | (values > high + EDGE)]
        if outside.size:
            raise TableError(f"{self.device} at {self.corner}: {name} {outside[0]:g} is outside the table, "
                             f"{low:g} to {high:g}")

    def check_reach(self, variable, value, lengths, drains, bodies):
        """Refuse a ratio beyond what the table reaches over VGS, which pygmid would extrapolate."""
        requested = np.atleast_1d(np.asarray(value, dtype=float))
        if requested.size == 0 or not np.all(np.isfinite(requested)):
            raise TableError(f"{self.device} at {self.corner}: {variable} {value} is not a number")
        for length in np.atleast_1d(lengths):
            for drain in np.atleast_1d(drains):
                for body in np.atleast_1d(bodies):
                    reach = self.table.look_up(variable, VGS=self.axes["VGS"], L=length, VDS=drain, VSB=body)
                    low, high = float(np.min(reach)), float(np.max(reach))
                    outside = requested[(requested < low) | (requested > high)]
                    if outside.size:
                        raise TableError(f"{self.device} at {self.corner}: {variable} {outside[0]:g} is outside "
                                         f"what the table reaches at L {length:g}, VDS {drain:g}, VSB {body:g}, "
                                         f"{low:.4g} to {high:.4g}")

    def look_up(self, output, **arguments):
        """pygmid's look_up with L, VDS and VSB given and every input inside the table.

        The first keyword is the variable, as in pygmid: VGS, or a ratio such as GM_ID or ID_W.
        """
        if not arguments:
            raise TableError("a lookup needs VGS or a ratio, and L, VDS and VSB")
        names = [name.upper() for name in arguments]
        variable = names[0]
        given = next(iter(arguments.values()))
        if variable not in ("VGS",) + RATIOS:
            raise TableError(f"a lookup starts with VGS or one of {', '.join(RATIOS)}, not {variable}")
        for name in ("L", "VDS", "VSB"):
            if name not in names:
                raise TableError(f"a lookup of {output} needs {name}")
        unknown = [name for name in names[1:] if name not in AXES]
        if unknown:
            raise TableError(f"a lookup takes {', '.join(AXES)}, not {', '.join(unknown)}")
        for name, value in zip(names, arguments.values()):
            if name in AXES:
                self.check_range(name, value)
        for key in output.upper().split("_"):
            if key not in FIELDS and key != "W":
                raise TableError(f"the table has no {key}; it holds {', '.join(FIELDS)}")
        if variable in RATIOS:
            bias = dict(zip(names, arguments.values()))
            self.check_reach(variable, given, bias["L"], bias["VDS"], bias["VSB"])

        # pygmid prints its warnings and returns NaN, an empty list or an extrapolation instead of raising
        with contextlib.redirect_stdout(io.StringIO()) as printed:
            result = self.table.look_up(output, **arguments)
        result = np.asarray(result, dtype=float)
        said = printed.getvalue().strip().replace("\n", "; ")
        if result.size == 0 or not np.all(np.isfinite(result)) or said:
            raise TableError(f"{self.device} at {self.corner}: {output} at {variable} {given} is outside what the "
                             f"table reaches" + (f" (pygmid: {said})" if said else ""))
        return result


def load(folder, device, corner, specification):
    """The table of one device at one corner of the specification."""
    if device not in DEVICES:
        raise TableError(f"unknown device {device}; the tables hold {', '.join(DEVICES)}")
    names = [entry.name for entry in specification.corners]
    if corner not in names:
        raise TableError(f"unknown corner {corner}; {specification.path} names {', '.join(names)}")
    table = DeviceTable(table_path(folder, device, corner))
    if (table.device, table.corner) != (device, corner):
        raise TableError(f"{table.path} holds {table.device} at {table.corner}, not {device} at {corner}")
    return table
