"""Reader for ngspice raw files."""

import re
from pathlib import Path

import numpy as np


class RawFileError(Exception):
    pass


NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
WHITESPACE = re.compile(rb"\s*")
REQUIRED = ("Plotname", "Flags", "No. Variables", "No. Points")


class Plot:
    def __init__(self, title, plotname, flags, names, table):
        self.title = title
        self.plotname = plotname
        self.flags = flags
        self.names = names
        self._vectors = {}
        for index, name in enumerate(names):
            self._vectors[name.lower()] = np.ascontiguousarray(table[:, index])

    def __contains__(self, name):
        return name.lower() in self._vectors

    def __repr__(self):
        return f"Plot({self.plotname!r}, {len(self.names)} vectors)"

    def vector(self, name):
        try:
            return self._vectors[name.lower()]
        except KeyError:
            available = ", ".join(self.names)
            raise KeyError(f"no vector {name!r} in plot {self.plotname!r}, "
                           f"available: {available}") from None


def read(path):
    """Return every plot in the raw file at path.

    A missing or unreadable file raises RawFileError too, so callers only
    need to catch that one.
    """
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise RawFileError(f"{path}: {error.strerror or error}") from error

    plots = []
    position = WHITESPACE.match(data).end()
    while position < len(data):
        if not data.startswith(b"Title:", position):
            if plots:
                raise RawFileError(f"{path}: unexpected data after plot {len(plots)}")
            raise RawFileError(f"{path}: not a raw file, no 'Title:' line")
        where = f"{path}, plot {len(plots) + 1}"
        plot, position = _read_plot(data, position, where)
        plots.append(plot)
        position = WHITESPACE.match(data, position).end()

    if not plots:
        raise RawFileError(f"{path}: empty file")
    return plots


def read_one(path, plotname=None):
    """Return the only plot, or the one whose plotname starts with plotname."""
    plots = read(path)
    available = ", ".join(repr(plot.plotname) for plot in plots)
    if plotname is None:
        if len(plots) != 1:
            raise RawFileError(f"{path}: {len(plots)} plots ({available}), expected one")
        return plots[0]

    found = [plot for plot in plots if plot.plotname.lower().startswith(plotname.lower())]
    if len(found) != 1:
        raise RawFileError(f"{path}: {len(found)} plots named {plotname!r}..., "
                           f"expected one, available: {available}")
    return found[0]


def _read_plot(data, position, where):
    # header lines
    header = {}
    line, position = _line(data, position, where, "file ends inside the header")
    while line != "Variables:":
        if line in ("Binary:", "Values:"):
            raise RawFileError(f"{where}: no 'Variables:' section")
        key, colon, value = line.partition(":")
        if not colon:
            raise RawFileError(f"{where}: unexpected header line {line!r}")
        header[key.strip().lower()] = value.strip()
        line, position = _line(data, position, where, "file ends inside the header")

    for key in REQUIRED:
        if key.lower() not in header:
            raise RawFileError(f"{where}: no '{key}:' line in the header")
    count = _count(header, "No. Variables", where)
    points = _count(header, "No. Points", where)

    flags = header["flags"]
    words = flags.lower().split()
    if ("real" in words) == ("complex" in words):
        raise RawFileError(f"{where}: flags {flags!r} are neither real nor complex")
    is_complex = "complex" in words

    # variable table
    names = []
    for index in range(count):
        line, position = _line(data, position, where, "file ends inside the variable table")
        fields = line.split()
        if line in ("Binary:", "Values:"):
            raise RawFileError(f"{where}: variable table has {index} rows, "
                               f"header announces {count}")
        if len(fields) < 3 or fields[0] != str(index):
            raise RawFileError(f"{where}: bad row for variable {index}: {line!r}")
        names.append(fields[1])
    if len({name.lower() for name in names}) != count:
        raise RawFileError(f"{where}: duplicate variable names")

    line, position = _line(data, position, where, "file ends before the data")
    if line == "Binary:":
        table, position = _binary(data, position, points, count, is_complex, where)
    elif line == "Values:":
        table, position = _ascii(data, position, points, count, is_complex, where)
    else:
        raise RawFileError(f"{where}: expected 'Binary:' or 'Values:' after "
                           f"{count} variables, found {line!r}")

    if not np.isfinite(table).all():
        raise RawFileError(f"{where}: data contains non-finite values")
    plot = Plot(header.get("title", ""), header["plotname"], flags, names, table)
    return plot, position


def _line(data, position, where, ending):
    if position >= len(data):
        raise RawFileError(f"{where}: {ending}")
    end = data.find(b"\n", position)
    if end < 0:
        end = len(data)
    try:
        line = data[position:end].decode("utf-8")
    except UnicodeDecodeError:
        raise RawFileError(f"{where}: header is not text") from None
    return line.strip(), end + 1


def _count(header, key, where):
    value = header[key.lower()]
    if not (value.isascii() and value.isdigit()):
        raise RawFileError(f"{where}: '{key}: {value}' is not a count")
    if int(value) == 0:
        raise RawFileError(f"{where}: '{key}' is zero")
    return int(value)


def _binary(data, position, points, count, is_complex, where):
    width = 16 if is_complex else 8
    size = points * count * width
    block = data[position:position + size]
    if len(block) < size:
        raise RawFileError(f"{where}: {len(block)} data bytes, header announces {size} "
                           f"({points} points of {count} variables)")

    values = np.frombuffer(block, dtype="<c16" if is_complex else "<f8")
    return values.reshape(points, count), position + size


def _ascii(data, position, points, count, is_complex, where):
    # each point is its index followed by one value per variable
    needed = points * (count + 1)
    tokens = []
    while len(tokens) < needed:
        ending = f"file ends after {len(tokens)} of {needed} values"
        line, position = _line(data, position, where, ending)
        if line.startswith("Title:"):
            raise RawFileError(f"{where}: plot ends after {len(tokens)} of {needed} values")
        tokens.extend(line.split())
    if len(tokens) > needed:
        raise RawFileError(f"{where}: more values than the header announces")

    table = np.empty((points, count), dtype=complex if is_complex else float)
    for point in range(points):
        row = tokens[point * (count + 1):(point + 1) * (count + 1)]
        if row[0] != str(point):
            raise RawFileError(f"{where}: found point index {row[0]!r}, expected {point}")
        for index, token in enumerate(row[1:]):
            table[point, index] = _number(token, is_complex, f"{where}, point {point}")
    return table, position


def _number(token, is_complex, where):
    parts = token.split(",")
    if len(parts) != (2 if is_complex else 1) or not all(NUMBER.fullmatch(part) for part in parts):
        raise RawFileError(f"{where}: cannot read value {token!r}")
    if is_complex:
        return complex(float(parts[0]), float(parts[1]))
    return float(parts[0])
