import numpy as np
import pytest

from gieflashselect import TAPS, kickback


def synthetic(peaks, residuals, cycles=2 * kickback.BLOCK + 1, period=2e-9, vdd=1.2):
    """Taps kicked at every clock edge by `peak`, decaying to `residual` at the next edge."""
    step = period / 200
    time = np.arange(0, (cycles + 0.5) * period, step)
    phase = (time - period / 4) % period
    clk = vdd / 2 * (1 + np.clip(10 * np.sin(2 * np.pi * (time - period / 4) / period), -1, 1))
    started = time >= period / 4
    quiet = 0.5 + 0.01 * np.arange(TAPS)
    table = {"time": time, "clk": clk, "vsup": np.full_like(time, vdd)}
    for tap in range(TAPS):
        rate = np.log(peaks[tap] / residuals[tap]) / period
        kick = np.where(started, peaks[tap] * np.exp(-rate * phase), 0.0)
        table[f"tap{tap + 1}"] = quiet[tap] + kick
    table["linep"] = np.full_like(time, 0.6)
    table["linen"] = np.full_like(time, 0.6)
    return table


def lines(common, difference, cycles=kickback.LINE_CYCLES + 1, period=2e-9, vdd=1.2):
    """Signal lines kicked 0.3 ns after each edge by a pulse of the given common-mode and
    differential heights, one pair of heights a cycle, with the lines 10 mV apart."""
    step = period / 400
    time = np.arange(0, (cycles + 0.5) * period, step)
    clk = vdd / 2 * (1 + np.clip(10 * np.sin(2 * np.pi * (time - period / 4) / period), -1, 1))
    cycle = np.floor((time - period / 4) / period).astype(int)
    phase = (time - period / 4) % period
    pulse = np.where(cycle >= 0, np.exp(-(((phase - 0.3e-9) / 0.05e-9) ** 2)), 0.0)
    index = np.clip(cycle, 0, len(common) - 1)
    linep = 0.605 + pulse * (np.asarray(common)[index] + np.asarray(difference)[index] / 2)
    linen = 0.595 + pulse * (np.asarray(common)[index] - np.asarray(difference)[index] / 2)
    return {"time": time, "clk": clk, "vsup": np.full_like(time, vdd), "linep": linep, "linen": linen}


def test_known_peak_and_residual():
    peaks = np.full(TAPS, 1e-3)
    residuals = np.full(TAPS, 0.1e-3)
    peaks[4], residuals[9] = 2.5e-3, 0.4e-3
    result = kickback.figures(synthetic(peaks, residuals), blocks=2)
    assert result["peak_mv"] == pytest.approx(2.5, rel=0.02)
    assert result["peak_tap"] == 5
    assert result["residual_mv"] == pytest.approx(0.4, rel=0.05)
    assert result["residual_tap"] == 10


def test_worst_tap_in_either_order():
    peaks = np.full(TAPS, 1e-3)
    residuals = np.full(TAPS, 0.1e-3)
    peaks[0], peaks[14] = 2e-3, 3e-3
    assert kickback.figures(synthetic(peaks, residuals), blocks=2)["peak_tap"] == 15
    peaks[0], peaks[14] = 3e-3, 2e-3
    assert kickback.figures(synthetic(peaks, residuals), blocks=2)["peak_tap"] == 1


def test_negative_kick_counts():
    peaks = np.full(TAPS, 1e-3)
    residuals = np.full(TAPS, 0.1e-3)
    table = synthetic(peaks, residuals)
    table["tap3"] = 2 * table["tap3"][0] - table["tap3"] * 1.5 + 0.5 * table["tap3"][0]
    assert kickback.figures(table, blocks=2)["peak_mv"] == pytest.approx(1.5, rel=0.02)


def test_short_record_fails():
    table = synthetic(np.full(TAPS, 1e-3), np.full(TAPS, 0.1e-3), cycles=30)
    with pytest.raises(Exception):
        kickback.figures(table, blocks=2)


def test_missing_tap_fails():
    with pytest.raises(ValueError):
        kickback.disturbance(np.arange(3.0), np.zeros((14, 3)), np.zeros(14), [0.0, 1.0, 2.0], 0, 1)


def test_line_kick_known_heights():
    count = kickback.LINE_CYCLES + 1
    result = kickback.line_figures(lines(np.full(count, 3e-3), np.full(count, 0.5e-3)))
    assert result["line_cm_15_mv"] == pytest.approx(3.0, rel=0.02)
    assert result["line_dm_15_mv"] == pytest.approx(0.5, rel=0.05)


def test_line_kick_common_mode_is_not_differential():
    count = kickback.LINE_CYCLES + 1
    result = kickback.line_figures(lines(np.full(count, -2e-3), np.zeros(count)))
    assert result["line_cm_15_mv"] == pytest.approx(2.0, rel=0.02)
    assert result["line_dm_15_mv"] < 0.05


def test_line_kick_worst_cycle_in_either_order():
    count = kickback.LINE_CYCLES + 1
    common = np.full(count, 1e-3)
    common[-5], common[-4] = 2e-3, 4e-3
    assert kickback.line_figures(lines(common, np.zeros(count)))["line_cm_15_mv"] == pytest.approx(4.0, rel=0.02)
    common[-5], common[-4] = 4e-3, 2e-3
    assert kickback.line_figures(lines(common, np.zeros(count)))["line_cm_15_mv"] == pytest.approx(4.0, rel=0.02)


def test_line_kick_short_record_fails():
    with pytest.raises(Exception):
        kickback.line_figures(lines(np.full(6, 1e-3), np.zeros(6), cycles=6))


def test_line_columns_missing_fails(tmp_path):
    record = tmp_path / "lines15.txt"
    record.write_text("time clk vsup linep\n0 0 1.2 0.6\n1e-9 1.2 1.2 0.6\n")
    with pytest.raises(Exception):
        kickback.records.read_table(record, ["time", "clk", "vsup", "linep", "linen"])
