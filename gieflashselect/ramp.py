"""Ramp bench: every copy's trip point on a short deck of the whole netlist at power-up conditions,
selection, then the selected trip points again and a 100-cycle ramp at the corner on the whole circuit."""

import os
import re
import resource
import sys
import time
from collections import Counter
from pathlib import Path

import numpy as np

from . import COPIES, LSB, SLICES, TAPS, measure, model, selection, slice_index, spice
from .rtl import decoder_latency

ROOT = Path(__file__).resolve().parent.parent
CORE = ROOT / "circuits" / "flash_core.spice"
COSIM = ROOT / "benches" / "decoder_cosim.inc"
COSIM_IMAGE = ROOT / "build" / "cosim" / "decoder_cosim.vvp"

SEARCH_VDD = 1.2
SEARCH_TEMP = 27.0
# at 3e-4 the whole circuit put trip points up to 2.5 mV (tt) and 4 mV (slow) below those at
# 1e-4, and the short deck up to 3.6 mV at slow; an option changed in a paused transient does
# not take effect, so a tolerance is set by the deck
SHORT_RELTOL = 1e-4
WHOLE_RELTOL = 1e-4
# on the slice drawn with the source pull-ups the short deck's operating points failed with KLU
# at three of six seeds and corners, and the whole circuit's at -40 C with the default sparse
# solver at slow seed 2, so each load keeps the solver that converges for it
SHORT_KLU = False
WHOLE_KLU = True
# trapezoidal integration takes about 30% less CPU a cycle than gear and leaves the calibration trip
# points within one 0.5 mV step of the search
SHORT_METHOD = "trap"
WHOLE_METHOD = "trap"

# short deck
SHORT_WARMUP = 2
# linear interpolation between seven levels is within 0.01 mV of thirteen
TRANSFER_LEVELS = np.linspace(-0.3, 0.3, 7)
COARSE_HALF = 0.064
COARSE_STEPS = 5
FINE_MARGIN = 0.002
FINE_STEPS = 4
FINE_EXTENSIONS = 3
# a third candidate at a tap lies within a few mV of the two nearer ones, and costs eight cycles
MOST_FINE_GROUPS = 2
LOW_STEP = LSB
SHORT_READ = 0.875

CORNER_WARMUP = 4
DRIFT_BUDGET = 0.004
DRIFT_STEPS = 4
DRIFT_EXTENSIONS = 6
# the ramp step of 5.05 mV holds the trip point already; three splits of it widened by one split
# each side, so that a trip point in the step never reads as outside, give 0.84 mV
CROSSING_STEPS = 3

LOW_MARGIN = 0.008

RAMP_SAMPLES = 100
READ_PHASE = 0.625
SETTLED_LEAD = 50e-12
PHASES = ("settling", "coarse", "fine", "warmup", "ramp", "latency", "corner")

# devices that show the temperature and supply in effect, and devices whose mismatch draws must
# agree between the loads of the netlist
MOS = "n.xcore.xbuffer.xdiode.nsg13_lv_pmos"
RESISTOR = "n.xcore.xladder.xsegment8.nr1"
DRAWN_SLICES = (0, 31, 59)
OTHER_DRAWS = (("n.xcore.xbuffer.xfollowp.nsg13_lv_pmos", "delvto"), ("n.xcore.xbuffer.xfollowtop.nsg13_lv_pmos", "delvto"),
               ("n.xcore.xladder.xsegment1.nr1", "nsmm_rsh"), ("n.xcore.xladder.xsegment16.nr1", "nsmm_w"))


def subcircuits(text):
    """instance lines of each subcircuit in a netlist, continuation lines joined"""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found, body = {}, None
    for line in lines:
        words = line.lower().split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            body = found.setdefault(words[1], [])
        elif words[0] == ".ends":
            body = None
        elif body is not None and words[0].startswith("x"):
            body.append([word for word in words if "=" not in word])
    return found


def nmos_paths(text, cell="slice", count=3):
    """hierarchical names of the first nmos devices of a cell, as the netlist draws them"""
    cells = subcircuits(text)
    if cell not in cells:
        raise ValueError(f"netlist has no subcircuit {cell}")
    paths = []

    def walk(name, prefix):
        for words in cells[name]:
            if len(paths) == count:
                return
            if words[-1] == "sg13_lv_nmos":
                paths.append(prefix + words[0])
            elif words[-1] in cells:
                walk(words[-1], prefix + words[0] + ".")

    walk(cell, "")
    if len(paths) < count:
        raise ValueError(f"subcircuit {cell} has {len(paths)} nmos devices, not {count}")
    return paths


def draw_probes(text):
    return tuple((f"n.xcore.xslice{index}.{path}.nsg13_lv_nmos", "delvto")
                 for index in DRAWN_SLICES for path in nmos_paths(text)) + OTHER_DRAWS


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
        """A bracket of the same width beyond the edge that the trip lies past.

        A trip point inside the outermost step reads as outside, so the new bracket takes in two
        steps of the old one; with one, that step would become its far edge and the search would
        swing between the two brackets.
        """
        width = self.start[1] - self.start[0]
        overlap = 2 * width / 2 ** self.start_steps
        if self.outside < 0:
            return Bisection(self.start[0] + overlap - width, self.start[0] + overlap, self.start_steps)
        if self.outside > 0:
            return Bisection(self.start[1] - overlap, self.start[1] - overlap + width, self.start_steps)
        raise ValueError("trip point inside the bracket")

    def result(self):
        if self.outside:
            raise ValueError(f"trip point outside {self.start[0] * 1e3:.2f} to {self.start[1] * 1e3:.2f} mV")
        return self.probe


class Job:
    """Bisection of one slice's trip point, moving past an edge of its bracket at most `extensions` times."""

    def __init__(self, index, low, high, steps, extensions):
        self.index = index
        self.bisection = Bisection(low, high, steps)
        self.extensions = extensions
        self.extended = 0

    @property
    def done(self):
        return self.bisection.done and (not self.bisection.outside or self.extensions == 0)

    @property
    def probe(self):
        return self.bisection.probe

    @property
    def floor(self):
        """Lowest input that this job can probe in its next window."""
        low, high = self.bisection.start
        return 2 * low - high

    def update(self, decision):
        self.bisection.update(decision)
        if self.bisection.done and self.bisection.outside and self.extensions > 0:
            self.bisection = self.bisection.next_window()
            self.extensions -= 1
            self.extended += 1

    def result(self):
        return self.bisection.result()


def bisect_together(flash, jobs):
    """Bisect several slices in rounds: a low cycle, then one probe of every unfinished job in
    rising order.  A slice decides high after its own probe, and the slice after it then starts
    from a low decision, as it does on a rising ramp; the decision history moves a trip point by
    several mV.  Each decision is read just before the next clock edge, because at -40 C the
    latched q settles later than the input must be moved."""
    if len(set(job.index for job in jobs)) != len(jobs):
        raise ValueError("two jobs on one slice")
    pending = []
    while True:
        unfinished = [job for job in jobs if not job.done]
        flash.convert(min(job.floor for job in unfinished or jobs) - LOW_MARGIN)
        for job, cycle in pending:
            job.update(flash.decision(cycle)[job.index])
        pending = []
        unfinished = sorted((job for job in jobs if not job.done), key=lambda job: job.probe)
        if not unfinished:
            flash.extended[flash.phase] += sum(job.extended for job in jobs)
            return [job.result() for job in jobs]
        for job in unfinished:
            flash.convert(job.probe)
            pending.append((job, flash.cycle))


def plan(latency, fine_groups=2):
    """Cycles of each phase when no bracket is extended."""
    return {
        "settling": SHORT_WARMUP,
        "coarse": COARSE_STEPS * COPIES,
        "fine": fine_groups * FINE_STEPS * 2,
        "warmup": CORNER_WARMUP,
        "ramp": RAMP_SAMPLES,
        "latency": latency + 1,
        "corner": (TAPS + 1) * CROSSING_STEPS + 1,
    }


def ramp_levels():
    return np.linspace(-8 * LSB, 8 * LSB, RAMP_SAMPLES)


def one_a_tap(copies):
    pattern = np.zeros(SLICES, dtype=bool)
    for tap in range(1, TAPS + 1):
        pattern[slice_index(tap, copies[tap - 1])] = True
    return pattern


class Flash:
    """flash_core, and the decoder if the circuit holds it, inside the paused transient.

    The input for an edge is set 0.625 periods after the edge before, so that the buffer settles.
    The decisions of an edge are read from the waveforms just before the next edge, once the next
    cycle has run.
    """

    def __init__(self, session, vdd, fclk, vincm, end_cycles, decoder):
        self.session = session
        self.vdd, self.vincm = vdd, vincm
        self.period = 1.0 / fclk
        self.end = (end_cycles + 1) * self.period
        self.decoder = decoder
        self.cycle = -1
        self.codes = []
        self.settled = {}
        self.early = {}
        self.unsettled = self.late = 0
        self.phase = None
        self.cycles = Counter()
        self.cpu = Counter()
        self.extended = Counter()

    def edge(self, cycle):
        return (0.25 + cycle) * self.period

    def set_input(self, level):
        self.session.command(f"alter vinp dc = {self.vincm + level / 2:.9f}")
        self.session.command(f"alter vinn dc = {self.vincm - level / 2:.9f}")

    def set_enables(self, enabled):
        for index in range(SLICES):
            self.session.command(f"alter venable{index} dc = {self.vdd if enabled[index] else 0.0:.4f}")

    def advance(self):
        """Run through the next clock edge to the point where the input for the edge after it is set."""
        if self.phase not in PHASES:
            raise ValueError(f"unknown phase {self.phase}")
        self.cycle += 1
        self.cycles[self.phase] += 1
        stop = self.edge(self.cycle) + READ_PHASE * self.period
        start = time.process_time()
        self.session.run_until(stop, first=self.cycle == 0, step=200e-12, end=self.end)
        elapsed = time.process_time() - start
        self.cpu[self.phase] += elapsed
        print(f"cycle {self.cycle} {self.phase} {elapsed:.2f} s", file=sys.stderr, flush=True)
        q = np.array([self.session.last(f"q{index}") for index in range(SLICES)])
        self.early[self.cycle] = q > self.vdd / 2
        self.unsettled += int(np.count_nonzero((q > 0.1 * self.vdd) & (q < 0.9 * self.vdd)))
        if self.decoder:
            bits = [self.session.last(f"code{bit}") for bit in range(6)]
            self.codes.append(sum(1 << bit for bit, value in enumerate(bits) if value > self.vdd / 2))
        if self.cycle > 0:
            self.settle(self.cycle - 1)

    def settle(self, cycle):
        when = self.edge(cycle + 1) - SETTLED_LEAD
        for count in (4000, None):
            time = self.session.tail("time", count) if count else self.session.vector("time")
            if time[0] <= when:
                break
        else:
            raise spice.SpiceError(f"no waveform at {when:.4e} s")
        size = time.size
        q = np.array([np.interp(when, time, self.session.tail(f"q{index}", size)) for index in range(SLICES)])
        self.settled[cycle] = (q > self.vdd / 2).astype(int)
        self.late += int(np.count_nonzero(self.settled[cycle] != self.early.pop(cycle)))

    def decision(self, cycle):
        if cycle not in self.settled:
            raise ValueError(f"the decisions of cycle {cycle} are not settled yet")
        return self.settled[cycle]

    def convert(self, level):
        self.set_input(level)
        self.advance()


def write_deck(folder, header, netlist, name, reltol, decoder, core=CORE, klu=True, method="gear"):
    lines = [
        f"ramp {name}",
        f".include {header}",
        f".include {netlist}",
        f".option reltol={reltol:g} method={method}" + (" klu" if klu else ""),
    ]
    # a drawn slice comes extracted in the netlist, in place of its schematic
    drawn = "slice" in subcircuits(Path(netlist).read_text())
    if not drawn:
        lines.append(f".include {ROOT / 'circuits' / 'slice.spice'}")
    lines += [
        f".include {core}",
        ".param en_copy0=1 en_copy1=1 en_copy2=1 en_copy3=1",
        f".include {ROOT / 'benches' / 'core_fixture.inc'}",
    ]
    lines += nodesets(drawn)
    # the decoder comes after flash_core, so that both circuits draw the same mismatch
    if decoder:
        cosim = spice.cosim_wrapper(COSIM, COSIM_IMAGE, folder)
        lines += [f".include {cosim}", f".include {ROOT / 'benches' / 'decoder_fixture.inc'}"]
    lines += ["vinp vinp_source 0 dc {vincm}", "vinn vinn_source 0 dc {vincm}", ".end"]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def nodesets(drawn, slices=SLICES):
    """Each output latch held at q = 0 in the first pass of an operating point, because an enabled
    latch is bistable in reset and must not start the transient at its metastable point."""
    state = "xlatch_state" if drawn else "xlatch.state"
    state_b = "xlatch_state_b" if drawn else "xlatch.state_b"
    lines = []
    for index in range(slices):
        lines.append(f".nodeset v(xcore.xslice{index}.{state})=1 v(xcore.xslice{index}.{state_b})=0")
    return lines


def short_core(text):
    """flash_core with the signal pair of each slice fed from the lines through a source of its own.

    The instances keep their order, so the mismatch draws are those of flash_core; the sources
    come last and draw nothing.  voffsetp<s> and voffsetn<s> each carry half of the slice's
    differential offset.
    """
    lines, rewired = [], []
    for line in text.splitlines():
        match = re.match(r"^xslice(\d+) voutp voutn (.*)$", line)
        if match:
            index = int(match.group(1))
            rewired.append(index)
            line = f"xslice{index} inp{index} inn{index} {match.group(2)}"
        elif line.startswith(".ends flash_core"):
            for index in range(SLICES):
                lines.append(f"voffsetp{index} inp{index} voutp dc 0")
                lines.append(f"voffsetn{index} voutn inn{index} dc 0")
        lines.append(line)
    if rewired != list(range(SLICES)):
        raise ValueError(f"flash_core does not hold slices 0 to {SLICES - 1} on voutp and voutn in order")
    if not any(line.startswith(".ends flash_core") for line in lines):
        raise ValueError("flash_core has no end")
    return "\n".join(lines) + "\n"


def write_short_deck(folder, header, netlist, reltol):
    core = folder / "short_core.spice"
    core.write_text(short_core(CORE.read_text()))
    return write_deck(folder, header, netlist, "short", reltol, decoder=False, core=core, klu=SHORT_KLU,
                      method=SHORT_METHOD)


class Transfer:
    """Signal-line difference against the input, from operating points of the loaded circuit, so
    that an offset at a slice's pair is referred to the input through its own buffer."""

    def __init__(self, levels, differences):
        self.levels = np.asarray(levels, dtype=float)
        self.differences = np.asarray(differences, dtype=float)
        if self.levels.shape != self.differences.shape or self.levels.size < 3:
            raise ValueError("transfer needs three or more levels")
        if np.any(np.diff(self.levels) <= 0) or np.any(np.diff(self.differences) <= 0):
            raise ValueError("the transfer must rise with the input")
        if not np.any(self.levels == 0):
            raise ValueError("the transfer has no point at zero input")
        self.zero = float(self.differences[self.levels == 0][0])

    @property
    def gain(self):
        return float((self.differences[-1] - self.differences[0]) / (self.levels[-1] - self.levels[0]))

    def refer(self, offset):
        """Input at which the lines differ by `offset` more than at zero input; infinities pass."""
        offset = np.asarray(offset, dtype=float)
        difference = self.zero + offset
        finite = np.isfinite(difference)
        if np.any((difference[finite] < self.differences[0]) | (difference[finite] > self.differences[-1])):
            raise ValueError("an offset lies outside the measured transfer")
        return np.where(finite, np.interp(np.where(finite, difference, self.zero), self.differences, self.levels), offset)


def measure_transfer(session, vincm, levels=TRANSFER_LEVELS):
    differences = []
    for level in levels:
        session.command(f"alter vinp dc = {vincm + level / 2:.9f}")
        session.command(f"alter vinn dc = {vincm - level / 2:.9f}")
        session.command("op")
        differences.append(session.last("xcore.voutp") - session.last("xcore.voutn"))
        session.command("destroy all")
    session.command(f"alter vinp dc = {vincm:.9f}")
    session.command(f"alter vinn dc = {vincm:.9f}")
    return Transfer(levels, differences)


class Short:
    """The short deck inside its paused transient.

    The offsets for an edge are set 0.625 periods after the edge before, as the input of the whole
    circuit is.  The decisions of an edge are read 0.875 periods after it, when q has settled, and
    the enables then move to the next pattern, because a disabled slice holds q low.
    """

    def __init__(self, session, vdd, fclk, end_cycles):
        self.session = session
        self.vdd = vdd
        self.period = 1.0 / fclk
        self.end = (end_cycles + 1) * self.period
        self.cycle = -1
        # the deck enables every slice, so the first pattern sets all 60 enables
        self.enabled = None
        self.phase = None
        self.cycles = Counter()
        self.cpu = Counter()
        self.extended = Counter()
        self.unsettled = self.low_misses = 0
        self.started = False

    def edge(self, cycle):
        return (0.25 + cycle) * self.period

    def set_offsets(self, offsets):
        for index, offset in offsets.items():
            self.session.command(f"alter @v.xcore.voffsetp{index}[dc] = {offset / 2:.9f}")
            self.session.command(f"alter @v.xcore.voffsetn{index}[dc] = {offset / 2:.9f}")

    def set_enables(self, enabled):
        enabled = np.asarray(enabled, dtype=bool)
        changed = np.ones(SLICES, dtype=bool) if self.enabled is None else enabled != self.enabled
        for index in np.nonzero(changed)[0]:
            self.session.command(f"alter venable{index} dc = {self.vdd if enabled[index] else 0.0:.4f}")
        self.enabled = enabled.copy()

    def run_to(self, stop):
        start = time.process_time()
        self.session.run_until(stop, first=not self.started, step=200e-12, end=self.end)
        self.started = True
        self.cpu[self.phase] += time.process_time() - start

    def fire(self, enabled, following):
        """Run one edge with `enabled` firing, set `following` for the edge after, and return the decisions."""
        if self.phase not in PHASES:
            raise ValueError(f"unknown phase {self.phase}")
        self.set_enables(enabled)
        self.cycle += 1
        self.cycles[self.phase] += 1
        self.run_to(self.edge(self.cycle) + READ_PHASE * self.period)
        self.set_offsets(following)
        self.run_to(self.edge(self.cycle) + SHORT_READ * self.period)
        print(f"cycle {self.cycle} {self.phase}", file=sys.stderr, flush=True)
        q = np.array([self.session.last(f"q{index}") for index in range(SLICES)])
        self.unsettled += int(np.count_nonzero(self.enabled & (q > 0.1 * self.vdd) & (q < 0.9 * self.vdd)))
        return (q > self.vdd / 2).astype(int)


def copy_groups():
    return [[slice_index(tap, copy) for tap in range(1, TAPS + 1)] for copy in range(COPIES)]


def pattern(group):
    enabled = np.zeros(SLICES, dtype=bool)
    enabled[list(group)] = True
    if np.count_nonzero(enabled) != len(group):
        raise ValueError("a slice twice in a group")
    return enabled


def coarse_search(short, centres):
    """Brackets of every slice's trip point, in offset, with the four copy patterns firing in turn.

    Each copy pattern is one slice a tap, as in a conversion.  A slice's last decision was its own
    previous probe, so the brackets carry that history; the fine search removes it.
    """
    groups = copy_groups()
    jobs = [Bisection(centre - COARSE_HALF, centre + COARSE_HALF, COARSE_STEPS) for centre in centres]
    firings = [group for _ in range(COARSE_STEPS) for group in groups]
    short.phase = "coarse"
    for number, group in enumerate(firings):
        following = firings[number + 1] if number + 1 < len(firings) else []
        decisions = short.fire(pattern(group), {index: jobs[index].probe for index in following})
        for index in group:
            jobs[index].update(int(decisions[index]))
    low = np.array([-np.inf if job.outside < 0 else job.low for job in jobs])
    high = np.array([np.inf if job.outside > 0 else job.high for job in jobs])
    return low, high


def candidates(low, high, margin):
    """Copies at each tap that may hold the trip point nearest the threshold: those whose bracket
    comes within `margin` of the nearest that the best-placed copy can be.  low and high are
    TAPS x COPIES input-referred brackets.  Returns a list of copies a tap, nearest first."""
    low, high = np.asarray(low, dtype=float), np.asarray(high, dtype=float)
    if low.shape != (TAPS, COPIES) or high.shape != (TAPS, COPIES):
        raise ValueError(f"brackets must be {TAPS} x {COPIES}")
    if np.any(np.isnan(low) | np.isnan(high) | (low >= high)):
        raise ValueError("a bracket is empty or missing")
    chosen = []
    for tap, ideal in enumerate(selection.thresholds(), start=1):
        row_low, row_high = low[tap - 1], high[tap - 1]
        near = np.maximum(0, np.maximum(row_low - ideal, ideal - row_high))
        far = np.maximum(np.abs(row_low - ideal), np.abs(row_high - ideal))
        if not np.isfinite(far.min()):
            raise ValueError(f"tap {tap}: no copy bracketed within the coarse search")
        centre = np.abs(np.where(np.isfinite(row_low + row_high), (row_low + row_high) / 2, np.inf) - ideal)
        order = np.lexsort((centre, near))
        copies = [copy for copy in order if near[copy] <= far.min() + margin]
        chosen.append([int(copy) for copy in copies])
    return chosen


def fine_groups(chosen, most=MOST_FINE_GROUPS):
    """Firing patterns of at most one candidate a tap, the `most` nearest candidates of each tap."""
    if len(chosen) != TAPS or any(not copies for copies in chosen):
        raise ValueError("every tap needs a candidate")
    depth = min(most, max(len(copies) for copies in chosen))
    return [[slice_index(tap, copies[rank]) for tap, copies in enumerate(chosen, start=1) if len(copies) > rank]
            for rank in range(depth)]


def fine_search(short, groups, low, high):
    """Trip points, in offset, of the candidates to the bisection's resolution.

    Every probe of a group follows a cycle of the same group a least significant bit below its
    bracket, so that each slice has just decided low, as on a rising ramp and in the corner's
    search.  The groups take turns, and one whose jobs are done drops out.
    """
    jobs = {index: Job(index, low[index] - FINE_MARGIN, high[index] + FINE_MARGIN, FINE_STEPS, FINE_EXTENSIONS)
            for group in groups for index in group}
    if len(jobs) != sum(len(group) for group in groups):
        raise ValueError("a slice in two groups")
    short.phase = "fine"

    def unfinished(group):
        return any(not jobs[index].done for index in group)

    def low_offsets(group):
        return {index: jobs[index].bisection.low - LOW_STEP for index in group}

    def after(number):
        order = list(range(number + 1, len(groups))) + list(range(number + 1))
        return next((other for other in order if unfinished(groups[other])), None)

    number, probing = 0, False
    short.set_offsets(low_offsets(groups[0]))
    while True:
        group = groups[number]
        if probing:
            following_number = after(number)
            following = low_offsets(groups[following_number]) if following_number is not None else {}
        else:
            following = {index: jobs[index].probe for index in group}
        decisions = short.fire(pattern(group), following)
        if probing:
            for index in group:
                if not jobs[index].done:
                    jobs[index].update(int(decisions[index]))
            if not any(unfinished(other) for other in groups):
                break
            next_number = after(number)
            if next_number != following_number:
                short.set_offsets(low_offsets(groups[next_number]))
            number, probing = next_number, False
        else:
            short.low_misses += int(sum(decisions[index] for index in group))
            probing = True
    short.extended[short.phase] += sum(job.extended for job in jobs.values())
    return {index: job.result() for index, job in jobs.items()}


def short_search(short, transfer):
    """Calibration trip points of the candidates, input-referred, as TAPS x COPIES with nan for the
    copies not refined, and the coarse brackets."""
    centres = np.array([transfer.gain * (index // COPIES + 1 - 8) * LSB for index in range(SLICES)])
    short.phase = "settling"
    short.set_enables(pattern(copy_groups()[0]))
    short.set_offsets({index: centres[index] - COARSE_HALF for index in range(SLICES)})
    for _ in range(SHORT_WARMUP):
        short.fire(pattern(copy_groups()[0]), {index: centres[index] for index in copy_groups()[0]})
    low, high = coarse_search(short, centres)
    coarse_low = transfer.refer(low).reshape(TAPS, COPIES)
    coarse_high = transfer.refer(high).reshape(TAPS, COPIES)
    groups = fine_groups(candidates(coarse_low, coarse_high, FINE_MARGIN))
    found = fine_search(short, groups, low, high)
    trips = np.full(SLICES, np.nan)
    for index, offset in found.items():
        trips[index] = transfer.refer(offset)
    return coarse_low, coarse_high, trips.reshape(TAPS, COPIES), len(groups)


def conditions(session):
    return {
        "temp_c": session.device(MOS, "tk") - 273.15,
        "vdd_v": session.last("vdd"),
        "vth_v": session.device(MOS, "vth"),
        "segment_ohm": session.device(RESISTOR, "r_dc"),
    }


def check_conditions(found, temp, vdd):
    if abs(found["temp_c"] - temp) > 0.01 or abs(found["vdd_v"] - vdd) > 1e-3:
        raise ValueError(f"running at {found['temp_c']:.2f} C and {found['vdd_v']:.4f} V, not {temp} C and {vdd} V")


def check_followed(search, corner):
    """The bias diode and a ladder segment must move with a change of temperature."""
    if abs(search["temp_c"] - corner["temp_c"]) < 1:
        return
    for key in ("vth_v", "segment_ohm"):
        if abs(corner[key] / search[key] - 1) < 1e-4:
            raise ValueError(f"{key} did not follow the temperature")


def choose(refined):
    """Selection among the bisected copies only."""
    return np.array([selection.nearest(refined[tap - 1], tap) for tap in range(1, TAPS + 1)])


def corner_brackets(levels, decisions, selected, calibration):
    """Each selected slice's corner bracket as (low, high, steps): the ramp step at which it first
    decides 1, which follows a 0 as a probe of the bisection does, widened by one split each side
    and split CROSSING_STEPS times, or DRIFT_BUDGET about its calibration trip point where the
    ramp does not cross it."""
    brackets = []
    for tap in range(1, TAPS + 1):
        ones = np.flatnonzero(decisions[:, slice_index(tap, selected[tap - 1])])
        if ones.size and ones[0] > 0:
            low, high = levels[ones[0] - 1], levels[ones[0]]
            split = (high - low) / (2 ** CROSSING_STEPS - 2)
            brackets.append((low - split, high + split, CROSSING_STEPS))
        else:
            centre = calibration[tap - 1]
            brackets.append((centre - DRIFT_BUDGET, centre + DRIFT_BUDGET, DRIFT_STEPS))
    return brackets


def corner_trips(flash, selected, brackets):
    flash.phase = "corner"
    jobs = [Job(slice_index(tap, selected[tap - 1]), low, high, steps, DRIFT_EXTENSIONS)
            for tap, (low, high, steps) in zip(range(1, TAPS + 1), brackets)]
    return np.array(bisect_together(flash, jobs))


def ramp(flash, latency):
    levels = ramp_levels()
    flash.phase = "ramp"
    first = flash.cycle + 1
    for level in levels:
        flash.convert(level)
    flash.phase = "latency"
    for _ in range(latency + 1):
        flash.convert(levels[-1])
    decisions = np.array([flash.decision(first + index) for index in range(levels.size)])
    codes = np.array([flash.codes[first + index + 1 + latency] for index in range(levels.size)])
    return levels, decisions, codes


def write_search(path, low, high, trips, selected):
    with open(path, "w") as table:
        table.write("tap,copy,slice,coarse_low_mv,coarse_high_mv,calibration_mv,selected\n")
        for tap in range(TAPS):
            for copy in range(COPIES):
                values = [low[tap, copy], high[tap, copy], trips[tap, copy]]
                text = ",".join("" if not np.isfinite(value) else f"{1e3 * value:.3f}" for value in values)
                table.write(f"{tap + 1},{copy},{slice_index(tap + 1, copy)},{text},{int(selected[tap] == copy)}\n")


def main():
    started = time.monotonic()
    env = os.environ
    folder = Path(env["SIGNOFF_DIR"])
    vdd, temp = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"])
    fclk, vincm = float(env["SIGNOFF_FCLK"]), float(env["SIGNOFF_VINCM"])
    latency = decoder_latency()
    header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    short_deck = write_short_deck(folder, header, netlist, SHORT_RELTOL)
    convert_deck = write_deck(folder, header, netlist, "convert", WHOLE_RELTOL, decoder=True, klu=WHOLE_KLU,
                              method=WHOLE_METHOD)
    short_cycles = SHORT_WARMUP + COARSE_STEPS * COPIES + MOST_FINE_GROUPS * 2 * FINE_STEPS * (FINE_EXTENSIONS + 1) + 2
    convert_cycles = CORNER_WARMUP + (TAPS + 1) * DRIFT_STEPS * (DRIFT_EXTENSIONS + 1) + 1 + RAMP_SAMPLES + latency + 4
    saved = [f"q{index}" for index in range(SLICES)] + ["vdd"]
    session = spice.Session(folder / "ngspice.log")
    loads = []
    probes = draw_probes(Path(netlist).read_text())

    # every load of the netlist must give its devices the same mismatch draws
    def load(deck, supply, temperature, decoder):
        if loads:
            session.remove()
        session.source(deck, cosim=decoder)
        loads.append((deck.name, [session.device(*probe) for probe in probes]))
        if loads[-1][1] != loads[0][1]:
            raise ValueError(f"{deck.name} drew other mismatch than {loads[0][0]}")
        if temperature != temp:
            session.command(f"option temp={temperature:g}")
        if supply != vdd:
            session.command(f"alter vsupply dc = {supply:g}")
            session.command(f"alter @vclock[pulse] = [ 0 {supply:g} {0.25 / fclk:.6e} 3e-11 3e-11 {0.5 / fclk - 30e-12:.6e} {1 / fclk:.6e} ]")

    # every copy on the short deck at power-up conditions on the corner's process
    load(short_deck, SEARCH_VDD, SEARCH_TEMP, decoder=False)
    transfer = measure_transfer(session, vincm)
    session.command("save " + " ".join(saved))
    short = Short(session, SEARCH_VDD, fclk, short_cycles)
    coarse_low, coarse_high, trips, groups = short_search(short, transfer)
    selected = choose(trips)
    calibration = trips[np.arange(TAPS), selected]
    write_search(folder / "trips.csv", coarse_low, coarse_high, trips, selected)
    search_conditions = conditions(session)
    check_conditions(search_conditions, SEARCH_TEMP, SEARCH_VDD)

    # the whole circuit at the corner's supply and temperature, which the netlist carries; ivlng
    # cannot start the decoder again in a second transient, so the decoder is loaded here alone
    load(convert_deck, vdd, temp, decoder=True)
    session.command("save " + " ".join(saved + [f"code{bit}" for bit in range(6)]))
    converting = Flash(session, vdd, fclk, vincm, convert_cycles, decoder=True)
    converting.set_enables(one_a_tap(selected))
    converting.phase = "warmup"
    for _ in range(CORNER_WARMUP):
        converting.convert(ramp_levels()[0])
    corner_conditions = conditions(session)
    check_conditions(corner_conditions, temp, vdd)
    check_followed(search_conditions, corner_conditions)

    # the ramp first, so that each corner bracket is the slice's own crossing; at slow the trip
    # points move by up to 13 mV, which would cost a bracket about calibration extensions
    levels, decisions, codes = ramp(converting, latency)
    corner = corner_trips(converting, selected, corner_brackets(levels, decisions, selected, calibration))
    usage = resource.getrusage(resource.RUSAGE_SELF)
    session.close()
    benches = (short, converting)

    ideal = selection.thresholds()
    drift_tap, drift = selection.worst(corner - calibration)
    error_tap, error = selection.worst(calibration - ideal)
    corner_error_tap, corner_error = selection.worst(corner - ideal)
    ones = decisions.sum(axis=1)

    with open(folder / "corner_trips.csv", "w") as table:
        table.write("tap,copy,slice,calibration_mv,corner_mv,drift_mv\n")
        for tap in range(TAPS):
            table.write(f"{tap + 1},{selected[tap]},{slice_index(tap + 1, selected[tap])},{1e3 * calibration[tap]:.3f},"
                        f"{1e3 * corner[tap]:.3f},{1e3 * (corner[tap] - calibration[tap]):.3f}\n")
    with open(folder / "ramp.csv", "w") as table:
        table.write("sample,level_mv,code,ideal_code,model_code,thermometer\n")
        ideal_codes = measure.ideal_code(levels)
        model_codes = model.convert(levels, corner)
        for index in range(levels.size):
            enabled = decisions[index][[slice_index(tap, selected[tap - 1]) for tap in range(1, TAPS + 1)]]
            table.write(f"{index},{1e3 * levels[index]:.3f},{codes[index]},{ideal_codes[index]},{model_codes[index]},{''.join(map(str, enabled))}\n")

    match, difference = model.ramp_agreement(levels, codes, corner)
    print(f"codes_seen = {measure.codes_seen(codes)}")
    print(f"code_reversals = {measure.code_reversals(codes)}")
    print(f"decoder_mismatches = {int(np.count_nonzero(codes != ones))}")
    print(f"model_match_pct = {match:.4g}")
    print(f"model_max_code_diff = {difference}")
    print(f"drift_max_mv = {1e3 * abs(drift):.4g}")
    print(f"drift_tap = {drift_tap}")
    print(f"selected_error_max_mv = {1e3 * abs(error):.4g}")
    print(f"selected_error_tap = {error_tap}")
    print(f"corner_error_max_mv = {1e3 * abs(corner_error):.4g}")
    print(f"corner_error_tap = {corner_error_tap}")
    print(f"transfer_gain = {transfer.gain:.5g}")
    print(f"transfer_offset_mv = {1e3 * transfer.zero:.4g}")
    print(f"candidates = {int(np.count_nonzero(np.isfinite(trips)))}")
    print(f"fine_groups = {groups}")
    print(f"low_misses = {short.low_misses}")
    # a few draws of each load, so that a reader sees the check that load() makes
    for name, found in loads:
        for number, value in enumerate(found[:3], start=1):
            print(f"draw{number}_{name.removesuffix('.sp')}_mv = {1e3 * value:.6g}")
    print(f"draws_compared = {len(probes)}")
    for name, found in (("search", search_conditions), ("corner", corner_conditions)):
        print(f"{name}_temp_c = {found['temp_c']:.4g}")
        print(f"{name}_vdd_v = {found['vdd_v']:.4g}")
        print(f"{name}_diode_vth_v = {found['vth_v']:.5g}")
        print(f"{name}_segment_ohm = {found['segment_ohm']:.5g}")
    for phase in PHASES:
        print(f"cycles_{phase} = {sum(bench.cycles[phase] for bench in benches)}")
    for phase in PHASES:
        print(f"cpu_{phase}_s = {sum(bench.cpu[phase] for bench in benches):.1f}")
    for phase in ("fine", "corner"):
        print(f"extensions_{phase} = {sum(bench.extended[phase] for bench in benches)}")
    print(f"cycles_short = {short.cycle + 1}")
    print(f"cycles_whole = {converting.cycle + 1}")
    print(f"cycles = {short.cycle + 1 + converting.cycle + 1}")
    print(f"cycles_planned = {sum(plan(latency, groups).values())}")
    print(f"unsettled_reads = {short.unsettled + converting.unsettled}")
    print(f"late_decisions = {converting.late}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"wall_s = {time.monotonic() - started:.1f}")


if __name__ == "__main__":
    sys.exit(main())
