import pytest

from thermo import measures

LOG = """
Measurements for Transient Analysis
vce0                =  7.123400e-01 at=  1.0e-05
vce1                =  1.302000e+00 at=  2.0e-05
ready_us = 347.7
idd_ua = 61.2
ready_us = 348.1
"""


def test_last_value_wins_and_known_values_read():
    assert measures.require(LOG, ["ready_us", "idd_ua"]) == [pytest.approx(348.1), pytest.approx(61.2)]


def test_largest_in_both_orders():
    assert measures.largest(LOG, ["vce0", "vce1"]) == pytest.approx(1.302)
    assert measures.largest(LOG, ["vce1", "vce0"]) == pytest.approx(1.302)


def test_missing_value_fails():
    with pytest.raises(ValueError):
        measures.require(LOG, ["vce2"])


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        measures.require("ready_us = failed\n", ["ready_us"])
    with pytest.raises(ValueError):
        measures.require("ready_us = nan\n", ["ready_us"])


STATISTICS = """
Total iterations = 2213
Accepted timepoints = 1106
Rejected timepoints = 41
Total analysis time (seconds) = 0.25
"""


def test_run_statistics_known_answer():
    assert measures.run_statistics(STATISTICS) == (1106.0, 41.0, 0.25)


def test_run_statistics_missing_or_garbled_fail():
    with pytest.raises(ValueError):
        measures.run_statistics(STATISTICS.replace("Rejected timepoints = 41\n", ""))
    with pytest.raises(ValueError):
        measures.run_statistics(STATISTICS.replace("= 1106", "= many"))
