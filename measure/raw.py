"""Reader for ngspice raw files.

Both the binary and the ascii form are read, real and complex, with any
number of plots in one file (the output of `write` in a .control block and
of `ngspice -r`).  Every defect raises RawError, and no partial data is ever
returned.
"""

import os
from dataclasses import dataclass, field

import numpy as np


class RawError(Exception):
    pass


KNOWN_KEYS = {
    "title",
    "date",
    "command",
    "option",
    "options",
    "plotname",
    "flags",
    "no. variables",
    "no. points",
    "dimensions",
    "variables",
    "values",
    "binary",
}

KNOWN_FLAGS = {"real", "complex", "padded", "unpadded", "forward", "log", "double"}


@dataclass
class Plot:
    title: str
    name: str
    flags: tuple
    names: tuple
    types: tuple
    data: dict = field(repr=False)

    @property
    def is_complex(self):
        return "complex" in self.flags

    @property
    def points(self):
        return len(self.data[self.names[0]])

    def find(self, name):
        # ngspice's write wraps a voltage or current vector made by `let`
        # in v() or i(), so a bare name is also looked up in that form
        wanted = name.lower()
        candidates = [wanted, f"v({wanted})", f"i({wanted})"]
        lowered = {key.lower(): key for key in self.names}
        for candidate in candidates:
            if candidate in lowered:
                return lowered[candidate]
        return None

    def __contains__(self, name):
        return self.find(name) is not None

    def __getitem__(self, name):
        key = self.find(name)
        if key is None:
            raise KeyError(f"no vector '{name}' in plot '{self.name}' "
                           f"(vectors: {', '.join(self.names)})")
        return self.data[key]

    def frequency(self):
        return np.real(self["frequency"])


def read(path):
    path = os.fspath(path)
    try:
        with open(path, "rb") as handle:
            content = handle.read()
    except FileNotFoundError:
        raise RawError(f"{path}: no such file") from None
    except OSError as error:
        raise RawError(f"{path}: {error.strerror}") from None

    if not content.strip():
        raise RawError(f"{path}: empty file")

    plots = []
    position = 0
    while position < len(content):
        position = _skip_blank(content, position)
        if position >= len(content):
            break
        try:
            plot, position = _read_plot(content, position)
        except RawError as error:
            raise RawError(f"{path}: plot {len(plots) + 1}: {error}") from None
        plots.append(plot)

    return plots


def _skip_blank(content, position):
    while position < len(content) and content[position:position + 1] in (b"\n", b"\r", b" ", b"\t"):
        position += 1
    return position


def _next_line(content, position):
    end = content.find(b"\n", position)
    if end < 0:
        end = len(content)
    line = content[position:end].decode("latin-1").rstrip("\r")
    return line, end + 1


def _read_plot(content, position):
    header = {}
    variables = []
    data_kind = None

    while data_kind is None:
        if position >= len(content):
            raise RawError("header ends before Values: or Binary:")
        line, position = _next_line(content, position)

        if ":" not in line:
            raise RawError(f"garbled header line {line[:60]!r}")
        key, value = line.split(":", 1)
        key = key.strip().lower()
        value = value.strip()
        if key not in KNOWN_KEYS:
            raise RawError(f"unknown header key {key!r}")
        if not header and key != "title":
            raise RawError("plot does not begin with Title:")

        if key == "variables":
            count = _count(header, "no. variables")
            for index in range(count):
                if position >= len(content):
                    raise RawError("variable list is cut short")
                line, position = _next_line(content, position)
                variables.append(_variable(line, index))
        elif key in ("values", "binary"):
            data_kind = key
        else:
            header.setdefault(key, value)

    for required in ("plotname", "flags", "no. variables", "no. points"):
        if required not in header:
            raise RawError(f"header has no {required!r}")
    if _count(header, "no. variables") == 0 or _count(header, "no. points") == 0:
        raise RawError("empty plot")
    if not variables:
        raise RawError("header has no Variables: list")

    flags = tuple(header["flags"].lower().split())
    if not flags or any(flag not in KNOWN_FLAGS for flag in flags):
        raise RawError(f"unknown flags {header['flags']!r}")
    if ("real" in flags) == ("complex" in flags):
        raise RawError(f"flags {header['flags']!r} name neither or both of real and complex")
    is_complex = "complex" in flags

    count = len(variables)
    points = _count(header, "no. points")

    if data_kind == "binary":
        table, position = _binary(content, position, count, points, is_complex)
    else:
        table, position = _ascii(content, position, count, points, is_complex)

    if not np.all(np.isfinite(table)):
        row, column = np.argwhere(~np.isfinite(table))[0]
        raise RawError(f"non-finite value in '{variables[column][0]}' at point {row}")

    names = tuple(name for name, _ in variables)
    if len(set(name.lower() for name in names)) != len(names):
        raise RawError("duplicate variable names")
    data = {name: table[:, column].copy() for column, name in enumerate(names)}
    plot = Plot(
        title=header.get("title", ""),
        name=header["plotname"],
        flags=flags,
        names=names,
        types=tuple(kind for _, kind in variables),
        data=data,
    )
    return plot, position


def _count(header, key):
    if key not in header:
        raise RawError(f"header has no {key!r} before the data")
    text = header[key]
    try:
        value = int(text)
    except ValueError:
        raise RawError(f"{key!r} is not an integer: {text!r}") from None
    if value < 0:
        raise RawError(f"{key!r} is negative")
    return value


def _variable(line, index):
    fields = line.split()
    if len(fields) < 3:
        raise RawError(f"garbled variable line {line[:60]!r}")
    try:
        number = int(fields[0])
    except ValueError:
        raise RawError(f"garbled variable line {line[:60]!r}") from None
    if number != index:
        raise RawError(f"variable {index} is numbered {number}")
    return fields[1], fields[2]


def _binary(content, position, count, points, is_complex):
    width = 2 if is_complex else 1
    needed = points * count * width * 8
    block = content[position:position + needed]
    if len(block) < needed:
        raise RawError(f"binary block holds {len(block)} bytes, {needed} needed "
                       f"for {points} points")
    values = np.frombuffer(block, dtype="<f8").reshape(points, count * width)
    if is_complex:
        table = values[:, 0::2] + 1j * values[:, 1::2]
    else:
        table = values.astype(float)
    return table, position + needed


def _ascii(content, position, count, points, is_complex):
    end = content.find(b"\nTitle:", position)
    if end < 0:
        end = len(content)
    tokens = content[position:end].decode("latin-1").split()

    width = count + 1
    if len(tokens) < points * width:
        raise RawError(f"values hold {len(tokens) // width} of {points} points")
    if len(tokens) > points * width:
        raise RawError(f"unexpected text after the {points} points")

    table = np.empty((points, count), dtype=complex if is_complex else float)
    for point in range(points):
        row = tokens[point * width:(point + 1) * width]
        if row[0] != str(point):
            raise RawError(f"point {point} is numbered {row[0]!r}")
        for column in range(count):
            table[point, column] = _number(row[column + 1], is_complex, point)
    return table, end + 1


def _number(token, is_complex, point):
    try:
        if is_complex:
            real, imaginary = token.split(",")
            return complex(float(real), float(imaginary))
        if "," in token:
            raise ValueError
        return float(token)
    except ValueError:
        raise RawError(f"point {point} holds {token!r}, not a "
                       f"{'complex' if is_complex else 'real'} number") from None
