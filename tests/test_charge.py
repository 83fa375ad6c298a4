# ------------------------------------------------------------------------------
# test_charge.py       Tests of meas.integrate
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from meas import MeasError, integrate

NS, UA = 1e-9, 1e-6


def test_constant_current():
    t = np.linspace(0, 4 * NS, 5)
    assert integrate(t, np.full(5, 1 * UA), 1 * NS, 3 * NS) == pytest.approx(2e-15, rel=1e-12)


def test_triangle_and_interpolated_window():
    # 0 -> 100 uA -> 0 over 2 ns: 100 fC in all; the first half (window end between samples) 50 fC
    t = np.array([0, 1, 2]) * NS
    i = np.array([0, 100, 0]) * UA
    assert integrate(t, i) == pytest.approx(100e-15, rel=1e-12)
    assert integrate(t, i, 0, 1 * NS) == pytest.approx(50e-15, rel=1e-12)
    assert integrate(t, i, 0.5 * NS, 1.5 * NS) == pytest.approx(75e-15, rel=1e-12)


def test_sign_kept():
    t = np.array([0, 1]) * NS
    assert integrate(t, np.array([-2, -2]) * UA) == pytest.approx(-2e-15, rel=1e-12)


def test_window_outside_fails():
    t = np.array([0, 1]) * NS
    with pytest.raises(MeasError, match="outside"):
        integrate(t, np.array([1, 1]) * UA, 0, 2 * NS)
    with pytest.raises(MeasError, match="empty window"):
        integrate(t, np.array([1, 1]) * UA, 1 * NS, 1 * NS)
