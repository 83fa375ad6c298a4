#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_plots.py       Model count rate and dead time figures
# ------------------------------------------------------------------------------

import re
import sys
import time
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import MeasError, nonparalysable_rate  # noqa: E402

IMG     = ROOT / "doc" / "img"
SWEEPS  = ROOT / "build" / "sweeps"         # make model-curve, make dead-vctl
CORNERS = ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot")
# dead_vNNN_ns: vctl in hundredths of a volt; dead_vdd_ns: vctl = VDD
VDD = {"tt": 1.2, "ss_cold": 1.08, "ff_hot": 1.32, "sf_cold": 1.32, "fs_hot": 1.08}


def read_curve(path):
    """(tau_vdd_ns, tau_0v_ns, {"vdd": rows, "0": rows}); rows of (incident, counted) in Mcps."""
    if not path.is_file():
        raise MeasError(f"{path}: no such file (run make model-curve)")
    text = path.read_text()
    found = re.search(r"tau_vdd_ns = (\S+); tau_0v_ns = (\S+)", text)
    if not found:
        raise MeasError(f"{path}: no dead times in its header")
    rows = {"vdd": [], "0": []}
    for line in text.splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if len(words) != 6 or words[0] not in rows:
            raise MeasError(f"{path}: garbled line {line!r}")
        rows[words[0]].append((float(words[1]), float(words[2])))
    if not rows["vdd"] or not rows["0"]:
        raise MeasError(f"{path}: a dead-time end has no rows")
    return float(found[1]), float(found[2]), rows


def read_dead(paths, corner):
    """[(vctl V, dead time ns)] from one or more dead_vctl run logs of a corner, seven in all."""
    points = {}
    for path in [paths] if isinstance(paths, Path) else paths:
        if not path.is_file():
            raise MeasError(f"{path}: no such file (run make dead-vctl)")
        for name, value in re.findall(r"(?m)^dead_v(\w+)_ns = (\S+)$", path.read_text()):
            vctl = VDD[corner] if name == "dd" else int(name) / 100
            if vctl in points:
                raise MeasError(f"{path}: vctl = {vctl} V twice")
            points[vctl] = float(value)
    points = list(points.items())
    if len(points) != 7:
        raise MeasError(f"{path}: {len(points)} dead times, expected 7")
    return sorted(points)


def run_date(path):
    """The date of the run that wrote path (its modification time, UTC)."""
    return time.strftime("%Y-%m-%d", time.gmtime(path.stat().st_mtime))


def finish(fig, ax, xlabel, ylabel, title, name):
    """Axis labels, title and legend, and the PNG."""
    ax.set_xlabel(xlabel)
    ax.set_ylabel(ylabel)
    ax.set_title(title, fontsize=10)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(IMG / name, dpi=80)


def count_rate():
    """count_rate.png: the model's counted rate at both dead-time ends, at tt."""
    path = SWEEPS / "model_curve" / "spec" / "model_curve" / "tt" / "model_curve.txt"
    tau_vdd, tau_0, rows = read_curve(path)
    fig, ax = plt.subplots(figsize=(6, 4))
    n = np.logspace(-0.2, 2.2, 100)
    for key, tau, label, colour in (("vdd", tau_vdd, "vctl = VDD", "C0"), ("0", tau_0, "vctl = 0 V", "C1")):
        ax.loglog(n, [nonparalysable_rate(x * 1e6, tau * 1e-9) / 1e6 for x in n], "-", color=colour,
                  label=f"n / (1 + n tau), tau = {tau:.4g} ns")
        x, y = zip(*rows[key])
        ax.loglog(x, y, "o", color=colour, label=f"model, {label} (20,000 photons a point)")
    ax.loglog(n, n, ":", color="0.5", label="incident")
    finish(fig, ax, "incident rate n (Mcps)", "counted rate (Mcps)",
           f"Count rate at tt (model; make model-curve, run {run_date(path)})", "count_rate.png")


def dead_vctl():
    """dead_vctl.png: the pixel's dead time against vctl at the five corners."""
    fig, ax = plt.subplots(figsize=(6, 3.8))
    for corner in CORNERS:
        paths = [SWEEPS / f"dead_vctl.{corner}" / "spec" / "dead_vctl" / corner / "run.log"]
        # the retry holds the rest of a run that stopped part-way
        retry = SWEEPS / f"dead_vctl.{corner}_retry" / "run.log"
        if retry.is_file():
            paths.append(retry)
        x, y = zip(*read_dead(paths, corner))
        date = run_date(paths[0])
        ax.semilogy(x, y, "o-", ms=3, label=corner)
    ax.axhline(5, color="k", linestyle=":", label="limits: <= 5 ns (VDD), >= 40 ns (0 V)")
    ax.axhline(40, color="k", linestyle=":")
    finish(fig, ax, "vctl (V)", "dead time (ns)",
           f"Dead time against vctl (extracted core; make dead-vctl, run {date})", "dead_vctl.png")


def main():
    IMG.mkdir(parents=True, exist_ok=True)
    try:
        count_rate()
        dead_vctl()
    except (MeasError, ValueError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
