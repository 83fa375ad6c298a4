# ------------------------------------------------------------------------------
# test_wrdata.py       Tests of the wrdata and arrival readers
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from meas import MeasError, read_arrivals, read_wrdata

CASES = Path(__file__).parent / "cases"
COLUMNS = ("time", "dout", "trig")


def test_single_scale_with_names():
    wave = read_wrdata(CASES / "wrdata_ok.txt", COLUMNS)
    assert list(wave) == list(COLUMNS)
    assert np.allclose(wave["time"], [0, 1e-9, 2e-9, 3e-9], rtol=0, atol=1e-21)
    assert np.allclose(wave["dout"], [0, 0, 1.2, 1.2])
    # columns in order: trig is not dout
    assert np.allclose(wave["trig"], [0, 1, 0, 0])


def test_paired_layout():
    wave = read_wrdata(CASES / "wrdata_paired.txt", COLUMNS)
    assert np.allclose(wave["dout"], [0, 0.6, 1.2])
    assert np.allclose(wave["trig"], [0, 1, 0])


def test_missing_file_fails():
    with pytest.raises(MeasError, match="no such file"):
        read_wrdata(CASES / "absent.txt", COLUMNS)


@pytest.mark.parametrize("name, message", [
    ("wrdata_garbled.txt", "line 3 is garbled"),
    ("wrdata_columns.txt", "line 3 has 2 columns"),
    ("wrdata_timeback.txt", "time does not rise"),
    ("wrdata_cut.txt", "cut short"),
])
def test_garbled_file_fails(name, message):
    with pytest.raises(MeasError, match=message):
        read_wrdata(CASES / name, COLUMNS)


def test_wrong_column_count_asked_fails():
    with pytest.raises(MeasError, match="columns"):
        read_wrdata(CASES / "wrdata_ok.txt", ("time", "dout"))


def test_arrivals():
    times, header = read_arrivals(CASES / "arrivals_ok.txt")
    assert np.allclose(times, [100.5e-9, 101e-9, 103e-9, 109.999e-9], rtol=0, atol=1e-18)
    assert header["photons"] == 4
    assert header["window_start_ns"] == 100.0 and header["window_end_ns"] == 110.0


@pytest.mark.parametrize("name, message", [
    ("absent.txt", "no such arrival list"),
    ("arrivals_count.txt", "3 arrivals, header says 4"),
    ("arrivals_noheader.txt", "no 'window_start_ns'"),
    ("arrivals_garbled.txt", "garbled"),
])
def test_bad_arrivals_fail(name, message):
    with pytest.raises(MeasError, match=message):
        read_arrivals(CASES / name)
