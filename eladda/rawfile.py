# ----------------------------------------------------------------------------
# rawfile.py             Reader for ngspice raw files
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass, field

import numpy as np


# ----------------------------------------------------------------------------
# Errors
# ----------------------------------------------------------------------------

class RawFileError(Exception):
    pass


class RawTruncatedError(RawFileError):
    pass


class RawGarbledError(RawFileError):
    pass


class RawUnsupportedError(RawFileError):
    pass


class MissingVectorError(RawFileError):
    pass


# ----------------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------------

@dataclass
class RawPlot:
    title:     str
    date:      str
    plotname:  str
    flags:     list
    names:     list
    types:     list
    data:      np.ndarray
    commands:  list = field(default_factory=list)
    options:   list = field(default_factory=list)

    @property
    def points(self):
        return self.data.shape[0]

    @property
    def scale(self):
        return self.data[:, 0].copy()

    def vector(self, name):
        wanted = _canonical(name)
        matches = [index for index, known in enumerate(self.names)
                   if known == name]
        if not matches:
            matches = [index for index, known in enumerate(self.names)
                       if _canonical(known) == wanted]
        if len(matches) != 1:
            raise MissingVectorError(
                f"vector {name!r} not in plot {self.plotname!r} "
                f"(it holds {', '.join(self.names)})")
        return self.data[:, matches[0]].copy()


def _canonical(name):
    # Node voltages may be written with or without v()
    name = name.strip().lower()
    voltage = re.fullmatch(r"v\(([^,()]+)\)", name)
    return voltage.group(1) if voltage else name


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

SINGLE_KEYS = ("title", "date", "plotname", "flags", "no. variables",
               "no. points", "dimensions")
KNOWN_FLAGS = ("real", "complex", "padded", "unpadded")
NEXT_PLOT   = re.compile(rb"^title:", re.IGNORECASE | re.MULTILINE)


def read_raw(path):
    plots = read_raw_plots(path)
    if len(plots) != 1:
        raise RawFileError(f"{path}: holds {len(plots)} plots, expected one")
    return plots[0]


def read_raw_plots(path):
    with open(path, "rb") as stream:
        content = stream.read()
    if not content:
        raise RawTruncatedError(f"{path}: file is empty")

    plots = []
    offset = 0
    while offset < len(content):
        plot, offset = _read_plot(content, offset, path)
        plots.append(plot)
    return plots


def _read_plot(content, offset, path):
    fields = {}
    commands = []
    options = []
    names = []
    types = []
    line_number = content.count(b"\n", 0, offset)

    # header lines
    while True:
        line, offset = _next_line(content, offset, path)
        line_number += 1
        where = f"{path}: line {line_number}"
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        value = value.strip()
        if not colon:
            raise RawGarbledError(f"{where}: not a header line: {line[:40]!r}")

        if key in ("binary", "values"):
            section = key
            break
        elif key == "variables":
            count = _header_count(fields, "no. variables", where)
            first = value
            for index in range(count):
                if index or not first:
                    first, offset = _next_line(content, offset, path)
                    line_number += 1
                name, kind = _variable_line(first, index,
                                            f"{path}: line {line_number}")
                names.append(name)
                types.append(kind)
                first = ""
            fields["variables"] = True
        elif key == "command":
            commands.append(value)
        elif key == "option":
            options.append(value)
        elif key in SINGLE_KEYS:
            if key in fields:
                raise RawGarbledError(f"{where}: second {key!r} line")
            fields[key] = value
        else:
            raise RawGarbledError(f"{where}: unknown header line {line[:40]!r}")

    # header checks
    for key in ("plotname", "flags", "no. variables", "no. points",
                "variables"):
        if key not in fields:
            raise RawGarbledError(f"{path}: header has no {key!r} line")
    variables = _header_count(fields, "no. variables", path)
    points = _header_count(fields, "no. points", path)
    if variables < 1:
        raise RawGarbledError(f"{path}: header announces no variables")
    flags = _flags(fields["flags"], path)

    # data section
    complex_data = "complex" in flags
    if section == "binary":
        data, offset = _binary_data(content, offset, points, variables, path,
                                    complex_data)
    else:
        data, offset = _ascii_data(content, offset, points, variables, path,
                                   complex_data)

    plot = RawPlot(title=fields.get("title", ""), date=fields.get("date", ""),
                   plotname=fields["plotname"], flags=flags, names=names,
                   types=types, data=data, commands=commands, options=options)
    return plot, offset


def _next_line(content, offset, path):
    end = content.find(b"\n", offset)
    if end < 0:
        raise RawTruncatedError(f"{path}: file ends inside the header")
    line = content[offset:end].decode("latin-1").rstrip("\r")
    if any(ord(character) < 32 and character != "\t" for character in line):
        raise RawGarbledError(f"{path}: control characters in header line "
                              f"{line[:40]!r}")
    return line, end + 1


def _header_count(fields, key, where):
    if key not in fields:
        raise RawGarbledError(f"{where}: {key!r} must precede the variables")
    value = fields[key]
    if not value.isdigit():
        raise RawGarbledError(f"{where}: {key!r} is not a count: {value!r}")
    return int(value)


def _variable_line(line, index, where):
    tokens = line.split()
    if len(tokens) < 3 or tokens[0] != str(index):
        raise RawGarbledError(f"{where}: bad line for variable {index}: "
                              f"{line[:40]!r}")
    return tokens[1], tokens[2]


def _flags(text, path):
    flags = text.lower().split()
    unknown = [flag for flag in flags if flag not in KNOWN_FLAGS]
    if unknown:
        raise RawGarbledError(f"{path}: unknown flags {' '.join(unknown)!r}")
    if ("real" in flags) == ("complex" in flags):
        raise RawGarbledError(f"{path}: flags {text!r} name no single data type")
    if "unpadded" in flags:
        raise RawUnsupportedError(f"{path}: unpadded data is not supported")
    return flags


def _binary_data(content, offset, points, variables, path, complex_data):
    # a complex value is its real and its imaginary part
    parts = 2 if complex_data else 1
    values = points * variables * parts
    needed = 8 * values
    available = len(content) - offset
    if available < needed:
        raise RawTruncatedError(
            f"{path}: binary data holds {available} bytes, the header "
            f"announces {needed} ({points} points of {variables} variables)")

    # Data is native double, which is little endian on every host in use
    data = np.frombuffer(content, dtype="<f8", count=values, offset=offset)
    if complex_data:
        data = data[0::2] + 1j * data[1::2]
    offset += needed
    rest = content[offset:]
    if rest and not NEXT_PLOT.match(rest):
        raise RawGarbledError(f"{path}: {len(rest)} bytes follow the last "
                              "point")
    return data.reshape(points, variables).copy(), offset


def _ascii_data(content, offset, points, variables, path, complex_data):
    following = NEXT_PLOT.search(content, offset)
    end = following.start() if following else len(content)
    text = content[offset:end].decode("latin-1")
    if text and not text.endswith("\n"):
        raise RawTruncatedError(f"{path}: file ends inside a line of data")

    # each point is its index and then one value per variable
    tokens = text.split()
    expected = points * (variables + 1)
    if len(tokens) < expected:
        raise RawTruncatedError(
            f"{path}: ascii data holds {len(tokens)} fields, the header "
            f"announces {expected} ({points} points of {variables} "
            "variables, each with its index)")
    if len(tokens) > expected:
        raise RawGarbledError(
            f"{path}: ascii data holds {len(tokens)} fields, the header "
            f"announces {expected}")

    rows = [tokens[start:start + variables + 1]
            for start in range(0, expected, variables + 1)]
    for number, row in enumerate(rows):
        if row[0] != str(number):
            raise RawGarbledError(f"{path}: point {number} is labelled "
                                  f"{row[0][:20]!r}")
    try:
        if complex_data:
            data = np.array([[_complex(token) for token in row[1:]]
                             for row in rows], dtype=np.complex128)
        else:
            data = np.array([row[1:] for row in rows], dtype=np.float64)
    except ValueError:
        bad = next((token for row in rows for token in row[1:]
                    if not _is_number(token)), "?")
        raise RawGarbledError(f"{path}: not a number in the data: "
                              f"{bad[:30]!r}") from None
    return data.reshape(points, variables), end


def _complex(token):
    real, comma, imaginary = token.partition(",")
    if not comma:
        raise ValueError(token)
    return complex(float(real), float(imaginary))


def _is_number(token):
    try:
        if "," in token:
            _complex(token)
        else:
            float(token)
    except ValueError:
        return False
    return True
