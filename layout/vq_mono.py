#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# vq_mono.py          Drawn hold-off and reset monostable of Vilqar
# ------------------------------------------------------------------------------
from pathlib import Path

import kit
import gdstk  # noqa: E402  (kit puts the pinned copy on the path)
from kit import GDS, KIT, PAD, Dev, label, mid, mos, rect, snap, stack, um, via, well, wire

# ---- device sizes (um) -------------------------------------------------------
# as in ip/vq_mono.sp
L = 0.13
DEVICES = {
    # trigger
    "p03": mos("p", 0.3, L), "n08": mos("n", 0.8, L),
    "p12": mos("p", 1.2, L), "n06": mos("n", 0.6, L),
    # hold-off timer
    "mph": mos("p", 2.0, L, 2), "n05": mos("n", 0.5, L), "n03": mos("n", 0.3, L),
    "mnft": mos("n", 0.6, 1.0),
    # floor timer
    "n015": mos("n", 0.15, L), "mpf": mos("p", 0.15, 5.0), "n10": mos("n", 1.0, L),
}

# ---- drawing pitches (um) ----------------------------------------------------
RAIL = 0.5              # vss rail Metal1 height
TIE = 0.42              # its ptap1 activ, lower than the rail (pSD.j to the NMOS gates)
TAP = 0.6               # vdd rail (ntap1) height; its nBuLay reaches 1 um (NBL.a)
ROW_GAP = 0.62          # NMOS activ top to PMOS activ bottom (pSD.j, NW.d, NW.c)
PORT = 0.40             # port pad side on Metal2
GAP = 0.5               # between gates
PAIR = 0.3              # between the two halves of a gate
TRACK = 0.51            # Metal2 pitch of a 0.2 um wire past a stack's 0.4 um pad (0.1 + 0.21 + 0.2)
RAISE = 0.55            # MPF above the PMOS row's foot, clear of the gate contacts under it


# ---- helpers -----------------------------------------------------------------

def rails(x1, y0, y_vdd, tag):
    """Full-width ptap1 (vss, its foot at y0) and ntap1 (vdd, its activ from y_vdd) with their Metal1."""
    specs = {f"vss_tap_{tag}": ("ptap1", {"w": um(x1 - 0.06), "l": um(TIE)}),
             f"vdd_tap_{tag}": ("ntap1", {"w": um(x1 - 0.48), "l": um(TAP)})}
    scratch = GDS / f"{kit.TOP.name}_rails_{tag}.gds"
    kit.kit_cells(specs, scratch)
    cells = {c.name: c for c in gdstk.read_gds(str(scratch)).cells if c.name in specs}
    Path(scratch).unlink()
    for c in cells.values():
        c.name = f"{kit.TOP.name}_{c.name}"
    kit.TOP.add(gdstk.Reference(cells[f"vss_tap_{tag}"], (0.03, snap(y0 + 0.03))))
    kit.TOP.add(gdstk.Reference(cells[f"vdd_tap_{tag}"], (0.24, snap(y_vdd))))
    vss = rect("m1", 0.03, y0 + 0.03, x1 - 0.03, y0 + 0.03 + RAIL)
    vdd = rect("m1", 0.24, y_vdd, x1 - 0.24, y_vdd + TAP)
    return vss, vdd


def contact(x, y):
    """A gate contact on poly at (x, y) with its Metal1 (0.40 x 0.26, room for a via)."""
    rect("poly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    rect("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    return rect("m1", x - 0.2, y - 0.13, x + 0.2, y + 0.13)


def bar(x0, x1, y):
    """Poly across the gap between the rows: it merges with every gate end it meets."""
    return rect("poly", x0, y - 0.15, x1, y + 0.15)


def join(nmos, pmos, pairs=None):
    """The gates of an NMOS and the PMOS over it, joined straight across the gap."""
    for i, j in pairs or zip(range(len(nmos.gates)), range(len(pmos.gates))):
        a, b = nmos.g(i), pmos.g(j)
        rect("poly", a[0], a[3] - 0.05, a[2], b[1] + 0.05)


def north(dev, x, y):
    """A gate contact above a short PMOS at (x, y), its gates run up to a bar there."""
    for i in range(len(dev.gates)):
        g = dev.g(i)
        rect("poly", g[0], dev.box[3], g[2], y)
    xs = [v for i in range(len(dev.gates)) for v in (dev.g(i)[0], dev.g(i)[2])]
    bar(min(xs + [x - 0.15]), max(xs + [x + 0.15]), y)
    return contact(x, y)


def gap_in(devs, x, y):
    """A gate contact in the gap at (x, y) on a bar that meets the gates of devs."""
    xs = [v for d in devs for i in range(len(d.gates)) for v in (d.g(i)[0], d.g(i)[2])]
    bar(min(xs + [x - 0.15]), max(xs + [x + 0.15]), y)
    return contact(x, y)


def drain(nmos, i, pmos, j):
    """NMOS region i up to PMOS region j on Metal1, across the gap."""
    a, b = nmos.r(i), pmos.r(j)
    rect("m1", min(a[0], b[0]), a[3] - 0.05, max(a[2], b[2]), b[1] + 0.05)


def link(a, b, y=None):
    """Two regions side by side joined on Metal1 at height y (default their common middle)."""
    y = mid((a[0], max(a[1], b[1]), a[2], min(a[3], b[3])))[1] if y is None else y
    rect("m1", min(a[0], b[0]), y - 0.1, max(a[2], b[2]), y + 0.1)


def strap(dev, regions, y=None):
    """Via stacks on the regions at height y (top cell's frame); their Metal2 bar."""
    y = mid(dev.box)[1] if y is None else y
    return dev.at(dev.strap(regions, y=y - dev.origin[1]))


def port(name, x, y, pins):
    """A Metal2 port pad, its label at the centre."""
    rect("m2", x - PORT / 2, y - PORT / 2, x + PORT / 2, y + PORT / 2)
    pins[name] = (x, y)


def cx(box):
    return mid(box)[0]


def height(dev):
    return dev.act[3] - dev.act[1]


def aligned(dev, other, i=0, j=0):
    """x of dev's activ that puts its gate j over other's gate i."""
    return other.g(i)[0] - (dev.gates[j][0] - dev.act[0])


class Row:
    """A row of gates: vss rail at y0, NMOS tops at yt, PMOS feet at yp, tracks above, vdd rail."""

    def __init__(self, y0, nmos, pmos, tracks):
        self.y0 = y0
        self.y_n = y0 + 0.03 + max(RAIL + 0.25, TIE + 0.03 + 0.3)
        self.yt = self.y_n + max(height(v) for v in nmos)
        self.yp = self.yt + ROW_GAP
        self.yc = self.yt + 0.31
        self.top = self.yp + max(height(v) for v in pmos)
        self.t = [snap(self.top + 0.37 + k * TRACK) for k in range(tracks)]
        self.y_vdd = snap(max(self.t[-1] + 0.35, self.top + 0.33))

    def finish(self, x1, tag, pmos):
        self.vss, self.vdd = rails(x1, self.y0, self.y_vdd, tag)
        well((0, self.yp - 0.31, x1, self.y_vdd + TAP))
        rect("psd", min(p.box[0] for p in pmos) - 0.18, self.yp - 0.3, max(p.box[2] for p in pmos) + 0.18, self.top + 0.3)

    def down(self, dev, i):
        r = dev.r(i)
        rect("m1", r[0], self.vss[3] - 0.05, r[2], r[1] + 0.05)

    def up(self, dev, i):
        r = dev.r(i)
        rect("m1", r[0], r[3] - 0.05, r[2], self.vdd[1] + 0.05)


def pair(n, p, x, yt, yp, j=0):
    """An NMOS with a PMOS over it, gate j of the PMOS on the NMOS's gate; returns the right edge."""
    p.place(x, yp)
    n.place(aligned(n, p, j), yt - height(n))
    return max(n.box[2], p.box[2])


# ---- row A: trigger, hold-off and floor timers --------------------------------

def row_a(pins):
    names = {"mnt3": "n08", "mnt2": "n08", "mnt1": "n08", "mpt3": "p03", "mpt2": "p03", "mpt1": "p03",
             "mnt4": "n06", "mpt4": "p12", "mph": "mph", "mnhs": "n05", "mnfi": "n015", "mpfi": "p03",
             "mnfr": "n10", "mpfs": "p03", "mpf": "mpf", "mnft": "mnft", "mnhc1": "n03", "mnhc2": "n03"}
    d = {k: Dev(k, v) for k, v in names.items()}
    nmos = [v for k, v in d.items() if k.startswith("mn")]
    pmos = [v for k, v in d.items() if k.startswith("mp")]
    row = Row(0.0, nmos, pmos, 2)
    yt, yp, yc = row.yt, row.yp, row.yc
    t1, t2 = row.t

    # placement, left to right; each gate takes its input at its left and drives at its right
    x = 0.35
    for k, (n, p) in enumerate((("mnt3", "mpt3"), ("mnt2", "mpt2"), ("mnt1", "mpt1"))):
        x = pair(d[n], d[p], x, yt, yp) + (PAIR if k < 2 else GAP)
    x = pair(d["mnt4"], d["mpt4"], x, yt, yp) + GAP
    x = pair(d["mnhs"], d["mph"], x, yt, yp, j=1) + GAP
    x = pair(d["mnfi"], d["mpfi"], x, yt, yp) + GAP
    x = pair(d["mnfr"], d["mpfs"], x, yt, yp) + PAIR
    d["mpf"].place(x, yp + RAISE)
    x = d["mnfr"].box[2] + GAP
    for k in ("mnft", "mnhc1", "mnhc2"):
        d[k].place(x, yt - height(d[k]))
        x = d[k].box[2] + PAIR
    return d, row


def wire_a(d, row, pins, x1):
    yt, yp, yc = row.yt, row.yp, row.yc
    t1, t2 = row.t
    mnt3, mnt2, mnt1, mpt3, mpt2, mpt1 = (d[k] for k in ("mnt3", "mnt2", "mnt1", "mpt3", "mpt2", "mpt1"))
    mnt4, mpt4, mph, mnhs, mnfi, mpfi = (d[k] for k in ("mnt4", "mpt4", "mph", "mnhs", "mnfi", "mpfi"))
    mnfr, mpfs, mpf, mnft, mnhc1, mnhc2 = (d[k] for k in ("mnfr", "mpfs", "mpf", "mnft", "mnhc1", "mnhc2"))
    nets = {}

    # ---- supplies ------------------------------------------------------------
    for dev, i in ((mnt3, 0), (mnt4, 0), (mnfi, 0), (mnfr, 0), (mnft, 0), (mnhc2, 1)):
        row.down(dev, i)
    for dev, i in ((mpt3, 0), (mpt2, 1), (mpt1, 0), (mpt4, 0), (mph, 1), (mpfi, 0), (mpfs, 0)):
        row.up(dev, i)

    # ---- enb = !(qb & ar_en & det) -------------------------------------------
    for n, p in ((mnt3, mpt3), (mnt2, mpt2), (mnt1, mpt1)):
        join(n, p)
    link(mnt3.r(1), mnt2.r(0))                               # nt2
    link(mnt2.r(1), mnt1.r(0))                               # nt1
    link(mpt3.r(1), mpt2.r(0))
    drain(mnt1, 1, mpt1, 1)
    eb = [strap(mpt2, [0]), strap(mpt1, [1])]
    rect("m2", eb[0][0], eb[0][1], eb[1][2], eb[0][3])
    nets["enb"] = (cx(mpt2.r(0)), mid(eb[0])[1])             # Metal3 up from here
    qx = cx(mnt3.r(0))
    gap_in([mnt3], qx, yc)                                   # qb, Metal3 from above
    stack(qx, yc, 1, 3, bottom=0)
    nets["qb"] = (qx, yc)
    ax = cx(mpt2.r(0))
    north(mpt2, ax, t2)                                      # ar_en, Metal2 to the right edge
    via(1, ax, t2, lower=0)
    dx = cx(mpt1.r(1))
    north(mpt1, dx, t1)                                      # det, Metal3 down to its pad
    stack(dx, t1, 1, 3, bottom=0)
    nets["det"] = (dx, t1)

    # ---- en = !enb -----------------------------------------------------------
    join(mnt4, mpt4)
    ex = cx(mnt4.r(0))
    gap_in([mnt4], ex, yc)
    wire("m1", (cx(mnt1.r(1)), yc), (ex, yc))
    drain(mnt4, 1, mpt4, 1)
    en = strap(mpt4, [1])
    fx = cx(mpfi.r(1))
    wire("m2", mid(en), (cx(en), t1), (fx, t1))              # en to the floor timer

    # ---- h: MPH up, MNHS and the vctl-starved stack down ----------------------
    join(mnhs, mph, [(0, 1)])
    hx = cx(mph.r(0))
    gap_in([mph, mnhs], hx, yc)
    wire("m1", (cx(mnt4.r(1)), yc), (hx, yc))
    drain(mnhs, 1, mph, 2)
    hb = strap(mph, [0, 2])
    nets["h"] = (hx, mid(hb)[1])
    y_hx = yt - 0.15
    xb = [strap(mnhs, [0], y_hx), strap(mnft, [1], y_hx)]
    rect("m2", xb[0][0], xb[0][1], xb[1][2], xb[0][3])
    link(mnft.r(1), mnhc1.r(0), y_hx)                        # hx
    link(mnhc1.r(1), mnhc2.r(0))                             # hy
    vx = cx(mnhc1.r(1))
    gap_in([mnhc1, mnhc2], vx, yc)                           # vctl, Metal3
    stack(vx, yc, 1, 3, bottom=0)
    stack(vx, t1, 2, 3)
    nets["vctl"] = (vx, yc)

    # ---- enf = !en -----------------------------------------------------------
    join(mnfi, mpfi)
    north(mpfi, fx, t1)
    via(1, fx, t1, lower=0)
    drain(mnfi, 1, mpfi, 1)
    sx = cx(mnfr.r(0))
    wire("m1", (cx(mnfi.r(1)), yc), (sx, yc))

    # ---- f: MPF charges, MNFR clears -----------------------------------------
    join(mnfr, mpfs)
    gap_in([mnfr], sx, yc)
    a, b = mpfs.r(1), mpf.r(0)                               # sf
    rect("m1", a[0], a[1], a[2], b[3])
    rect("m1", a[0], b[1], b[2], b[3])
    r = mnfr.r(1)                                            # f into MNFT's gate
    tx = cx(mnft.r(0))
    rect("m1", r[0], r[3] - 0.05, r[2], yc + 0.1)
    wire("m1", (cx(r), yc), (tx, yc))
    gap_in([mnft], tx, yc)
    g = mpf.g(0)                                             # MPF's gate on MNHC2's vss drop
    gx = cx(mnhc2.r(1))
    gy = mpf.box[1] - 0.31
    rect("poly", gx - 0.15, gy, gx + 0.15, g[1] + 0.05)
    contact(gx, gy)
    rect("m1", gx - 0.1, mnhc2.r(1)[3] - 0.05, gx + 0.1, gy)
    y_f = mnfr.box[1] + 0.17
    fs = [strap(mnfr, [1], y_f), strap(mpf, [1])]
    wire("m2", (cx(fs[0]), y_f), (cx(fs[1]), y_f), mid(fs[1]))
    nets["f"] = (cx(fs[1]), y_f)
    return nets


def main():
    kit.begin("vq_mono", DEVICES)
    pins = {}
    d, row = row_a(pins)
    x1 = snap(max(v.box[2] for v in d.values()) + 1.5)
    pmos = [v for k, v in d.items() if k.startswith("mp")]
    row.finish(x1, "a", pmos)
    nets = wire_a(d, row, pins, x1)

    # ---- ports ---------------------------------------------------------------
    t1, t2 = row.t
    px = x1 - 0.35
    wire("m2", (nets["vctl"][0], t1), (px, t1))
    port("vctl", px, t1, pins)
    ax = cx(d["mpt2"].r(0))
    jx = x1 - 1.0
    wire("m2", (ax, t2), (jx, t2), (jx, t2 + 0.45), (px, t2 + 0.45))
    port("ar_en", px, t2 + 0.45, pins)
    dx, dy = nets["det"]
    wire("m3", (dx, dy), (dx, 0.35))
    via(2, dx, 0.35)
    wire("m2", (dx, 0.35), (dx + 0.7, 0.35))
    port("det", dx + 0.7, 0.35, pins)
    for name in ("qb", "enb", "h", "vctl"):
        x, y = nets[name]
        if name != "qb":
            via(2, x, y) if name != "vctl" else None
        wire("m3", (x, y), (x, row.y_vdd + 1.0))
        label("m3", name, x, row.y_vdd + 0.9)
    label("m2", "f", *nets["f"])

    # ---- labels and write ----------------------------------------------------
    for name, (lx, ly) in pins.items():
        label("m2", name, lx, ly)
    label("m1", "vss", *mid(row.vss))
    label("m1", "vdd", *mid(row.vdd))
    out = kit.write()
    x0, y0, x1, y1 = kit.outline()
    print(f"wrote {out.relative_to(kit.ROOT)}: {x1 - x0:.2f} x {y1 - y0:.2f} um")


if __name__ == "__main__":
    main()
