# ------------------------------------------------------------------------------
# test_results.py      Tests of doc/results.py
# ------------------------------------------------------------------------------

import importlib.util
import shutil
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location(
    "results", Path(__file__).resolve().parent.parent / "doc" / "results.py")
R = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(R)

CASES = R.ROOT / "tests" / "cases" / "results"
LIMITS = {
    "delay": {"name": "delay", "figure": "aqar.delay", "max": 200, "unit": "ps"},
    "span": {"name": "span", "figure": "dead.span", "min": 40, "unit": "ns"},
    "errors": {"name": "errors", "figure": "func.errors", "max": 0},
    "unmeasured": {"name": "unmeasured", "figure": "model.err", "max": 3, "unit": "%"},
}


def run_folder(tmp_path, values="values.csv"):
    (tmp_path / "spec").mkdir()
    shutil.copy(CASES / values, tmp_path / "spec" / "values.csv")
    shutil.copy(CASES / "report.json", tmp_path / "report.json")
    return tmp_path


def test_worst_is_highest_against_max_in_both_orders():
    lim = LIMITS["delay"]
    assert R.worst(lim, [("a", 1.0, ""), ("b", 2.0, "")]) == ("b", 2.0)
    assert R.worst(lim, [("b", 2.0, ""), ("a", 1.0, "")]) == ("b", 2.0)


def test_worst_is_lowest_against_min_in_both_orders():
    lim = LIMITS["span"]
    assert R.worst(lim, [("a", 1.0, ""), ("b", 2.0, "")]) == ("a", 1.0)
    assert R.worst(lim, [("b", 2.0, ""), ("a", 1.0, "")]) == ("a", 1.0)


def test_known_table(tmp_path):
    folder = run_folder(tmp_path)
    rows = R.table_rows(LIMITS, R.read_values(folder), R.read_status(folder))
    assert rows[0] == ("| delay | <= 200 ps | 150 ps | 240 ps (ss_cold) | extracted core, schematic blocks "
                       "| open (signoff/pending) |")
    assert rows[1] == "| span | >= 40 ns | 99 ns | 56 ns (ff_hot) | extracted core, schematic blocks | met |"
    assert rows[2] == "| errors | <= 0 | 0 | 0 (every corner) | extracted | met |"
    assert rows[3] == ("| unmeasured | <= 3 % | - | not measured | model (fitted per corner to the pixel, "
                       "extracted core) | missed |")


def test_garbled_value_fails(tmp_path):
    folder = run_folder(tmp_path, "values_garbled.csv")
    with pytest.raises(R.ResultsError, match="value 'fast'"):
        R.read_values(folder)


def test_missing_report_fails(tmp_path):
    with pytest.raises(R.ResultsError, match="no such file"):
        R.read_status(tmp_path)


def test_splice_needs_both_markers():
    with pytest.raises(R.ResultsError):
        R.splice("no markers here", "x\n", "doc")
    out = R.splice(f"a\n{R.BEGIN}\nold\n{R.END}\nb\n", "new\n", "doc")
    assert out == f"a\n{R.BEGIN}\nnew\n{R.END}\nb\n"
