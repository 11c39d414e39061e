"""Ramp bench: trip search, selection and a 100-cycle ramp in one continuous transient.

Everything runs in one ngspice session on one netlist, so every device keeps the mismatch
draw of this seed from the search through the conversion.  The transient is paused after
each clock edge, once the decisions of that edge are latched; the bench then reads q,
moves the input and the enables for the next edge, and resumes.
"""

import os
import resource
import sys
from pathlib import Path

import numpy as np

from . import COPIES, LSB, SLICES, TAPS, measure, selection, slice_index, spice, threshold
from .rtl import decoder_latency

ROOT = Path(__file__).resolve().parent.parent
COSIM = ROOT / "build" / "cosim" / "decoder_cosim.vvp"

WARMUP = 3
STAIR_LOW = -0.262
STAIR_STEP = 0.008
STAIR_STEPS = 66
SETTLE = 15
SECOND_MARGIN = 0.008
MOST_CANDIDATES = 17
WIDEN = 0.004
BISECT_STEPS = 5
EXTENSIONS = 2
RAMP_SAMPLES = 100
READ_PHASE = 0.625


class Bisection:
    """Trip point search on one comparator: a high decision means the input was above the trip."""

    def __init__(self, low, high, steps):
        if not low < high:
            raise ValueError("empty bracket")
        self.low, self.high = low, high
        self.start = (low, high)
        self.steps = self.start_steps = steps

    @property
    def done(self):
        return self.steps == 0

    @property
    def probe(self):
        return 0.5 * (self.low + self.high)

    def update(self, decision):
        if self.done:
            raise RuntimeError("bisection already finished")
        if decision not in (0, 1):
            raise ValueError("decision must be 0 or 1")
        if decision:
            self.high = self.probe
        else:
            self.low = self.probe
        self.steps -= 1

    @property
    def outside(self):
        """-1 if every decision was high (trip below the bracket), +1 if every one was low, else 0."""
        if not self.done:
            raise RuntimeError("bisection not finished")
        if self.low == self.start[0]:
            return -1
        if self.high == self.start[1]:
            return 1
        return 0

    def next_window(self):
        """A bracket of the same width beyond the edge that the trip lies past, overlapping the last step."""
        width = self.start[1] - self.start[0]
        if self.outside < 0:
            return Bisection(self.high - width, self.high, self.start_steps)
        if self.outside > 0:
            return Bisection(self.low, self.low + width, self.start_steps)
        raise ValueError("trip point inside the bracket")

    def result(self):
        if self.outside:
            raise ValueError(f"trip point outside {self.start[0] * 1e3:.2f} to {self.start[1] * 1e3:.2f} mV")
        return self.probe


def refine(decide, low, high):
    """Trip point between low and high by bisection, moving past an edge of the bracket at most
    EXTENSIONS times; decide(level) gives the slice's decision at that input."""
    bisection = Bisection(low, high, BISECT_STEPS)
    for extension in range(EXTENSIONS + 1):
        while not bisection.done:
            bisection.update(decide(bisection.probe))
        if not bisection.outside or extension == EXTENSIONS:
            break
        bisection = bisection.next_window()
    return bisection.result()


def staircase_levels():
    return STAIR_LOW + STAIR_STEP * np.arange(STAIR_STEPS)


def ramp_levels():
    return np.linspace(-8 * LSB, 8 * LSB, RAMP_SAMPLES)


def candidate_list(centres):
    """(tap, copy) pairs to bisect: the nearest copy at each tap, and the second nearest where
    the staircase puts it within one step of the first, closest pairs first, up to
    MOST_CANDIDATES in all."""
    centres = np.asarray(centres, dtype=float)
    ideal = np.array([threshold(tap) for tap in range(1, TAPS + 1)])
    distance = np.abs(centres - ideal[:, None])
    order = selection.candidates(centres, keep=2)
    chosen = [(tap + 1, int(order[tap][0])) for tap in range(TAPS)]
    gaps = [(distance[tap, order[tap][1]] - distance[tap, order[tap][0]], tap) for tap in range(TAPS)]
    seconds = sorted((gap, tap) for gap, tap in gaps if gap < SECOND_MARGIN)
    for _, tap in seconds[:MOST_CANDIDATES - TAPS]:
        chosen.append((tap + 1, int(order[tap][1])))
    return chosen


class Flash:
    """flash_core and decoder inside the paused transient."""

    def __init__(self, session, vdd, fclk, vincm, end_cycles):
        self.session = session
        self.vdd, self.vincm = vdd, vincm
        self.period = 1.0 / fclk
        self.end = (end_cycles + 1) * self.period
        self.cycle = -1
        self.codes = []
        self.unsettled = 0

    def stop_time(self, cycle):
        return (0.25 + cycle + READ_PHASE) * self.period

    def set_input(self, level):
        self.session.command(f"alter vinp dc = {self.vincm + level / 2:.9f}")
        self.session.command(f"alter vinn dc = {self.vincm - level / 2:.9f}")

    def set_enables(self, enabled):
        for index in range(SLICES):
            self.session.command(f"alter venable{index} dc = {self.vdd if enabled[index] else 0.0:.4f}")

    def advance(self):
        """Run through the next clock edge; return the 60 decisions it latched."""
        self.cycle += 1
        self.session.run_until(self.stop_time(self.cycle), first=self.cycle == 0, step=200e-12, end=self.end)
        q = np.array([self.session.last(f"q{index}") for index in range(SLICES)])
        bits = [self.session.last(f"code{bit}") for bit in range(6)]
        self.codes.append(sum(1 << bit for bit, value in enumerate(bits) if value > self.vdd / 2))
        # a slice within a fraction of a mV of its trip point can still be deciding here; its
        # decision is taken as it stands and counted
        self.unsettled += int(np.count_nonzero((q > 0.1 * self.vdd) & (q < 0.9 * self.vdd)))
        return (q > self.vdd / 2).astype(int)

    def convert(self, level):
        self.set_input(level)
        return self.advance()


def write_deck(folder, header, netlist):
    if not COSIM.is_file():
        raise FileNotFoundError(f"{COSIM}: missing, run make cosim")
    cosim = (ROOT / "benches" / "decoder_cosim.inc").read_text().replace("$ROOT", str(ROOT))
    (folder / "decoder_cosim.inc").write_text(cosim)
    lines = [
        "ramp trip search and conversion",
        f".include {header}",
        f".include {netlist}",
        ".option reltol=1e-3",
        f".include {ROOT / 'circuits' / 'slice.spice'}",
        f".include {ROOT / 'circuits' / 'flash_core.spice'}",
        ".param en_copy0=1 en_copy1=1 en_copy2=1 en_copy3=1",
        f".include {ROOT / 'benches' / 'core_fixture.inc'}",
        f".include {folder / 'decoder_cosim.inc'}",
        f".include {ROOT / 'benches' / 'decoder_fixture.inc'}",
        "vinp vinp_source 0 dc {vincm}",
        "vinn vinn_source 0 dc {vincm}",
        ".end",
    ]
    deck = folder / "ramp.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def search(flash):
    """Staircase with every slice firing, then bisection of the leading copies with one copy a tap."""
    levels = staircase_levels()
    flash.set_enables(np.ones(SLICES, dtype=bool))
    for _ in range(WARMUP):
        flash.convert(levels[0])
    decisions = np.array([flash.convert(level) for level in levels])
    low, high = selection.staircase_trips(levels, decisions)
    brackets = np.stack([low, high], axis=1).reshape(TAPS, COPIES, 2)
    centres = brackets.mean(axis=2)

    chosen = candidate_list(centres)
    leading = selection.select(centres)
    pattern = np.zeros(SLICES, dtype=bool)
    for tap in range(1, TAPS + 1):
        pattern[slice_index(tap, leading[tap - 1])] = True
    flash.set_enables(pattern)
    for _ in range(SETTLE):
        flash.convert(0.0)

    refined = np.full((TAPS, COPIES), np.nan)
    for tap, copy in chosen:
        pattern[slice_index(tap, 0):slice_index(tap, 0) + COPIES] = False
        pattern[slice_index(tap, copy)] = True
        flash.set_enables(pattern)
        low, high = brackets[tap - 1, copy]
        index = slice_index(tap, copy)
        refined[tap - 1, copy] = refine(lambda level: int(flash.convert(level)[index]), low - WIDEN, high + WIDEN)
    return brackets, centres, refined, chosen


def choose(refined):
    """Selection among the bisected copies only."""
    ideal = np.array([threshold(tap) for tap in range(1, TAPS + 1)])
    distance = np.where(np.isnan(refined), np.inf, np.abs(refined - ideal[:, None]))
    if np.any(np.isinf(distance).all(axis=1)):
        raise ValueError("a tap has no bisected copy")
    return distance.argmin(axis=1)


def ramp(flash, selected, latency):
    pattern = np.zeros(SLICES, dtype=bool)
    for tap in range(1, TAPS + 1):
        pattern[slice_index(tap, selected[tap - 1])] = True
    flash.set_enables(pattern)
    levels = ramp_levels()
    first = flash.cycle + 1
    decisions = np.array([flash.convert(level) for level in levels])
    for _ in range(latency + 2):
        flash.convert(levels[-1])
    codes = np.array([flash.codes[first + index + 1 + latency] for index in range(levels.size)])
    return levels, decisions, codes


def main():
    env = os.environ
    folder = Path(env["SIGNOFF_DIR"])
    vdd, fclk, vincm = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_FCLK"]), float(env["SIGNOFF_VINCM"])
    latency = decoder_latency()
    deck = write_deck(folder, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"])
    end_cycles = WARMUP + STAIR_STEPS + SETTLE + MOST_CANDIDATES * BISECT_STEPS * (EXTENSIONS + 1) + RAMP_SAMPLES + latency + 4

    session = spice.Session(folder / "ngspice.log")
    session.source(deck)
    session.command("save " + " ".join([f"q{index}" for index in range(SLICES)] + [f"code{bit}" for bit in range(6)]))
    flash = Flash(session, vdd, fclk, vincm, end_cycles)

    brackets, centres, refined, chosen = search(flash)
    selected = choose(refined)
    levels, decisions, codes = ramp(flash, selected, latency)
    usage = resource.getrusage(resource.RUSAGE_SELF)
    session.close()

    ideal = np.array([threshold(tap) for tap in range(1, TAPS + 1)])
    trips = refined[np.arange(TAPS), selected]
    shift = trips - centres[np.arange(TAPS), selected]
    with open(folder / "trips.csv", "w") as table:
        table.write("tap,copy,coarse_low_mv,coarse_high_mv,refined_mv,selected\n")
        for tap in range(TAPS):
            for copy in range(COPIES):
                value = "" if np.isnan(refined[tap, copy]) else f"{1e3 * refined[tap, copy]:.3f}"
                table.write(f"{tap + 1},{copy},{1e3 * brackets[tap, copy, 0]:.3f},{1e3 * brackets[tap, copy, 1]:.3f},{value},{int(selected[tap] == copy)}\n")
    with open(folder / "ramp.csv", "w") as table:
        table.write("sample,level_mv,code,ideal_code,thermometer\n")
        ideal_codes = measure.ideal_code(levels)
        for index in range(levels.size):
            enabled = decisions[index][[slice_index(tap, selected[tap - 1]) for tap in range(1, TAPS + 1)]]
            table.write(f"{index},{1e3 * levels[index]:.3f},{codes[index]},{ideal_codes[index]},{''.join(map(str, enabled))}\n")

    print(f"codes_seen = {measure.codes_seen(codes)}")
    print(f"code_reversals = {measure.code_reversals(codes)}")
    print(f"cycles = {flash.cycle + 1}")
    print(f"candidates = {len(chosen)}")
    print(f"selected_error_max_mv = {1e3 * np.abs(trips - ideal).max():.4g}")
    print(f"coarse_shift_max_mv = {1e3 * np.abs(shift).max():.4g}")
    print(f"unsettled_reads = {flash.unsettled}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    sys.exit(main())
