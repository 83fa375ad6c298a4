# ------------------------------------------------------------------------------
# test_rule.py         Tests of the non-paralysable rule
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from meas import MeasError, nonparalysable, nonparalysable_rate
from model.photons import arrivals_fs

NS = 1e-9


def test_known_answer():
    # tau 2.5 ns: 0 counts; 1 is dead; 2.5 is exactly tau after 0 and counts; 3 is dead;
    # 6 counts; 6.9 is dead. A paralysable rule (each photon restarting the dead time) would
    # count 0 and 6 only, and counting every photon would give 6.
    arrivals = np.array([0, 1, 2.5, 3, 6, 6.9]) * NS
    counted = nonparalysable(arrivals, 2.5 * NS)
    assert np.allclose(counted, np.array([0, 2.5, 6]) * NS, rtol=0, atol=1e-18)


def test_last_counted_before_the_list():
    arrivals = np.array([1, 3, 4]) * NS
    assert len(nonparalysable(arrivals, 2.5 * NS, last=0.0)) == 1  # 1 is dead, 3 counts, 4 is dead


def test_closed_form():
    # m = n / (1 + n tau): 100 Mcps with 5 ns gives 66.67 Mcps (a factor-2 slip gives 50 or 80)
    assert nonparalysable_rate(100e6, 5e-9) == pytest.approx(100e6 / 1.5, rel=1e-12)
    assert nonparalysable_rate(0.0, 5e-9) == 0.0


def test_stream_matches_closed_form():
    # 20,000 Poisson photons at 100 Mcps with tau = 4 ns: counted rate within 2% of n/(1 + n tau)
    times, end = arrivals_fs(100e6, 20_000, 100.0, 7)
    arrivals = np.array(times) * 1e-15
    window = (end - 100 * 1_000_000) * 1e-15
    counted = len(nonparalysable(arrivals, 4e-9)) / window
    expected = nonparalysable_rate(20_000 / window, 4e-9)
    assert counted == pytest.approx(expected, rel=0.02)


@pytest.mark.parametrize("tau", [0.0, -1e-9, float("nan"), float("inf")])
def test_bad_tau_fails(tau):
    with pytest.raises(MeasError, match="dead time"):
        nonparalysable([0.0, 1e-9], tau)


def test_unsorted_arrivals_fail():
    with pytest.raises(MeasError, match="rise strictly"):
        nonparalysable(np.array([2, 1]) * NS, 1 * NS)
