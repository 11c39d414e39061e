import numpy as np
import pytest

from gieflashselect import offset, records

VDD = 1.2


def probes(trips, vdd=VDD):
    """The deck's probe table: every copy bisected at once, step by step."""
    low = np.full(len(trips), -offset.BRACKET)
    high = np.full(len(trips), offset.BRACKET)
    rows = []
    for step in range(offset.STEPS):
        test = 0.5 * (low + high)
        decision = (test > trips).astype(int)
        for copy in range(len(trips)):
            rows.append([step, copy + 1, test[copy], decision[copy] * vdd, decision[copy], vdd])
        high = np.where(decision == 1, test, high)
        low = np.where(decision == 1, low, test)
    data = np.array(rows)
    return {name: data[:, index] for index, name in enumerate(offset.COLUMNS)}


def known_trips(mean=3e-3, sigma=12e-3):
    trips = np.random.default_rng(7).normal(0, 1, offset.COPIES)
    trips = (trips - trips.mean()) / trips.std(ddof=1)
    return mean + sigma * trips


@pytest.mark.parametrize("mean", [3e-3, -3e-3])
def test_known_mean_and_sigma(mean):
    result = offset.figures(offset.trips(probes(known_trips(mean=mean))))
    assert result["mean_mv"] == pytest.approx(1e3 * mean, abs=0.04)
    assert result["sigma_mv"] == pytest.approx(12.0, abs=0.04)


def test_sigma_takes_n_minus_one():
    trips = np.zeros(offset.COPIES)
    trips[:20], trips[20:] = 10e-3, -10e-3
    result = offset.figures(offset.trips(probes(trips)))
    assert result["mean_mv"] == pytest.approx(0, abs=0.04)
    assert result["sigma_mv"] == pytest.approx(10 * np.sqrt(40 / 39), abs=0.04)


@pytest.mark.parametrize("trip", [-0.09, 0.09])
def test_trip_outside_bracket_fails(trip):
    trips = known_trips()
    trips[17] = trip
    with pytest.raises(ValueError, match="copy 18.*outside"):
        offset.trips(probes(trips))


def test_garbled_probes_fail():
    table = probes(known_trips())
    table["decision"][100] = 1 - table["decision"][100]
    with pytest.raises(records.RecordError, match="disagrees"):
        offset.trips(table)
    table = probes(known_trips())
    table["level"][200] += 1e-4
    with pytest.raises(ValueError, match="centre"):
        offset.trips(table)
    table = {name: column[:-1] for name, column in probes(known_trips()).items()}
    with pytest.raises(records.RecordError):
        offset.trips(table)
    table = probes(known_trips())
    table["copy"][3] = 41
    with pytest.raises(records.RecordError):
        offset.trips(table)


def test_missing_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert offset.main() != 0
