# ------------------------------------------------------------------------------
# test_vdd_curve.py    Tests of doc/vdd_curve.py
# ------------------------------------------------------------------------------

import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("vdd_curve", ROOT / "doc" / "vdd_curve.py")
V = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(V)

CASES = ROOT / "tests" / "cases" / "vdd"


def values(tmp_path, name):
    (tmp_path / "spec").mkdir()
    shutil.copy(CASES / name, tmp_path / "spec" / "values.csv")
    return V.read_values(tmp_path)


def test_known_curve(tmp_path):
    data = V.curves(values(tmp_path, "values.csv"))
    assert data["detection_delay"] == [206.58, 189.09, 174.75]  # VDD rising: delay falling
    assert data["charge_ratio"] == [0.628437, 0.574218, 0.529196]
    lines = V.table(data, "a run").splitlines()
    assert lines[-3] == "| 1.08 | 206.6 | 392.9 | 0.6284 |"
    assert lines[-1] == "| 1.32 | 174.8 | 319.3 | 0.5292 |"


@pytest.mark.parametrize("name,match", [
    ("values_short.csv", "expected"),
    ("values_twice.csv", "two figures"),
    ("values_corner.csv", "not the typical corner"),
    ("values_garbled.csv", "garbled VDD"),
])
def test_bad_input_fails(tmp_path, name, match):
    with pytest.raises(V.ResultsError, match=match):
        V.curves(values(tmp_path, name))
