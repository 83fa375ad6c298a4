# ------------------------------------------------------------------------------
# test_model_measure.py Tests of model/measure.py
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from meas import MeasError, nonparalysable, nonparalysable_rate, read_arrivals
from model import measure

NS = 1e-9
PS = 1e-12
VDD = 1.2
CASES = Path(__file__).resolve().parent / "cases"


def logic(t, edges, high=VDD, ramp=20 * PS):
    """A 0/high waveform on t that toggles at each edge time (starting low), with linear ramps."""
    v = np.zeros_like(t)
    level = 0.0
    for k, when in enumerate(edges):
        new = high if k % 2 == 0 else 0.0
        part = np.clip((t - when + ramp / 2) / ramp, 0, 1)
        v = np.where(t >= when - ramp / 2, level + (new - level) * part, v)
        level = new
    return v


def cycle(onsets=(20.005 * NS,), dout=(20.4, 22.85), rst=(21.8, 23.1), anode=(20.3, 22.2),
          held=None, stop=40 * NS):
    """One pixel cycle from edge times in ns; held: a second onset in the reset and its dout rise."""
    t = np.linspace(0, stop, 400_001)  # 0.1 ps grid
    s = logic(t, [x for o in onsets for x in (o, o + 0.1 * NS)], high=1.0, ramp=2 * PS)
    d_edges = [x * NS for x in dout]
    if held is not None:
        s = np.maximum(s, logic(t, [held[0] * NS, (held[1] - 0.05) * NS], high=1.0, ramp=2 * PS))
        d_edges += [held[1] * NS, (held[1] + 2.4) * NS]
    wave = {"time": t, "onset": s, "dout": logic(t, d_edges), "rst": logic(t, [x * NS for x in rst])}
    # the anode swings to VDD: it passes VDD - 0.1 V on its way down at the given time
    a_up, a_down = anode[0] * NS, anode[1] * NS
    wave["anode"] = np.interp(t, [0, a_up, a_up + 50 * PS, a_down - 20 * PS, a_down + 100 * PS, stop],
                              [0, 0, VDD, VDD, VDD - 0.1 - 0.5, 0])
    # so that the fall through VDD - 0.1 V lies at a_down: VDD at a_down - 20 ps, VDD - 0.6 at +100 ps
    return wave


def test_single_params_known_answer():
    wave = cycle()
    p = measure.single_params(wave, VDD, 20 * NS)
    assert p["t_det"] == pytest.approx(0.395 * NS, abs=1 * PS)
    assert p["t_hold"] == pytest.approx(1.4 * NS, abs=1 * PS)
    # anode from VDD (22.18 ns) to VDD - 0.6 V (22.30 ns): VDD - 0.1 V at 22.18 + 0.02 = 22.2 ns
    assert p["t_arm"] == pytest.approx(0.4 * NS, abs=1 * PS)
    assert p["t_dfall"] == pytest.approx(1.05 * NS, abs=1 * PS)
    assert p["t_rst"] == pytest.approx(1.3 * NS, abs=1 * PS)


def test_hold_off_ignores_anode():
    wave = cycle(dout=(20.4, 122.85), rst=(121.8, 123.1), anode=(20.3, 122.2), stop=140 * NS)
    assert measure.hold_off(wave, VDD, 20 * NS) == pytest.approx(101.4 * NS, abs=1 * PS)


def test_held_delay_known_answer():
    wave = cycle(held=(22.7, 23.74))
    assert measure.held_delay(wave, VDD, 20 * NS) == pytest.approx(0.64 * NS, abs=1 * PS)


def test_held_photon_outside_reset_fails():
    # second avalanche before the anode is low: not a photon held in the reset
    wave = cycle(held=(22.1, 23.74))
    with pytest.raises(MeasError, match="not inside the armed reset"):
        measure.held_delay(wave, VDD, 20 * NS)


def test_missing_reset_fails():
    wave = cycle(rst=())
    with pytest.raises(MeasError, match="rst"):
        measure.single_params(wave, VDD, 20 * NS)


def test_dout_falling_before_reset_fails():
    wave = cycle(dout=(20.4, 21.5))
    with pytest.raises(MeasError, match="not one detection cycle"):
        measure.single_params(wave, VDD, 20 * NS)


def test_anode_never_low_fails():
    wave = cycle(anode=(20.3, 39.0))
    with pytest.raises(MeasError, match="anode"):
        measure.single_params(wave, VDD, 20 * NS)


def test_bisect_known_bound():
    bound = 2.1357 * NS
    hi, lo, calls = measure.bisect_bound(lambda x: x >= bound, 0.2 * NS, 4 * NS)
    assert lo < bound <= hi and hi - lo <= 10 * PS
    # a long bound: the guess is doubled
    hi, lo, _ = measure.bisect_bound(lambda x: x >= 99.32 * NS, 0.2 * NS, 4 * NS)
    assert lo < 99.32 * NS <= hi and hi - lo <= 10 * PS


def test_bisect_lower_bound_counts_fails():
    with pytest.raises(MeasError, match="already counts"):
        measure.bisect_bound(lambda x: True, 0.2 * NS, 4 * NS)


def test_bisect_never_counts_fails():
    with pytest.raises(MeasError, match="no second pulse"):
        measure.bisect_bound(lambda x: False, 0.2 * NS, 4 * NS, doublings=3)


def test_pair_counts():
    t = np.linspace(0, 40 * NS, 40_001)
    one = {"time": t, "dout": logic(t, [20.4 * NS, 22.8 * NS])}
    two = {"time": t, "dout": logic(t, [20.4 * NS, 22.8 * NS, 23.7 * NS, 26.1 * NS])}
    assert not measure.pair_counts(one, VDD, 20 * NS)
    assert measure.pair_counts(two, VDD, 20 * NS)
    # a pulse before the first photon is not counted and the pixel must be armed at t1
    early = {"time": t, "dout": logic(t, [5 * NS, 6 * NS, 20.4 * NS, 22.8 * NS])}
    assert not measure.pair_counts(early, VDD, 20 * NS)
    busy = {"time": t, "dout": logic(t, [19 * NS, 22.8 * NS])}
    with pytest.raises(MeasError, match="not armed"):
        measure.pair_counts(busy, VDD, 20 * NS)


def stream_wave(arrivals, tau, end, drop=0):
    """Trigger pulses at the arrivals and a dout pulse 0.4 ns after each one the rule counts."""
    t = np.linspace(0, end, int(end / (2 * PS)) + 1)
    trig = logic(t, [x for a in arrivals for x in (a, a + 25 * PS)], high=1.0, ramp=10 * PS)
    counted = nonparalysable(arrivals, tau)[drop:]
    dout = logic(t, [x for a in counted for x in (a + 0.4 * NS, a + 1.9 * NS)])
    return {"time": t, "dout": dout, "trig": trig}


def test_stream_count_known_answer():
    arrivals, header = read_arrivals(CASES / "arrivals_ok.txt")
    end = header["window_end_ns"] * NS + 20 * NS
    expected = len(nonparalysable(arrivals, 2 * NS))
    assert measure.stream_count(stream_wave(arrivals, 2 * NS, end), arrivals, header, VDD) == expected
    assert measure.stream_count(stream_wave(arrivals, 2 * NS, end, drop=1), arrivals, header, VDD) == expected - 1


def test_stream_wrong_stimulus_fails():
    arrivals, header = read_arrivals(CASES / "arrivals_ok.txt")
    end = header["window_end_ns"] * NS + 20 * NS
    wave = stream_wave(arrivals + 0.1 * NS, 2 * NS, end)
    with pytest.raises(MeasError, match="off its listed arrival"):
        measure.stream_count(wave, arrivals, header, VDD)
    short = stream_wave(arrivals, 2 * NS, header["window_end_ns"] * NS + 2 * NS)
    with pytest.raises(MeasError, match="not the window"):
        measure.stream_count(short, arrivals, header, VDD)


def test_rate_error_known_answer():
    # 100 Mcps over 1 ms in two streams, tau 5 ns: expected 66.67 Mcps; counted 65 Mcps: 2.5 %
    chunks = [(50_000, 0.5e-3, 32_000), (50_000, 0.5e-3, 33_000)]
    f = measure.rate_error(chunks, 5 * NS)
    assert f["incident_mcps"] == pytest.approx(100.0)
    assert f["expected_mcps"] == pytest.approx(nonparalysable_rate(100e6, 5 * NS) / 1e6)
    assert f["count_err_pct"] == pytest.approx(2.5, abs=1e-9)
    with pytest.raises(MeasError, match="no streams"):
        measure.rate_error([], 5 * NS)


def test_dead_error_relative_to_pixel():
    assert measure.dead_error_pct(2.2, 2.0) == pytest.approx(10.0)  # not 9.09 (model-relative)
    assert measure.dead_error_pct(1.8, 2.0) == pytest.approx(10.0)  # sign does not matter
    with pytest.raises(MeasError, match="positive"):
        measure.dead_error_pct(2.0, 0.0)


@pytest.mark.parametrize("order", [(1e6, 100e6), (100e6, 1e6)])
def test_worst_rate_both_orders(order):
    figures = {1e6: {"count_err_pct": 0.2}, 100e6: {"count_err_pct": 1.1}}
    results = {rate: figures[rate] for rate in order}
    assert measure.worst_rate(results) == (100e6, 1.1)
