import numpy as np
import pytest

from gieflashselect import cost

RUSAGE = """stdout Total iterations = 1638
stdout Transient iterations = 1560
stdout Circuit Equations = 10335
stdout Transient timepoints = 421
stdout Accepted timepoints = 317
stdout Rejected timepoints = 104
stdout Transient analysis time = 25.668
stdout Transient load time = 23.471
stdout Transient iterations for the last time point = 0"""

LISTING = """stdout      1 : cost r3e4_15
stdout      7 : n.xcore.xslice0.xm1.nsg13_lv_nmos d g s b sg13_lv_nmos w=1u l=0.13u
stdout      8 : n.xcore.xladder.xsegment1.nr1 a b rppd w=0.5u l=2u
stdout      9 : c.xcore.c1 a 0 1f
stdout     10 : vsupply vdd 0 1.2"""


def test_statistics_known_answer():
    found = cost.statistics(RUSAGE.splitlines())
    assert found == {"iterations": 1560, "accepted": 317, "rejected": 104, "analysis_s": 25.668, "load_s": 23.471}


def test_statistics_missing_or_doubled_fails():
    lines = [line for line in RUSAGE.splitlines() if "Rejected" not in line]
    with pytest.raises(ValueError):
        cost.statistics(lines)
    with pytest.raises(ValueError):
        cost.statistics(RUSAGE.splitlines() * 2)
    with pytest.raises(ValueError):
        cost.statistics([line.replace("= 317", "= nan") for line in RUSAGE.splitlines()])


def test_instances_counts_compiled_models_only():
    assert cost.instances(LISTING.splitlines()) == 2
    with pytest.raises(ValueError):
        cost.instances([line for line in LISTING.splitlines() if " n." not in line])


def test_per_cycle_divides_the_change():
    before = {"iterations": 100, "accepted": 10, "rejected": 4, "analysis_s": 2.0, "load_s": 1.0}
    after = {"iterations": 500, "accepted": 90, "rejected": 24, "analysis_s": 12.0, "load_s": 9.0}
    change = cost.per_cycle(before, after, 4)
    assert change == {"iterations": 100, "accepted": 20, "rejected": 5, "analysis_s": 2.5, "load_s": 2.0}
    with pytest.raises(ValueError):
        cost.per_cycle(before, after, 0)
    with pytest.raises(ValueError):
        cost.per_cycle(after, before, 4)


def test_differences_against_the_reference():
    trips = {1e-4: np.array([0.010, -0.020]), 3e-4: np.array([0.0105, -0.0210]), 1e-3: np.array([0.004, -0.020])}
    found = cost.differences(trips)
    assert set(found) == {3e-4, 1e-3}
    assert np.allclose(found[3e-4], [0.0005, -0.001])
    assert np.allclose(found[1e-3], [-0.006, 0.0])
    trips[1e-4][0] = np.nan
    with pytest.raises(ValueError):
        cost.differences(trips)
