"""Readers for what ngspice writes.

``read_raw(path, plot=None)`` reads a raw file, binary or ASCII, as written by
``write`` or by ``ngspice -b -r``. It returns a :class:`Vectors` dictionary of
numpy arrays keyed by the names in the file, complex where the plot is complex.
A frequency or time scale is returned real. A file with several plots needs
``plot``, which is matched against the plot's name ("Noise Spectral Density
Curves", "AC Analysis", "SP Analysis") or its position in the file.

``read_table(path, names)`` reads the text that ``wrdata`` or ``print`` writes,
where ``names`` are the printed vectors in the order they were given to the
command. It returns the same kind of dictionary, with the sweep scale under
"scale" and under its own name where the file gives it.

``noise_contributions(vectors)`` takes the spectral plot of a ``noise`` run
that was given a summary count (so ngspice keeps each generator), and returns
each device's output noise density in V^2/Hz. It checks that every device's
sources add up to its total and that the devices add up to onoise_spectrum.

A lookup of a missing vector raises :class:`wadband.MeasurementError`, and so
does a missing, empty, truncated or garbled file.
"""

import re
from pathlib import Path

import numpy

from wadband import MeasurementError

__all__ = [
    "MeasurementError",
    "Vectors",
    "noise_contributions",
    "read_raw",
    "read_raw_plots",
    "read_table",
]

REAL_SCALES = ("frequency", "time")


class Vectors(dict):
    """Simulator vectors by name, with the plot they came from."""

    def __init__(self, data=(), plot="", source=""):
        super().__init__(data)
        self.plot = plot
        self.source = source
        self.title = ""
        self.units = {}

    def __missing__(self, name):
        for other in _spellings(name):
            if dict.__contains__(self, other):
                return dict.__getitem__(self, other)
        shown = ", ".join(list(self)[:12])
        more = "" if len(self) <= 12 else f" and {len(self) - 12} more"
        raise MeasurementError(f"{self.source}: no vector {name!r} (has {shown}{more})")

    def __contains__(self, name):
        return any(dict.__contains__(self, other) for other in [name, *_spellings(name)])

    def get(self, name, default=None):
        return self[name] if name in self else default


def _spellings(name):
    # ngspice lower-cases names and wraps a voltage in v() when it writes a raw
    # file (v(onoise_total)), so a lookup tries those spellings as well.
    lower = name.lower()
    found = [lower, f"v({lower})"]
    match = re.fullmatch(r"v\((.*)\)", lower)
    if match:
        found.append(match.group(1))
    return [item for item in found if item != name]


def _open_bytes(path):
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise MeasurementError(f"{path}: no such file") from None
    except IsADirectoryError:
        raise MeasurementError(f"{path}: is a directory, not simulator output") from None
    except OSError as error:
        raise MeasurementError(f"{path}: can't be read ({error.strerror})") from None
    if not data.strip():
        raise MeasurementError(f"{path}: empty file")
    return data


# RAW FILES
def read_raw(path, plot=None):
    """Read one plot of an ngspice raw file as a :class:`Vectors` dictionary."""
    plots = read_raw_plots(path)
    if plot is None:
        if len(plots) > 1:
            names = ", ".join(repr(item.plot) for item in plots)
            raise MeasurementError(f"{path}: {len(plots)} plots ({names}), so one must be named")
        return plots[0]
    if isinstance(plot, int):
        if not -len(plots) <= plot < len(plots):
            raise MeasurementError(f"{path}: no plot {plot}, the file has {len(plots)}")
        return plots[plot]
    chosen = [item for item in plots if item.plot.lower() == plot.lower()]
    if len(chosen) != 1:
        names = ", ".join(repr(item.plot) for item in plots)
        count = "no" if not chosen else "more than one"
        raise MeasurementError(f"{path}: {count} plot named {plot!r} (has {names})")
    return chosen[0]


def read_raw_plots(path):
    """Read every plot of an ngspice raw file, in file order."""
    data = _open_bytes(path)
    plots = []
    position = 0
    while position < len(data):
        if not data[position:].strip():
            break
        vectors, position = _read_plot(data, position, path)
        plots.append(vectors)
    return plots


def _header_line(data, position, missing):
    """The text line that starts at ``position`` and the position after it."""
    end = data.find(b"\n", position)
    if end < 0:
        raise MeasurementError(missing)
    return data[position:end].decode("latin-1").rstrip("\r"), end + 1


def _read_plot(data, position, path):
    header = {}
    variables = []
    line_number = data.count(b"\n", 0, position) + 1
    while True:
        line, position = _header_line(data, position, f"{path}:{line_number}: header ends before its data")
        line_number += 1
        if not line.strip() and not header:
            continue
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon:
            raise MeasurementError(f"{path}:{line_number - 1}: not a raw file header line: {line[:60]!r}")
        if key == "variables":
            count = _header_count(header, "no. variables", path)
            for _ in range(count):
                entry, position = _header_line(data, position, f"{path}: the variable list ends early")
                line_number += 1
                variables.append(_variable(entry, len(variables), path, line_number - 1))
            continue
        if key in ("values", "binary"):
            break
        header[key] = value.strip()

    if not variables:
        raise MeasurementError(f"{path}: the raw file lists no variables")
    points = _header_count(header, "no. points", path)
    flags = header.get("flags", "real").lower().split()
    complex_data = "complex" in flags
    if key == "binary":
        values, position = _binary_values(data, position, points, len(variables), complex_data, path)
    else:
        values, position = _ascii_values(data, position, points, len(variables), complex_data, path, line_number)

    vectors = Vectors(plot=header.get("plotname", ""), source=str(path))
    vectors.title = header.get("title", "")
    for index, (name, kind) in enumerate(variables):
        column = values[:, index]
        if complex_data and (kind in REAL_SCALES or index == 0) and not numpy.any(column.imag):
            column = column.real.copy()
        unique = name
        copy = 2
        while dict.__contains__(vectors, unique):
            # ngspice can list one generator twice (OSDI flicker noise), so a
            # repeated name is kept as name#2 rather than dropped.
            unique = f"{name}#{copy}"
            copy += 1
        dict.__setitem__(vectors, unique, column)
        vectors.units[unique] = kind
    return vectors, position


def _header_count(header, key, path):
    text = header.get(key)
    if text is None:
        raise MeasurementError(f"{path}: the raw file header has no {key!r} line")
    try:
        count = int(text.split()[0])
    except (ValueError, IndexError):
        raise MeasurementError(f"{path}: {key!r} is not a count: {text!r}") from None
    if count < 0:
        raise MeasurementError(f"{path}: {key!r} is negative")
    return count


def _variable(entry, expected, path, line_number):
    fields = [field for field in entry.split("\t") if field.strip()]
    if len(fields) < 3:
        fields = entry.split()
    if len(fields) < 3 or fields[0].strip() != str(expected):
        raise MeasurementError(f"{path}:{line_number}: garbled variable line {entry[:60]!r}")
    return fields[1].strip(), fields[2].strip().lower()


def _binary_values(data, position, points, count, complex_data, path):
    width = 16 if complex_data else 8
    size = points * count * width
    block = data[position : position + size]
    if len(block) < size:
        have = len(block) // (count * width)
        raise MeasurementError(f"{path}: binary data ends after {have} of {points} points")
    values = numpy.frombuffer(block, dtype="<f8")
    if complex_data:
        values = values[0::2] + 1j * values[1::2]
    return values.reshape(points, count), position + size


def _ascii_values(data, position, points, count, complex_data, path, line_number):
    values = numpy.zeros((points, count), dtype=complex if complex_data else float)
    parse = _complex_value if complex_data else _real_value
    point = -1
    column = count
    while True:
        if point == points - 1 and column == count:
            break
        end = data.find(b"\n", position)
        if end < 0:
            end = len(data)
        if position >= len(data):
            raise MeasurementError(f"{path}: ASCII data ends after {max(point, 0)} of {points} points")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        line_number += 1
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) == 2:
            if column != count:
                raise MeasurementError(f"{path}:{line_number - 1}: point {point} has {column} of {count} values")
            if fields[0] != str(point + 1):
                raise MeasurementError(f"{path}:{line_number - 1}: garbled point line {line[:60]!r}")
            point += 1
            column = 0
            fields = fields[1:]
        if len(fields) != 1 or column >= count or point < 0:
            raise MeasurementError(f"{path}:{line_number - 1}: garbled value line {line[:60]!r}")
        values[point, column] = parse(fields[0], path, line_number - 1)
        column += 1
    return values, position


def _real_value(text, path, line_number):
    try:
        return float(text)
    except ValueError:
        raise MeasurementError(f"{path}:{line_number}: not a number: {text!r}") from None


def _complex_value(text, path, line_number):
    real, comma, imaginary = text.partition(",")
    if not comma:
        raise MeasurementError(f"{path}:{line_number}: not a complex value: {text!r}")
    return complex(_real_value(real, path, line_number), _real_value(imaginary, path, line_number))


# PRINTED TABLES
def read_table(path, names):
    """Read ``wrdata`` or ``print`` output for the vectors ``names``, in print order."""
    names = list(names)
    if not names:
        raise MeasurementError(f"{path}: no vector names given")
    text = _open_bytes(path).decode("latin-1")
    lines = text.splitlines()
    if any(re.match(r"\s*Index\s", line) for line in lines):
        return _print_table(lines, names, path)
    if all(" = " in line for line in lines if line.strip()):
        return _print_scalars(lines, names, path)
    return _wrdata_table(lines, names, path)


def _print_scalars(lines, names, path):
    found = {}
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        name, _, value = line.partition(" = ")
        found[name.strip()] = numpy.array([_real_value(value.strip(), path, number)])
    vectors = Vectors(plot="print", source=str(path))
    for name in names:
        if name not in found:
            raise MeasurementError(f"{path}: no printed value of {name!r} (has {', '.join(found)})")
        dict.__setitem__(vectors, name, found[name])
    return vectors


def _print_table(lines, names, path):
    # print splits wide tables into several, each with its own header, and
    # cuts every column title to 15 characters, so columns are matched by order.
    tables = []
    current = None
    for number, line in enumerate(lines, 1):
        stripped = line.strip()
        match = re.match(r"\s*Index\s+(\S+)\s*(.*)$", line)
        if match:
            current = {"scale": match.group(1), "titles": match.group(2).split(), "rows": [], "line": number}
            tables.append(current)
            continue
        if not stripped or stripped.startswith("---") or stripped == "\f" or current is None:
            continue
        fields = stripped.split()
        if not fields[0].isdigit():
            if current["rows"]:
                current = None
            continue
        current["rows"].append((number, fields))

    merged = []
    for table in tables:
        if not table["rows"]:
            continue
        first = int(table["rows"][0][1][0])
        previous = merged[-1] if merged else None
        if (
            previous is not None
            and previous["titles"] == table["titles"]
            and first == int(previous["rows"][-1][1][0]) + 1
        ):
            previous["rows"].extend(table["rows"])
        else:
            merged.append(table)
    if not merged:
        raise MeasurementError(f"{path}: printed table has no rows")

    vectors = Vectors(plot="print", source=str(path))
    scale = None
    remaining = list(names)
    for table in merged:
        columns = _print_columns(table, path)
        if scale is None:
            scale = columns[0]
            scale_name = table["scale"]
        elif len(columns[0]) != len(scale) or not numpy.array_equal(columns[0], scale):
            raise MeasurementError(f"{path}:{table['line']}: table's scale differs from the first table's")
        values = columns[1:]
        if len(values) > len(remaining):
            raise MeasurementError(f"{path}:{table['line']}: more printed columns than names given")
        for column in values:
            name = remaining.pop(0)
            title = table["titles"].pop(0) if table["titles"] else ""
            if not _printed_title(title, name):
                raise MeasurementError(f"{path}:{table['line']}: column {title!r} is not {name!r}")
            dict.__setitem__(vectors, name, column)
    if remaining:
        raise MeasurementError(f"{path}: no printed column for {', '.join(remaining)}")
    dict.__setitem__(vectors, "scale", scale)
    dict.__setitem__(vectors, scale_name, scale)
    return vectors


def _printed_title(title, name):
    if len(title) >= 15:
        return name.lower().startswith(title.lower())
    return title.lower() == name.lower()


def _print_columns(table, path):
    rows = []
    for expected, (number, fields) in enumerate(table["rows"], int(table["rows"][0][1][0])):
        if fields[0] != str(expected):
            raise MeasurementError(f"{path}:{number}: row index {fields[0]} where {expected} was due")
        row = [_real_value(fields[1], path, number)]
        tokens = iter(fields[2:])
        for token in tokens:
            if token.endswith(","):
                imaginary = next(tokens, None)
                if imaginary is None:
                    raise MeasurementError(f"{path}:{number}: complex value without its imaginary part")
                row.append(complex(_real_value(token[:-1], path, number), _real_value(imaginary, path, number)))
            else:
                row.append(_real_value(token, path, number))
        rows.append((number, row))
    width = len(rows[0][1])
    for number, row in rows:
        if len(row) != width:
            raise MeasurementError(f"{path}:{number}: {len(row) - 1} values where {width - 1} were due")
    columns = []
    for index in range(width):
        column = [row[index] for _, row in rows]
        kind = complex if any(isinstance(item, complex) for item in column) else float
        columns.append(numpy.array(column, dtype=kind))
    return columns


def _wrdata_table(lines, names, path):
    titles = None
    rows = []
    blocks = 0
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            if rows:
                blocks += 1
            continue
        if titles is None and not rows and not _is_number(fields[0]):
            titles = fields
            continue
        if blocks:
            raise MeasurementError(f"{path}:{number}: a second sweep after a blank line, write one sweep a file")
        rows.append((number, [_real_value(field, path, number) for field in fields]))
    if not rows:
        raise MeasurementError(f"{path}: wrdata output has no rows")
    width = len(rows[0][1])
    for number, row in rows:
        if len(row) != width:
            raise MeasurementError(f"{path}:{number}: {len(row)} columns where {width} were due")
    table = numpy.array([row for _, row in rows])

    layout = _wrdata_layout(table, titles, names, path)
    vectors = Vectors(plot="wrdata", source=str(path))
    dict.__setitem__(vectors, "scale", table[:, 0].copy())
    if titles:
        dict.__setitem__(vectors, titles[0], table[:, 0].copy())
    for name, (start, complex_value) in zip(names, layout):
        column = table[:, start] + 1j * table[:, start + 1] if complex_value else table[:, start].copy()
        dict.__setitem__(vectors, name, column)
    return vectors


def _wrdata_layout(table, titles, names, path):
    # wrdata writes the scale before every vector unless wr_singlescale is set,
    # and a complex vector as two columns, so each layout is tried against the
    # column count, the repeated scale and the title line if there is one.
    width = table.shape[1]
    scale = table[:, 0]
    found = []

    def search(index, position, single, layout):
        if index == len(names):
            if position == width:
                found.append(list(layout))
            return
        start = position
        if not single:
            if position >= width or not numpy.array_equal(table[:, position], scale):
                return
            if titles and titles[position] != titles[0]:
                return
            start += 1
        for complex_value in (False, True):
            stop = start + (2 if complex_value else 1)
            if stop > width:
                continue
            if titles and any(title.lower() != names[index].lower() for title in titles[start:stop]):
                continue
            layout.append((start, complex_value))
            search(index + 1, stop, single, layout)
            layout.pop()

    search(0, 0, False, [])
    if not found and titles:
        search(0, 1, True, [])
    elif not found:
        # Without titles a single scale fits only if every vector is real or
        # every vector is complex.
        for step in (1, 2):
            if width == 1 + step * len(names):
                found.append([(1 + step * index, step == 2) for index in range(len(names))])
    if len(found) != 1:
        problem = "fit" if not found else "fit more than one way"
        raise MeasurementError(f"{path}: {width} columns don't {problem} the vectors {', '.join(names)}")
    return found[0]


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# NOISE GENERATORS
def noise_contributions(vectors, prefix="onoise_", total="onoise_spectrum", tolerance=1e-6):
    """Return each device's output noise density in V^2/Hz from a noise plot.

    ngspice gives each generator's density in V/sqrt(Hz) as prefix + device and
    each of its sources as prefix + device + "_" + source. The devices' powers
    must add up to ``total`` squared within ``tolerance``.
    """
    powers = {}
    for name in vectors:
        if name.startswith(prefix) and name != total:
            powers[name[len(prefix) :]] = numpy.abs(numpy.asarray(vectors[name])) ** 2
    if not powers:
        raise MeasurementError(
            f"{vectors.source}: no {prefix}* generator vectors, so the noise run needs a summary count"
        )
    overall = numpy.abs(numpy.asarray(vectors[total])) ** 2

    # A device owns the sources whose names extend its own by "_", longest
    # device first, and its power must equal their sum.
    devices = {}
    claimed = set()
    for name in sorted(powers, key=len, reverse=True):
        parts = [
            other
            for other in powers
            if other.startswith(name + "_") and other not in claimed and other not in devices
        ]
        if parts and numpy.allclose(sum(powers[part] for part in parts), powers[name], rtol=tolerance, atol=0):
            devices[name] = powers[name]
            claimed.update(parts)
    leftover = [name for name in powers if name not in devices and name not in claimed]
    if leftover:
        raise MeasurementError(f"{vectors.source}: generators {', '.join(leftover[:5])} belong to no device total")
    summed = sum(devices.values())
    if not numpy.allclose(summed, overall, rtol=tolerance, atol=0):
        worst = float(numpy.max(numpy.abs(summed / overall - 1)))
        raise MeasurementError(f"{vectors.source}: the devices' noise misses {total} by {worst:.3g} of it")
    return devices
