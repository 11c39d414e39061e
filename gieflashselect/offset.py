"""Post-processing of the offset bench: input-referred offset of 40 comparator copies.

The deck bisects every copy at once and writes each probe to offset_probes.txt (step, copy,
level, q at the end of the run, decision, vsup).  The trip point of a copy is the centre of its
final bracket, in volts of differential input.
"""

import sys

import numpy as np

from . import measure, records

RECORD = "offset_probes.txt"
COLUMNS = ["step", "copy", "level", "q", "decision", "vsup"]
COPIES = 40
STEPS = 11
BRACKET = 0.080


def trips(table):
    if table["copy"].size != COPIES * STEPS:
        raise records.RecordError(f"{table['copy'].size} probes, {COPIES * STEPS} expected")
    found = []
    for copy in range(1, COPIES + 1):
        rows = table["copy"] == copy
        if not np.array_equal(table["step"][rows], np.arange(STEPS)):
            raise records.RecordError(f"copy {copy}: probes are not steps 0 to {STEPS - 1} in order")
        decisions = table["decision"][rows]
        if not np.array_equal(decisions, table["q"][rows] > table["vsup"][rows] / 2):
            raise records.RecordError(f"copy {copy}: a decision disagrees with q")
        try:
            found.append(measure.bisection_trip(table["level"][rows], decisions, -BRACKET, BRACKET))
        except ValueError as error:
            raise ValueError(f"copy {copy}: {error}") from None
    return np.array(found)


def figures(trip_points):
    return {
        "mean_mv": 1e3 * float(np.mean(trip_points)),
        "sigma_mv": 1e3 * measure.sample_sigma(trip_points),
    }


def main():
    return records.post("offset", lambda folder: figures(trips(records.read_table(folder / RECORD, COLUMNS))))


if __name__ == "__main__":
    sys.exit(main())
