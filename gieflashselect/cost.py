"""Cost bench: where a cycle of flash_core spends its CPU at each tolerance of the benches, and the
trip points of copy 0 at each tolerance, on the short deck and on the whole circuit."""

import os
import re
import sys
import time
from pathlib import Path

import numpy as np

from . import COPIES, LSB, SLICES, TAPS, slice_index
from . import ramp, spice

WARMUP = 4
MEASURED = 10
REFERENCE_RELTOL = 1e-4
# 1e-3 stops the short deck at slow on 'timestep too small'
TRIP_RELTOLS = (3e-4,)
WHOLE_RELTOLS = (3e-4,)
WHOLE_TAPS = (1, 5, 8, 11, 15)

# name, relative tolerance, KLU, slices firing, decoder, every node saved
RUNS = (
    ("r1e3_60", 1e-3, True, 60, False, False),
    ("r3e4_15", 3e-4, True, 15, False, False),
    ("r3e4_60", 3e-4, True, 60, False, False),
    ("r3e4_15_saved", 3e-4, True, 15, False, True),
    ("r1e4_15", 1e-4, True, 15, False, False),
    ("r1e4_60_sparse", 1e-4, False, 60, False, False),
    ("r3e4_15_decoder", 3e-4, True, 15, True, False),
)

STATISTICS = {
    "iterations": "Transient iterations",
    "accepted": "Accepted timepoints",
    "rejected": "Rejected timepoints",
    "analysis_s": "Transient analysis time",
    "load_s": "Transient load time",
}


def statistics(lines):
    """Counters of an ngspice rusage listing."""
    found = {}
    for key, label in STATISTICS.items():
        values = [float(match.group(1)) for line in lines
                  for match in [re.search(re.escape(label) + r"\s*=\s*([-+0-9.eE]+)\s*$", line)] if match]
        if len(values) != 1:
            raise ValueError(f"rusage gave {len(values)} values of '{label}'")
        found[key] = values[0]
    return found


def instances(lines):
    """Compiled-model instances (MOS and rppd) in an expanded listing, each evaluated at every iteration."""
    count = sum(1 for line in lines if re.match(r"^(stdout\s+)?\d+\s*:\s*n\.", line.strip()))
    if count == 0:
        raise ValueError("the listing holds no compiled-model instance")
    return count


def per_cycle(before, after, cycles):
    if cycles <= 0:
        raise ValueError("no measured cycle")
    change = {key: (after[key] - before[key]) / cycles for key in STATISTICS}
    if change["iterations"] <= 0 or change["analysis_s"] <= 0:
        raise ValueError("the counters did not advance")
    return change


def measure_run(session, folder, header, netlist, run, vdd, fclk, vincm):
    name, reltol, klu, firing, decoder, saved = run
    deck = ramp.write_deck(folder, header, netlist, name, reltol, decoder, klu=klu)
    load(session, deck, decoder)
    devices = instances(session.output("listing e"))
    session.command("save all" if saved else "save " + " ".join([f"q{index}" for index in range(SLICES)] + ["vdd"]))
    flash = ramp.Flash(session, vdd, fclk, vincm, WARMUP + MEASURED + 1, decoder)
    if firing == TAPS:
        flash.set_enables(ramp.one_a_tap([0] * TAPS))
    elif firing != SLICES:
        raise ValueError(f"{firing} slices firing")
    levels = np.linspace(-8 * LSB, 8 * LSB, MEASURED)
    flash.phase = "warmup"
    for _ in range(WARMUP):
        flash.convert(levels[0])
    before = statistics(session.output("rusage all"))
    started = time.process_time()
    flash.phase = "ramp"
    for level in levels:
        flash.convert(level)
    cpu = (time.process_time() - started) / MEASURED
    change = per_cycle(before, statistics(session.output("rusage all")), MEASURED)
    return dict(change, cpu_s=cpu, devices=devices, evaluations=change["iterations"] * devices)


def group_trips(session, folder, header, netlist, reltol, vdd, fclk, vincm):
    """Trip points, input-referred, of copy 0 of every tap on the short deck, after the coarse search
    of every copy as the ramp bench makes it."""
    deck = ramp.write_short_deck(folder, header, netlist, reltol)
    deck = deck.rename(folder / f"short_{reltol:g}.sp")
    load(session, deck)
    transfer = ramp.measure_transfer(session, vincm)
    session.command("save " + " ".join([f"q{index}" for index in range(SLICES)] + ["vdd"]))
    cycles = ramp.SHORT_WARMUP + ramp.COARSE_STEPS * COPIES + 2 * ramp.FINE_STEPS * (ramp.FINE_EXTENSIONS + 1) + 2
    short = ramp.Short(session, vdd, fclk, cycles)
    group = ramp.copy_groups()[0]
    centres = np.array([transfer.gain * (index // COPIES + 1 - 8) * LSB for index in range(SLICES)])
    short.phase = "settling"
    short.set_enables(ramp.pattern(group))
    short.set_offsets({index: centres[index] - ramp.COARSE_HALF for index in range(SLICES)})
    for _ in range(ramp.SHORT_WARMUP):
        short.fire(ramp.pattern(group), {index: centres[index] for index in group})
    low, high = ramp.coarse_search(short, centres)
    found = ramp.fine_search(short, [group], low, high)
    return transfer.refer(np.array([found[index] for index in group])), short.cycle + 1


def whole_trips(session, folder, header, netlist, reltol, vdd, fclk, vincm, centres):
    """Trip points of copy 0 of WHOLE_TAPS on the whole circuit, bisected as the ramp bench's corner
    phase does, in brackets about `centres`."""
    deck = ramp.write_deck(folder, header, netlist, f"whole_{reltol:g}", reltol, decoder=False)
    load(session, deck)
    session.command("save " + " ".join([f"q{index}" for index in range(SLICES)] + ["vdd"]))
    steps = (len(WHOLE_TAPS) + 1) * ramp.DRIFT_STEPS * (ramp.DRIFT_EXTENSIONS + 1) + ramp.CORNER_WARMUP + 1
    flash = ramp.Flash(session, vdd, fclk, vincm, steps, decoder=False)
    flash.set_enables(ramp.one_a_tap([0] * TAPS))
    flash.phase = "warmup"
    for _ in range(ramp.CORNER_WARMUP):
        flash.convert(0.0)
    flash.phase = "corner"
    jobs = [ramp.Job(slice_index(tap, 0), centre - ramp.DRIFT_BUDGET, centre + ramp.DRIFT_BUDGET, ramp.DRIFT_STEPS,
                     ramp.DRIFT_EXTENSIONS) for tap, centre in zip(WHOLE_TAPS, centres)]
    return np.array(ramp.bisect_together(flash, jobs)), flash.cycle + 1


def differences(trips):
    """Each tolerance's trip points less those at REFERENCE_RELTOL."""
    reference = trips[REFERENCE_RELTOL]
    if not np.all(np.isfinite(reference)):
        raise ValueError("a reference trip point is missing")
    return {reltol: values - reference for reltol, values in trips.items() if reltol != REFERENCE_RELTOL}


def load(session, deck, cosim=False):
    if session.loaded:
        session.remove()
    session.source(deck, cosim=cosim)


def main():
    env = os.environ
    folder = Path(env["SIGNOFF_DIR"])
    vdd, fclk, vincm = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_FCLK"]), float(env["SIGNOFF_VINCM"])
    header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    session = spice.Session(folder / "ngspice.log")

    # trip points at each tolerance, short deck and whole circuit, at the corner's conditions
    trips, cycles = {}, 0
    for reltol in (REFERENCE_RELTOL,) + TRIP_RELTOLS:
        trips[reltol], run_cycles = group_trips(session, folder, header, netlist, reltol, vdd, fclk, vincm)
        cycles += run_cycles
    for reltol, difference in differences(trips).items():
        print(f"trip_difference_{reltol:g}_mv = {1e3 * np.abs(difference).max():.4g}")
        print(f"trip_shift_{reltol:g}_mv = {1e3 * difference.mean():.4g}")
    centres = trips[REFERENCE_RELTOL][[tap - 1 for tap in WHOLE_TAPS]]
    whole = {}
    for reltol in (REFERENCE_RELTOL,) + WHOLE_RELTOLS:
        whole[reltol], run_cycles = whole_trips(session, folder, header, netlist, reltol, vdd, fclk, vincm, centres)
        cycles += run_cycles
    print(f"whole_against_short_mv = {1e3 * np.abs(whole[REFERENCE_RELTOL] - centres).max():.4g}")
    for reltol, difference in differences(whole).items():
        print(f"whole_difference_{reltol:g}_mv = {1e3 * np.abs(difference).max():.4g}")
        print(f"whole_shift_{reltol:g}_mv = {1e3 * difference.mean():.4g}")

    # cost of a cycle at the corner's own supply and temperature; the decoder run comes last,
    # because d_cosim runs once in a process
    for run in RUNS:
        found = measure_run(session, folder, header, netlist, run, vdd, fclk, vincm)
        cycles += WARMUP + MEASURED
        name = run[0]
        print(f"{name}_cpu_s = {found['cpu_s']:.3g}")
        print(f"{name}_load_pct = {100 * found['load_s'] / found['analysis_s']:.3g}")
        print(f"{name}_iterations = {found['iterations']:.4g}")
        print(f"{name}_accepted = {found['accepted']:.4g}")
        print(f"{name}_rejected = {found['rejected']:.4g}")
        print(f"{name}_evaluations_k = {found['evaluations'] / 1e3:.4g}")
        print(f"{name}_instances = {found['devices']}")
    session.close()
    print(f"cycles = {cycles}")


if __name__ == "__main__":
    sys.exit(main())
