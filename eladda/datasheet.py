# ----------------------------------------------------------------------------
# datasheet.py           Inputs and worst-case pick of the datasheet
# ----------------------------------------------------------------------------

import csv
import math
import re
from dataclasses import dataclass
from pathlib import Path

from eladda.rawfile import read_raw

VALUE_COLUMNS = ("row", "where", "value", "unit", "netlist")
FIGURE_LINE   = re.compile(r"^([a-z]\w*) = (\S+)\s*$")
VOID_LINE     = re.compile(r"^void: (.*)$")
EXTRACTED     = re.compile(r"^\* (\w+), extracted\b")


class DatasheetError(Exception):
    pass


# ============================================================================
# Worst-case pick
# ============================================================================

def worst_case(rows, low=None, high=None):
    """Worst (value, where) of (where, value) rows against a min, a max or both.

    Below a lone min the least value is worst, above a lone max the greatest.
    Within a range the worst is the value closest to either end, or farthest
    outside it.
    """
    rows = list(rows)
    if not rows:
        raise DatasheetError("no values to pick the worst of")
    if low is None and high is None:
        raise DatasheetError("a worst value needs a min or a max limit")
    for where, value in rows:
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise DatasheetError(f"{where}: value {value!r} is not a finite number")

    def margin(row):
        value = row[1]
        margins = []
        if low is not None:
            margins.append(value - low)
        if high is not None:
            margins.append(high - value)
        return min(margins)

    where, value = min(rows, key=margin)
    return value, where


def corner_of(where):
    """Corner name at the start of a values file's where column."""
    return re.split(r"[ ,]", where.strip(), maxsplit=1)[0]


# ============================================================================
# Values file of a sign-off run
# ============================================================================

@dataclass
class Value:
    row:     str
    where:   str
    value:   float
    unit:    str
    netlist: str

    @property
    def corner(self):
        return corner_of(self.where)


def read_values(path):
    """Rows of a values file, as {row name: [Value, ...]} in file order."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such values file (make signoff writes it)")

    with open(path, newline="") as stream:
        reader = csv.reader(stream)
        header = next(reader, None)
        if header is None:
            raise DatasheetError(f"{path}: values file is empty")
        missing = [name for name in VALUE_COLUMNS if name not in header]
        if missing:
            raise DatasheetError(f"{path}: header lacks the column(s) "
                                 f"{', '.join(missing)}")
        index = {name: header.index(name) for name in VALUE_COLUMNS}

        rows = {}
        for line_number, fields in enumerate(reader, start=2):
            if not fields:
                continue
            if len(fields) != len(header):
                raise DatasheetError(f"{path}: line {line_number} holds "
                                     f"{len(fields)} fields, the header {len(header)}")
            entry = {name: fields[column] for name, column in index.items()}
            value = _number(entry["value"], f"{path}: line {line_number}")
            rows.setdefault(entry["row"], []).append(
                Value(entry["row"], entry["where"], value, entry["unit"], entry["netlist"]))

    if not rows:
        raise DatasheetError(f"{path}: values file holds no rows")
    return rows


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: value {text[:30]!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: value {text!r} is not finite")
    return value


# ============================================================================
# Single-bench runs
# ============================================================================

@dataclass
class BenchRun:
    bench:     str
    corner:    str
    folder:    Path
    figures:   dict
    voids:     list
    extracted: set

    def figure(self, name):
        if name not in self.figures:
            reason = f" ({'; '.join(self.voids)})" if self.voids else ""
            raise DatasheetError(f"{self.folder / 'run.log'}: the run printed "
                                 f"no {name}{reason}")
        return self.figures[name]

    def raw(self, name):
        path = self.folder / name
        if not path.is_file():
            raise DatasheetError(f"{path}: no such raw file (the deck writes it)")
        return read_raw(path)


def read_bench_run(folder, bench, corner):
    """Figures, void reasons and extracted cells of one run of signoff sim."""
    folder = Path(folder) / "spec" / bench / corner
    log = folder / "run.log"
    if not log.is_file():
        raise DatasheetError(f"{log}: no such run log (signoff sim {bench} "
                             f"--corner {corner} writes it)")

    figures = {}
    voids = []
    for line in log.read_text(errors="replace").splitlines():
        void = VOID_LINE.match(line)
        if void:
            voids.append(void.group(1))
            continue
        found = FIGURE_LINE.match(line)
        if found:
            figures[found.group(1)] = _number(found.group(2), f"{log}: {found.group(1)}")

    cells = folder / "cells.spice"
    extracted = set()
    if cells.is_file():
        for line in cells.read_text(errors="replace").splitlines():
            found = EXTRACTED.match(line)
            if found:
                extracted.add(found.group(1))
    return BenchRun(bench, corner, folder, figures, voids, extracted)


# ============================================================================
# Model records
# ============================================================================

def read_record(path, columns):
    """Rows of a record file as a list of dicts, the corner kept as text.

    Lines that start with '#' are comments, returned apart.
    """
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such record file")

    comments = []
    lines = []
    for line_number, line in enumerate(path.read_text().splitlines(), start=1):
        if line.startswith("#"):
            comments.append(line[1:].strip())
        elif line.strip():
            lines.append((line_number, line))
    if not lines:
        raise DatasheetError(f"{path}: record holds no header")

    header = [name.strip() for name in lines[0][1].split(",")]
    if header != list(columns):
        raise DatasheetError(f"{path}: header {','.join(header)!r} is not "
                             f"{','.join(columns)!r}")

    rows = []
    for line_number, line in lines[1:]:
        fields = [field.strip() for field in line.split(",")]
        if len(fields) != len(columns):
            raise DatasheetError(f"{path}: line {line_number} holds {len(fields)} "
                                 f"fields, the header {len(columns)}")
        row = {columns[0]: fields[0]}
        for name, field in zip(columns[1:], fields[1:]):
            row[name] = _number(field, f"{path}: line {line_number}")
        rows.append(row)
    if not rows:
        raise DatasheetError(f"{path}: record holds no data")
    return rows, comments
