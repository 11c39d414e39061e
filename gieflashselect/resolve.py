"""Post-processing of the resolve bench: trip points and output timing of one slice.

The deck searches the trip point at taps 8, 1 and 15 and writes every probe to
resolve_probes.txt (tap, step, level, q at the end of the run, decision, vsup).  It then runs
each tap twice from one LSB on the other side to 2 mV beyond the trip point, and writes the
waveforms to resolve_tap<k>_q<d>.txt, where d is the digit at which q ends (columns time, pin,
clk, clkc, outp, outn, q, vin, vsup). pin is the macro's clk pin, ahead of the clock spine.
"""

import sys

import numpy as np

from . import flow, measure, records, threshold

PROBES = "resolve_probes.txt"
PROBE_COLUMNS = ["tap", "step", "level", "q", "decision", "vsup"]
RUN_COLUMNS = ["time", "pin", "clk", "clkc", "outp", "outn", "q", "vin", "vsup"]
SEARCHED = (8, 1, 15)
BRACKET = 0.020
STEPS = 12
OVERDRIVE = 2e-3
EDGE = 3
SETTLED_BEFORE = 20e-12
INPUT_TOLERANCE = 0.25e-3


def run_name(tap, digit):
    return f"resolve_tap{tap}_q{digit}.txt"


def trips(probes):
    """Trip point of each searched tap, as a differential input in volts."""
    found = {}
    for tap in SEARCHED:
        rows = probes["tap"] == tap
        if not np.array_equal(probes["step"][rows], np.arange(STEPS)):
            raise records.RecordError(f"tap {tap}: probes are not steps 0 to {STEPS - 1} in order")
        decisions = probes["decision"][rows]
        if not np.array_equal(decisions, probes["q"][rows] > probes["vsup"][rows] / 2):
            raise records.RecordError(f"tap {tap}: a decision disagrees with q")
        centre = threshold(tap)
        found[tap] = measure.bisection_trip(probes["level"][rows], decisions, centre - BRACKET, centre + BRACKET, ends=True)
    if np.count_nonzero(np.isin(probes["tap"], SEARCHED)) != probes["tap"].size:
        raise records.RecordError("probes of a tap that is not searched")
    return found


def timing(run, digit, trip):
    """Times from the slice's clock edge: comparator clock, deciding output, q, for one run."""
    time = run["time"]
    half = float(np.median(run["vsup"])) / 2
    edges = records.crossings(time, run["clk"], half)
    if edges.size < EDGE:
        raise records.RecordError(f"{edges.size} clock edges, {EDGE} needed")
    edge = edges[EDGE - 1]

    # the slice clock edge must follow its own pin edge through the spine
    pins = records.crossings(time, run["pin"], half)
    if pins.size < EDGE:
        raise records.RecordError(f"{pins.size} clk pin edges, {EDGE} needed")
    pin = pins[EDGE - 1]
    if not 0 < edge - pin < (pins[EDGE - 1] - pins[EDGE - 2]) / 2:
        raise records.RecordError(f"slice clock edge {1e9 * (edge - pin):.3f} ns after its clk pin edge")

    # the input must sit at its overdrive when the slice is clocked
    sign = 1 if digit else -1
    vin = records.sample(time, run["vin"], [edge - SETTLED_BEFORE])[0]
    if abs(vin - (trip + sign * OVERDRIVE)) > INPUT_TOLERANCE:
        raise records.RecordError(f"input {vin * 1e3:.3f} mV at the edge, {(trip + sign * OVERDRIVE) * 1e3:.3f} mV expected")

    # a high decision pulls outn low and sets q
    falling = "outn" if digit else "outp"
    clocked = records.first_after(records.crossings(time, run["clkc"], half), edge)
    fall = records.first_after(records.crossings(time, run[falling], half, rising=False), edge)
    settle = records.first_after(records.crossings(time, run["q"], half, rising=bool(digit)), edge)
    if (run["q"][-1] > half) != bool(digit):
        raise records.RecordError(f"q does not end at {digit}")
    return {"gate": clocked - edge, "delay": fall - edge, "q_latest": settle - edge, "latch": settle - fall, "spine": edge - pin, "q_pin_latest": settle - pin}


def figures(probes, runs, latest_delay):
    """runs: the final waveforms keyed by (tap, digit); latest_delay: the decoder's -max q input delay in ns."""
    found = trips(probes)
    result = {f"trip_tap{tap}_mv": 1e3 * (found[tap] - threshold(tap)) for tap in SEARCHED}
    times = [timing(runs[(tap, digit)], digit, found[tap]) for tap in SEARCHED for digit in (1, 0)]
    for name in ("delay", "q_latest", "gate", "latch", "spine", "q_pin_latest"):
        result[f"{name}_ns"] = 1e9 * max(each[name] for each in times)
    result["latest_margin_ns"] = latest_delay - result["q_pin_latest_ns"]
    return result


def measure_run(folder):
    probes = records.read_table(folder / PROBES, PROBE_COLUMNS)
    runs = {(tap, digit): records.read_table(folder / run_name(tap, digit), RUN_COLUMNS) for tap in SEARCHED for digit in (1, 0)}
    return figures(probes, runs, flow.q_input_delays()["max"])


def main():
    return records.post("resolve", measure_run)


if __name__ == "__main__":
    sys.exit(main())
