#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plots.py             Datasheet figures from bench runs and tables
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import MeasError, read_wrdata  # noqa: E402

IMG  = ROOT / "doc" / "img"
AQAR = ROOT / "build" / "signoff" / "vilqar.sim.aqar" / "spec" / "aqar" / "tt"   # make plots


def rows(path, ncol):
    """Numeric rows of a table with '#' comments; each row must have ncol columns after a name."""
    if not path.is_file():
        raise MeasError(f"{path}: no such file")
    out = []
    for line in path.read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split()
        if not out and words[0] == "vctl_v":  # the delay tables' column names
            continue
        if len(words) < ncol:
            raise MeasError(f"{path}: short line: {line!r}")
        out.append(words)
    if not out:
        raise MeasError(f"{path}: no rows")
    return out


def quench():
    """quench.png: one avalanche at tt, active against passive quench (aqar run)."""
    fig, axes = plt.subplots(3, 1, figsize=(6, 6), sharex=True)
    for name, style in (("aq", "-"), ("pq", "--")):
        data = read_wrdata(AQAR / f"aqar_{name}.txt", ("time", "anode", "qg", "q"))
        t, anode, qg, q = data["time"], data["anode"], data["qg"], data["q"]
        start = 39.5e-9 if name == "aq" else 499.5e-9  # the photon: 40 ns (AQ+AR), 500 ns (PQ)
        onset = t[(t > start) & (anode > 0.05)][0]
        keep = (t > onset - 0.2e-9) & (t < onset + 1.5e-9)
        x = (t[keep] - onset) * 1e9
        label = "active quench" if name == "aq" else "passive quench"
        axes[0].plot(x, anode[keep], style, label=label)
        axes[1].plot(x, qg[keep], style, label=label)
        axes[2].plot(x, q[keep] - q[keep][0], style, label=label)
    axes[0].set_ylabel("anode (V)")
    axes[1].set_ylabel("qg (V)")
    axes[2].set_ylabel("junction charge (fC)")
    axes[2].set_xlabel("time from the anode passing 50 mV (ns)")
    axes[0].legend()
    axes[0].set_title("One avalanche at tt (extracted core, aqar bench)")
    fig.tight_layout()
    fig.savefig(IMG / "quench.png", dpi=80)


def finish(fig, ax, level, level_label, title, name):
    """A dotted line at the limit, the title and legend, and the PNG."""
    ax.axhline(level, color="k", linestyle=":", label=level_label)
    ax.set_title(title)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(IMG / name, dpi=80)


def threshold():
    """threshold.png: VM at the eight trim codes over the corners (design/gmid.py)."""
    table = rows(ROOT / "design" / "tables" / "vm_codes.txt", 9)
    fig, ax = plt.subplots(figsize=(6, 3.2))
    for r in table:
        ax.plot(range(8), [float(v) for v in r[1:9]], "o-", ms=3, label=r[0])
    ax.set_xlabel("trim code k (nw = VDD + k/9 (VB - VDD))")
    ax.set_ylabel("VM (mV)")
    ax.set_ylim(0, 320)
    finish(fig, ax, 300, "limit 300 mV", "VM over corners and trim codes (schematic, design/gmid.py)",
           "threshold.png")


def holdoff():
    """holdoff.png: the monostable's hold-off against vctl (design/delay.py)."""
    fig, ax = plt.subplots(figsize=(6, 3.6))
    order = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]
    files = {p.stem.removeprefix("delay_"): p for p in (ROOT / "design" / "tables").glob("delay_*.txt")}
    if not files:
        raise MeasError("design/tables/delay_*.txt: no tables")
    for corner in [c for c in order if c in files] + sorted(set(files) - set(order)):
        table = rows(files[corner], 2)
        ax.semilogy([float(r[0]) for r in table], [float(r[1]) for r in table], "o-", ms=3,
                    label=corner)
    ax.plot([0, 0], [50, 1000], color="0.6", linewidth=6, alpha=0.5, zorder=0,
            label="budget at vctl = 0 V: 50 ns to 1 us")
    ax.set_xlim(-0.05, 1.4)
    ax.set_xlabel("vctl (V)")
    ax.set_ylabel("hold-off (ns)")
    finish(fig, ax, 40, "limit 40 ns (longest dead time)",
           "Monostable hold-off against vctl (schematic, design/delay.py)", "holdoff.png")


def main():
    IMG.mkdir(parents=True, exist_ok=True)
    try:
        threshold()
        holdoff()
        quench()
    except MeasError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
