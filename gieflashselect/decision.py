"""Post-processing of the decision bench: clock edge to the first fall of the deciding
comparator output of one slice.

The deck writes decision.txt with the columns time, clk, outp, outn, q and vsup.  The input is
positive at odd clock edges and negative at even ones, so a correct slice pulls outn low and sets
q after an odd edge, and pulls outp low and clears q after an even one.
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import records

RECORD = "decision.txt"
COLUMNS = ["time", "clk", "outp", "outn", "q", "vsup"]
JUDGED = range(2, 6)
SETTLED_BEFORE = 20e-12


def delays(table):
    """Edge to deciding output for each judged edge; a late, wrong or missing decision raises."""
    time = table["time"]
    half = float(np.median(table["vsup"])) / 2
    edges = records.crossings(time, table["clk"], half)
    if edges.size < JUDGED[-1] + 1:
        raise records.RecordError(f"{edges.size} clock edges, {JUDGED[-1] + 1} needed")
    found = []
    for number in JUDGED:
        edge, following = edges[number - 1], edges[number]
        high = number % 2 == 1
        falling = "outn" if high else "outp"
        fall = records.first_after(records.crossings(time, table[falling], half, rising=False), edge)
        if fall - edge > (following - edge) / 2:
            raise records.RecordError(f"edge {number}: decided after the high phase")
        q = records.sample(time, table["q"], [following - SETTLED_BEFORE])[0]
        if (q > half) != high:
            raise records.RecordError(f"edge {number}: q ends {'low' if high else 'high'}")
        found.append(fall - edge)
    return np.array(found)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    table = records.read_table(folder / RECORD, COLUMNS)
    print(f"delay_ns = {1e9 * delays(table).max():.6g}")


if __name__ == "__main__":
    sys.exit(main())
