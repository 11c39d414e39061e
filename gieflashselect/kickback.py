"""Post-processing of the kickback bench: tap disturbance against the quiet ladder, and the
kick on the signal lines.

The deck writes lines15.txt (time, clk, vsup, linep, linen) from a short run with copy 0 of
every tap firing, and kickback.txt (the same columns and tap1 to tap15) from a run with all
60 firing.  In kickback.txt the first row is the operating point before the clock starts,
which gives the quiet tap voltages.  The deck holds each input for a block of clock cycles;
only the last MEASURED cycles of each block are judged, so that the ladder has reached its
clocked steady state.  A signal-line kick is taken against the line's own level just before
each edge, because the lines settle within a cycle.
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import TAPS, records

RECORD = "kickback.txt"
LINES = "lines15.txt"
BLOCK = 66
LINE_CYCLES = 12
MEASURED = 4
EARLY = 10e-12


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


def figures(table, blocks):
    time = table["time"]
    vdd = float(np.median(table["vsup"]))
    edges = records.crossings(time, table["clk"], vdd / 2)
    taps = np.array([table[f"tap{tap}"] for tap in range(1, TAPS + 1)])
    quiet = taps[:, 0]
    if edges.size < blocks * BLOCK:
        raise records.RecordError(f"{edges.size} clock edges, {blocks * BLOCK} needed")
    results = [disturbance(time, taps, quiet, edges, block * BLOCK - MEASURED - 1, block * BLOCK - 1) for block in range(1, blocks + 1)]
    peak = max(results, key=lambda result: result[0])
    residual = max(results, key=lambda result: result[1])
    lines = [line_kick(time, table["linep"], table["linen"], edges, block * BLOCK - MEASURED - 1, block * BLOCK - 1) for block in range(1, blocks + 1)]
    return {
        "line_cm_60_mv": 1e3 * max(line[0] for line in lines),
        "line_dm_60_mv": 1e3 * max(line[1] for line in lines),
        "peak_mv": 1e3 * peak[0],
        "peak_tap": peak[2],
        "residual_mv": 1e3 * residual[1],
        "residual_tap": residual[3],
    }


def line_figures(table):
    """Kick on the signal lines with 15 slices firing, over the last MEASURED cycles of the run."""
    vdd = float(np.median(table["vsup"]))
    edges = records.crossings(table["time"], table["clk"], vdd / 2)
    common, difference = line_kick(table["time"], table["linep"], table["linen"], edges, LINE_CYCLES - MEASURED - 1, LINE_CYCLES - 1)
    return {"line_cm_15_mv": 1e3 * common, "line_dm_15_mv": 1e3 * difference}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    lines = records.read_table(folder / LINES, ["time", "clk", "vsup", "linep", "linen"])
    table = records.read_table(folder / RECORD, ["time", "clk", "vsup", "linep", "linen"] + [f"tap{tap}" for tap in range(1, TAPS + 1)])
    results = line_figures(lines)
    results.update(figures(table, blocks=2))
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main())
