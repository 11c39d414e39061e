"""Ramp bench: trip search and selection at power-up conditions, then a 100-cycle ramp at the corner."""

import os
import resource
import sys
import time
from collections import Counter
from pathlib import Path

import numpy as np

from . import COPIES, LSB, SLICES, TAPS, measure, model, selection, slice_index, spice
from .rtl import decoder_latency

ROOT = Path(__file__).resolve().parent.parent
COSIM = ROOT / "benches" / "decoder_cosim.inc"
COSIM_IMAGE = ROOT / "build" / "cosim" / "decoder_cosim.vvp"

SEARCH_VDD = 1.2
SEARCH_TEMP = 27.0
# the staircase only ranks copies to a few mV; bisection and conversion need the fine tolerance,
# because at 1e-3 a trip point moved by about 3 mV with the slice's last decision.  An option
# changed in a paused transient does not take effect, so each tolerance gets its own load.
COARSE_RELTOL = 1e-3
FINE_RELTOL = 3e-4

WARMUP = 3
STAIR_LOW = -0.262
STAIR_STEP = 0.008
STAIR_STEPS = 66
SETTLE = 4
END_TAPS = (1, 15)
PRIOR_SLOPE = 0.025
HALF_BRACKET = 0.008
BISECT_STEPS = 5
EXTENSIONS = 2
SEARCH_EXTENSIONS = 3
MOST_CANDIDATES = 17
SPREAD_FLOOR = 0.001

CORNER_WARMUP = 4
DRIFT_BUDGET = 0.004
DRIFT_STEPS = 4
DRIFT_EXTENSIONS = 6

LOW_MARGIN = 0.008

RAMP_SAMPLES = 100
READ_PHASE = 0.625
SETTLED_LEAD = 50e-12
PHASES = ("staircase", "settling", "calibration", "warmup", "corner", "ramp", "latency")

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


def refine(decide, low, high, steps=BISECT_STEPS, extensions=EXTENSIONS):
    """Trip point between low and high by bisection, moving past an edge of the bracket at most
    `extensions` times; decide(level) gives the slice's decision at that input."""
    job = Job(None, low, high, steps, extensions)
    while not job.done:
        job.update(decide(job.probe))
    return job.result()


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


def plan(latency):
    """Cycles of each phase when no bracket is extended."""
    batches = [len(END_TAPS), TAPS - len(END_TAPS), MOST_CANDIDATES - TAPS]
    return {
        "staircase": WARMUP + STAIR_STEPS + 1,
        "settling": SETTLE,
        "calibration": sum((jobs + 1) * BISECT_STEPS + 1 for jobs in batches if jobs),
        "warmup": CORNER_WARMUP,
        "corner": (TAPS + 1) * DRIFT_STEPS + 1,
        "ramp": RAMP_SAMPLES,
        "latency": latency + 1,
    }


def staircase_levels():
    return STAIR_LOW + STAIR_STEP * np.arange(STAIR_STEPS)


def ramp_levels():
    return np.linspace(-8 * LSB, 8 * LSB, RAMP_SAMPLES)


def coarse_trips(low, high):
    """Bracket centres as TAPS x COPIES, nan where the staircase did not bracket the trip point."""
    low, high = np.asarray(low, dtype=float), np.asarray(high, dtype=float)
    if low.shape != (SLICES,) or high.shape != (SLICES,):
        raise ValueError(f"brackets must hold {SLICES} slices")
    inside = np.isfinite(low) & np.isfinite(high)
    centres = np.full(SLICES, np.nan)
    centres[inside] = 0.5 * (low[inside] + high[inside])
    return centres.reshape(TAPS, COPIES)


def second_copies(predicted, refined, margin, count):
    """Copies to bisect besides those already done: at most one a tap, whose predicted distance from
    the threshold is less than margin beyond the best refined one of its tap, smallest gap first."""
    predicted = np.asarray(predicted, dtype=float)
    refined = np.asarray(refined, dtype=float)
    if predicted.shape != (TAPS, COPIES) or refined.shape != (TAPS, COPIES):
        raise ValueError(f"trip points must be {TAPS} x {COPIES}")
    ideal = selection.thresholds()
    gaps = []
    for tap in range(TAPS):
        done = ~np.isnan(refined[tap])
        if not done.any():
            raise ValueError(f"tap {tap + 1} has no bisected copy")
        best = np.abs(refined[tap, done] - ideal[tap]).min()
        distance = np.abs(predicted[tap] - ideal[tap]) - best
        distance[done | np.isnan(predicted[tap])] = np.inf
        copy = int(np.argmin(distance))
        if distance[copy] < margin:
            gaps.append((distance[copy], tap + 1, copy))
    return [(tap, copy) for _, tap, copy in sorted(gaps)[:count]]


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


def write_deck(folder, header, netlist, name, reltol, decoder):
    lines = [
        f"ramp {name}",
        f".include {header}",
        f".include {netlist}",
        f".option reltol={reltol:g} klu",
    ]
    # a drawn slice comes extracted in the netlist, in place of its schematic
    if "slice" not in subcircuits(Path(netlist).read_text()):
        lines.append(f".include {ROOT / 'circuits' / 'slice.spice'}")
    lines += [
        f".include {ROOT / 'circuits' / 'flash_core.spice'}",
        ".param en_copy0=1 en_copy1=1 en_copy2=1 en_copy3=1",
        f".include {ROOT / 'benches' / 'core_fixture.inc'}",
    ]
    # the decoder comes after flash_core, so that both circuits draw the same mismatch
    if decoder:
        cosim = spice.cosim_wrapper(COSIM, COSIM_IMAGE, folder)
        lines += [f".include {cosim}", f".include {ROOT / 'benches' / 'decoder_fixture.inc'}"]
    lines += ["vinp vinp_source 0 dc {vincm}", "vinn vinn_source 0 dc {vincm}", ".end"]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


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


def search(flash, reload=None):
    """Staircase with every slice firing, then bisection with one copy a tap, ranked and centred on
    staircase values corrected for the shift between 60 and 15 slices firing.  The shift is fitted
    on the end taps first and then on every bisected copy.  reload() gives the bisection a fresh
    load of the circuit at the fine tolerance.  Returns the staircase brackets, the coarse, refined
    and fitted values, the second copies bisected and the flash of the bisection."""
    levels = staircase_levels()
    flash.phase = "staircase"
    flash.set_enables(np.ones(SLICES, dtype=bool))
    for _ in range(WARMUP):
        flash.convert(levels[0])
    first = flash.cycle + 1
    for level in levels:
        flash.convert(level)
    # one more step at the top, so that the last step's decisions settle before anything moves
    flash.convert(levels[-1])
    decisions = np.array([flash.decision(first + step) for step in range(levels.size)])
    low, high = selection.staircase_brackets(levels, decisions)
    coarse = coarse_trips(low, high)
    if reload is not None:
        flash = reload()

    fit = (0.0, PRIOR_SLOPE, np.nan)
    enabled = np.array([selection.nearest(selection.corrected(coarse, *fit[:2])[tap - 1], tap) for tap in range(1, TAPS + 1)])
    flash.phase = "settling"
    flash.set_enables(one_a_tap(enabled))
    for _ in range(SETTLE):
        flash.convert(0.0)

    flash.phase = "calibration"
    refined = np.full((TAPS, COPIES), np.nan)

    def measure(pairs):
        for tap, copy in pairs:
            enabled[tap - 1] = copy
        flash.set_enables(one_a_tap(enabled))
        predicted = selection.corrected(coarse, *fit[:2])
        jobs = [Job(slice_index(tap, copy), predicted[tap - 1, copy] - HALF_BRACKET, predicted[tap - 1, copy] + HALF_BRACKET,
                    BISECT_STEPS, SEARCH_EXTENSIONS) for tap, copy in pairs]
        for (tap, copy), trip in zip(pairs, bisect_together(flash, jobs)):
            refined[tap - 1, copy] = trip
        for tap, _ in pairs:
            enabled[tap - 1] = selection.nearest(refined[tap - 1], tap)
        taps, copies = np.nonzero(~np.isnan(refined))
        return selection.fit_shift(taps + 1, refined[taps, copies] - coarse[taps, copies], PRIOR_SLOPE)

    def leaders(taps):
        predicted = selection.corrected(coarse, *fit[:2])
        return [(tap, selection.nearest(predicted[tap - 1], tap)) for tap in taps]

    fit = measure(leaders(END_TAPS))
    fit = measure(leaders([tap for tap in range(1, TAPS + 1) if tap not in END_TAPS]))
    margin = STAIR_STEP / 2 + 2 * max(fit[2], SPREAD_FLOOR)
    seconds = second_copies(selection.corrected(coarse, *fit[:2]), refined, margin, MOST_CANDIDATES - TAPS)
    if seconds:
        fit = measure(seconds)
    return low, high, coarse, refined, fit, seconds, flash


def choose(refined):
    """Selection among the bisected copies only."""
    return np.array([selection.nearest(refined[tap - 1], tap) for tap in range(1, TAPS + 1)])


def corner_trips(flash, selected, calibration):
    flash.phase = "corner"
    jobs = [Job(slice_index(tap, selected[tap - 1]), calibration[tap - 1] - DRIFT_BUDGET, calibration[tap - 1] + DRIFT_BUDGET,
                DRIFT_STEPS, DRIFT_EXTENSIONS) for tap in range(1, TAPS + 1)]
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


def write_search(path, low, high, predicted, refined, selected):
    with open(path, "w") as table:
        table.write("tap,copy,coarse_low_mv,coarse_high_mv,predicted_mv,refined_mv,selected\n")
        for tap in range(TAPS):
            for copy in range(COPIES):
                index = slice_index(tap + 1, copy)
                values = [low[index], high[index], predicted[tap, copy], refined[tap, copy]]
                text = ",".join("" if not np.isfinite(value) else f"{1e3 * value:.3f}" for value in values)
                table.write(f"{tap + 1},{copy},{text},{int(selected[tap] == copy)}\n")


def main():
    started = time.monotonic()
    env = os.environ
    folder = Path(env["SIGNOFF_DIR"])
    vdd, temp = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"])
    fclk, vincm = float(env["SIGNOFF_FCLK"]), float(env["SIGNOFF_VINCM"])
    latency = decoder_latency()
    header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    staircase_deck = write_deck(folder, header, netlist, "staircase", COARSE_RELTOL, decoder=False)
    calibration_deck = write_deck(folder, header, netlist, "calibration", FINE_RELTOL, decoder=False)
    convert_deck = write_deck(folder, header, netlist, "convert", FINE_RELTOL, decoder=True)
    bisection_cycles = (TAPS + 1) * BISECT_STEPS * (SEARCH_EXTENSIONS + 1) + 1
    staircase_cycles = WARMUP + STAIR_STEPS + 2
    calibration_cycles = SETTLE + 3 * bisection_cycles
    convert_cycles = CORNER_WARMUP + (TAPS + 1) * DRIFT_STEPS * (DRIFT_EXTENSIONS + 1) + 1 + RAMP_SAMPLES + latency + 4
    saved = [f"q{index}" for index in range(SLICES)] + ["vdd"]
    session = spice.Session(folder / "ngspice.log")
    flashes = []
    draws = []
    probes = draw_probes(Path(netlist).read_text())

    # every load of the netlist must give its devices the same mismatch draws
    def load(deck, cycles, supply, temperature, decoder):
        if flashes:
            session.remove()
        session.source(deck, cosim=decoder)
        found = [session.device(*probe) for probe in probes]
        if draws and found != draws:
            raise ValueError(f"{deck.name} drew other mismatch than {staircase_deck.name}")
        draws[:] = found
        if temperature != temp:
            session.command(f"option temp={temperature:g}")
        if supply != vdd:
            session.command(f"alter vsupply dc = {supply:g}")
            session.command(f"alter @vclock[pulse] = [ 0 {supply:g} {0.25 / fclk:.6e} 3e-11 3e-11 {0.5 / fclk - 30e-12:.6e} {1 / fclk:.6e} ]")
        session.command("save " + " ".join(saved + ([f"code{bit}" for bit in range(6)] if decoder else [])))
        flashes.append(Flash(session, supply, fclk, vincm, cycles, decoder))
        return flashes[-1]

    def calibration_load():
        check_conditions(conditions(session), SEARCH_TEMP, SEARCH_VDD)
        return load(calibration_deck, calibration_cycles, SEARCH_VDD, SEARCH_TEMP, decoder=False)

    # search at power-up conditions on the corner's process
    searching = load(staircase_deck, staircase_cycles, SEARCH_VDD, SEARCH_TEMP, decoder=False)
    low, high, coarse, refined, fit, seconds, searching = search(searching, calibration_load)
    selected = choose(refined)
    calibration = refined[np.arange(TAPS), selected]
    write_search(folder / "trips.csv", low, high, selection.corrected(coarse, *fit[:2]), refined, selected)
    search_conditions = conditions(session)
    check_conditions(search_conditions, SEARCH_TEMP, SEARCH_VDD)

    # conversion at the corner's supply and temperature, which the netlist carries; ivlng cannot
    # start the decoder again in a second transient, so the decoder is loaded here alone
    converting = load(convert_deck, convert_cycles, vdd, temp, decoder=True)
    converting.set_enables(one_a_tap(selected))
    converting.phase = "warmup"
    for _ in range(CORNER_WARMUP):
        converting.convert(0.0)
    corner_conditions = conditions(session)
    check_conditions(corner_conditions, temp, vdd)
    check_followed(search_conditions, corner_conditions)
    corner = corner_trips(converting, selected, calibration)
    levels, decisions, codes = ramp(converting, latency)
    usage = resource.getrusage(resource.RUSAGE_SELF)
    session.close()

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
    print(f"shift_offset_mv = {1e3 * fit[0]:.4g}")
    print(f"shift_slope_pct = {100 * fit[1]:.4g}")
    print(f"shift_spread_mv = {1e3 * fit[2]:.4g}")
    print(f"candidates = {TAPS + len(seconds)}")
    for name, found in (("search", search_conditions), ("corner", corner_conditions)):
        print(f"{name}_temp_c = {found['temp_c']:.4g}")
        print(f"{name}_vdd_v = {found['vdd_v']:.4g}")
        print(f"{name}_diode_vth_v = {found['vth_v']:.5g}")
        print(f"{name}_segment_ohm = {found['segment_ohm']:.5g}")
    for phase in PHASES:
        print(f"cycles_{phase} = {sum(flash.cycles[phase] for flash in flashes)}")
    for phase in PHASES:
        print(f"cpu_{phase}_s = {sum(flash.cpu[phase] for flash in flashes):.1f}")
    for phase in ("calibration", "corner"):
        print(f"extensions_{phase} = {sum(flash.extended[phase] for flash in flashes)}")
    print(f"cycles = {sum(flash.cycle + 1 for flash in flashes)}")
    print(f"cycles_planned = {sum(plan(latency).values())}")
    print(f"unsettled_reads = {sum(flash.unsettled for flash in flashes)}")
    print(f"late_decisions = {sum(flash.late for flash in flashes)}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"wall_s = {time.monotonic() - started:.1f}")


if __name__ == "__main__":
    sys.exit(main())
