"""Bench result tables"""

import math

import numpy as np

from gusset import measure


def table_lines(path):
    """The fields of every non-empty line of a text table; a missing or empty file fails."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error.strerror}") from None
    if not lines:
        raise measure.MeasureError(f"{path} is empty")
    return lines


def read_wrdata(path):
    """Columns of an ngspice wrdata file, keyed by the names in its header."""
    lines = table_lines(path)
    names = lines[0]
    if len(set(names)) != len(names):
        raise measure.MeasureError(f"{path}: the header repeats a name")
    if "time" not in names:
        raise measure.MeasureError(f"{path}: the header has no time column")
    if len(lines) < 3:
        raise measure.MeasureError(f"{path} holds fewer than two rows of data")

    # Parse every row, rejecting short rows and non-finite numbers
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise measure.MeasureError(f"{path} line {number}: {len(fields)} values under {len(names)} names")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise measure.MeasureError(f"{path} line {number}: a value is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise measure.MeasureError(f"{path} line {number}: a value is not finite")
        rows.append(values)
    columns = dict(zip(names, np.array(rows).T))

    if np.any(np.diff(columns["time"]) <= 0):
        raise measure.MeasureError(f"{path}: time does not increase on every row")
    return columns


def mean(time, values):
    return np.trapezoid(values, time) / (time[-1] - time[0])
