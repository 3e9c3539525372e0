# ==============================================================================
# ngspice_data.py -- readers for wrdata files and ngspice logs
# ==============================================================================

import math
import re
from pathlib import Path

import numpy as np

from pga import MeasurementError


# ------------------------------------------------------------------------------
# wrdata files
# ------------------------------------------------------------------------------

def read_wrdata(path, scale=None, columns=(), monotonic=True):
    """Read a file written by wrdata with wr_singlescale and wr_vecnames set.

    Returns a dict of name -> array, the scale first. A name that heads two
    adjacent columns is a complex vector (real, imaginary). When scale is given
    the first column must carry that name, and every name in columns must be
    present. A nested DC sweep repeats its scale, so it is read with
    monotonic False.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: file is empty")
    names, rows = lines[0], lines[1:]
    if not rows:
        raise MeasurementError(f"{path}: header but no data rows")

    table = np.empty((len(rows), len(names)))
    for number, row in enumerate(rows, start=2):
        if len(row) != len(names):
            raise MeasurementError(
                f"{path}: line {number} has {len(row)} values under a header of {len(names)} names")
        for column, text in enumerate(row):
            try:
                value = float(text)
            except ValueError:
                raise MeasurementError(
                    f"{path}: line {number} column {column + 1} ({names[column]}): "
                    f"cannot parse '{text}' as a number") from None
            if not math.isfinite(value):
                raise MeasurementError(
                    f"{path}: line {number} column {column + 1} ({names[column]}) is {text}")
            table[number - 2, column] = value

    data = {names[0]: table[:, 0]}
    if monotonic and len(rows) > 1 and np.any(np.diff(table[:, 0]) <= 0):
        bad = int(np.argmax(np.diff(table[:, 0]) <= 0)) + 3
        raise MeasurementError(f"{path}: scale {names[0]} does not increase at line {bad}")

    column = 1
    vectors = {}
    while column < len(names):
        name = names[column]
        if name in vectors:
            raise MeasurementError(f"{path}: vector {name} appears twice apart")
        if column + 1 < len(names) and names[column + 1] == name:
            if column + 2 < len(names) and names[column + 2] == name:
                raise MeasurementError(f"{path}: vector {name} heads more than two columns")
            vectors[name] = table[:, column] + 1j * table[:, column + 1]
            column += 2
        else:
            vectors[name] = table[:, column]
            column += 1
    data.update(vectors)

    if scale is not None and names[0] != scale:
        raise MeasurementError(f"{path}: scale is '{names[0]}', expected '{scale}'")
    missing = [name for name in columns if name not in vectors]
    if missing:
        raise MeasurementError(
            f"{path}: missing vector(s) {', '.join(missing)} (has {', '.join(vectors) or 'none'})")
    return data


# ------------------------------------------------------------------------------
# Informational lines in run.log
# ------------------------------------------------------------------------------

def read_log(path):
    """Return the stripped lines of an ngspice log."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: log is missing")
    return [line.strip() for line in path.read_text(errors="replace").splitlines()]


def log_records(lines, keyword, fields, path="run.log"):
    """Return the lines that start with keyword, as lists of fields floats.

    A line that starts with the keyword but does not hold exactly that many
    numbers is an error, because a half-read log must never yield a figure.
    """
    records = []
    pattern = re.compile(rf"^{re.escape(keyword)}(\s|$)")
    for line in lines:
        if "=" in line or not pattern.match(line):
            continue
        words = line.split()[1:]
        if len(words) != fields:
            raise MeasurementError(
                f"{path}: '{line}' should hold {fields} number(s) after '{keyword}'")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasurementError(f"{path}: '{line}' holds a value that is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}: '{line}' holds a value that is not finite")
        records.append(values)
    return records


def log_tone(lines, path="run.log"):
    """The tone frequency in Hz from the 'tone FREQ' line."""
    values = {record[0] for record in log_records(lines, "tone", 1, path)}
    if not values:
        raise MeasurementError(f"{path}: no 'tone FREQ' line")
    if len(values) > 1:
        raise MeasurementError(f"{path}: conflicting tone lines {sorted(values)}")
    tone = values.pop()
    if tone <= 0:
        raise MeasurementError(f"{path}: tone frequency {tone} is not positive")
    return tone


def _index(value, line, path):
    if value != int(value) or value < 0:
        raise MeasurementError(f"{path}: index {value} in a {line} line is not a whole number")
    return int(value)


def log_windows(lines, with_code=False, path="run.log"):
    """Measurement windows, sorted by index.

    Returns a list of dicts with index, start, stop and, when with_code is set,
    the code applied in that window ('window INDEX CODE START STOP').
    """
    fields = 4 if with_code else 3
    windows = {}
    for record in log_records(lines, "window", fields, path):
        index = _index(record[0], "window", path)
        if index in windows:
            raise MeasurementError(f"{path}: window {index} is given twice")
        window = {"index": index, "start": record[-2], "stop": record[-1]}
        if with_code:
            window["code"] = _index(record[1], "window", path)
        if window["stop"] <= window["start"]:
            raise MeasurementError(f"{path}: window {index} stops before it starts")
        windows[index] = window
    if not windows:
        raise MeasurementError(f"{path}: no 'window' lines")
    return [windows[index] for index in sorted(windows)]


def log_coarse(lines, path="run.log"):
    """Coarse words as a dict of window index -> word ('coarse INDEX WORD')."""
    words = {}
    for record in log_records(lines, "coarse", 2, path):
        index = _index(record[0], "coarse", path)
        if index in words:
            raise MeasurementError(f"{path}: coarse word {index} is given twice")
        words[index] = _index(record[1], "coarse", path)
    return words


def log_edges(lines, path="run.log"):
    """Clock edges as a dict of window index -> time."""
    edges = {}
    for record in log_records(lines, "edge", 2, path):
        index = _index(record[0], "edge", path)
        if index in edges:
            raise MeasurementError(f"{path}: edge {index} is given twice")
        edges[index] = record[1]
    return edges
