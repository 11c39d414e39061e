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
    return table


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
