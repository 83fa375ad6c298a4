# ------------------------------------------------------------------------------
# test_stream_post.py  Tests of benches/post/stream.py
# ------------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meas import nonparalysable, read_arrivals

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / "benches" / "post" / "stream.py"
INC = ROOT / "tests" / "cases" / "stimuli" / "stream.inc"
TXT = ROOT / "tests" / "cases" / "stimuli" / "stream.txt"
VDD = 1.2
TAU = 3.5e-9


def trig_points():
    body = re.search(r"(?ms)^Vtrig trig trig_lo PWL\((.*?)\)", INC.read_text())[1].replace("+", " ")
    words = body.split()
    return np.array([float(w[:-1]) * 1e-9 for w in words[0::2]]), np.array([float(w) for w in words[1::2]])


def write_run(folder, drop=0, delay=0.3e-9, high=1.5e-9, stop_after=20e-9, tau_text=None):
    """A run folder of an ideal pixel: a dout pulse `delay` after each photon that the rule counts."""
    arrivals, header = read_arrivals(TXT)
    counted = nonparalysable(arrivals, TAU)[drop:]
    tt, tv = trig_points()
    points = [(0.0, 0.0)]
    for a in counted:
        s = a + delay
        points += [(s, 0.0), (s + 50e-12, VDD), (s + 50e-12 + high, VDD), (s + 100e-12 + high, 0.0)]
    end = header["window_end_ns"] * 1e-9 + stop_after
    points.append((end, 0.0))
    dt, dv = map(np.array, zip(*points))
    t = np.union1d(np.union1d(dt, tt[tt < end]), np.linspace(0, end, 20001))
    t = t[np.concatenate([[True], np.diff(t) > 1e-16])]
    dout, trig = np.interp(t, dt, dv), np.interp(t, tt, tv)
    with open(folder / "stream_wave.txt", "w") as stream:
        stream.write(" time v(dout) v(trig)\n")
        for row in zip(t, dout, trig):
            stream.write(" ".join(f"{x:.12e}" for x in row) + "\n")
    (folder / "stream_tau.txt").write_text(tau_text if tau_text is not None else f"tau_ns = {TAU * 1e9:.4E}\n")
    return len(nonparalysable(arrivals, TAU))


def run_post(folder, vdd=VDD):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(vdd))
    done = subprocess.run([sys.executable, str(POST)], env=environment, capture_output=True, text=True, cwd=ROOT)
    values = dict((m[0], float(m[1])) for m in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    return done, values


def test_exact_pixel(tmp_path):
    expected = write_run(tmp_path)
    done, values = run_post(tmp_path)
    assert done.returncode == 0, done.stdout
    assert values["counted_rule"] == expected == values["counted_dout"]
    assert values["count_err_pct"] == 0
    assert values["photons"] == 520
    assert values["dout_high_min_ns"] == pytest.approx(1.55, abs=1e-3)  # 50% to 50%: top + one edge


def test_missed_pulses(tmp_path):
    expected = write_run(tmp_path, drop=4)
    done, values = run_post(tmp_path)
    assert done.returncode == 0, done.stdout
    assert values["counted_dout"] == expected - 4
    assert values["count_err_pct"] == pytest.approx(400 / expected, rel=1e-5)


def test_missing_wave_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "stream_wave.txt").unlink()
    done, _ = run_post(tmp_path)
    assert done.returncode == 1 and "Error: stream post:" in done.stdout and "no such file" in done.stdout


@pytest.mark.parametrize("text, message", [("tau_ns = 3.2x5\n", "garbled"), ("", "found 0"),
                                           ("tau_ns = 3.5\ntau_ns = 3.6\n", "found 2"),
                                           ("tau_ns = -1\n", "plausible")])
def test_bad_tau_fails(tmp_path, text, message):
    write_run(tmp_path, tau_text=text)
    done, _ = run_post(tmp_path)
    assert done.returncode == 1 and message in done.stdout


def test_garbled_wave_fails(tmp_path):
    write_run(tmp_path)
    lines = (tmp_path / "stream_wave.txt").read_text().split("\n")
    lines[500] = lines[500].replace("e", "#", 1)
    (tmp_path / "stream_wave.txt").write_text("\n".join(lines))
    done, _ = run_post(tmp_path)
    assert done.returncode == 1 and "garbled" in done.stdout


def test_short_run_fails(tmp_path):
    write_run(tmp_path, stop_after=2e-9)
    done, _ = run_post(tmp_path)
    assert done.returncode == 1 and "not the window" in done.stdout


def test_other_stimulus_fails(tmp_path):
    # a trigger shifted by 10 ps against the list is another stimulus
    write_run(tmp_path)
    path = tmp_path / "stream_wave.txt"
    rows = [line.split() for line in path.read_text().split("\n")[1:] if line]
    data = np.array(rows, dtype=float)
    t, dout, trig = data.T
    shifted = np.interp(t - 10e-12, t, trig)
    with open(path, "w") as stream:
        stream.write(" time v(dout) v(trig)\n")
        for row in zip(t, dout, shifted):
            stream.write(" ".join(f"{x:.12e}" for x in row) + "\n")
    done, _ = run_post(tmp_path)
    assert done.returncode == 1 and "not the same stimulus" in done.stdout


def test_no_environment_fails(tmp_path):
    environment = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(POST)], env=environment, capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 1 and "SIGNOFF_DIR is not set" in done.stdout
