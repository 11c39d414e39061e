"""Post-processing of the memory bench: the trip point of a slice after a decision of 1 and after
a decision of 0.

The deck writes memory_probes.txt, one row a probe: stage (0 strong prior, 1 marginal), step,
copy (1 decides 1 before its test, 2 decides 0), prior level, test level, q before the test edge,
q after it and vsup.  Levels are volts of differential input.
"""

import sys

import numpy as np

from . import measure, records

RECORD = "memory_probes.txt"
COLUMNS = ["stage", "step", "copy", "prior_level", "test_level", "q_before", "q_after", "vsup"]
STEPS = 13
BRACKET = 0.060
STRONG = 0.030
MARGIN = 5e-4
TOLERANCE = 1e-7
PHASES = {0: "strong", 1: "marginal"}
COPIES = {1: 1, 2: 0}


def trip_points(table):
    """Trip points by phase and copy, after checking that each probe's prior decision went the
    way that its copy intends and that the marginal priors sit at the strong trip points."""
    expected = len(PHASES) * STEPS * len(COPIES)
    if table["copy"].size != expected:
        raise records.RecordError(f"{table['copy'].size} probes, {expected} expected")
    half = table["vsup"] / 2
    if np.any(half <= 0):
        raise records.RecordError("a probe has no supply")
    found = {}
    for phase in PHASES:
        for copy, decision in COPIES.items():
            rows = (table["stage"] == phase) & (table["copy"] == copy)
            name = f"{PHASES[phase]} prior, copy {copy}"
            if not np.array_equal(table["step"][rows], np.arange(STEPS)):
                raise records.RecordError(f"{name}: probes are not steps 0 to {STEPS - 1} in order")
            before = table["q_before"][rows] > half[rows]
            if not np.all(before == bool(decision)):
                step = int(np.argmax(before != bool(decision)))
                raise records.RecordError(f"{name}, step {step}: the prior decision was not {decision}")
            sign = 1 if decision else -1
            if phase == 0:
                intended = sign * STRONG
            else:
                intended = found[(0, copy)] + sign * MARGIN
            if np.any(np.abs(table["prior_level"][rows] - intended) > TOLERANCE):
                raise records.RecordError(f"{name}: prior level is not {1e3 * intended:.4g} mV")
            try:
                found[(phase, copy)] = measure.bisection_trip(
                    table["test_level"][rows], table["q_after"][rows] > half[rows], -BRACKET, BRACKET)
            except ValueError as error:
                raise ValueError(f"{name}: {error}") from None
    return found


def figures(found):
    result = {}
    for phase, label in PHASES.items():
        result[f"after_one_{label}_mv"] = 1e3 * found[(phase, 1)]
        result[f"after_zero_{label}_mv"] = 1e3 * found[(phase, 2)]
        result[f"{label}_mv"] = 1e3 * (found[(phase, 1)] - found[(phase, 2)])
    result["memory_mv"] = max(abs(result[f"{label}_mv"]) for label in PHASES.values())
    return result


def main():
    return records.post("memory", lambda folder: figures(trip_points(records.read_table(folder / RECORD, COLUMNS))))


if __name__ == "__main__":
    sys.exit(main())
