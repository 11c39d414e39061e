from collections import Counter

import numpy as np
import pytest

from gieflashselect import COPIES, LSB, SLICES, TAPS, ramp, selection, slice_index, threshold


STEPS = 5


def refine(decide, low, high, steps=STEPS, extensions=2):
    job = ramp.Job(None, low, high, steps, extensions)
    while not job.done:
        job.update(decide(job.probe))
    return job.result()


def run(trip, low, high, steps=STEPS):
    search = ramp.Bisection(low, high, steps)
    while not search.done:
        search.update(int(search.probe > trip))
    return search.result()


def run_extended(trip, low, high):
    return refine(lambda level: int(level > trip), low, high)


@pytest.mark.parametrize("trip", [-3.3e-3, 0.0, 4.7e-3, 10.9e-3])
def test_bisection_finds_trip(trip):
    assert run(trip, -12e-3, 12e-3) == pytest.approx(trip, abs=24e-3 / 2 ** STEPS)


def test_bisection_sign_of_decision():
    search = ramp.Bisection(-12e-3, 12e-3, 6)
    while not search.done:
        search.update(int(search.probe < 5e-3))
    with pytest.raises(ValueError):
        search.result()


def test_bisection_rejects_trip_outside():
    with pytest.raises(ValueError):
        run(20e-3, -12e-3, 12e-3)
    with pytest.raises(ValueError):
        run(-20e-3, -12e-3, 12e-3)


@pytest.mark.parametrize("trip", [-30e-3, -14.1e-3, 13.3e-3, 29e-3])
def test_bisection_extends_past_either_edge(trip):
    assert run_extended(trip, -12e-3, 12e-3) == pytest.approx(trip, abs=24e-3 / 2 ** STEPS)


@pytest.mark.parametrize("edge", [-1, 1])
def test_bisection_extends_from_the_outermost_step(edge):
    step = 24e-3 / 2 ** STEPS
    for trip in (edge * (12e-3 - 0.3 * step), edge * (12e-3 - 0.7 * step), edge * 12e-3, edge * (12e-3 + 0.2 * step)):
        assert run_extended(trip, -12e-3, 12e-3) == pytest.approx(trip, abs=step)


def test_bisection_extension_is_bounded():
    with pytest.raises(ValueError):
        run_extended(90e-3, -12e-3, 12e-3)
    with pytest.raises(ValueError):
        run_extended(-90e-3, -12e-3, 12e-3)
    search = ramp.Bisection(-12e-3, 12e-3, 3)
    for decision in (1, 0, 1):
        search.update(decision)
    with pytest.raises(ValueError):
        search.next_window()


def test_bisection_rejects_misuse():
    search = ramp.Bisection(0.0, 1.0, 1)
    with pytest.raises(ValueError):
        search.update(2)
    search.update(1)
    with pytest.raises(RuntimeError):
        search.update(0)
    with pytest.raises(ValueError):
        ramp.Bisection(1.0, 1.0, 3)


def test_ramp_reaches_every_code():
    levels = ramp.ramp_levels()
    assert levels.size == 100
    assert levels[0] < threshold(1) and levels[-1] > threshold(15)
    assert np.diff(levels).max() < LSB / 4


def test_choose_ignores_copies_not_bisected():
    refined = np.full((TAPS, COPIES), np.nan)
    refined[:, 2] = [threshold(tap) + 5e-3 for tap in range(1, TAPS + 1)]
    refined[3, 0] = threshold(4) - 1e-3
    chosen = ramp.choose(refined)
    assert chosen[3] == 0 and chosen[0] == 2
    refined[7] = np.nan
    with pytest.raises(ValueError):
        ramp.choose(refined)


@pytest.mark.parametrize("drift", [-13e-3, -3.1e-3, 2.2e-3, 9.6e-3, 37e-3])
def test_corner_bisection_measures_drift_past_the_budget(drift):
    calibration = 0.1
    found = refine(lambda level: int(level > calibration + drift), calibration - ramp.DRIFT_BUDGET,
                        calibration + ramp.DRIFT_BUDGET, ramp.DRIFT_STEPS, ramp.DRIFT_EXTENSIONS)
    assert found - calibration == pytest.approx(drift, abs=2 * ramp.DRIFT_BUDGET / 2 ** ramp.DRIFT_STEPS)


def test_corner_bisection_resolution_and_reach():
    assert 2 * ramp.DRIFT_BUDGET / 2 ** ramp.DRIFT_STEPS <= 0.5e-3
    overlap = 2 * 2 * ramp.DRIFT_BUDGET / 2 ** ramp.DRIFT_STEPS
    reach = ramp.DRIFT_BUDGET + ramp.DRIFT_EXTENSIONS * (2 * ramp.DRIFT_BUDGET - overlap)
    assert reach > 0.04
    with pytest.raises(ValueError):
        refine(lambda level: int(level > reach + 1e-3), -ramp.DRIFT_BUDGET, ramp.DRIFT_BUDGET,
                    ramp.DRIFT_STEPS, ramp.DRIFT_EXTENSIONS)


def test_one_a_tap_pattern():
    copies = [tap % COPIES for tap in range(1, TAPS + 1)]
    pattern = ramp.one_a_tap(copies)
    assert np.count_nonzero(pattern) == TAPS
    assert pattern[slice_index(1, 1)] and pattern[slice_index(4, 0)] and pattern[slice_index(15, 3)]
    assert not pattern[slice_index(1, 0)]


def test_conditions_checked_against_the_request():
    found = {"temp_c": -40.0, "vdd_v": 1.08, "vth_v": 0.48, "segment_ohm": 654.0}
    ramp.check_conditions(found, -40, 1.08)
    with pytest.raises(ValueError):
        ramp.check_conditions(found, 27, 1.08)
    with pytest.raises(ValueError):
        ramp.check_conditions(found, -40, 1.2)


def test_devices_must_follow_a_change_of_temperature():
    warm = {"temp_c": 27.0, "vdd_v": 1.2, "vth_v": 0.445, "segment_ohm": 658.8}
    cold = {"temp_c": -40.0, "vdd_v": 1.08, "vth_v": 0.476, "segment_ohm": 653.7}
    ramp.check_followed(warm, cold)
    ramp.check_followed(warm, dict(warm))
    for key in ("vth_v", "segment_ohm"):
        with pytest.raises(ValueError):
            ramp.check_followed(warm, dict(cold, **{key: warm[key]}))


class Die:
    """Comparators with known trip points, one set with all 60 slices firing and one with 15.  After
    a high decision a slice trips `toggle` higher, as the comparators do."""

    def __init__(self, firing_all, firing_one, toggle=0.0):
        self.firing_all, self.firing_one = firing_all.ravel(), firing_one.ravel()
        self.toggle = toggle
        self.pattern = np.ones(SLICES, dtype=bool)
        self.last = np.zeros(SLICES, dtype=int)
        self.phase = None
        self.cycle = -1
        self.cycles = Counter()
        self.extended = Counter()
        self.decisions = {}
        self.codes = []
        self.latency = 5

    def set_enables(self, pattern):
        self.pattern = np.array(pattern, dtype=bool)

    def convert(self, level):
        self.cycle += 1
        self.cycles[self.phase] += 1
        trips = (self.firing_all if self.pattern.all() else self.firing_one) + self.toggle * self.last
        self.last = ((level > trips) & self.pattern).astype(int)
        self.decisions[self.cycle] = self.last
        # the decoder captures q at the next edge and presents the count `latency` edges later
        captured = self.cycle - 1 - self.latency
        self.codes.append(int(self.decisions[captured].sum()) if captured >= 0 else 0)

    def decision(self, cycle):
        # the decisions of a cycle are read once the next one has run
        if cycle >= self.cycle:
            raise ValueError("not settled")
        return self.decisions[cycle]


def test_rounds_count_the_extensions():
    trips = np.linspace(-0.2, 0.2, SLICES).reshape(TAPS, COPIES)
    flash = Die(trips, trips)
    flash.set_enables(ramp.one_a_tap([0] * TAPS))
    flash.phase = "corner"
    # tap 3 lies two brackets above its start, tap 9 one below, the others inside
    shifts = np.zeros(TAPS)
    shifts[2], shifts[8] = -11e-3, 5e-3
    centres = trips[:, 0] + shifts
    jobs = [ramp.Job(slice_index(tap, 0), centres[tap - 1] - 4e-3, centres[tap - 1] + 4e-3, 4, 6) for tap in range(1, TAPS + 1)]
    found = ramp.bisect_together(flash, jobs)
    assert np.abs(np.array(found) - trips[:, 0]).max() <= 0.5e-3
    assert [job.extended for job in jobs] == [0, 0, 2] + [0] * 5 + [1] + [0] * 6
    assert flash.extended == Counter(corner=3)
    assert flash.cycles["corner"] == 16 * 4 + 1 + 4 * 3 + 4 * 2


def test_rounds_bisect_every_job_to_its_resolution():
    trips = np.linspace(-0.2, 0.2, SLICES).reshape(TAPS, COPIES) + 1.3e-3
    flash = Die(trips, trips)
    flash.set_enables(ramp.one_a_tap([0] * TAPS))
    flash.phase = "corner"
    centres = trips[:, 0] + np.linspace(-12e-3, 12e-3, TAPS)
    jobs = [ramp.Job(slice_index(tap, 0), centres[tap - 1] - 4e-3, centres[tap - 1] + 4e-3, 4, 6) for tap in range(1, TAPS + 1)]
    found = ramp.bisect_together(flash, jobs)
    assert np.abs(np.array(found) - trips[:, 0]).max() <= 0.5e-3
    assert flash.cycles["corner"] >= (TAPS + 1) * 4 + 1


def test_rounds_with_and_without_a_toggling_slice_agree():
    trips = np.linspace(-0.2, 0.2, SLICES).reshape(TAPS, COPIES)
    results = []
    for toggle in (0.0, 6e-3):
        flash = Die(trips, trips, toggle)
        flash.set_enables(ramp.one_a_tap([1] * TAPS))
        flash.phase = "corner"
        jobs = [ramp.Job(slice_index(tap, 1), trips[tap - 1, 1] - 3e-3, trips[tap - 1, 1] + 5e-3, 4, 6) for tap in range(1, TAPS + 1)]
        results.append(ramp.bisect_together(flash, jobs))
    assert np.abs(np.subtract(*results)).max() == 0.0


def test_rounds_reject_two_jobs_on_one_slice():
    flash = Die(np.zeros((TAPS, COPIES)), np.zeros((TAPS, COPIES)))
    with pytest.raises(ValueError):
        ramp.bisect_together(flash, [ramp.Job(3, -1e-3, 1e-3, 4, 0), ramp.Job(3, -2e-3, 2e-3, 4, 0)])


def test_sequential_bisection_misreads_a_toggling_slice():
    # the error that the low cycle of bisect_together avoids: each probe follows the slice's own last decision
    last = [0]

    def decide(level):
        last[0] = int(level > 2e-3 + 6e-3 * last[0])
        return last[0]

    assert abs(refine(decide, -4e-3, 12e-3) - 2e-3) > 0.5e-3


@pytest.mark.parametrize("latency", [3, 5])
def test_ramp_codes_line_up_with_the_decisions(latency):
    trips = selection.thresholds()[:, None] + np.zeros((TAPS, COPIES))
    trips[:, 2] += np.linspace(-9e-3, 9e-3, TAPS)
    flash = Die(trips, trips)
    flash.latency = latency
    flash.set_enables(ramp.one_a_tap([2] * TAPS))
    for _ in range(4):
        flash.phase = "warmup"
        flash.convert(0.0)
    levels, decisions, codes = ramp.ramp(flash, latency)
    assert codes.tolist() == decisions.sum(axis=1).tolist()
    assert codes.tolist() == [int(np.count_nonzero(level > trips[:, 2])) for level in levels]
    assert flash.cycles["ramp"] == ramp.RAMP_SAMPLES and flash.cycles["latency"] == latency + 1


def test_ramp_codes_shift_with_a_wrong_latency():
    trips = selection.thresholds()[:, None] + np.zeros((TAPS, COPIES))
    flash = Die(trips, trips)
    flash.set_enables(ramp.one_a_tap([0] * TAPS))
    flash.phase = "warmup"
    flash.convert(0.0)
    levels, decisions, codes = ramp.ramp(flash, flash.latency - 1)
    assert np.count_nonzero(codes != decisions.sum(axis=1)) > 10


SINGULAR_LATCH = "stderr Warning: singular matrix:  check node xcore.xslice0.xlatch_reset_pulse"
SINGULAR_NOISE = "stderr Warning: singular matrix:  check node n.xcore.xslice0.x36.nsg13_lv_pmos#NOI"
GMIN_START = "stderr Note: Starting dynamic gmin stepping"
GMIN_DONE = "stderr Note: Dynamic gmin stepping completed"


def screened(*lines):
    from gieflashselect.spice import Screen

    screen = Screen()
    for line in lines:
        screen.feed(line)
    return screen.faults()


def test_fatal_lines():
    from gieflashselect.spice import fatal

    assert fatal("stderr doAnalyses: TRAN:  Timestep too small; time = 1.95014e-07, timestep = 2.5e-22")
    assert fatal("stdout Instance: a.xdecoder.alogic   Message: Warning: mismatched XSPICE/co-simulator input counts: 62/0.")
    assert not fatal("stdout Warning: singular matrix:  check node n.xcore.vtop")
    assert not fatal(GMIN_START)
    assert not fatal("")


def test_singular_matrix_solved_by_gmin_stepping_is_let_through():
    for node in (SINGULAR_LATCH, SINGULAR_NOISE):
        assert screened(node, GMIN_START, GMIN_DONE, "stdout Initial Transient Solution") == []
    assert screened(SINGULAR_LATCH, GMIN_START, GMIN_DONE, "stdout x", SINGULAR_NOISE, GMIN_START, GMIN_DONE) == []


def test_singular_step_inside_completed_gmin_stepping_is_let_through():
    # seen in an operating point of the short deck: a second singular node while stepping
    assert screened(SINGULAR_LATCH, GMIN_START, SINGULAR_NOISE, GMIN_DONE) == []
    assert screened(SINGULAR_LATCH, GMIN_START, SINGULAR_NOISE) == [SINGULAR_LATCH]


def test_singular_matrix_solved_by_a_fallback_is_let_through():
    # seen on the whole circuit at -40 C: every stepping fails, the transient operating point solves it
    failed = ["stderr Warning: Dynamic gmin stepping failed", "stderr Note: Starting true gmin stepping",
              "stderr Warning: True gmin stepping failed", "stderr Note: Starting source stepping",
              "stderr Warning: source stepping failed", "stderr Note: Transient op started"]
    assert screened(SINGULAR_LATCH, GMIN_START, *failed, "stderr Note: Transient op finished successfully") == []
    assert screened(SINGULAR_LATCH, GMIN_START, *failed) == [SINGULAR_LATCH]
    assert screened(SINGULAR_LATCH, GMIN_START, *failed[:2], "stderr Note: True gmin stepping completed") == []


def test_singular_step_in_a_stepping_started_without_one_is_judged_by_its_end():
    # seen at tt on the drawn slice with pull-ups: the second operating point of a load does not
    # converge, true gmin stepping meets singular matrices and source stepping solves it
    failed = ["stderr Warning: Dynamic gmin stepping failed", "stderr Note: Starting true gmin stepping",
              SINGULAR_NOISE, "stderr Warning: singular matrix:  check node xcore.t2",
              "stderr Warning: True gmin stepping failed", "stderr Note: Starting source stepping"]
    assert screened(GMIN_START, *failed, "stderr Note: Source stepping completed") == []
    assert screened(GMIN_START, *failed) == [SINGULAR_NOISE]
    assert screened(GMIN_START, *failed, "stderr Note: Source stepping completed", SINGULAR_LATCH) == [SINGULAR_LATCH]


def test_singular_matrix_not_solved_fails():
    assert screened(SINGULAR_LATCH) == [SINGULAR_LATCH]
    assert screened(SINGULAR_NOISE, GMIN_START) == [SINGULAR_NOISE]
    assert screened(SINGULAR_LATCH, "stdout Initial Transient Solution", GMIN_START, GMIN_DONE) == [SINGULAR_LATCH]
    assert screened(GMIN_START, GMIN_DONE, SINGULAR_LATCH, "stdout time 1e-9") == [SINGULAR_LATCH]
    assert screened(SINGULAR_LATCH, SINGULAR_NOISE, GMIN_START, GMIN_DONE) == [SINGULAR_LATCH]
    assert screened("stdout Warning: singular matrix:  check node n.xcore.vtop") == []


def test_other_faults_stand_through_gmin_stepping():
    too_small = "stderr doAnalyses: TRAN:  Timestep too small; time = 1e-9, timestep = 1e-22"
    assert screened(SINGULAR_LATCH, GMIN_START, too_small, GMIN_DONE) == [too_small]


HIERARCHY = """* a slice drawn as subcircuits
.subckt comparator inp inn
xsignal_p drainp inp source vss sg13_lv_nmos w=1u l=0.2u
xload drainp clk vdd vdd sg13_lv_pmos w=1u
+ l=0.13u
xsignal_n drainn inn source vss sg13_lv_nmos w=1u l=0.2u
.ends comparator
.subckt slice inp inn q
xcomp inp inn comparator
xlatch q sg13_lv_nmos w=1u l=0.13u
.ends slice
"""

FLAT = """.SUBCKT slice inp inn q
X0 a b c d sg13_lv_pmos w=1u l=0.13u
X1 a inp c d sg13_lv_nmos w=1u l=0.13u
X2 a inn c d sg13_lv_nmos w=1u l=0.13u
X3 a q c d sg13_lv_nmos w=1u l=0.13u
.ENDS slice
"""


def test_nmos_paths_follow_the_hierarchy():
    assert ramp.nmos_paths(HIERARCHY) == ["xcomp.xsignal_p", "xcomp.xsignal_n", "xlatch"]
    assert ramp.nmos_paths(FLAT) == ["x1", "x2", "x3"]
    assert ramp.nmos_paths(FLAT, count=2) == ["x1", "x2"]


def test_draw_probes_name_three_slices():
    probes = ramp.draw_probes(FLAT)
    assert probes[0] == ("n.xcore.xslice0.x1.nsg13_lv_nmos", "delvto")
    assert probes[8] == ("n.xcore.xslice59.x3.nsg13_lv_nmos", "delvto")
    assert probes[9:] == ramp.OTHER_DRAWS


@pytest.mark.parametrize("text", ["", FLAT.replace("slice", "other"), FLAT.replace("sg13_lv_nmos", "sg13_lv_pmos")])
def test_nmos_paths_reject_a_netlist_without_the_devices(text):
    with pytest.raises(ValueError):
        ramp.nmos_paths(text)


# short deck

def test_short_core_rewires_every_slice_and_keeps_the_order():
    text = ramp.CORE.read_text()
    short = ramp.short_core(text)
    original = [line for line in text.splitlines() if line.startswith("x")]
    rewired = [line for line in short.splitlines() if line.startswith("x")]
    assert [line.split()[0] for line in rewired] == [line.split()[0] for line in original]
    for index in (0, 31, 59):
        line = next(line for line in rewired if line.startswith(f"xslice{index} "))
        assert line.split()[1:3] == [f"inp{index}", f"inn{index}"]
    assert [line for line in rewired if "voutp" in line.split()] == [line for line in original if "voutp" in line.split() and not line.startswith("xslice")]
    sources = [line.split() for line in short.splitlines() if line.startswith("voffset")]
    assert len(sources) == 2 * SLICES
    assert sources[0] == ["voffsetp0", "inp0", "voutp", "dc", "0"]
    assert sources[1] == ["voffsetn0", "voutn", "inn0", "dc", "0"]
    ends = short.splitlines().index(".ends flash_core")
    assert all(short.splitlines().index(" ".join(source)) < ends for source in sources[:2])


@pytest.mark.parametrize("edit", ["drop", "swap", "end"])
def test_short_core_rejects_a_changed_flash_core(edit):
    text = ramp.CORE.read_text()
    if edit == "drop":
        text = "\n".join(line for line in text.splitlines() if not line.startswith("xslice17 "))
    elif edit == "swap":
        text = text.replace("xslice3 voutp voutn", "xslice3 voutn voutp")
    else:
        text = text.replace(".ends flash_core", ".ends")
    with pytest.raises(ValueError):
        ramp.short_core(text)


def linear_transfer(gain=0.978, zero=1.5e-3):
    levels = ramp.TRANSFER_LEVELS
    return ramp.Transfer(levels, gain * levels + zero + 0.004 * levels ** 2)


def test_transfer_refers_an_offset_to_the_input():
    transfer = linear_transfer()
    assert transfer.zero == pytest.approx(1.5e-3)
    assert transfer.gain == pytest.approx(0.978, rel=1e-3)
    # an offset of the line difference beyond its zero-input value maps back through the gain
    for level in (-0.21, -0.05, 0.0, 0.08, 0.2):
        offset = 0.978 * level + 0.004 * level ** 2
        assert transfer.refer(offset) == pytest.approx(level, abs=20e-6)
    assert transfer.refer(np.array([-np.inf, np.inf])).tolist() == [-np.inf, np.inf]
    with pytest.raises(ValueError):
        transfer.refer(0.5)


def test_transfer_rejects_garbled_points():
    levels = ramp.TRANSFER_LEVELS
    with pytest.raises(ValueError):
        ramp.Transfer(levels, -levels)
    with pytest.raises(ValueError):
        ramp.Transfer(levels[:-1], levels)
    with pytest.raises(ValueError):
        ramp.Transfer(levels + 0.01, levels)
    with pytest.raises(ValueError):
        ramp.Transfer(levels[:2], levels[:2])


def brackets(centres, width=4e-3):
    centres = np.asarray(centres, dtype=float)
    return centres - width / 2, centres + width / 2


def test_candidates_keep_copies_that_may_be_nearest_in_both_orders():
    ideal = selection.thresholds()[:, None]
    centres = ideal + np.array([10e-3, -3e-3, 30e-3, 8e-3])
    low, high = brackets(centres)
    chosen = ramp.candidates(low, high, 2e-3)
    # copy 1 lies 1 to 5 mV off, copy 3 6 to 10 mV, copy 0 8 to 12 mV
    assert chosen[0] == [1, 3]
    swapped = ramp.candidates(low[:, ::-1], high[:, ::-1], 2e-3)
    assert swapped[0] == [2, 0]
    assert ramp.candidates(low, high, 0.0)[0] == [1]
    # two brackets that both hold the threshold rank by their centres
    low[1], high[1] = brackets(selection.thresholds()[1] + np.array([1.5e-3, -0.5e-3, 30e-3, 40e-3]))
    assert ramp.candidates(low, high, 2e-3)[1] == [1, 0]
    assert ramp.candidates(low[:, ::-1], high[:, ::-1], 2e-3)[1] == [2, 3]


def test_candidates_take_an_open_bracket_as_far():
    ideal = selection.thresholds()[:, None]
    low, high = brackets(ideal + np.array([2e-3, 40e-3, -40e-3, 9e-3]))
    low[:, 2] = -np.inf
    high[:, 1] = np.inf
    chosen = ramp.candidates(low, high, 2e-3)
    assert all(copies == [0] for copies in chosen)
    low[4], high[4] = -np.inf, np.inf
    with pytest.raises(ValueError):
        ramp.candidates(low, high, 2e-3)
    with pytest.raises(ValueError):
        ramp.candidates(low[:14], high[:14], 2e-3)
    with pytest.raises(ValueError):
        ramp.candidates(high, low, 2e-3)


def test_fine_groups_one_slice_a_tap():
    chosen = [[0]] * TAPS
    chosen[3] = [2, 1, 0]
    chosen[9] = [3, 1]
    groups = ramp.fine_groups(chosen, most=3)
    assert len(groups) == 3
    assert len(groups[0]) == TAPS and groups[1] == [slice_index(4, 1), slice_index(10, 1)] and groups[2] == [slice_index(4, 0)]
    assert ramp.fine_groups(chosen) == groups[:2]
    with pytest.raises(ValueError):
        ramp.fine_groups(chosen[:-1])
    with pytest.raises(ValueError):
        ramp.fine_groups([[]] + chosen[1:])


class ShortDie:
    """Slices with known trip points in offset; a slice that decided high trips `memory` higher on
    its next decision.  A disabled slice holds q low and keeps its history."""

    def __init__(self, trips, memory=0.0):
        self.trips = np.asarray(trips, dtype=float)
        self.memory = memory
        self.offsets = np.full(SLICES, np.nan)
        self.last = np.zeros(SLICES, dtype=int)
        self.cycle = -1
        self.phase = None
        self.cycles = Counter()
        self.extended = Counter()
        self.low_misses = 0
        self.enabled = np.zeros(SLICES, dtype=bool)

    def set_offsets(self, offsets):
        for index, offset in offsets.items():
            self.offsets[index] = offset

    def set_enables(self, enabled):
        self.enabled = np.asarray(enabled, dtype=bool)

    def fire(self, enabled, following):
        self.set_enables(enabled)
        if np.isnan(self.offsets[self.enabled]).any():
            raise ValueError("a firing slice has no offset")
        self.cycle += 1
        self.cycles[self.phase] += 1
        decided = ((self.offsets > self.trips + self.memory * self.last) & self.enabled).astype(int)
        self.last = np.where(self.enabled, decided, self.last)
        self.set_offsets(following)
        return decided


def die_offsets(seed=3, sigma=13e-3):
    random = np.random.default_rng(seed)
    transfer = linear_transfer()
    ideal = np.repeat(selection.thresholds(), COPIES)
    inputs = ideal + random.normal(0, sigma, SLICES)
    offsets = np.interp(inputs, transfer.levels, transfer.differences) - transfer.zero
    return transfer, inputs, offsets


@pytest.mark.parametrize("memory", [0.0, 3e-3])
def test_short_search_refines_the_nearest_copies(memory):
    transfer, inputs, offsets = die_offsets()
    short = ShortDie(offsets, memory)
    low, high, trips, groups = ramp.short_search(short, transfer)
    found = np.isfinite(trips)
    assert found.any(axis=1).all()
    # each refined copy to the resolution, measured after a low decision whatever the memory
    assert np.abs(trips[found] - inputs.reshape(TAPS, COPIES)[found]).max() <= 0.6e-3
    # the chosen copy is the nearest, or one within the bisection's resolution of it
    distance = np.abs(inputs.reshape(TAPS, COPIES) - selection.thresholds()[:, None])
    chosen = ramp.choose(trips)
    assert (distance[np.arange(TAPS), chosen] <= distance.min(axis=1) + 0.6e-3).all()
    assert np.count_nonzero(chosen != distance.argmin(axis=1)) <= 2
    assert ((low <= inputs.reshape(TAPS, COPIES) + 1e-12) | (memory > 0)).all()


def test_short_search_counts_its_cycles():
    transfer, inputs, offsets = die_offsets(seed=11)
    short = ShortDie(offsets)
    low, high, trips, groups = ramp.short_search(short, transfer)
    planned = ramp.plan(5, groups)
    assert short.cycles["settling"] == planned["settling"]
    assert short.cycles["coarse"] == planned["coarse"] == ramp.COARSE_STEPS * COPIES
    assert short.extended["fine"] == 0
    assert short.cycles["fine"] == planned["fine"]


def test_short_search_resolution_and_reach():
    assert 2 * ramp.COARSE_HALF / 2 ** ramp.COARSE_STEPS <= 4e-3
    width = 2 * ramp.COARSE_HALF / 2 ** ramp.COARSE_STEPS + 2 * ramp.FINE_MARGIN
    assert width / 2 ** ramp.FINE_STEPS <= 0.5e-3


def test_short_search_fails_on_a_tap_out_of_range():
    transfer, inputs, offsets = die_offsets()
    offsets[slice_index(6, 0):slice_index(7, 0)] += 0.1
    with pytest.raises(ValueError):
        ramp.short_search(ShortDie(offsets), transfer)


def test_fine_search_probes_after_a_low_decision_of_the_same_group():
    trips = np.linspace(-0.2, 0.2, SLICES)
    short = ShortDie(trips, memory=5e-3)
    history = []
    original = short.fire

    def fire(enabled, following):
        decided = original(enabled, following)
        history.append((tuple(np.nonzero(enabled)[0]), decided[enabled].tolist()))
        return decided

    short.fire = fire
    groups = [[slice_index(tap, 0) for tap in range(1, TAPS + 1)], [slice_index(3, 1), slice_index(9, 2)]]
    low, high = trips - 2e-3, trips + 2e-3
    found = ramp.fine_search(short, groups, low, high)
    assert max(abs(found[index] - trips[index]) for index in found) <= 0.5e-3
    # every probe cycle of a group follows a cycle of the same group with every slice low
    for number in range(1, len(history), 2):
        assert history[number][0] == history[number - 1][0]
        assert not any(history[number - 1][1])
    assert short.low_misses == 0


def test_plan_of_a_ramp_run():
    planned = ramp.plan(5)
    assert tuple(planned) == ramp.PHASES
    assert planned["coarse"] == 20 and planned["fine"] == 16 and planned["corner"] == 49
    assert 190 <= sum(planned.values()) <= 205
    assert ramp.plan(7)["latency"] - ramp.plan(5)["latency"] == 2


def test_corner_brackets_from_the_first_crossing_of_the_ramp():
    levels = ramp.ramp_levels()
    selected = np.array([1] * TAPS)
    calibration = selection.thresholds() + 1e-3
    decisions = np.zeros((levels.size, SLICES), dtype=int)
    for tap in range(1, TAPS + 1):
        decisions[6 * tap:, slice_index(tap, 1)] = 1
    # tap 2 toggles above its crossing, tap 3 decides 1 from the first sample, tap 4 never
    decisions[13::2, slice_index(2, 1)] = 0
    decisions[:, slice_index(3, 1)] = 1
    decisions[:, slice_index(4, 1)] = 0
    decisions[:, slice_index(5, 0)] = 1
    brackets = ramp.corner_brackets(levels, decisions, selected, calibration)
    split = (levels[1] - levels[0]) / 6
    for tap in (1, 2, 5, 15):
        low, high, steps = brackets[tap - 1]
        assert (low, high) == pytest.approx((levels[6 * tap - 1] - split, levels[6 * tap] + split))
        assert steps == ramp.CROSSING_STEPS == 3
    for tap in (3, 4):
        low, high, steps = brackets[tap - 1]
        assert (low, high) == pytest.approx((calibration[tap - 1] - ramp.DRIFT_BUDGET, calibration[tap - 1] + ramp.DRIFT_BUDGET))
        assert steps == ramp.DRIFT_STEPS


def test_crossing_bracket_resolution():
    step = ramp.ramp_levels()[1] - ramp.ramp_levels()[0]
    assert 0.8e-3 <= step / (2 ** ramp.CROSSING_STEPS - 2) <= 0.85e-3


@pytest.mark.parametrize("shift", [0.0, 0.6e-3, -0.8e-3, 3e-3])
def test_corner_search_after_the_ramp(shift):
    trips = selection.thresholds()[:, None] + np.zeros((TAPS, COPIES))
    corner = trips.copy()
    corner[:, 1] += np.linspace(-28e-3, 9e-3, TAPS)
    flash = Die(corner.copy(), corner.copy())
    selected = np.array([1] * TAPS)
    flash.set_enables(ramp.one_a_tap(selected))
    flash.phase = "warmup"
    flash.convert(ramp.ramp_levels()[0])
    levels, decisions, codes = ramp.ramp(flash, flash.latency)
    brackets = ramp.corner_brackets(levels, decisions, selected, trips[:, 1])
    # the corner search sees each trip point `shift` away from where the ramp crossed it
    flash.firing_one[[slice_index(tap, 1) for tap in range(1, TAPS + 1)]] += shift
    found = ramp.corner_trips(flash, selected, brackets)
    resolution = (brackets[0][1] - brackets[0][0]) / 2 ** ramp.CROSSING_STEPS
    assert np.abs(found - corner[:, 1] - shift).max() <= resolution / 2 + 1e-12
    # only a trip point that has left its ramp step extends its bracket
    split = resolution
    left = [not low + split < trip + shift < high - split for (low, high, _), trip in zip(brackets, corner[:, 1])]
    assert (flash.extended["corner"] > 0) == any(left)
    if shift == 0:
        assert not any(left) and flash.cycles["corner"] == ramp.plan(flash.latency)["corner"]
    if shift == 3e-3:
        assert any(left)
    # about calibration the search extends its brackets
    flash.extended.clear()
    wide = [(centre - ramp.DRIFT_BUDGET, centre + ramp.DRIFT_BUDGET, ramp.DRIFT_STEPS) for centre in trips[:, 1]]
    ramp.corner_trips(flash, selected, wide)
    assert flash.extended["corner"] > 4


def test_nodesets_hold_every_output_latch_at_q_low():
    from gieflashselect.ramp import nodesets

    drawn = nodesets(True)
    assert len(drawn) == 60
    assert drawn[0] == ".nodeset v(xcore.xslice0.xlatch_state)=1 v(xcore.xslice0.xlatch_state_b)=0"
    assert drawn[59].startswith(".nodeset v(xcore.xslice59.xlatch_state)=1")
    assert nodesets(False, slices=2) == [
        ".nodeset v(xcore.xslice0.xlatch.state)=1 v(xcore.xslice0.xlatch.state_b)=0",
        ".nodeset v(xcore.xslice1.xlatch.state)=1 v(xcore.xslice1.xlatch.state_b)=0",
    ]


class Commands:
    def __init__(self):
        self.sent = []

    def command(self, text):
        self.sent.append(text)


def enables_sent(session):
    found = {}
    for text in session.sent:
        words = text.split()
        if words[:1] == ["alter"] and words[1].startswith("venable"):
            found[int(words[1].removeprefix("venable"))] = float(words[-1])
    return found


def test_short_deck_first_pattern_disables_every_other_slice():
    session = Commands()
    short = ramp.Short(session, 1.2, 500e6, 10)
    group = ramp.copy_groups()[2]
    short.set_enables(ramp.pattern(group))
    first = enables_sent(session)
    assert sorted(first) == list(range(SLICES))
    assert {index for index, value in first.items() if value == pytest.approx(1.2)} == set(group)
    assert all(value == 0.0 for index, value in first.items() if index not in group)
    # then only the slices that change
    session.sent.clear()
    short.set_enables(ramp.pattern(ramp.copy_groups()[3]))
    second = enables_sent(session)
    assert len(second) == 2 * TAPS
    assert {index for index, value in second.items() if value > 0} == set(ramp.copy_groups()[3])
    session.sent.clear()
    short.set_enables(ramp.pattern(ramp.copy_groups()[3]))
    assert enables_sent(session) == {}
