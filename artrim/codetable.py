"""Tables against the trim code."""

import csv
import math

from artrim.trimcode import CODES, STAGE_CODES, STAGES, split_code

CODE_COLUMNS = ("read_mv", "code", *STAGES)


def number(text, path, line, column, error):
    try:
        value = float(text)
    except ValueError:
        raise error(f"{path}: line {line}: {column} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise error(f"{path}: line {line}: {column} {text!r} is not a finite number")
    return value


def whole(text, path, line, column, end, error):
    value = number(text, path, line, column, error)
    if value != int(value) or not 0 <= value < end:
        raise error(f"{path}: line {line}: {column} {text!r} is not a whole number from 0 to {end - 1}")
    return int(value)


def rows(path, error, what):
    """Lines of the table after its comment lines, with their line numbers."""
    try:
        with open(path, newline="") as stream:
            lines = stream.read().splitlines()
    except FileNotFoundError:
        raise error(f"{path}: no such {what}") from None
    except UnicodeDecodeError:
        raise error(f"{path}: not a text file") from None
    except OSError as problem:
        raise error(f"{path}: cannot read: {problem.strerror}") from None
    numbered = [(number, line) for number, line in enumerate(lines, start=1)
                if line.strip() and not line.startswith("#")]
    return [(number, row) for (number, _), row in zip(numbered, csv.reader(line for _, line in numbered))]


def read(path, columns, error, what):
    """{(read_mv, code): (line, {column: text})} of a table whose rows each hold a read level and a 12-bit code
    with its stage codes; a missing or garbled file, header, row, code or a repeated row raises error."""
    found = rows(path, error, what)
    if not found:
        raise error(f"{path}: no header line")

    # header
    number, header = found[0]
    header = [name.strip() for name in header]
    missing = [name for name in columns if name not in header]
    extra = [name for name in header if name not in columns]
    problems = []
    if missing:
        problems.append(f"lacks column {', '.join(missing)}")
    if extra:
        problems.append(f"has unknown column {', '.join(extra)}")
    if problems:
        raise error(f"{path}: line {number}: the header {' and '.join(problems)}")
    if len(set(header)) != len(header):
        raise error(f"{path}: line {number}: the header names a column twice")
    order = [header.index(name) for name in columns]

    # rows
    entries = {}
    for number, row in found[1:]:
        if len(row) != len(columns):
            raise error(f"{path}: line {number}: {len(row)} fields, not {len(columns)}")
        fields = dict(zip(columns, (row[place].strip() for place in order)))
        level = number_of(fields, "read_mv", path, number, error)
        code = whole(fields["code"], path, number, "code", CODES, error)
        stages = tuple(whole(fields[stage], path, number, stage, STAGE_CODES, error) for stage in STAGES)
        if stages != split_code(code):
            raise error(f"{path}: line {number}: code {code} is not coarse {stages[0]}, fine {stages[1]}, "
                        f"finer {stages[2]}")
        if (level, code) in entries:
            raise error(f"{path}: line {number}: a second row for code {code} at {level:g} mV")
        entries[(level, code)] = (number, fields)
    return entries


def number_of(fields, column, path, line, error):
    return number(fields[column], path, line, column, error)


def read_levels(entries, path, read_levels_mv, error):
    """The read levels of a table's rows, lowest first; with read_levels_mv, exactly those."""
    found = sorted({level for level, _ in entries})
    if not found:
        raise error(f"{path}: no rows")
    if read_levels_mv is not None:
        wanted = sorted(float(level) for level in read_levels_mv)
        absent = [level for level in wanted if level not in found]
        unknown = [level for level in found if level not in wanted]
        if absent:
            raise error(f"{path}: no rows at the {', '.join(f'{level:g}' for level in absent)} mV read")
        if unknown:
            raise error(f"{path}: rows at {', '.join(f'{level:g}' for level in unknown)} mV, which is no read level")
    return found
