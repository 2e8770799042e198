# =============================================================================
# record.py    waveform records written by the benches
# =============================================================================

import math
import os
import sys
from pathlib import Path

import numpy as np


class RecordError(Exception):
    pass


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------

def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RecordError("SIGNOFF_DIR is not set")
    return Path(folder)


def numbers(path, lines, width, min_points):
    """Rows of width finite numbers from (line number, text) pairs."""
    rows = []
    for number, line in lines:
        fields = line.split()
        if not fields:
            continue
        if len(fields) != width:
            raise RecordError(f"{path}:{number}: {len(fields)} fields, expected {width}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise RecordError(f"{path}:{number}: not finite")
        rows.append(values)
    if len(rows) < min_points:
        raise RecordError(f"{path}: {len(rows)} points, expected at least {min_points}")
    return np.array(rows)


def read_wrdata(path, names, stop_s, min_points=10):
    """Columns of an ngspice wrdata file (x y pairs) as named arrays.

    The record must reach stop_s and hold only numbers, so a run cut
    short or a damaged file raises RecordError instead of giving a figure.
    """
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    width = 2 * len(names)
    lines = list(enumerate(path.read_text().splitlines(), 1))
    data = numbers(path, lines, width, min_points)
    time = data[:, 0]
    for column in range(2, width, 2):
        if not np.array_equal(data[:, column], time):
            raise RecordError(f"{path}: time columns disagree")
    if np.any(np.diff(time) < 0):
        raise RecordError(f"{path}: time runs backwards")
    if time[-1] < stop_s * (1 - 1e-6):
        raise RecordError(f"{path}: record ends at {time[-1]:.4g} s, before the stop time {stop_s:.4g} s")

    record = {"time": time}
    for index, name in enumerate(names):
        record[name] = data[:, 2 * index + 1]
    return record


def read_named(path, stop_s=None, min_points=1):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale.

    Names are taken from the header line, in lower case and with any v( )
    removed. With stop_s the first column is time and must reach stop_s.
    """
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    lines = [(number, line) for number, line in enumerate(path.read_text().splitlines(), 1) if line.strip()]
    if not lines:
        raise RecordError(f"{path}: empty record")
    names = [plain_name(name) for name in lines[0][1].split()]
    data = numbers(path, lines[1:], len(names), min_points)
    record = {}
    for index, name in enumerate(names):
        # wrdata all repeats the scale as a vector of its own
        if name in record and not np.array_equal(record[name], data[:, index]):
            raise RecordError(f"{path}: two different columns named {name}")
        record[name] = data[:, index]
    if stop_s is not None:
        time = data[:, 0]
        if np.any(np.diff(time) <= 0):
            raise RecordError(f"{path}: time does not increase")
        if time[-1] < stop_s * (1 - 1e-6):
            raise RecordError(f"{path}: record ends at {time[-1]:.4g} s, before the stop time {stop_s:.4g} s")
    return record


def require_resolution(time, start, stop, step):
    """The record must hold a point at least every step over [start, stop].

    A thinned or damaged record would otherwise read low peaks and a
    wrong spectrum without any error.
    """
    inside = time[(time > start) & (time < stop)]
    points = np.concatenate(([start], inside, [stop]))
    gaps = np.diff(points)
    if np.max(gaps) > step * (1 + 1e-6):
        where = points[np.argmax(gaps)]
        raise RecordError(f"{np.max(gaps) * 1e12:.4g} ps without a point from {where:.6g} s, "
                          f"at most {step * 1e12:.4g} ps allowed")


def plain_name(name):
    name = name.lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


# -----------------------------------------------------------------------------
# Edges
# -----------------------------------------------------------------------------

def rising_edges(time, voltage, level=None):
    """Times at which voltage rises through level (default: mid-swing)."""
    if level is None:
        level = 0.5 * (np.min(voltage) + np.max(voltage))
    below = voltage[:-1] < level
    above = voltage[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - voltage[index]) / (voltage[index + 1] - voltage[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def require_edges(edges, count, what):
    if len(edges) < count:
        raise RecordError(f"{what}: {len(edges)} rising edges, expected at least {count}")
    return edges


def emit(name, value):
    print(f"{name} = {value:.6g}")


def run_post(bench, compute):
    """Print the figures that compute() returns, or fail with the reason."""
    try:
        values = compute()
    except (RecordError, ValueError) as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        emit(name, value)
    return 0
