# ------------------------------------------------------------------------------
# test_ctrl_flow.py    Tests of the flow's readers and the ctrl bench
# ------------------------------------------------------------------------------

import importlib.util
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("ctrl_flow", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text()


def test_route_final_count():
    assert flow.route_violations(case("ctrl_route_ok.json")) == 0
    # the final count, not iteration 0's 18 or iteration 1's 9
    assert flow.route_violations(case("ctrl_route_left.json")) == 3


@pytest.mark.parametrize("name", ["ctrl_route_iters_only.json", "ctrl_route_cut.json"])
def test_route_missing_or_garbled(name):
    with pytest.raises(flow.FlowError):
        flow.route_violations(case(name))


def test_route_not_a_count():
    for text in ['{"detailedroute__route__drc_errors": "0"}', '{"detailedroute__route__drc_errors": -1}',
                 '{"detailedroute__route__drc_errors": true}', "[0]", ""]:
        with pytest.raises(flow.FlowError):
            flow.route_violations(text)


def test_corner_slacks_known():
    slow = flow.corner_slacks(case("ctrl_sta_slow.log"))
    assert slow["setup"] == pytest.approx(0.34424, abs=1e-5)
    assert slow["hold"] == pytest.approx(0.36330, abs=1e-5)
    # signs kept: a violation stays negative
    neg = flow.corner_slacks(case("ctrl_sta_negative.log"))
    assert neg["setup"] == pytest.approx(-0.73855, abs=1e-5)
    assert neg["hold"] == pytest.approx(-0.0025, abs=1e-7)


@pytest.mark.parametrize("name", ["ctrl_sta_ps.log", "ctrl_sta_nohold.log", "ctrl_sta_unconstrained.log",
                                  "ctrl_sta_garbled.log", "ctrl_sta_twice.log"])
def test_corner_slacks_refused(name):
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(case(name))


def test_worst_both_orders():
    slow = flow.corner_slacks(case("ctrl_sta_slow.log"))
    fast = flow.corner_slacks(case("ctrl_sta_fast.log"))
    for by_corner in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        setup, setup_corner = flow.worst(by_corner, "setup")
        hold, hold_corner = flow.worst(by_corner, "hold")
        assert (setup_corner, hold_corner) == ("slow", "fast")
        assert setup == pytest.approx(0.34424, abs=1e-5)
        assert hold == pytest.approx(0.12293, abs=1e-5)
    with pytest.raises(flow.FlowError):
        flow.worst({}, "setup")


def test_flow_without_flow_home(tmp_path):
    env = dict(os.environ, FLOW_HOME=str(tmp_path / "nokit"), SIGNOFF_DIR=str(tmp_path / "run"))
    done = subprocess.run(["python3", str(ROOT / "flow" / "run.py")], env=env, capture_output=True,
                          text=True)
    assert done.returncode != 0
    assert "FLOW_HOME" in done.stderr
    assert "setup_slack_ns" not in done.stdout


def test_bench_without_cell_models(tmp_path):
    env = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"), SIGNOFF_DIR=str(tmp_path / "run"))
    done = subprocess.run(["bash", str(ROOT / "benches" / "ctrl" / "run.sh")], env=env,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "failures =" not in done.stdout


def test_flow_env_drops_a_callers_make_flags(tmp_path):
    env = flow.flow_env({"MAKEFLAGS": "-j4 --jobserver-auth=3,4", "MFLAGS": "-j4", "MAKELEVEL": "1",
                         "PATH": "/usr/bin"}, tmp_path)
    assert env == {"PATH": "/usr/bin", "XDG_RUNTIME_DIR": str(tmp_path)}
