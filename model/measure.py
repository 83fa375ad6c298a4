# ------------------------------------------------------------------------------
# measure.py           Model bench figures and parameters
# ------------------------------------------------------------------------------

import math

import numpy as np

from meas import (MeasError, count_error_pct, count_rising, crossings, level_at, nonparalysable,
                  nonparalysable_rate, worst)

# Times are in seconds. Logic levels are read at VDD/2 with VDD/5 hysteresis, the avalanche
# state at 0.5.
ARRIVAL_S      = 5e-12      # trigger's 0.5 V crossing after its PWL start
LATCH_MARGIN_V = 0.1        # anode below VDD before a new latch (50 uA x 2 kOhm)


# ---- edges of one cycle -----------------------------------------------------

def _edges(t, v, level, hyst, after, rising):
    times, directions = crossings(t, v, level, hyst)
    keep = (directions > 0) if rising else (directions < 0)
    return times[keep & (times >= after)]


def first_edge(t, v, level, hyst, after, rising, what):
    """First rising or falling crossing of level at or after `after`."""
    found = _edges(t, v, level, hyst, after, rising)
    if len(found) == 0:
        raise MeasError(f"no {'rise' if rising else 'fall'} of {what} after {after * 1e9:.3f} ns")
    return float(found[0])


def event(wave, vdd, after):
    """Edges of one detection cycle from `after` on, with the arming where an anode is given."""
    t = wave["time"]
    half, hyst = vdd / 2, vdd / 5
    out = {"onset": first_edge(t, wave["onset"], 0.5, 0.2, after, True, "the avalanche state")}
    out["dout_rise"] = first_edge(t, wave["dout"], half, hyst, out["onset"], True, "dout")
    out["rst_rise"] = first_edge(t, wave["rst"], half, hyst, out["dout_rise"], True, "rst")
    out["rst_fall"] = first_edge(t, wave["rst"], half, hyst, out["rst_rise"], False, "rst")
    out["dout_fall"] = first_edge(t, wave["dout"], half, hyst, out["dout_rise"], False, "dout")
    if out["dout_fall"] < out["rst_rise"]:
        raise MeasError("dout fell before rst rose: not one detection cycle")
    if "anode" in wave:
        out["arm"] = first_edge(t, wave["anode"], vdd - LATCH_MARGIN_V, 0.0, out["rst_rise"], False,
                                "the anode below VDD - 0.1 V")
        if out["arm"] > out["rst_fall"]:
            raise MeasError("the anode fell below VDD - 0.1 V only after the reset")
    return out


def single_params(wave, vdd, t1):
    """Parameters from one photon at t1 (s): t_det, t_hold, t_arm, t_dfall, t_rst (s)."""
    e = event(wave, vdd, t1)
    if "arm" not in e:
        raise MeasError("the single-photon run has no anode waveform")
    return {
        "t_det": e["dout_rise"] - e["onset"],
        "t_hold": e["rst_rise"] - e["dout_rise"],
        "t_arm": e["arm"] - e["rst_rise"],
        "t_dfall": e["dout_fall"] - e["rst_rise"],
        "t_rst": e["rst_fall"] - e["rst_rise"],
    }


def hold_off(wave, vdd, t1):
    """Hold-off (dout rise to rst rise, s) of one photon at t1."""
    e = event({k: wave[k] for k in ("time", "onset", "dout", "rst")}, vdd, t1)
    return e["rst_rise"] - e["dout_rise"]


def held_delay(wave, vdd, t1):
    """t_det_rst: rst fall to the dout rise of a second photon held in the reset."""
    e = event(wave, vdd, t1)
    t = wave["time"]
    second = first_edge(t, wave["onset"], 0.5, 0.2, e["dout_rise"], True, "the second photon's avalanche")
    if not e["arm"] < second < e["rst_fall"]:
        raise MeasError(f"the second avalanche at {second * 1e9:.3f} ns is not inside the armed reset "
                        f"({e['arm'] * 1e9:.3f} to {e['rst_fall'] * 1e9:.3f} ns)")
    rise = first_edge(t, wave["dout"], vdd / 2, vdd / 5, e["dout_fall"], True, "dout (second pulse)")
    if rise < e["rst_fall"]:
        raise MeasError("the second dout pulse rose before rst fell")
    return rise - e["rst_fall"]


# ---- dead time ---------------------------------------------------------------

def bisect_bound(counts, lo, guess, tol=10e-12, doublings=14, runs=40):
    """Least delay at which counts(delay) holds, to tol: (hi, lo, calls)."""
    # as benches/lib/deadtime.cmd: lo must not count, the guess doubles until it counts, then
    # bisection
    calls = 0
    if counts(lo):
        raise MeasError(f"a second photon {lo * 1e9:.3f} ns after the first already counts")
    calls += 1
    hi = guess
    for _ in range(doublings + 1):
        calls += 1
        if counts(hi):
            break
        lo, hi = hi, 2 * hi
    else:
        raise MeasError(f"no second pulse even at {lo * 1e9:.3f} ns")
    for _ in range(runs):
        if hi - lo <= tol:
            return hi, lo, calls
        middle = 0.5 * (lo + hi)
        calls += 1
        if counts(middle):
            hi = middle
        else:
            lo = middle
    if hi - lo > tol:
        raise MeasError(f"the bisection did not close in {runs} runs")
    return hi, lo, calls


# ---- count test -------------------------------------------------------------

def pair_counts(wave, vdd, t1):
    """True when the pair's second photon gave its own dout pulse."""
    t = wave["time"]
    if level_at(t, wave["dout"], t1) > 0.1 * vdd:
        raise MeasError("dout is high when the first photon comes: not armed")
    return count_rising(t, wave["dout"], vdd / 2, vdd / 5, t1, t[-1]) >= 2


def stream_count(wave, arrivals, header, vdd, tail=10e-9, tolerance=2e-12):
    """dout rises from the window's start, once the run matches its arrival list."""
    t, dout, trig = wave["time"], wave["dout"], wave["trig"]
    start, end = header["window_start_ns"] * 1e-9, header["window_end_ns"] * 1e-9
    if t[0] > start or t[-1] < end + tail:
        raise MeasError(f"the run covers {t[0]:g} to {t[-1]:g} s, not the window and {tail:g} s after it")
    merged = int(header.get("merged", 0))
    times, directions = crossings(t, trig, 0.5, 0.2)
    rises = times[(directions > 0) & (times >= start - tolerance)]
    if len(rises) != len(arrivals) - merged:
        raise MeasError(f"the run's trigger has {len(rises)} pulses, the list {len(arrivals)} photons "
                        f"of which {merged} merged: not the same stimulus")
    index = np.searchsorted(arrivals, rises - tolerance).clip(max=len(arrivals) - 1)
    if np.any(np.abs(arrivals[index] - rises) > tolerance):
        raise MeasError("a trigger pulse of the run lies off its listed arrival: not the same stimulus")
    if level_at(t, dout, start) > 0.1 * vdd:
        raise MeasError("dout is high at the window's start: not armed")
    return count_rising(t, dout, vdd / 2, vdd / 5, start, t[-1])


def rate_error(chunks, tau):
    """Count error (%) of the streams at one rate against n / (1 + n tau)."""
    if not chunks:
        raise MeasError("no streams at this rate")
    # chunks: (photons, window, counted) a stream; totals over all windows
    photons = sum(c[0] for c in chunks)
    window = sum(c[1] for c in chunks)
    counted = sum(c[2] for c in chunks)
    if photons <= 0 or not window > 0:
        raise MeasError("the streams hold no photons or no time")
    n = photons / window
    expected = nonparalysable_rate(n, tau)
    return {
        "incident_mcps": n / 1e6,
        "counted_mcps": counted / window / 1e6,
        "expected_mcps": expected / 1e6,
        "count_err_pct": count_error_pct(counted / window, expected),
    }


def dead_error_pct(model, pixel):
    """|model - pixel| / pixel x 100: the model's dead time against the pixel's (both > 0)."""
    for name, value in (("model", model), ("pixel", pixel)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise MeasError(f"the {name} dead time must be a positive number, not {value!r}")
    return abs(model - pixel) / pixel * 100.0


def worst_rate(results):
    """(rate, count_err_pct) of the worst rate."""
    name, value = worst({rate: figures["count_err_pct"] for rate, figures in results.items()}, "max")
    return name, value


def rule_count(arrivals, tau):
    """The rule's count on these very arrivals (printed beside the curve, not judged)."""
    return len(nonparalysable(arrivals, tau))
