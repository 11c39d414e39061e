"""Post-processing of the kickback bench: tap disturbance against the quiet ladder, and the
kick on the signal lines.

The first row of the tap record is the operating point before the clock starts, which gives the
quiet tap voltages.  A tap block starts its measured cycles at least SETTLING ladder time
constants after its condition does (its first clock edge, or the input step).  The signal lines
settle within a cycle, so the line block needs only LINE_LEAD cycles before its measured ones,
and a line kick is taken against the line's own level just before each edge.
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import TAPS, records

RECORD = "kickback.txt"
LINES = "lines15.txt"
LADDER = "ladder.txt"
LINE_USAGE = "line_usage.txt"
TAP_USAGE = "tap_usage.txt"
MEASURED = 4
SETTLING = 3
LINE_LEAD = 12
EARLY = 10e-12

FIT_START = 45e-9
FIT_STOP = 145e-9
FIT_LAG = 20e-9
FIT_SPREAD = 0.05

# ngspice rusage lines
USAGE = {
    "iterations": "Transient iterations",
    "accepted": "Accepted timepoints",
    "rejected": "Rejected timepoints",
    "seconds": "Transient analysis time",
}


def time_constant(time, wave, start=FIT_START, stop=FIT_STOP, lag=FIT_LAG):
    """Time constant of the slowest mode of a settling wave, fitted to the logarithm of its
    change over `lag` from `start` to `stop`, so that the final level is not needed."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.size < 2 or time[0] > start or time[-1] < stop + lag:
        raise records.RecordError(f"ladder record does not cover {start * 1e9:g} to {(stop + lag) * 1e9:g} ns")
    instants = time[(time >= start) & (time <= stop)]
    change = np.interp(instants + lag, time, wave) - np.interp(instants, time, wave)
    if instants.size < 3 or not (np.all(change > 0) or np.all(change < 0)):
        raise records.RecordError("the ladder record does not settle in one direction")
    decay = np.log(np.abs(change))
    fit = np.polyfit(instants, decay, 1)
    if not fit[0] < 0:
        raise records.RecordError("the ladder record does not decay")
    if np.abs(decay - np.polyval(fit, instants)).max() > FIT_SPREAD:
        raise records.RecordError("the ladder record does not settle with one time constant")
    return -1 / fit[0]


def input_step(time, vin):
    """Instant at which the input crosses halfway from its first level to its last, once."""
    vin = np.asarray(vin, dtype=float)
    if abs(vin[-1] - vin[0]) < 10e-3:
        raise records.RecordError("the input does not step")
    middle = 0.5 * (vin[0] + vin[-1])
    steps = np.concatenate([records.crossings(time, vin, middle), records.crossings(time, vin, middle, rising=False)])
    if steps.size != 1:
        raise records.RecordError(f"the input crosses its middle level {steps.size} times, once needed")
    return float(steps[0])


def measured_cycles(edges, start, stop):
    """Edge indices of the last MEASURED cycles between `start` and `stop`, and the time from
    `start` to the first of them."""
    inside = np.flatnonzero((edges >= start) & (edges <= stop))
    if inside.size < MEASURED + 1:
        raise records.RecordError(f"{inside.size} clock edges in a condition, {MEASURED + 1} needed")
    first, last = int(inside[-MEASURED - 1]), int(inside[-1])
    return first, last, edges[first] - start


def settled(settling, tau):
    """Settling of a condition in time constants, which must reach SETTLING."""
    if not tau > 0:
        raise ValueError("ladder time constant must be positive")
    count = settling / tau
    if count < SETTLING:
        raise records.RecordError(f"measured cycles start {count:.2f} ladder time constants into their condition, {SETTLING} needed")
    return count


def disturbance(time, taps, quiet, edges, first, last):
    """Peak and pre-edge disturbance over the cycles from edge `first` to edge `last`.

    taps: TAPS x samples.  Returns (peak, residual, peak tap, residual tap), taps from 1.
    """
    taps = np.asarray(taps, dtype=float)
    if taps.shape[0] != TAPS or len(quiet) != TAPS:
        raise ValueError(f"{TAPS} taps needed")
    if not 0 <= first < last < len(edges):
        raise ValueError("measuring window outside the clock edges")
    deviation = np.abs(taps - np.asarray(quiet, dtype=float)[:, None])
    window = (time >= edges[first]) & (time <= edges[last])
    peaks = deviation[:, window].max(axis=1)
    before = np.array(edges[first + 1:last + 1]) - EARLY
    residuals = np.array([np.abs(records.sample(time, taps[tap], before) - quiet[tap]).max() for tap in range(TAPS)])
    return peaks.max(), residuals.max(), int(peaks.argmax()) + 1, int(residuals.argmax()) + 1


def line_kick(time, linep, linen, edges, first, last):
    """Peak common-mode and differential kick on the signal lines over the cycles from clock
    edge `first` to edge `last`, each against its value just before the edge that starts the
    cycle.  Returns (common-mode peak, differential peak) in volts."""
    if not 0 <= first < last < len(edges):
        raise records.RecordError(f"{len(edges)} clock edges, cycles {first} to {last} needed")
    common = (np.asarray(linep) + np.asarray(linen)) / 2
    difference = np.asarray(linep) - np.asarray(linen)
    common_peak = difference_peak = 0.0
    for start, stop in zip(edges[first:last], edges[first + 1:last + 1]):
        window = (time >= start) & (time < stop)
        before = start - EARLY
        common_peak = max(common_peak, np.abs(common[window] - records.sample(time, common, before)).max())
        difference_peak = max(difference_peak, np.abs(difference[window] - records.sample(time, difference, before)).max())
    return common_peak, difference_peak


def clock_edges(table):
    vdd = float(np.median(table["vsup"]))
    return records.crossings(table["time"], table["clk"], vdd / 2)


def blocks(table):
    """Measured cycles (first edge, last edge, settling) of the two blocks of the 60-firing run:
    from the first clock edge to the input step, and from the step to the end of the record."""
    time = table["time"]
    edges = clock_edges(table)
    if edges.size == 0:
        raise records.RecordError("no clock edges")
    step = input_step(time, table["vin"])
    return edges, [measured_cycles(edges, edges[0], step), measured_cycles(edges, step, time[-1])]


def line_cycles(table):
    """Measured cycles (first edge, last edge, settling) of the 15-firing run."""
    edges = clock_edges(table)
    if edges.size == 0:
        raise records.RecordError("no clock edges")
    return edges, measured_cycles(edges, edges[0], table["time"][-1])


def figures(table, tau):
    """Tap and signal-line figures of the 60-firing run, the worst of its two blocks."""
    time = table["time"]
    edges, windows = blocks(table)
    taps = np.array([table[f"tap{tap}"] for tap in range(1, TAPS + 1)])
    quiet = taps[:, 0]
    settling = [settled(window[2], tau) for window in windows]
    results = [disturbance(time, taps, quiet, edges, first, last) for first, last, _ in windows]
    peak = max(results, key=lambda result: result[0])
    residual = max(results, key=lambda result: result[1])
    lines = [line_kick(time, table["linep"], table["linen"], edges, first, last) for first, last, _ in windows]
    return {
        "line_cm_60_mv": 1e3 * max(line[0] for line in lines),
        "line_dm_60_mv": 1e3 * max(line[1] for line in lines),
        "peak_mv": 1e3 * peak[0],
        "peak_tap": peak[2],
        "residual_mv": 1e3 * residual[1],
        "residual_tap": residual[3],
        "settling_taus_first": settling[0],
        "settling_taus_second": settling[1],
    }


def line_figures(table, tau):
    """Kick on the signal lines with 15 slices firing, over the last MEASURED cycles of the run,
    and the length of the run up to its last measured edge."""
    edges, (first, last, _) = line_cycles(table)
    if first < LINE_LEAD:
        raise records.RecordError(f"the line block has {first} cycles before its measured ones, {LINE_LEAD} needed")
    if not tau > 0:
        raise ValueError("ladder time constant must be positive")
    common, difference = line_kick(table["time"], table["linep"], table["linen"], edges, first, last)
    return {
        "line_cm_15_mv": 1e3 * common,
        "line_dm_15_mv": 1e3 * difference,
        "line_cycles": last,
        "line_taus": (edges[last] - edges[0]) / tau,
    }


def usage(path):
    """Counts and seconds of one transient from the deck's rusage file."""
    found = dict(records.rusage_lines(path))
    counts = {}
    for key, name in USAGE.items():
        if name not in found:
            raise records.RecordError(f"{path}: no {name!r}")
        try:
            counts[key] = float(found[name])
        except ValueError:
            raise records.RecordError(f"{path}: {name} {found[name]!r} is not a number") from None
    if counts["accepted"] < 1 or counts["seconds"] < 0:
        raise records.RecordError(f"{path}: no accepted time points")
    return counts


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        ladder = records.read_table(folder / LADDER, ["time", "tap"])
        lines = records.read_table(folder / LINES, ["time", "clk", "vsup", "linep", "linen"])
        table = records.read_table(folder / RECORD, ["time", "clk", "vsup", "vin", "linep", "linen"] + [f"tap{tap}" for tap in range(1, TAPS + 1)])
        tau = time_constant(ladder["time"], ladder["tap"])
        line_periods, tap_periods = records.clock_periods(lines), records.clock_periods(table)
        line_usage, tap_usage = usage(folder / LINE_USAGE), usage(folder / TAP_USAGE)
        results = {"ladder_tau_ns": 1e9 * tau, "cycles": line_periods + tap_periods}
        results.update(line_figures(lines, tau))
        results.update(figures(table, tau))
        results.update({
            "line_points_per_cycle": line_usage["accepted"] / line_periods,
            "tap_points_per_cycle": tap_usage["accepted"] / tap_periods,
            "line_cpu_s": line_usage["seconds"],
            "tap_cpu_s": tap_usage["seconds"],
        })
    except (records.RecordError, ValueError) as error:
        print(f"kickback: {error}, no figures", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
