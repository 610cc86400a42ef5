# ------------------------------------------------------------------------------
# table.py                 ngspice wrdata tables and printed figures
# ------------------------------------------------------------------------------

import math
import re
from pathlib import Path

import numpy


class MeasurementError(Exception):
    """A simulation result that can't be read or doesn't make sense."""


def read_wrdata(path, names, scale="time"):
    """Columns of a table written with wr_singlescale and wr_vecnames, by vector name.

    The first column is the analysis's scale: time, or frequency for .ac.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such table")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if not header or header[0] != scale:
        raise MeasurementError(f"{path}: the first column must be {scale}, not {header[:1]}")
    try:
        rows = [[float(word) for word in line.split()] for line in lines[1:] if line.strip()]
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from None
    if not rows or any(len(row) != len(header) for row in rows):
        raise MeasurementError(f"{path}: rows do not match the header of {len(header)} columns")
    data = numpy.array(rows)
    if not numpy.all(numpy.isfinite(data)) or numpy.any(numpy.diff(data[:, 0]) < 0):
        raise MeasurementError(f"{path}: non-finite values or {scale} running backwards")
    # a node voltage is written as v(name), a vector made with let as name
    found = {re.sub(r"^v\(([\w.]+)\)$", r"\1", name).lower(): column for column, name in enumerate(header)}
    missing = [name for name in [scale, *names] if name.lower() not in found]
    if missing:
        raise MeasurementError(f"{path}: no column {', '.join(missing)}")
    return {name: data[:, found[name.lower()]] for name in [scale, *names]}


def figures(text):
    """{name: value} of the lines 'name = number' of a log; a name given twice keeps its last value."""
    found = {}
    for name, word in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*(\S+)", text):
        try:
            found[name.lower()] = float(word)
        except ValueError:
            continue
    return found


def analysis_seconds(text):
    """CPU seconds of the last 'rusage time' report in an ngspice log."""
    found = re.findall(r"(?m)^\s*Total analysis time \(seconds\)\s*=\s*(\S+)", text)
    if not found:
        raise MeasurementError("no 'Total analysis time' line; the deck must run 'rusage time' after its analysis")
    try:
        return float(found[-1])
    except ValueError:
        raise MeasurementError(f"unreadable analysis time {found[-1]!r}") from None


def need(values, *names):
    """The named figures, or an error naming those that are missing or not finite."""
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise MeasurementError(f"no figure {', '.join(missing)}")
    return [values[name] for name in names]
