from collections import Counter

import numpy as np
import pytest

from gieflashselect import COPIES, LSB, SLICES, TAPS, ramp, selection, slice_index, threshold


def run(trip, low, high, steps=ramp.BISECT_STEPS):
    search = ramp.Bisection(low, high, steps)
    while not search.done:
        search.update(int(search.probe > trip))
    return search.result()


def run_extended(trip, low, high):
    return ramp.refine(lambda level: int(level > trip), low, high)


@pytest.mark.parametrize("trip", [-3.3e-3, 0.0, 4.7e-3, 10.9e-3])
def test_bisection_finds_trip(trip):
    assert run(trip, -12e-3, 12e-3) == pytest.approx(trip, abs=24e-3 / 2 ** ramp.BISECT_STEPS)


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
    assert run_extended(trip, -12e-3, 12e-3) == pytest.approx(trip, abs=24e-3 / 2 ** ramp.BISECT_STEPS)


@pytest.mark.parametrize("edge", [-1, 1])
def test_bisection_extends_from_the_outermost_step(edge):
    step = 24e-3 / 2 ** ramp.BISECT_STEPS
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


def test_staircase_covers_thresholds_and_offsets():
    levels = ramp.staircase_levels()
    assert levels[0] < threshold(1) - 40e-3
    assert levels[-1] > threshold(15) + 35e-3
    assert np.allclose(np.diff(levels), ramp.STAIR_STEP)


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
    found = ramp.refine(lambda level: int(level > calibration + drift), calibration - ramp.DRIFT_BUDGET,
                        calibration + ramp.DRIFT_BUDGET, ramp.DRIFT_STEPS, ramp.DRIFT_EXTENSIONS)
    assert found - calibration == pytest.approx(drift, abs=2 * ramp.DRIFT_BUDGET / 2 ** ramp.DRIFT_STEPS)


def test_corner_bisection_resolution_and_reach():
    assert 2 * ramp.DRIFT_BUDGET / 2 ** ramp.DRIFT_STEPS <= 0.5e-3
    overlap = 2 * 2 * ramp.DRIFT_BUDGET / 2 ** ramp.DRIFT_STEPS
    reach = ramp.DRIFT_BUDGET + ramp.DRIFT_EXTENSIONS * (2 * ramp.DRIFT_BUDGET - overlap)
    assert reach > 0.04
    with pytest.raises(ValueError):
        ramp.refine(lambda level: int(level > reach + 1e-3), -ramp.DRIFT_BUDGET, ramp.DRIFT_BUDGET,
                    ramp.DRIFT_STEPS, ramp.DRIFT_EXTENSIONS)


def test_coarse_trips_centre_and_out_of_range():
    low = np.arange(SLICES) * 1e-3
    high = low + 8e-3
    low[5], high[9] = -np.inf, np.inf
    coarse = ramp.coarse_trips(low, high)
    assert coarse.shape == (TAPS, COPIES)
    assert coarse[0, 0] == pytest.approx(4e-3)
    assert coarse[14, 3] == pytest.approx(63e-3)
    assert np.isnan(coarse[1, 1]) and np.isnan(coarse[2, 1])
    assert np.count_nonzero(np.isnan(coarse)) == 2
    with pytest.raises(ValueError):
        ramp.coarse_trips(low[:-1], high[:-1])


def centred(offsets):
    return np.array([[threshold(tap) + offset for offset in offsets] for tap in range(1, TAPS + 1)])


def test_second_copies_within_margin_closest_first():
    refined = np.full((TAPS, COPIES), np.nan)
    refined[:, 0] = selection.thresholds() + 2e-3
    predicted = centred([2e-3, 30e-3, -40e-3, 50e-3])
    predicted[3, 2] = threshold(4) - 7e-3
    predicted[9, 1] = threshold(10) + 4e-3
    predicted[9, 3] = threshold(10) - 3e-3
    chosen = ramp.second_copies(predicted, refined, 6e-3, 2)
    assert chosen == [(10, 3), (4, 2)]
    assert ramp.second_copies(predicted, refined, 6e-3, 1) == [(10, 3)]
    assert ramp.second_copies(predicted, refined, 4e-3, 2) == [(10, 3)]


def test_second_copies_skip_bisected_and_out_of_range():
    refined = np.full((TAPS, COPIES), np.nan)
    refined[:, 1] = selection.thresholds() - 3e-3
    predicted = centred([np.nan, -3e-3, 1e-3, 40e-3])
    refined[6, 2] = threshold(7) + 1e-3
    chosen = ramp.second_copies(predicted, refined, 5e-3, TAPS)
    assert len(chosen) == TAPS - 1
    assert all(copy == 2 for _, copy in chosen) and 7 not in [tap for tap, _ in chosen]


def test_second_copies_need_a_bisected_copy_at_every_tap():
    refined = np.full((TAPS, COPIES), np.nan)
    refined[:14, 0] = selection.thresholds()[:14]
    with pytest.raises(ValueError):
        ramp.second_copies(centred([0, 1e-3, 2e-3, 3e-3]), refined, 5e-3, 2)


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


def die(slope, offset=0.5e-3, seed=3):
    random = np.random.default_rng(seed)
    firing_all = selection.thresholds()[:, None] + random.normal(0, 14e-3, (TAPS, COPIES))
    firing_all[14] = threshold(15) + np.array([-10.2e-3, 6.1e-3, 30e-3, -33e-3])
    residual = random.uniform(-1e-3, 1e-3, (TAPS, COPIES))
    return firing_all, firing_all + offset + slope * selection.thresholds()[:, None] + residual


def test_search_ranks_on_corrected_values():
    firing_all, firing_one = die(0.05)
    low, high, coarse, refined, fit, seconds, _ = ramp.search(Die(firing_all, firing_one))
    selected = ramp.choose(refined)
    trips = refined[np.arange(TAPS), selected]
    assert np.abs(trips - firing_one[np.arange(TAPS), selected]).max() <= 0.5e-3

    # a copy missed in the ranking is at most one staircase step nearer than the one chosen
    best = np.abs(firing_one - selection.thresholds()[:, None]).min(axis=1)
    assert (np.abs(trips - selection.thresholds()) <= best + ramp.STAIR_STEP).all()

    # at tap 15 the copy nearest on the 60-firing values is 16 mV off with 15 firing
    assert selection.nearest(coarse[14], 15) == 1
    assert selected[14] == 0
    assert fit[1] == pytest.approx(0.05, abs=0.01)
    assert fit[0] == pytest.approx(0.5e-3, abs=1.5e-3)


@pytest.mark.parametrize("slope", [-0.02, 0.0, 0.08])
def test_search_fits_the_die_not_the_prior(slope):
    firing_all, firing_one = die(slope, offset=-2e-3, seed=5)
    low, high, coarse, refined, fit, seconds, _ = ramp.search(Die(firing_all, firing_one))
    assert fit[1] == pytest.approx(slope, abs=0.01)
    selected = ramp.choose(refined)
    assert np.abs(refined[np.arange(TAPS), selected] - firing_one[np.arange(TAPS), selected]).max() <= 0.5e-3


def test_search_cycles_by_phase():
    firing_all, firing_one = die(0.03, seed=7)
    flash = Die(firing_all, firing_one)
    low, high, coarse, refined, fit, seconds, _ = ramp.search(flash)
    assert flash.cycles["staircase"] == ramp.WARMUP + ramp.STAIR_STEPS + 1
    assert flash.cycles["settling"] == ramp.SETTLE
    bisected = np.count_nonzero(~np.isnan(refined))
    assert bisected == TAPS + len(seconds) <= ramp.MOST_CANDIDATES
    stages = [len(ramp.END_TAPS), TAPS - len(ramp.END_TAPS)] + ([len(seconds)] if seconds else [])
    assert flash.cycles["calibration"] >= sum((jobs + 1) * ramp.BISECT_STEPS + 1 for jobs in stages)


def test_search_measures_trips_after_a_low_decision():
    firing_all, firing_one = die(0.03, seed=7)
    low, high, coarse, refined, fit, seconds, _ = ramp.search(Die(firing_all, firing_one, toggle=5e-3))
    done = ~np.isnan(refined)
    assert np.abs(refined[done] - firing_one[done]).max() <= 0.5e-3


def test_search_fails_on_a_tap_out_of_range():
    firing_all, firing_one = die(0.03)
    firing_all[14] = firing_one[14] = 0.3
    with pytest.raises(ValueError):
        ramp.search(Die(firing_all, firing_one))


def test_plan_is_about_350_cycles():
    planned = ramp.plan(5)
    assert tuple(planned) == ramp.PHASES
    assert 330 <= sum(planned.values()) <= 360
    assert planned["calibration"] == 3 * 5 + 1 + 14 * 5 + 1 + 3 * 5 + 1
    assert planned["corner"] == 16 * 4 + 1
    assert ramp.plan(7)["latency"] - ramp.plan(5)["latency"] == 2


def test_plan_counts_the_cycles_of_a_search():
    firing_all, firing_one = die(0.03, seed=7)
    flash = Die(firing_all, firing_one)
    low, high, coarse, refined, fit, seconds, _ = ramp.search(flash)
    planned = ramp.plan(flash.latency)
    assert flash.cycles["staircase"] == planned["staircase"]
    assert flash.cycles["settling"] == planned["settling"]
    if not flash.extended["calibration"] and len(seconds) == ramp.MOST_CANDIDATES - TAPS:
        assert flash.cycles["calibration"] == planned["calibration"]
    assert flash.cycles["calibration"] >= planned["calibration"] - (ramp.MOST_CANDIDATES - TAPS + 1) * ramp.BISECT_STEPS - 1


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

    assert abs(ramp.refine(decide, -4e-3, 12e-3) - 2e-3) > 0.5e-3


def test_search_bisects_on_the_reloaded_circuit():
    firing_all, firing_one = die(0.03, seed=7)
    staircase, calibration = Die(firing_all, firing_one), Die(firing_all, firing_one)
    found = ramp.search(staircase, lambda: calibration)
    assert found[-1] is calibration
    assert set(staircase.cycles) == {"staircase"}
    assert set(calibration.cycles) == {"settling", "calibration"}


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
