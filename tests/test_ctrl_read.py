# ------------------------------------------------------------------------------
# test_ctrl_read.py    Tests of benches/lib/ctrl_read.cmd
# ------------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
VVP = ROOT / "build" / "cosim" / "vq_ctrl.vvp"


def run_case(name, tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    assert VVP.is_file(), f"{VVP} missing: run `make cosim`"
    text = (ROOT / "benches" / "lib" / "ctrl.sp").read_text().replace("$ROOT", str(ROOT))
    (tmp_path / "ctrl.sp").write_text(text)
    deck = (CASES / name).read_text().replace("$ROOT", str(ROOT))
    (tmp_path / name).write_text(deck)
    proc = subprocess.run(["ngspice", "-b", name], cwd=tmp_path, capture_output=True, text=True,
                          timeout=300)
    return proc.returncode, proc.stdout + proc.stderr


def figure(log, name):
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", log)
    assert len(found) == 1, f"{name}: {len(found)} values in the log"
    return float(found[0])


def test_known_count(tmp_path):
    rc, log = run_case("ctrl_read_37.sp", tmp_path)
    assert rc == 0, log[-2000:]
    assert figure(log, "ctrl_count") == 37
    assert figure(log, "ctrl_edges") == 37


def test_saturated_count_is_a_mismatch(tmp_path):
    rc, log = run_case("ctrl_read_sat.sp", tmp_path)
    assert rc != 0
    assert "Error: vq_ctrl counted 4095, dout had 5000 rising edges" in log


def test_missing_counter_fails(tmp_path):
    rc, log = run_case("ctrl_read_nocosim.sp", tmp_path)
    assert rc != 0
    assert "Error: vq_ctrl: a count bit is unknown or missing" in log
    assert "ctrl_count =" not in log
