"""Readers for the tables that the benches write with ngspice's wrdata."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np


class RecordError(RuntimeError):
    pass


def read_table(path, columns=None):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of numpy arrays keyed by the header names.  Every line must
    parse; a missing file, an empty table or a missing column raises.
    """
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise RecordError(f"{path}: no data rows")
    header = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise RecordError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            row = [float(field) for field in fields]
        except ValueError as error:
            raise RecordError(f"{path}:{number}: {error}") from None
        if not all(math.isfinite(value) for value in row):
            raise RecordError(f"{path}:{number}: value is not finite")
        rows.append(row)
    data = np.array(rows)
    table = {name: data[:, index] for index, name in enumerate(header)}
    for name in columns or ():
        if name not in table:
            raise RecordError(f"{path}: column {name} missing")
    return table


def crossings(time, wave, level, rising=True):
    """Times at which wave crosses level in one direction, linearly interpolated."""
    above = wave > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    w0, w1 = wave[index], wave[index + 1]
    return t0 + (level - w0) * (t1 - t0) / (w1 - w0)


def sample(time, wave, at):
    """Wave at the given instants, linearly interpolated; instants must lie inside the record."""
    at = np.asarray(at, dtype=float)
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise RecordError("sample instant outside the record")
    return np.interp(at, time, wave)


def bits_to_codes(bits, vdd):
    """Digital words from analog bit waves sampled at the same instants, bit 0 first.

    A bit that sits between 10% and 90% of vdd is undecided and raises.
    """
    bits = np.asarray(bits, dtype=float)
    low, high = 0.1 * vdd, 0.9 * vdd
    if np.any((bits > low) & (bits < high)):
        raise RecordError("a code bit is between the logic levels at a sampling instant")
    weights = 2 ** np.arange(bits.shape[0])
    return ((bits >= high).astype(int).T @ weights).astype(int)


def first_after(instants, start):
    """The first of the instants after start; none raises."""
    instants = np.asarray(instants, dtype=float)
    later = instants[instants > start]
    if later.size == 0:
        raise RecordError(f"no crossing after {start:.4e} s")
    return float(later[0])


def integrate(time, wave, start, stop):
    """Trapezoidal integral of wave from start to stop, both inside the record."""
    if not start < stop:
        raise RecordError("integration window is empty")
    if start < time[0] or stop > time[-1]:
        raise RecordError("integration window outside the record")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, wave)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points)))


def clock_periods(table):
    """Length of a record in periods of its clock, from the rising edges of clk at half of vsup."""
    time = table["time"]
    edges = crossings(time, table["clk"], float(np.median(table["vsup"])) / 2)
    if edges.size < 2:
        raise RecordError("fewer than two clock edges")
    return float((time[-1] - time[0]) / np.median(np.diff(edges)))


USAGE_LABELS = ("Transient analysis time", "Total analysis time (seconds)")


def rusage_lines(path):
    """(label, value) of every non-blank line of an ngspice rusage file, values as written."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    lines = []
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(.+?)\s*=\s*(\S+)\s*", line)
        if not match:
            raise RecordError(f"{path}: unread line {line!r}")
        lines.append((match.group(1), match.group(2)))
    return lines


def usage_seconds(path):
    """CPU seconds that a deck wrote to its rusage file, summed over its lines: `rusage trantime`
    after each transient, or `rusage totaltime` once for every analysis."""
    seconds = []
    for label, value in rusage_lines(path):
        if label not in USAGE_LABELS:
            raise RecordError(f"{path}: unread line {label} = {value}")
        try:
            seconds.append(float(value))
        except ValueError:
            raise RecordError(f"{path}: {value!r} is not a number") from None
    if not seconds or min(seconds) < 0:
        raise RecordError(f"{path}: no analysis time")
    return float(sum(seconds))


def post(bench, measure):
    """Print the figures that measure(folder) returns for the run in $SIGNOFF_DIR, with the CPU
    of its transients as cpu_s; a record or constraint that cannot be read prints no figure and
    returns 1."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        result = measure(folder)
        result["cpu_s"] = usage_seconds(folder / "usage.txt")
    except (RuntimeError, ValueError) as error:
        print(f"{bench}: {error}, no figures", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0
