#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run.py              vq_ctrl through ORFS, timed at both corners
# ------------------------------------------------------------------------------

import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT     = Path(__file__).resolve().parent.parent
DESIGN   = "vq_ctrl"
PLATFORM = "ihp-sg13g2"
LIBERTY  = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
CORES    = 2


class FlowError(Exception):
    pass


# ---- readers -----------------------------------------------------------------

def route_violations(text):
    """Final violation count of 5_2_route.json, not an iteration's."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as err:
        raise FlowError(f"5_2_route.json is not JSON: {err}") from None
    value = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FlowError(f"5_2_route.json: no final detailedroute__route__drc_errors ({value!r})")
    return value


SLACK_LINE = re.compile(r"^vq_slack (setup|hold) (\S+)$")


def corner_slacks(text):
    """Setup and hold slack (ns) of one corner's session log."""
    if not re.search(r"^\s*time 1ns\s*$", text, re.M):
        raise FlowError("the session did not report its time unit as 1ns")
    found = {}
    for line in text.splitlines():
        m = SLACK_LINE.match(line.strip())
        if not m:
            continue
        kind, word = m.groups()
        if kind in found:
            raise FlowError(f"two {kind} slack lines")
        try:
            value = float(word)
        except ValueError:
            raise FlowError(f"{kind} slack is not a number: {word!r}") from None
        # OpenSTA gives a huge value when nothing is constrained
        if not math.isfinite(value) or abs(value) > 1e3:
            raise FlowError(f"{kind} slack {word}: no constrained path")
        found[kind] = value
    for kind in ("setup", "hold"):
        if kind not in found:
            raise FlowError(f"no {kind} slack line")
    return found


def worst(by_corner, kind):
    """Smallest slack of one kind over the corners, and its corner."""
    if not by_corner:
        raise FlowError("no corner was timed")
    corner = min(by_corner, key=lambda c: by_corner[c][kind])
    return by_corner[corner][kind], corner


# ---- flow and timing ---------------------------------------------------------

def sta_script(results, lib):
    return "\n".join([
        f"read_liberty {lib}",
        f"read_db {results / '6_final.odb'}",
        f"read_sdc {results / '6_final.sdc'}",
        f"read_spef {results / '6_final.spef'}",
        "report_units",
        'puts "vq_slack setup [sta::worst_slack -max]"',
        'puts "vq_slack hold [sta::worst_slack -min]"',
        "report_checks -path_delay max -group_path_count 1",
        "report_checks -path_delay min -group_path_count 1",
        "report_check_types -min_pulse_width",
        "exit",
        "",
    ])


def flow_env(environ, xdg):
    """The flow's environment: its own runtime folder, and no make flags of a caller."""
    # Under `make -j` (make test) the caller's MAKEFLAGS reached the stock flow, whose steps
    # then raced (no rule for 2_1_floorplan.sdc); the flow runs serially as installed.
    env = {key: value for key, value in environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    env["XDG_RUNTIME_DIR"] = str(xdg)
    return env


def run(cmd, log, env, cwd):
    with open(log, "w") as f:
        status = subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT, env=env, cwd=cwd).returncode
    if status != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-15:]
        raise FlowError(f"{' '.join(map(str, cmd[:2]))} exited with {status} ({log}):\n"
                        + "\n".join(tail))


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("$FLOW_HOME is not an ORFS flow folder")
    for tool in ("openroad", "yosys", "make"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not installed")
    out = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "ctrl_flow").resolve()
    out.mkdir(parents=True, exist_ok=True)
    work = out / "orfs"
    if work.exists():
        shutil.rmtree(work)  # nothing cached: every run starts from the RTL
    xdg = out / "xdg"
    xdg.mkdir(mode=0o700, exist_ok=True)
    env = flow_env(os.environ, xdg)

    # the stock flow, afresh
    start = time.monotonic()
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
         f"WORK_HOME={work}", f"NUM_CORES={CORES}"], out / "flow.log", env, out)
    flow_s = time.monotonic() - start

    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    route_file = logs / "5_2_route.json"
    if not route_file.is_file():
        raise FlowError(f"{route_file} is missing")
    violations = route_violations(route_file.read_text())

    # one openroad session a corner
    by_corner = {}
    for corner, name in LIBERTY.items():
        lib = Path(flow_home) / "platforms" / PLATFORM / "lib" / name
        tcl = out / f"sta_{corner}.tcl"
        tcl.write_text(sta_script(results, lib))
        log = out / f"sta_{corner}.log"
        run(["openroad", "-no_init", "-threads", "1", "-exit", str(tcl)], log, env, out)
        by_corner[corner] = corner_slacks(log.read_text(errors="replace"))
        print(f"ctrl_flow {corner}: setup slack {by_corner[corner]['setup']:.4f} ns, "
              f"hold slack {by_corner[corner]['hold']:.4f} ns")

    # figures
    report = logs / "6_report.json"
    if report.is_file():
        m = json.loads(report.read_text())
        print(f"ctrl_flow: {m.get('finish__design__instance__count__stdcell')} cells, "
              f"{m.get('finish__design__instance__area__stdcell')} um2 of cells, "
              f"flow {flow_s:.0f} s on {CORES} cores")
    setup, setup_corner = worst(by_corner, "setup")
    hold, hold_corner = worst(by_corner, "hold")
    print(f"ctrl_flow: worst setup at {setup_corner}, worst hold at {hold_corner}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as err:
        print(f"Error: ctrl_flow: {err}", file=sys.stderr)
        sys.exit(1)
