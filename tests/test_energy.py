import numpy as np
import pytest

from gieflashselect import energy, records

PERIOD = 2e-9
VDD = 1.32
FIRST_EDGE = 0.55e-9
CHARGES = {
    "i_slice_enabled": 100e-15,
    "i_slice_disabled": 1.5e-15,
    "i_drive_enabled": 62e-15,
    "i_drive_disabled": 61.5e-15,
    "i_drive_reference": 60e-15,
}
DELAYS = {"q_enabled": 0.31e-9, "q_low": 0.29e-9, "q_high": 0.33e-9}
SPINE = 0.13e-9
EARLIEST_DELAY = 0.4


def record(charges=CHARGES, delays=DELAYS, start_up=20e-15, skew=8e-12, spine=SPINE):
    """Each supply draws its charge in one pulse at every clock edge, more at the first two; the
    enabled branch follows the clk pin by spine and the ends branch by spine plus skew."""
    time = np.arange(0, 8.2 * PERIOD, 2e-12)

    def step(at):
        return np.clip((time - at) / 20e-12 + 0.5, 0, 1)

    edges = FIRST_EDGE + PERIOD * np.arange(8)
    table = {"time": time, "vsup": np.full_like(time, VDD)}
    table["pin"] = VDD * sum(step(edge - spine) - step(edge - spine + PERIOD / 2) for edge in edges)
    table["clk_enabled"] = VDD * sum(step(edge) - step(edge + PERIOD / 2) for edge in edges)
    table["clk_ends"] = VDD * sum(step(edge + skew) - step(edge + skew + PERIOD / 2) for edge in edges)
    width = 30e-12
    for name, charge in charges.items():
        pulses = sum((charge + (start_up if index < 2 else 0)) * np.exp(-0.5 * ((time - edge - 0.1e-9) / width) ** 2) for index, edge in enumerate(edges))
        table[name] = -pulses / (np.sqrt(2 * np.pi) * width)
    for name, delay in delays.items():
        shift = delay + (skew if name != "q_enabled" else 0)
        toggled = sum((-1) ** index * step(edge + shift) for index, edge in enumerate(edges))
        table[name] = VDD * (1 - toggled if name == "q_high" else toggled)
    return table


def test_known_energies():
    result = energy.figures(record(), EARLIEST_DELAY)
    enabled = VDD * (100 + 62 - 60)
    disabled = VDD * (1.5 + 61.5 - 60)
    assert result["enabled_fj"] == pytest.approx(enabled, rel=1e-3)
    assert result["disabled_fj"] == pytest.approx(disabled, rel=1e-3)
    assert result["clock_input_fj"] == pytest.approx(VDD * 1.5, rel=1e-3)
    assert result["disabled_pct"] == pytest.approx(100 * disabled / enabled, rel=1e-3)
    assert result["q_earliest_ns"] == pytest.approx(0.29, abs=0.002)
    assert result["spine_ns"] == pytest.approx(0.13, abs=0.002)
    assert result["q_pin_earliest_ns"] == pytest.approx(0.428, abs=0.002)
    assert result["earliest_margin_ns"] == pytest.approx(0.028, abs=0.002)


def test_early_q_gives_a_negative_margin():
    result = energy.figures(record(), 0.5)
    assert result["earliest_margin_ns"] == pytest.approx(-0.072, abs=0.002)


@pytest.mark.parametrize("low, high", [(0.27e-9, 0.35e-9), (0.35e-9, 0.27e-9)])
def test_earliest_in_either_order(low, high):
    result = energy.figures(record(delays={"q_enabled": 0.31e-9, "q_low": low, "q_high": high}), EARLIEST_DELAY)
    assert result["q_earliest_ns"] == pytest.approx(0.27, abs=0.002)
    assert result["q_pin_earliest_ns"] == pytest.approx(0.408, abs=0.002)


def test_earliest_from_the_pin_counts_each_branch_spine():
    # the enabled slice is later after its own clock but earlier after the pin
    result = energy.figures(record(delays={"q_enabled": 0.30e-9, "q_low": 0.295e-9, "q_high": 0.33e-9}, skew=20e-12), EARLIEST_DELAY)
    assert result["q_earliest_ns"] == pytest.approx(0.295, abs=0.002)
    assert result["q_pin_earliest_ns"] == pytest.approx(0.43, abs=0.002)


def test_slice_clock_ahead_of_its_pin_fails():
    with pytest.raises(records.RecordError, match="after its clk pin"):
        energy.figures(record(spine=-0.05e-9), EARLIEST_DELAY)


def test_pin_without_edges_fails():
    table = record()
    table["pin"] = np.zeros_like(table["pin"])
    with pytest.raises(records.RecordError, match="pin"):
        energy.figures(table, EARLIEST_DELAY)


def test_earliest_on_the_enabled_slice():
    result = energy.figures(record(delays={"q_enabled": 0.22e-9, "q_low": 0.3e-9, "q_high": 0.3e-9}), EARLIEST_DELAY)
    assert result["q_earliest_ns"] == pytest.approx(0.22, abs=0.002)


def test_late_change_within_the_period():
    result = energy.figures(record(delays={"q_enabled": 1.3e-9, "q_low": 1.45e-9, "q_high": 1.2e-9}), EARLIEST_DELAY)
    assert result["q_earliest_ns"] == pytest.approx(1.2, abs=0.002)


def test_current_of_the_wrong_sign_fails():
    table = record()
    table["i_slice_enabled"] = -table["i_slice_enabled"]
    with pytest.raises(ValueError, match="positive"):
        energy.figures(table, EARLIEST_DELAY)


def test_q_that_does_not_change_fails():
    table = record()
    table["q_low"] = np.where(table["time"] > FIRST_EDGE + 4.2 * PERIOD, table["q_low"][np.searchsorted(table["time"], FIRST_EDGE + 4.2 * PERIOD)], table["q_low"])
    with pytest.raises(records.RecordError, match="q_low"):
        energy.figures(table, EARLIEST_DELAY)


def test_short_record_fails():
    table = {name: column[: column.size // 3] for name, column in record().items()}
    with pytest.raises(records.RecordError):
        energy.figures(table, EARLIEST_DELAY)


def test_missing_or_garbled_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert energy.main() != 0
    (tmp_path / energy.RECORD).write_text(" time vsup\n 0 1.32\n 1e-9 x\n")
    assert energy.main() != 0


def test_unreadable_constraints_fail(tmp_path, monkeypatch, capsys):
    table = record()
    names = list(table)
    lines = [" ".join(names)] + [" ".join(f"{table[name][index]:.10e}" for name in names) for index in range(table["time"].size)]
    (tmp_path / energy.RECORD).write_text("\n".join(lines) + "\n")
    (tmp_path / "usage.txt").write_text("Transient analysis time = 4.2\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(energy.flow, "q_input_delays", lambda: {"min": EARLIEST_DELAY, "max": 1.7})
    assert energy.main() == 0
    assert "earliest_margin_ns" in capsys.readouterr().out

    def unreadable():
        raise energy.flow.FlowError("decoder.sdc: no -min input delay of q")

    monkeypatch.setattr(energy.flow, "q_input_delays", unreadable)
    assert energy.main() != 0
    assert "no -min input delay" in capsys.readouterr().err
