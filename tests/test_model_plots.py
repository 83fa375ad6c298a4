# ------------------------------------------------------------------------------
# test_model_plots.py  Tests of the doc/model_plots.py readers
# ------------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

from meas import MeasError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SPEC = importlib.util.spec_from_file_location("model_plots", ROOT / "doc" / "model_plots.py")
PLOTS = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(PLOTS)


def test_curve_known_answer():
    tau_vdd, tau_0, rows = PLOTS.read_curve(CASES / "model_curve_ok.txt")
    assert (tau_vdd, tau_0) == (2.15, 99.5)  # in that order: VDD first, 0 V second
    assert rows["vdd"] == [(1.0, 0.99785), (100.0, 82.3)]
    assert rows["0"] == [(1.0, 0.9095), (100.0, 9.1)]  # incident first, counted second


def test_curve_garbled_fails():
    with pytest.raises(MeasError, match="garbled"):
        PLOTS.read_curve(CASES / "model_curve_garbled.txt")
    with pytest.raises(MeasError, match="no such file"):
        PLOTS.read_curve(CASES / "model_curve_missing.txt")


def test_dead_known_answer():
    points = PLOTS.read_dead(CASES / "dead_vctl_ok.log", "ss_cold")
    assert points[0] == (0.0, 99.3218)
    assert points[2] == (0.5, 65.4)  # dead_v050: hundredths of a volt
    assert points[-1] == (1.08, 2.13548)  # dead_vdd: the corner's VDD


def test_dead_short_fails():
    with pytest.raises(MeasError, match="5 dead times, expected 7"):
        PLOTS.read_dead(CASES / "dead_vctl_short.log", "tt")


def test_dead_two_logs():
    # a run that stopped part-way and its retry: seven points in all, none twice
    first = CASES / "dead_vctl_short.log"
    points = PLOTS.read_dead([first, CASES / "dead_vctl_rest.log"], "tt")
    assert [p[0] for p in points] == [0.0, 0.4, 0.5, 0.6, 0.7, 0.85, 1.2]
    with pytest.raises(MeasError, match="twice"):
        PLOTS.read_dead([first, CASES / "dead_vctl_ok.log"], "tt")
