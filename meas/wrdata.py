# ------------------------------------------------------------------------------
# wrdata.py            Readers of wrdata files and arrival lists
# ------------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np

from .errors import MeasError


def _floats(words, path, number):
    try:
        values = [float(word) for word in words]
    except ValueError:
        raise MeasError(f"{path}: line {number} is garbled: {' '.join(words)[:80]!r}") from None
    if not all(math.isfinite(value) for value in values):
        raise MeasError(f"{path}: line {number} holds a value that is not finite")
    return values


# wr_singlescale writes one time column, otherwise each vector gets a (time, value) pair;
# wr_vecnames adds a header line. Both layouts are read. The time must rise strictly: ngspice
# never writes a step back, so one marks a joined or damaged file.
def read_wrdata(path, columns):
    """{name: array} of a wrdata file; columns: the names expected, time first."""
    path = Path(path)
    if not path.is_file():
        raise MeasError(f"{path}: no such file (did the simulation run and write it?)")
    width = len(columns)
    rows, paired, last_line = [], None, ""
    with open(path, errors="replace") as stream:
        for number, line in enumerate(stream, 1):
            last_line = line
            words = line.split()
            if not words:
                continue
            if number == 1 and not _looks_numeric(words[0]):
                if len(words) not in (width, 2 * (width - 1)):
                    raise MeasError(f"{path}: header names {len(words)} columns, expected {width}")
                continue
            if paired is None:
                if len(words) == width:
                    paired = False
                elif width > 2 and len(words) == 2 * (width - 1):
                    paired = True
                else:
                    raise MeasError(f"{path}: line {number} has {len(words)} columns, expected {width}")
            expected = 2 * (width - 1) if paired else width
            if len(words) != expected:
                raise MeasError(f"{path}: line {number} has {len(words)} columns, expected {expected}")
            rows.append(_floats(words, path, number))
    if last_line and not last_line.endswith("\n"):
        raise MeasError(f"{path}: the last line is cut short (no line end): the file was not finished")
    if len(rows) < 2:
        raise MeasError(f"{path}: fewer than two data lines")
    data = np.array(rows)
    if paired:
        times = data[:, 0::2]
        if np.any(np.abs(times - times[:, :1]) > 1e-18):
            raise MeasError(f"{path}: the time columns of the paired layout disagree")
        data = np.column_stack([times[:, 0], data[:, 1::2]])
    if np.any(np.diff(data[:, 0]) <= 0):
        bad = int(np.argmax(np.diff(data[:, 0]) <= 0)) + 2
        raise MeasError(f"{path}: time does not rise at data line {bad}")
    return {name: data[:, index] for index, name in enumerate(columns)}


def _looks_numeric(word):
    try:
        float(word)
        return True
    except ValueError:
        return False


def read_arrivals(path):
    """(times in s, header) of an arrival list of model/photons.py."""
    path = Path(path)
    if not path.is_file():
        raise MeasError(f"{path}: no such arrival list (run python3 model/photons.py)")
    header, times = {}, []
    with open(path, errors="replace") as stream:
        for number, line in enumerate(stream, 1):
            text = line.strip()
            if not text:
                continue
            if text.startswith("#"):
                key, sep, value = text[1:].partition("=")
                if sep:
                    header[key.strip()] = value.strip()
                continue
            words = text.split()
            if len(words) != 1:
                raise MeasError(f"{path}: line {number} has {len(words)} columns, expected 1")
            times.append(_floats(words, path, number)[0] * 1e-9)
    for key in ("window_start_ns", "window_end_ns", "photons"):
        if key not in header:
            raise MeasError(f"{path}: header has no '{key}'")
    try:
        header["window_start_ns"] = float(header["window_start_ns"])
        header["window_end_ns"] = float(header["window_end_ns"])
        header["photons"] = int(header["photons"])
    except ValueError:
        raise MeasError(f"{path}: a header value is garbled") from None
    times = np.array(times)
    if len(times) != header["photons"]:
        raise MeasError(f"{path}: {len(times)} arrivals, header says {header['photons']}")
    if len(times) and (np.any(np.diff(times) <= 0) or times[0] < header["window_start_ns"] * 1e-9
                       or times[-1] >= header["window_end_ns"] * 1e-9):
        raise MeasError(f"{path}: arrivals are not rising inside the window")
    return times, header
