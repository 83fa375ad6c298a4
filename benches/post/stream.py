#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# stream.py            Stream bench post: dout count against the rule
# ------------------------------------------------------------------------------

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from meas import (MeasError, count_error_pct, count_rising, crossings, level_at, nonparalysable,  # noqa: E402
                  parse_figure, pulse_widths, read_arrivals, read_wrdata)

ARRIVALS = ROOT / "tests" / "cases" / "stimuli" / "stream.txt"
TAIL_S = 10e-9  # the run must go on this long after the window, for the last photon's dout
TRIG_TOLERANCE_S = 2e-12  # trigger edge against its listed arrival


def read_tau(path):
    """The dead time in s from the deck's one 'tau_ns = X' line."""
    if not path.is_file():
        raise MeasError(f"{path}: no such file (the deck's dead-time bisection did not finish)")
    try:
        tau_ns = parse_figure(path.read_text(errors="replace"), "tau_ns")
    except MeasError as error:
        raise MeasError(f"{path}: {error}") from None
    if not 0 < tau_ns < 1000:
        raise MeasError(f"{path}: dead time {tau_ns} ns is not a plausible positive figure")
    return tau_ns * 1e-9


def figures(folder, vdd, arrivals_path=ARRIVALS):
    """{name: value} of the stream bench, from a run folder."""
    folder = Path(folder)
    tau = read_tau(folder / "stream_tau.txt")
    wave = read_wrdata(folder / "stream_wave.txt", ("time", "dout", "trig"))
    arrivals, header = read_arrivals(arrivals_path)
    t, dout, trig = wave["time"], wave["dout"], wave["trig"]
    start, end = header["window_start_ns"] * 1e-9, header["window_end_ns"] * 1e-9
    if t[0] > start or t[-1] < end + TAIL_S:
        raise MeasError(f"the run covers {t[0]:g} to {t[-1]:g} s, not the window {start:g} to {end:g} s "
                        f"and {TAIL_S:g} s after it")

    # stimulus check: one trigger pulse per unmerged photon, on time
    merged = int(header.get("merged", 0))
    edges = crossings(t, trig, 0.5, 0.2)
    trig_rise = edges[0][edges[1] > 0]
    trig_rise = trig_rise[trig_rise >= start - TRIG_TOLERANCE_S]
    if len(trig_rise) != len(arrivals) - merged:
        raise MeasError(f"the run's trigger has {len(trig_rise)} pulses in the window, the list "
                        f"{len(arrivals)} photons of which {merged} merged: not the same stimulus")
    index = np.searchsorted(arrivals, trig_rise - TRIG_TOLERANCE_S).clip(max=len(arrivals) - 1)
    nearest = np.abs(arrivals[index] - trig_rise)
    if np.any(nearest > TRIG_TOLERANCE_S):
        raise MeasError("a trigger pulse of the run lies off its listed arrival: not the same stimulus")

    # armed at the window's start
    if level_at(t, dout, start) > 0.1 * vdd:
        raise MeasError(f"dout is at {level_at(t, dout, start):.3f} V at the window's start: the pixel is not armed")

    # counts and dout phases
    counted = count_rising(t, dout, vdd / 2, vdd / 5, start, t[-1])
    expected = len(nonparalysable(arrivals, tau))
    highs, lows = pulse_widths(t, dout, vdd / 2, vdd / 5, start, t[-1])
    if len(highs) == 0 or len(lows) == 0:
        raise MeasError("dout has no complete high and low phase in the window")
    return {
        "photons": len(arrivals),
        "counted_dout": counted,
        "counted_rule": expected,
        "count_err_pct": count_error_pct(counted, expected),
        "dout_high_min_ns": float(highs.min()) * 1e9,
        "dout_low_min_ns": float(lows.min()) * 1e9,
    }


def main():
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasError("SIGNOFF_DIR is not set: run this through signoff sim or signoff run")
        try:
            vdd = float(os.environ.get("SIGNOFF_VDD", ""))
        except ValueError:
            raise MeasError("SIGNOFF_VDD is not set to a number") from None
        values = figures(folder, vdd)
    except MeasError as error:
        print(f"Error: stream post: {error}")
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
