import numpy as np
import pytest

from gieflashselect import TAPS, kickback, records

PERIOD = 2e-9
TAU = 5e-9
BLOCK = int(np.ceil(kickback.SETTLING * TAU / PERIOD)) + kickback.MEASURED + 1
LINE_BLOCK = kickback.LINE_LEAD + kickback.MEASURED


def clock(time, vdd=1.2, period=PERIOD):
    return vdd / 2 * (1 + np.clip(10 * np.sin(2 * np.pi * (time - period / 4) / period), -1, 1))


def line_pulse(phase):
    """Kick of unit height 0.3 ns after the edge, 0.05 ns wide."""
    return np.exp(-(((phase - 0.3e-9) / 0.05e-9) ** 2))


def synthetic(peaks, residuals, block=BLOCK, scale=(1.0, 1.0), period=PERIOD, vdd=1.2, line=(4e-3, 0.2e-3)):
    """Two blocks with the input stepping 0.3 period after edge `block`; every tap is kicked at
    each edge by its peak times the block's scale, decaying to its residual times the scale at
    the next edge, and the signal lines by a pulse of common-mode and differential heights
    `line` times the scale."""
    step = period / 200
    time = np.arange(0, (2 * block + 0.5) * period, step)
    phase = (time - period / 4) % period
    started = time >= period / 4
    change = (block + 0.3) * period
    factor = np.where(time < change, scale[0], scale[1])
    quiet = 0.5 + 0.01 * np.arange(TAPS)
    table = {"time": time, "clk": clock(time, vdd, period), "vsup": np.full_like(time, vdd)}
    table["vin"] = np.interp(time, [0, change, change + 50e-12, time[-1]], [7.8e-3, 7.8e-3, 117.2e-3, 117.2e-3])
    for tap in range(TAPS):
        rate = np.log(peaks[tap] / residuals[tap]) / period
        kick = np.where(started, factor * peaks[tap] * np.exp(-rate * phase), 0.0)
        table[f"tap{tap + 1}"] = quiet[tap] + kick
    pulse = np.where(started, factor * line_pulse(phase), 0.0)
    table["linep"] = 0.605 + pulse * (line[0] + line[1] / 2)
    table["linen"] = 0.595 + pulse * (line[0] - line[1] / 2)
    return table


def lines(common, difference, cycles=LINE_BLOCK, period=PERIOD, vdd=1.2):
    """Signal lines kicked 0.3 ns after each edge by a pulse of the given common-mode and
    differential heights, one pair of heights a cycle, with the lines 10 mV apart."""
    step = period / 400
    time = np.arange(0, (cycles + 0.5) * period, step)
    cycle = np.floor((time - period / 4) / period).astype(int)
    phase = (time - period / 4) % period
    pulse = np.where(cycle >= 0, line_pulse(phase), 0.0)
    index = np.clip(cycle, 0, len(common) - 1)
    linep = 0.605 + pulse * (np.asarray(common)[index] + np.asarray(difference)[index] / 2)
    linen = 0.595 + pulse * (np.asarray(common)[index] - np.asarray(difference)[index] / 2)
    return {"time": time, "clk": clock(time, vdd, period), "vsup": np.full_like(time, vdd), "linep": linep, "linen": linen}


def ladder(tau, step_at=5e-9, stop=165e-9):
    """Centre tap after a 50 mV step: the slowest mode and a third mode nine times faster."""
    time = np.arange(0, stop + 0.25e-9, 0.5e-9)
    after = np.clip(time - step_at, 0, None)
    wave = 0.2 + np.where(time >= step_at, 0.05 * (1 - 1.27 * np.exp(-after / tau) + 0.42 * np.exp(-9 * after / tau)), 0.0)
    return time, wave


def test_time_constant_known_answer():
    for tau in (43e-9, 59e-9):
        assert kickback.time_constant(*ladder(tau)) == pytest.approx(tau, rel=0.003)


def test_time_constant_ignores_the_final_level():
    time, wave = ladder(50e-9)
    assert kickback.time_constant(time, 0.7 - wave) == pytest.approx(50e-9, rel=0.003)


def test_time_constant_of_a_growing_or_flat_wave_fails():
    time, wave = ladder(50e-9)
    with pytest.raises(records.RecordError):
        kickback.time_constant(time, np.exp(time / 50e-9))
    with pytest.raises(records.RecordError):
        kickback.time_constant(time, np.full_like(time, 0.2))
    with pytest.raises(records.RecordError):
        kickback.time_constant(time, wave + 5e-3 * np.sin(2 * np.pi * time / 7e-9))


def test_time_constant_of_two_modes_fails():
    time, wave = ladder(50e-9)
    with pytest.raises(records.RecordError):
        kickback.time_constant(time, wave + 0.05 * np.exp(-np.clip(time - 5e-9, 0, None) / 20e-9))


def test_time_constant_of_a_short_record_fails():
    with pytest.raises(records.RecordError):
        kickback.time_constant(*ladder(50e-9, stop=150e-9))


def test_input_step_found_once():
    table = synthetic(np.full(TAPS, 1e-3), np.full(TAPS, 0.1e-3))
    assert kickback.input_step(table["time"], table["vin"]) == pytest.approx((BLOCK + 0.3) * PERIOD + 25e-12, abs=2e-12)
    with pytest.raises(records.RecordError):
        kickback.input_step(table["time"], np.full_like(table["time"], 7.8e-3))
    back = np.where(table["time"] > (BLOCK + 5) * PERIOD, 7.8e-3, table["vin"])
    with pytest.raises(records.RecordError):
        kickback.input_step(table["time"], back)


def test_measured_cycles_are_the_last_of_each_block():
    table = synthetic(np.full(TAPS, 1e-3), np.full(TAPS, 0.1e-3))
    edges, windows = kickback.blocks(table)
    assert [window[:2] for window in windows] == [(BLOCK - kickback.MEASURED, BLOCK), (2 * BLOCK - kickback.MEASURED, 2 * BLOCK)]
    assert windows[0][2] == pytest.approx((BLOCK - kickback.MEASURED) * PERIOD, abs=1e-12)
    assert windows[1][2] == pytest.approx((BLOCK - kickback.MEASURED - 0.05) * PERIOD - 25e-12, abs=2e-12)


def test_known_peak_and_residual():
    peaks = np.full(TAPS, 1e-3)
    residuals = np.full(TAPS, 0.1e-3)
    peaks[4], residuals[9] = 2.5e-3, 0.4e-3
    result = kickback.figures(synthetic(peaks, residuals), TAU)
    assert result["peak_mv"] == pytest.approx(2.5, rel=0.02)
    assert result["peak_tap"] == 5
    assert result["residual_mv"] == pytest.approx(0.4, rel=0.05)
    assert result["residual_tap"] == 10
    assert result["settling_taus_first"] == pytest.approx((BLOCK - kickback.MEASURED) * PERIOD / TAU, rel=1e-6)
    assert result["settling_taus_second"] == pytest.approx(((BLOCK - kickback.MEASURED - 0.05) * PERIOD - 25e-12) / TAU, rel=1e-3)


def test_worst_tap_in_either_order():
    peaks = np.full(TAPS, 1e-3)
    residuals = np.full(TAPS, 0.1e-3)
    peaks[0], peaks[14] = 2e-3, 3e-3
    assert kickback.figures(synthetic(peaks, residuals), TAU)["peak_tap"] == 15
    peaks[0], peaks[14] = 3e-3, 2e-3
    assert kickback.figures(synthetic(peaks, residuals), TAU)["peak_tap"] == 1


def test_worst_block_in_either_order():
    peaks = np.full(TAPS, 1e-3)
    residuals = np.full(TAPS, 0.1e-3)
    for scale in ((1.0, 1.6), (1.6, 1.0)):
        result = kickback.figures(synthetic(peaks, residuals, scale=scale), TAU)
        assert result["peak_mv"] == pytest.approx(1.6, rel=0.02)
        assert result["residual_mv"] == pytest.approx(0.16, rel=0.05)
        assert result["line_cm_60_mv"] == pytest.approx(6.4, rel=0.02)
        assert result["line_dm_60_mv"] == pytest.approx(0.32, rel=0.02)


def test_line_kick_of_all_copies_known_heights():
    result = kickback.figures(synthetic(np.full(TAPS, 1e-3), np.full(TAPS, 0.1e-3), line=(9e-3, -0.5e-3)), TAU)
    assert result["line_cm_60_mv"] == pytest.approx(9.0, rel=0.02)
    assert result["line_dm_60_mv"] == pytest.approx(0.5, rel=0.02)


def test_negative_kick_counts():
    peaks = np.full(TAPS, 1e-3)
    residuals = np.full(TAPS, 0.1e-3)
    table = synthetic(peaks, residuals)
    table["tap3"] = 2 * table["tap3"][0] - table["tap3"] * 1.5 + 0.5 * table["tap3"][0]
    assert kickback.figures(table, TAU)["peak_mv"] == pytest.approx(1.5, rel=0.02)


def test_block_shorter_than_three_time_constants_fails():
    table = synthetic(np.full(TAPS, 1e-3), np.full(TAPS, 0.1e-3))
    _, windows = kickback.blocks(table)
    longest = min(window[2] for window in windows) / kickback.SETTLING
    kickback.figures(table, 0.99 * longest)
    with pytest.raises(records.RecordError):
        kickback.figures(table, 1.01 * longest)


@pytest.mark.parametrize("short", ["first", "second"])
def test_either_short_block_fails(short):
    peaks, residuals = np.full(TAPS, 1e-3), np.full(TAPS, 0.1e-3)
    table = synthetic(peaks, residuals, block=BLOCK + 4)
    end = table["time"][-1]
    if short == "first":
        change = (BLOCK - 2 + 0.3) * PERIOD
        table["vin"] = np.interp(table["time"], [0, change, change + 50e-12, end], [7.8e-3, 7.8e-3, 117.2e-3, 117.2e-3])
    else:
        change = (BLOCK + 12 + 0.3) * PERIOD
        table["vin"] = np.interp(table["time"], [0, change, change + 50e-12, end], [7.8e-3, 7.8e-3, 117.2e-3, 117.2e-3])
    with pytest.raises(records.RecordError):
        kickback.figures(table, TAU)


def test_short_record_fails():
    table = synthetic(np.full(TAPS, 1e-3), np.full(TAPS, 0.1e-3), block=3)
    with pytest.raises(records.RecordError):
        kickback.figures(table, TAU)


def test_missing_tap_fails():
    with pytest.raises(ValueError):
        kickback.disturbance(np.arange(3.0), np.zeros((14, 3)), np.zeros(14), [0.0, 1.0, 2.0], 0, 1)


def test_line_kick_known_heights():
    count = LINE_BLOCK + 1
    result = kickback.line_figures(lines(np.full(count, 3e-3), np.full(count, 0.5e-3)), TAU)
    assert result["line_cm_15_mv"] == pytest.approx(3.0, rel=0.02)
    assert result["line_dm_15_mv"] == pytest.approx(0.5, rel=0.05)


def test_line_block_length():
    count = LINE_BLOCK + 1
    result = kickback.line_figures(lines(np.full(count, 3e-3), np.zeros(count)), TAU)
    assert result["line_cycles"] == LINE_BLOCK
    assert result["line_taus"] == pytest.approx(LINE_BLOCK * PERIOD / TAU, rel=1e-6)
    longer = kickback.line_figures(lines(np.full(count + 3, 3e-3), np.zeros(count + 3), cycles=LINE_BLOCK + 3), 2 * TAU)
    assert longer["line_cycles"] == LINE_BLOCK + 3
    assert longer["line_taus"] == pytest.approx((LINE_BLOCK + 3) * PERIOD / (2 * TAU), rel=1e-6)


def test_line_kick_common_mode_is_not_differential():
    count = LINE_BLOCK + 1
    result = kickback.line_figures(lines(np.full(count, -2e-3), np.zeros(count)), TAU)
    assert result["line_cm_15_mv"] == pytest.approx(2.0, rel=0.02)
    assert result["line_dm_15_mv"] < 0.05


def test_line_kick_worst_cycle_in_either_order():
    count = LINE_BLOCK + 1
    common = np.full(count, 1e-3)
    common[-3], common[-2] = 2e-3, 4e-3
    assert kickback.line_figures(lines(common, np.zeros(count)), TAU)["line_cm_15_mv"] == pytest.approx(4.0, rel=0.02)
    common[-3], common[-2] = 4e-3, 2e-3
    assert kickback.line_figures(lines(common, np.zeros(count)), TAU)["line_cm_15_mv"] == pytest.approx(4.0, rel=0.02)


def test_line_kick_before_the_measured_cycles_is_not_counted():
    count = LINE_BLOCK + 1
    common = np.full(count, 1e-3)
    common[LINE_BLOCK - kickback.MEASURED - 1] = 5e-3
    assert kickback.line_figures(lines(common, np.zeros(count)), TAU)["line_cm_15_mv"] == pytest.approx(1.0, rel=0.02)


def test_line_block_shorter_than_its_lead_fails():
    count = LINE_BLOCK + 1
    kickback.line_figures(lines(np.full(count, 1e-3), np.zeros(count)), TAU)
    with pytest.raises(records.RecordError):
        kickback.line_figures(lines(np.full(count, 1e-3), np.zeros(count), cycles=LINE_BLOCK - 1), TAU)


def test_line_block_needs_no_ladder_settling():
    count = LINE_BLOCK + 1
    result = kickback.line_figures(lines(np.full(count, 1e-3), np.zeros(count)), 50e-9)
    assert result["line_taus"] < 1


def test_line_kick_short_record_fails():
    with pytest.raises(records.RecordError):
        kickback.line_figures(lines(np.full(6, 1e-3), np.zeros(6), cycles=3), TAU)


def usage_text(iterations=52000, accepted=12000, rejected=4100, seconds=1500.25):
    return (f"Transient iterations = {iterations}\n\nAccepted timepoints = {accepted}\n\n"
            f"Rejected timepoints = {rejected}\n\nTransient analysis time = {seconds}\n")


def test_usage_known_counts(tmp_path):
    path = tmp_path / "usage.txt"
    path.write_text(usage_text())
    assert kickback.usage(path) == {"iterations": 52000, "accepted": 12000, "rejected": 4100, "seconds": 1500.25}


@pytest.mark.parametrize("text", [
    "",
    usage_text().replace("Accepted timepoints = 12000\n", ""),
    usage_text(accepted="12x00"),
    usage_text() + "Transient analysis time\n",
    usage_text(accepted=0),
])
def test_usage_missing_or_garbled_fails(tmp_path, text):
    path = tmp_path / "usage.txt"
    path.write_text(text)
    with pytest.raises(records.RecordError):
        kickback.usage(path)
    with pytest.raises(records.RecordError):
        kickback.usage(tmp_path / "none.txt")


def write(path, table):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def records_of_a_run(folder, tau=50e-9, ladder_record=True):
    block = int(np.ceil(kickback.SETTLING * tau / PERIOD)) + kickback.MEASURED + 1
    write(folder / kickback.RECORD, synthetic(np.full(TAPS, 1e-3), np.full(TAPS, 0.1e-3), block=block))
    write(folder / kickback.LINES, lines(np.full(LINE_BLOCK + 1, 2e-3), np.zeros(LINE_BLOCK + 1)))
    (folder / kickback.LINE_USAGE).write_text(usage_text(accepted=1980, seconds=180.5))
    (folder / kickback.TAP_USAGE).write_text(usage_text(accepted=80 * (2 * block + 0.5), seconds=1300))
    if ladder_record:
        time, wave = ladder(tau)
        write(folder / kickback.LADDER, {"time": time, "tap": wave})
    return block


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    block = records_of_a_run(tmp_path)
    assert kickback.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["cycles"]) == pytest.approx(LINE_BLOCK + 0.5 + 2 * block + 0.5, abs=0.01)
    assert float(printed["ladder_tau_ns"]) == pytest.approx(50, rel=0.003)
    assert float(printed["line_cm_15_mv"]) == pytest.approx(2.0, rel=0.02)
    assert float(printed["line_cycles"]) == LINE_BLOCK
    assert float(printed["line_taus"]) == pytest.approx(LINE_BLOCK * PERIOD / 50e-9, rel=0.003)
    assert float(printed["peak_mv"]) == pytest.approx(1.0, rel=0.02)
    assert float(printed["settling_taus_first"]) >= kickback.SETTLING
    assert float(printed["settling_taus_second"]) >= kickback.SETTLING
    assert float(printed["line_points_per_cycle"]) == pytest.approx(1980 / (LINE_BLOCK + 0.5), rel=1e-3)
    assert float(printed["tap_points_per_cycle"]) == pytest.approx(80, rel=1e-3)
    assert float(printed["line_cpu_s"]) == pytest.approx(180.5)
    assert float(printed["tap_cpu_s"]) == pytest.approx(1300)
    assert float(printed["line_cm_60_mv"]) == pytest.approx(4.0, rel=0.02)
    assert float(printed["line_dm_60_mv"]) == pytest.approx(0.2, rel=0.02)


def test_main_without_the_ladder_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    records_of_a_run(tmp_path, ladder_record=False)
    assert kickback.main() != 0


@pytest.mark.parametrize("name", [kickback.LINE_USAGE, kickback.TAP_USAGE, kickback.LINES])
def test_main_without_a_record_of_a_run_fails(tmp_path, monkeypatch, name):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    records_of_a_run(tmp_path)
    (tmp_path / name).unlink()
    assert kickback.main() != 0


def test_main_with_a_garbled_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    records_of_a_run(tmp_path)
    text = (tmp_path / kickback.RECORD).read_text().splitlines()
    text[5] = text[5].replace("e", "x", 1)
    (tmp_path / kickback.RECORD).write_text("\n".join(text) + "\n")
    assert kickback.main() != 0


def test_main_with_a_short_line_block_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    records_of_a_run(tmp_path)
    write(tmp_path / kickback.LINES, lines(np.full(LINE_BLOCK, 2e-3), np.zeros(LINE_BLOCK), cycles=LINE_BLOCK - 1))
    assert kickback.main() != 0


def test_main_with_a_ladder_too_slow_for_the_blocks_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    records_of_a_run(tmp_path)
    time, wave = ladder(60e-9)
    write(tmp_path / kickback.LADDER, {"time": time, "tap": wave})
    assert kickback.main() != 0
