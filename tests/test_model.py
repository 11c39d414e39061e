import json
import math

import numpy as np
import pytest

from gieflashselect import COPIES, LSB, TAPS, characterisation, model


def quiet(**changes):
    values = dict(
        gain=1.0, gain_corner=1.0, offset_mean=0.0, offset_sigma=0.0, drift_slope=0.0, drift_mean=0.0, drift_sigma=0.0,
        pair_mean=0.0, pair_sigma=0.0, pair_drift_mean=0.0, pair_drift_sigma=0.0, span_mean=0.0,
        span_sigma=0.0, span_drift_mean=0.0, span_drift_sigma=0.0, ladder_sigma=[0.0] * TAPS,
        kick_calibration=[0.0] * TAPS, kick_corner=[0.0] * TAPS, noise_calibration=0.0, noise_corner=0.0,
        attenuation_nyquist=1.0, skew_sigma=0.0, sample_rate=500e6,
    )
    values.update(changes)
    return model.Parameters(**values).check()


def test_smallest_of_four_order_statistic():
    sigma = 12e-3
    parameters = quiet(offset_sigma=sigma)
    rng = np.random.default_rng(7)
    errors = []
    for _ in range(2000):
        calibration, _ = model.draw_die(parameters, rng)
        chosen = calibration[np.arange(TAPS), model.select(calibration)]
        errors.append(chosen - model.ideal())
    errors = np.abs(np.concatenate(errors))
    for limit in (2e-3, 5e-3, 10e-3):
        expected = model.smallest_of_four(limit, sigma)
        found = np.mean(errors <= limit)
        spread = math.sqrt(expected * (1 - expected) / errors.size)
        assert abs(found - expected) < 4 * spread


def test_smallest_of_four_known_values():
    assert model.smallest_of_four(0.0, 1.0) == 0.0
    one = math.erf(1 / math.sqrt(2))
    assert model.smallest_of_four(1.0, 1.0) == pytest.approx(1 - (1 - one) ** 4)
    assert model.smallest_of_four(2.0, 2.0) == pytest.approx(model.smallest_of_four(1.0, 1.0))


def test_offset_is_referred_through_the_gain():
    parameters = quiet(offset_mean=10e-3, gain=0.8)
    calibration, _ = model.draw_die(parameters, np.random.default_rng(1))
    assert calibration - model.ideal()[:, None] == pytest.approx(np.full((TAPS, COPIES), 12.5e-3))


def test_pair_offset_moves_trips_down():
    parameters = quiet(pair_mean=5e-3)
    calibration, _ = model.draw_die(parameters, np.random.default_rng(1))
    assert calibration - model.ideal()[:, None] == pytest.approx(np.full((TAPS, COPIES), -5e-3))


def die_at(distance, alternating=False):
    """Every copy the same distance from its threshold, above it or alternating from tap to tap."""
    signs = np.where(np.arange(TAPS) % 2 == 0, 1.0, -1.0) if alternating else np.ones(TAPS)
    trips = model.ideal() + signs * distance
    calibration = np.repeat(trips[:, None], COPIES, axis=1)
    chosen = calibration[np.arange(TAPS), model.select(model.quantised(calibration))]
    inl = model.inl_lsb(chosen)
    return inl, model.enob(chosen, model.LOW_CYCLES)


def test_die_at_seven_tenths_fails_and_at_half_passes():
    inl, low = die_at(0.7 * LSB)
    assert inl == pytest.approx(0.7, abs=0.02)
    assert not model.passes(inl, low)
    inl, low = die_at(0.5 * LSB)
    assert inl == pytest.approx(0.5, abs=0.02)
    assert low >= model.MIN_ENOB
    assert model.passes(inl, low)


def test_inl_bar_with_alternating_errors():
    inl, _ = die_at(0.7 * LSB, alternating=True)
    assert inl == pytest.approx(0.7, abs=0.02)
    assert inl > model.MAX_INL
    inl, _ = die_at(0.5 * LSB, alternating=True)
    assert inl == pytest.approx(0.5, abs=0.02)
    assert inl <= model.MAX_INL


def test_ideal_die_is_near_four_bits():
    assert model.enob(model.ideal(), model.LOW_CYCLES) == pytest.approx(4.0, abs=0.15)


def test_inl_picks_the_worst_in_both_orders():
    trips = model.ideal().copy()
    trips[0] += 0.3 * LSB
    trips[-1] -= 0.5 * LSB
    assert model.inl_lsb(trips) == pytest.approx(0.5)
    trips = model.ideal().copy()
    trips[0] -= 0.5 * LSB
    trips[-1] += 0.3 * LSB
    assert model.inl_lsb(trips) == pytest.approx(0.5)


def test_selection_picks_the_nearest_in_both_orders():
    calibration = np.repeat(model.ideal()[:, None], COPIES, axis=1)
    calibration += np.array([9e-3, -2e-3, 4e-3, -7e-3])[None, :]
    assert list(model.select(calibration)) == [1] * TAPS
    calibration = np.repeat(model.ideal()[:, None], COPIES, axis=1)
    calibration += np.array([-7e-3, 4e-3, -2e-3, 9e-3])[None, :]
    assert list(model.select(calibration)) == [2] * TAPS


def test_corner_drift_follows_the_selected_copy():
    parameters = quiet()
    calibration = np.repeat(model.ideal()[:, None], COPIES, axis=1)
    corner = {"drift": np.tile([1e-3, 2e-3, 3e-3, 4e-3], (TAPS, 1)), "pair": 1e-3, "span": 0.0}
    trips = model.corner_trips(parameters, calibration, corner, np.full(TAPS, 2))
    assert trips - model.ideal() == pytest.approx(np.full(TAPS, 2e-3))


def test_yield_counts_both_bars():
    assert model.yield_pct([0.2, 0.7, 0.2, 0.5], [3.9, 3.9, 3.5, 3.6]) == pytest.approx(50.0)


def test_quiet_dies_all_pass():
    inl, low, nyquist = model.monte_carlo(quiet(), dies=5, seed=3)
    assert np.all(inl == 0)
    assert model.yield_pct(inl, low) == 100.0
    assert np.allclose(nyquist, low, atol=0.1)


def test_wide_offsets_lower_the_yield():
    narrow = model.monte_carlo(quiet(offset_sigma=10e-3), dies=200, seed=3)
    wide = model.monte_carlo(quiet(offset_sigma=40e-3), dies=200, seed=3)
    assert model.yield_pct(*wide[:2]) < model.yield_pct(*narrow[:2])


def test_skew_and_attenuation_cost_enob_near_nyquist():
    _, low, nyquist = model.monte_carlo(quiet(skew_sigma=40e-12, attenuation_nyquist=0.9), dies=20, seed=3)
    assert np.median(nyquist) < np.median(low) - 0.1


def test_ramp_agreement_known_answer():
    trips = model.ideal()
    levels = np.linspace(-9 * LSB, 9 * LSB, 100)
    codes = model.convert(levels, trips)
    assert model.ramp_agreement(levels, codes, trips) == (100.0, 0)
    codes = codes.copy()
    codes[:4] += 1
    codes[10] -= 2
    match, difference = model.ramp_agreement(levels, codes, trips)
    assert match == pytest.approx(95.0)
    assert difference == 2


def test_ramp_agreement_needs_equal_records():
    with pytest.raises(ValueError):
        model.ramp_agreement([0.0, 0.1], [3], model.ideal())
    with pytest.raises(ValueError):
        model.ramp_agreement([], [], model.ideal())


def test_parameters_round_trip(tmp_path):
    path = tmp_path / "parameters.json"
    model.write_parameters(path, quiet(offset_sigma=11e-3))
    assert model.read_parameters(path).offset_sigma == pytest.approx(11e-3)


def test_missing_parameter_fails(tmp_path):
    path = tmp_path / "parameters.json"
    model.write_parameters(path, quiet())
    values = json.loads(path.read_text())
    del values["pair_sigma"]
    path.write_text(json.dumps(values))
    with pytest.raises(ValueError):
        model.read_parameters(path)


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text('{"gain": 0.97, "offset_sigma": ')
    with pytest.raises(ValueError):
        model.read_parameters(path)
    with pytest.raises(FileNotFoundError):
        model.read_parameters(tmp_path / "absent.json")


def test_wrong_parameter_values_fail(tmp_path):
    with pytest.raises(ValueError):
        quiet(offset_sigma=-1e-3)
    with pytest.raises(ValueError):
        quiet(ladder_sigma=[0.0] * (TAPS - 1))
    with pytest.raises(ValueError):
        quiet(gain=float("nan"))
    path = tmp_path / "parameters.json"
    model.write_parameters(path, quiet())
    values = json.loads(path.read_text())
    values["spare"] = 1.0
    path.write_text(json.dumps(values))
    with pytest.raises(ValueError):
        model.read_parameters(path)


def kick_record(tap_kick, line_kick, cycles=6, period=2e-9, vdd=1.2, line_common=0.0):
    """Taps stepped by their own kicks and the lines by the given differential and common-mode kicks 0.05 ns after each edge, back before
    the next one; the clock rises at a quarter period."""
    time = np.arange(0, (cycles + 0.25) * period, 5e-12)
    clk = np.where((time - period / 4) % period < period / 2, vdd, 0.0) * (time >= period / 4)
    phase = (time - period / 4) % period
    on = ((phase > 0.05e-9) & (phase < 1.0e-9) & (time >= period / 4)).astype(float)
    taps = np.array([0.2 + model.ideal()[tap] / 2 + on * tap_kick[tap] for tap in range(TAPS)])
    linep = 0.6 + on * (line_common + line_kick / 2)
    linen = 0.6 + on * (line_common - line_kick / 2)
    return time, clk, (linep, linen), taps


def test_kick_shift_known_answer_and_sign():
    tap_kick = np.zeros(TAPS)
    tap_kick[-1] = 2e-3
    time, clk, lines, taps = kick_record(tap_kick, 0.0)
    shifts = characterisation.kick_shift(time, clk, lines, taps, 1.2, 0.5, 0.0)
    # the pair of tap 15 and tap 1 moves by +2 mV at tap 15 and -2 mV at tap 1
    assert shifts[-1] == pytest.approx(4e-3, rel=0.02)
    assert shifts[0] == pytest.approx(-4e-3, rel=0.02)
    assert np.abs(shifts[1:-1]).max() < 1e-6
    time, clk, lines, taps = kick_record(np.zeros(TAPS), 1e-3)
    shifts = characterisation.kick_shift(time, clk, lines, taps, 1.2, 1.0, 0.0)
    assert shifts == pytest.approx(np.full(TAPS, -1e-3), rel=0.02)


def test_kick_shift_common_mode_scales_the_threshold():
    # a signal pair's common mode raised by 10 mV at 2 per volt raises its gm by 2%, so every
    # threshold comes 2% nearer the centre
    time, clk, lines, taps = kick_record(np.zeros(TAPS), 0.0, line_common=10e-3)
    shifts = characterisation.kick_shift(time, clk, lines, taps, 1.2, 1.0, 2.0)
    assert shifts == pytest.approx(-0.02 * model.ideal(), rel=0.02, abs=1e-9)


def test_kick_shift_needs_its_edges():
    time, clk, lines, taps = kick_record(np.zeros(TAPS), 0.0, cycles=2)
    with pytest.raises(Exception):
        characterisation.kick_shift(time, clk, lines, taps, 1.2, 1.0, 0.0)


def test_branch_skew_ignores_branch_means():
    edges = np.repeat([1e-9, 1.1e-9, 1.2e-9], [14, 13, 13])
    assert characterisation.branch_skew(edges) == pytest.approx(0.0, abs=1e-18)
    edges = edges + np.tile([1e-12, -1e-12], 20)
    assert characterisation.branch_skew(edges) == pytest.approx(1e-12, rel=0.1)
    with pytest.raises(ValueError):
        characterisation.branch_skew(edges[:-1])


def buffer_record(gain, pair, span_error, copies=2):
    """Lines and taps of buffer copies with a known gain, pair offset and span error."""
    sweep = characterisation.SWEEP
    vod = gain * (sweep + pair)
    vod = np.repeat(vod[None, :], copies, axis=0)
    ideal = model.ideal()
    differences = gain * ideal * (1 + span_error)
    taps = np.zeros((copies, TAPS, sweep.size))
    taps += (0.2 + differences / 2)[None, :, None]
    level = np.full((copies, sweep.size), 0.4)
    return sweep, vod, taps, level + 0.1, level - 0.1, level + vod / 2, level - vod / 2


def test_buffer_terms_known_answer():
    sweep, vod, taps, top, bottom, voutp, voutn = buffer_record(0.97, 2e-3, 0.01)
    terms = characterisation.buffer_terms(sweep, vod, taps, top, bottom, voutp, voutn)
    for copy in terms:
        assert copy["gain"] == pytest.approx(0.97, rel=1e-6)
        assert copy["pair"] == pytest.approx(2e-3, rel=1e-4)
        # a span 1% long puts the end taps 1% of 7 LSB out
        assert copy["span"] == pytest.approx(0.01 * 7 * LSB, rel=1e-3)
        assert np.abs(copy["residual"]).max() < 1e-9
    sweep, vod, taps, top, bottom, voutp, voutn = buffer_record(0.97, -2e-3, -0.01)
    copy = characterisation.buffer_terms(sweep, vod, taps, top, bottom, voutp, voutn)[0]
    assert copy["pair"] == pytest.approx(-2e-3, rel=1e-4)
    assert copy["span"] == pytest.approx(-0.01 * 7 * LSB, rel=1e-3)


def test_buffer_terms_need_a_monotone_output():
    sweep, vod, taps, top, bottom, voutp, voutn = buffer_record(0.97, 0.0, 0.0)
    vod[0, 10] = vod[0, 12]
    with pytest.raises(ValueError):
        characterisation.buffer_terms(sweep, vod, taps, top, bottom, voutp, voutn)


def test_ladder_residuals_known_answer():
    top, bottom = 0.45, 0.15
    taps = bottom + (top - bottom) * np.arange(1, TAPS + 1) / 16
    taps = np.repeat(taps[None, :], 2, axis=0)
    assert np.abs(characterisation.ladder_residuals(taps, top, bottom)).max() < 1e-12
    taps[1, 0] += 1e-3
    residual = characterisation.ladder_residuals(taps, top, bottom)
    assert residual[1, 0] == pytest.approx(1e-3)
    assert residual[1, -1] == pytest.approx(-1e-3)


def test_noise_deck_takes_the_comparator_sizes():
    devices = characterisation.input_devices()
    assert len(devices) == 8
    assert sum(" inp " in line for line in devices) == 2
    assert all("sg13_lv_nmos w=" in line and ";" not in line for line in devices)


def test_drift_fit_known_slope_in_both_signs():
    offsets = np.linspace(-20e-3, 20e-3, 40)
    wobble = np.tile([1e-3, -1e-3], 20)
    slope, spread = characterisation.drift_fit(offsets, 0.2 * offsets + wobble + 0.5e-3)
    assert slope == pytest.approx(0.2, abs=0.01)
    assert spread == pytest.approx(1e-3, rel=0.05)
    slope, _ = characterisation.drift_fit(offsets, -0.2 * offsets + wobble)
    assert slope == pytest.approx(-0.2, abs=0.01)
    with pytest.raises(ValueError):
        characterisation.drift_fit(offsets, offsets[:-1])


def test_drift_follows_the_offset_with_its_slope():
    parameters = quiet(offset_sigma=10e-3, drift_slope=0.25)
    calibration, corner = model.draw_die(parameters, np.random.default_rng(2))
    offsets = calibration - model.ideal()[:, None]
    assert corner["drift"] == pytest.approx(0.25 * offsets)
