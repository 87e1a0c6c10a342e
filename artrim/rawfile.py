"""ngspice raw file reader."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

HEADER_KEYS = ("Title", "Date", "Plotname", "Flags", "No. Variables", "No. Points", "Command", "Option")


class RawError(Exception):
    """A raw file that cannot be read in full."""


@dataclass(frozen=True)
class Plot:
    name: str
    vectors: dict

    def __getitem__(self, name):
        try:
            return self.vectors[name]
        except KeyError:
            raise RawError(f"plot {self.name} has no vector {name}") from None


def read_line(data, start, path):
    end = data.find(b"\n", start)
    if end < 0:
        raise RawError(f"{path}: header ends without a newline at byte {start}")
    try:
        return data[start:end].decode("ascii"), end + 1
    except UnicodeDecodeError:
        raise RawError(f"{path}: header line at byte {start} is not text") from None


def read_plot(data, start, path):
    header = {}
    line, position = read_line(data, start, path)
    while line != "Variables:":
        key, colon, value = line.partition(":")
        if not colon or key not in HEADER_KEYS:
            raise RawError(f"{path}: unexpected header line {line!r}")
        header[key] = value.strip()
        line, position = read_line(data, position, path)

    # variables
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
        flags = header["Flags"].split()
    except (KeyError, ValueError):
        raise RawError(f"{path}: plot header lacks its variable or point count or flags") from None
    names = []
    for index in range(count):
        line, position = read_line(data, position, path)
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(index):
            raise RawError(f"{path}: variable line {line!r} is not variable {index}")
        names.append(fields[1])

    # values
    line, position = read_line(data, position, path)
    if line != "Binary:":
        raise RawError(f"{path}: expected Binary: after the variables, found {line!r}")
    complex_values = "complex" in flags
    if not complex_values and "real" not in flags:
        raise RawError(f"{path}: flags {header['Flags']!r} name neither real nor complex")
    width = 2 if complex_values else 1
    size = points * count * width * 8
    if position + size > len(data):
        raise RawError(f"{path}: plot {header.get('Plotname', '')!r} is cut off after "
                       f"{len(data) - position} of {size} bytes")
    values = np.frombuffer(data, dtype="<f8", count=points * count * width, offset=position)
    if complex_values:
        values = values.view("<c16")
    values = values.reshape(points, count)
    vectors = {name: values[:, index].copy() for index, name in enumerate(names)}
    return Plot(header.get("Plotname", ""), vectors), position + size


def read(path):
    """Every plot of a binary raw file, in the order written."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawError(f"cannot read {path}: {error.strerror}") from None
    plots = []
    position = 0
    while position < len(data):
        plot, position = read_plot(data, position, path)
        plots.append(plot)
    if not plots:
        raise RawError(f"{path} holds no plot")
    return plots
