"""Post-processing of the energy bench: energy a cycle of an enabled and a disabled slice.

The deck writes energy.txt with the columns time, vsup, pin (the macro's clk pin, ahead of the
clock spine), clk_enabled, clk_ends, q_enabled, q_low, q_high and the currents of the measured
supplies, i_slice_enabled, i_slice_disabled, i_drive_enabled, i_drive_disabled and
i_drive_reference.  A supply current is positive into the source's positive terminal, so the
charge drawn from a supply is the negative integral.
"""

import sys

import numpy as np

from . import flow, records

RECORD = "energy.txt"
CURRENTS = ["i_slice_enabled", "i_slice_disabled", "i_drive_enabled", "i_drive_disabled", "i_drive_reference"]
COLUMNS = ["time", "vsup", "pin", "clk_enabled", "clk_ends", "q_enabled", "q_low", "q_high"] + CURRENTS
FIRST_EDGE = 3
CYCLES = 4
Q_EDGES = range(3, 8)
BRANCHES = {"clk_enabled": ["q_enabled"], "clk_ends": ["q_low", "q_high"]}


def energies(table):
    """Energy a cycle of the enabled slice, the disabled slice and the disabled slice's clock input."""
    time = table["time"]
    vdd = float(np.median(table["vsup"]))
    edges = records.crossings(time, table["clk_enabled"], vdd / 2)
    if edges.size < FIRST_EDGE + 1:
        raise records.RecordError(f"{edges.size} clock edges, {FIRST_EDGE + 1} needed")
    period = edges[FIRST_EDGE] - edges[FIRST_EDGE - 1]
    start = edges[FIRST_EDGE - 1] - 0.25 * period
    stop = start + CYCLES * period
    drawn = {name: -vdd * records.integrate(time, table[name], start, stop) / CYCLES for name in CURRENTS}

    # the reference branch carries the clock loads without a measured slice
    enabled = drawn["i_slice_enabled"] + drawn["i_drive_enabled"] - drawn["i_drive_reference"]
    disabled = drawn["i_slice_disabled"] + drawn["i_drive_disabled"] - drawn["i_drive_reference"]
    clock_input = drawn["i_drive_disabled"] - drawn["i_drive_reference"]
    if enabled <= 0 or disabled <= 0:
        raise ValueError(f"energy of {enabled:.4g} J enabled and {disabled:.4g} J disabled, both must be positive")
    return enabled, disabled, clock_input, period


def earliest_change(table, period):
    """Earliest change of q after its slice clock edge and after its clk pin edge, and the
    shortest spine from the pin to a slice clock, over edges 3 to 7 of each measured slice."""
    time = table["time"]
    half = float(np.median(table["vsup"])) / 2
    pins = records.crossings(time, table["pin"], half)
    if pins.size < max(Q_EDGES):
        raise records.RecordError(f"pin: {pins.size} clock edges, {max(Q_EDGES)} needed")
    earliest, earliest_pin, spines = [], [], []
    for clock, slices in BRANCHES.items():
        edges = records.crossings(time, table[clock], half)
        if edges.size < max(Q_EDGES):
            raise records.RecordError(f"{clock}: {edges.size} clock edges, {max(Q_EDGES)} needed")
        for number in Q_EDGES:
            spine = edges[number - 1] - pins[number - 1]
            if not 0 < spine < period / 2:
                raise records.RecordError(f"{clock}: edge {number} {1e9 * spine:.3f} ns after its clk pin edge")
            spines.append(spine)
        for name in slices:
            changes = np.sort(np.concatenate((records.crossings(time, table[name], half), records.crossings(time, table[name], half, rising=False))))
            for number in Q_EDGES:
                rise = edges[number - 1]
                later = changes[changes > rise]
                delay = later[0] - rise if later.size else np.inf
                # at slow corners q settles up to 1.5 ns after its edge, within the period
                if delay > period:
                    raise records.RecordError(f"{name} did not change before the edge after edge {number}")
                earliest.append(delay)
                earliest_pin.append(later[0] - pins[number - 1])
    return min(earliest), min(earliest_pin), min(spines)


def figures(table, earliest_delay):
    """earliest_delay: the decoder's -min q input delay in ns."""
    enabled, disabled, clock_input, period = energies(table)
    earliest, earliest_pin, spine = earliest_change(table, period)
    return {
        "enabled_fj": 1e15 * enabled,
        "disabled_fj": 1e15 * disabled,
        "clock_input_fj": 1e15 * clock_input,
        "disabled_pct": 100 * disabled / enabled,
        "q_earliest_ns": 1e9 * earliest,
        "spine_ns": 1e9 * spine,
        "q_pin_earliest_ns": 1e9 * earliest_pin,
        "earliest_margin_ns": 1e9 * earliest_pin - earliest_delay,
    }


def main():
    return records.post("energy", lambda folder: figures(records.read_table(folder / RECORD, COLUMNS), flow.q_input_delays()["min"]))


if __name__ == "__main__":
    sys.exit(main())
