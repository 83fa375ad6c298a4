# ------------------------------------------------------------------------------
# test_edges.py        Tests of crossings, pulse counts and widths
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from meas import MeasError, count_rising, crossings, falling_edges, level_at, pulse_widths, rising_edges

NS = 1e-9


def trapezoids(pulses, stop, edge=0.1 * NS, high=1.2):
    """Samples of 0/high pulses: pulses = [(start of rise, time at the top)], linear edges."""
    points = [(0.0, 0.0)]
    for start, top in pulses:
        points += [(start, 0.0), (start + edge, high), (start + edge + top, high), (start + 2 * edge + top, 0.0)]
    points.append((stop, 0.0))
    t, v = map(np.array, zip(*points))
    return t, v


def test_known_edges():
    # a 0 to 1.2 V rise from 1.0 to 1.1 ns crosses 0.6 V at 1.05 ns; the fall from 3.1 to 3.2 ns at 3.15 ns
    t, v = trapezoids([(1 * NS, 2 * NS)], 5 * NS)
    assert np.allclose(rising_edges(t, v, 0.6, 0.2), [1.05 * NS], rtol=0, atol=1e-15)
    assert np.allclose(falling_edges(t, v, 0.6, 0.2), [3.15 * NS], rtol=0, atol=1e-15)
    times, directions = crossings(t, v, 0.6, 0.2)
    assert list(directions) == [1, -1]


def test_level_off_centre():
    # at 0.3 V the rise crosses at 1.025 ns: the level, not the band's edge, sets the time
    t, v = trapezoids([(1 * NS, 2 * NS)], 5 * NS)
    assert np.allclose(rising_edges(t, v, 0.3, 0.2), [1.025 * NS], rtol=0, atol=1e-15)


def test_hysteresis_ignores_ripple():
    t = np.linspace(0, 10 * NS, 1001)
    v = 0.6 + 0.05 * np.sin(2 * np.pi * t / (0.5 * NS))  # rides on the threshold
    v[t > 6 * NS] = 1.2
    v[t < 2 * NS] = 0.0
    assert len(rising_edges(t, v, 0.6, 0.2)) == 1
    assert len(rising_edges(t, v, 0.6, 0.0)) > 1  # without hysteresis the ripple counts


def test_starting_high_is_no_edge():
    t = np.array([0, 1, 2, 3]) * NS
    v = np.array([1.2, 1.2, 0.0, 0.0])
    assert len(rising_edges(t, v, 0.6, 0.2)) == 0
    assert np.allclose(falling_edges(t, v, 0.6, 0.2), [1.5 * NS])


def test_count_in_window():
    t, v = trapezoids([(1 * NS, 1 * NS), (4 * NS, 1 * NS), (7 * NS, 1 * NS)], 10 * NS)
    assert count_rising(t, v, 0.6, 0.2) == 3
    assert count_rising(t, v, 0.6, 0.2, start=2 * NS) == 2
    assert count_rising(t, v, 0.6, 0.2, start=2 * NS, stop=7 * NS) == 1
    with pytest.raises(MeasError, match="outside the waveform"):
        count_rising(t, v, 0.6, 0.2, start=2 * NS, stop=11 * NS)


@pytest.mark.parametrize("order", [(1.2, 2.0), (2.0, 1.2)])
def test_widths_both_orders(order):
    # high phases at 50%: top + one edge; low phase between them likewise
    first, second = order
    t, v = trapezoids([(1 * NS, first * NS - 0.1 * NS), (5 * NS, second * NS - 0.1 * NS)], 9 * NS)
    highs, lows = pulse_widths(t, v, 0.6, 0.2)
    assert np.allclose(sorted(highs), [1.2 * NS, 2.0 * NS], rtol=0, atol=1e-15)
    assert np.allclose(highs, [first * NS, second * NS], rtol=0, atol=1e-15)
    assert highs.min() == pytest.approx(1.2 * NS, abs=1e-15)
    assert len(lows) == 1
    assert lows[0] == pytest.approx(4 * NS - first * NS, abs=1e-15)


def test_level_at():
    t, v = trapezoids([(1 * NS, 2 * NS)], 5 * NS)
    assert level_at(t, v, 1.05 * NS) == pytest.approx(0.6)
    with pytest.raises(MeasError, match="outside"):
        level_at(t, v, 6 * NS)


def test_bad_waveform_fails():
    with pytest.raises(MeasError, match="rise strictly"):
        crossings([0, 1, 1], [0, 1, 0], 0.5)
    with pytest.raises(MeasError, match="one length"):
        crossings([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(MeasError, match="not finite"):
        crossings([0, 1, 2], [0, np.nan, 1], 0.5)
