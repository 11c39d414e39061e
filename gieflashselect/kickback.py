"""Post-processing of the kickback bench: tap disturbance against the quiet ladder.

The deck writes kickback.txt in $SIGNOFF_DIR with the columns time, clk, vsup and tap1 to
tap15.  The first row is the operating point before the clock starts, which gives the
quiet tap voltages.  The deck holds each input for a block of clock cycles; only the last
MEASURED cycles of each block are judged, so that the ladder has reached its clocked
steady state.
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import TAPS, records

RECORD = "kickback.txt"
BLOCK = 48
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
    return {
        "peak_mv": 1e3 * peak[0],
        "peak_tap": peak[2],
        "residual_mv": 1e3 * residual[1],
        "residual_tap": residual[3],
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    table = records.read_table(folder / RECORD, ["time", "clk", "vsup"] + [f"tap{tap}" for tap in range(1, TAPS + 1)])
    for name, value in figures(table, blocks=2).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main())
