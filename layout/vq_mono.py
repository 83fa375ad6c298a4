#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# vq_mono.py          Drawn hold-off and reset monostable of Vilqar
# ------------------------------------------------------------------------------
import kit
from kit import KIT, PAD, RAIL, ROW_GAP, TAP, TIE, Dev, bar, contact, cx, drain, height, join, long_pad, mid, mos, north, port, rails, rect, snap, stack, strap, um, via, well, wire

# ---- device sizes (um) -------------------------------------------------------
# as in ip/vq_mono.sp
L = 0.13
MPT_W, MNT_W = 0.3, 0.8                    # trigger NAND3 (det, ar_en, qb)
MPT4_W, MNT4_W = 1.2, 0.6                  # en inverter
MPH_W, MPH_NG = 2.0, 2                     # recharges Ch within the shortest reset
MNHS_W, MNHC_W = 0.5, 0.3                  # h discharge, two vctl NMOS in series (MNHC1, MNHC2)
MNFT_W, MNFT_L = 0.6, 1.0                  # floor leg on f, 0.6 um^2 for matching
MPFI_W, MNFI_W, MPFS_W = 0.3, 0.15, 0.3    # enf inverter, MPF's source switch
MPF_W, MPF_L = 0.15, 5.0                   # floor current from vss gate; L <= 5 um (transit time)
MNFR_W = 1.0                               # clears Cf within the shortest reset
MPHT_W, MNHE_W = 0.6, 0.3                  # threshold on h, hs down while h is precharged
MN_LONG_W, MN_LONG_L = 0.15, 10.0          # MNHT and MNUC, weak fixed pull-downs (about 1 uA)
MPS_W, MNS_W, MPS3_W = 0.3, 0.15, 0.15     # Schmitt on hs (MPS1, MPS2; MNS1 to MNS3; MPS3)
ML_W = 0.6                                 # set-dominant latch NAND2
MPM_W, MNM_W = 0.3, 0.6                    # NAND4 n1
MPQ1_W, MNQ1_W = 0.6, 0.3                  # qb inverter
MPQ2_W, MNQ2_W = 0.8, 0.4                  # rst drives vq_gates and the wire
MW_W, MW_L = 0.15, 0.4                     # four long inverters, about 0.3 ns at tt
MPD_W, MND_W = 0.3, 0.15                   # detb inverter
MPA_W, MNA_W = 0.3, 0.4                    # reset end NAND2 a
MPR_W, MNRS_W = 0.6, 0.5                   # timeout timer r
MNRC_W, MNRC_L = 0.15, 1.0                 # minimum width, weak
MNRF_W, MNRF_L = 0.15, 4.0                 # floor leg, about 1/4 of MNRC at VDD
MPU_W, MNUE_W = 0.6, 0.3                   # threshold on r, to down while latch is low
MPR_S_W, MNR_S_W, MPR3_W, MR_L = 0.3, 0.15, 0.15, 0.25   # Schmitt on to (MPR1 to MPR3, MNR1 to MNR3)
CF, CH, CR = 13.5, 6.2, 4.4                # MIM sides: 276, 58 and 29 fF

DEVICES = {
    "mpt": mos("p", MPT_W, L), "mnt": mos("n", MNT_W, L),
    "mpt4": mos("p", MPT4_W, L), "mnt4": mos("n", MNT4_W, L),
    "mph": mos("p", MPH_W, L, MPH_NG), "mnhs": mos("n", MNHS_W, L), "mnhc": mos("n", MNHC_W, L),
    "mnft": mos("n", MNFT_W, MNFT_L),
    "mpfi": mos("p", MPFI_W, L), "mnfi": mos("n", MNFI_W, L), "mpfs": mos("p", MPFS_W, L),
    "mpf": mos("p", MPF_W, MPF_L), "mnfr": mos("n", MNFR_W, L),
    "mpht": mos("p", MPHT_W, L), "mnhe": mos("n", MNHE_W, L), "mn_long": mos("n", MN_LONG_W, MN_LONG_L),
    "mps": mos("p", MPS_W, L), "mns": mos("n", MNS_W, L), "mps3": mos("p", MPS3_W, L),
    "mpl": mos("p", ML_W, L), "mnl": mos("n", ML_W, L),
    "mpm": mos("p", MPM_W, L), "mnm": mos("n", MNM_W, L),
    "mpq1": mos("p", MPQ1_W, L), "mnq1": mos("n", MNQ1_W, L),
    "mpq2": mos("p", MPQ2_W, L), "mnq2": mos("n", MNQ2_W, L),
    "mpw": mos("p", MW_W, MW_L), "mnw": mos("n", MW_W, MW_L),
    "mpd": mos("p", MPD_W, L), "mnd": mos("n", MND_W, L),
    "mpa": mos("p", MPA_W, L), "mna": mos("n", MNA_W, L),
    "mpr": mos("p", MPR_W, L), "mnrs": mos("n", MNRS_W, L),
    "mnrc": mos("n", MNRC_W, MNRC_L), "mnrf": mos("n", MNRF_W, MNRF_L),
    "mpu": mos("p", MPU_W, L), "mnue": mos("n", MNUE_W, L),
    "mpr_s": mos("p", MPR_S_W, MR_L), "mnr_s": mos("n", MNR_S_W, MR_L), "mpr3": mos("p", MPR3_W, MR_L),
    "cf": ("cmim", {"w": um(CF), "l": um(CF)}), "ch": ("cmim", {"w": um(CH), "l": um(CH)}),
    "cr": ("cmim", {"w": um(CR), "l": um(CR)}),
}

# ---- drawing pitches (um) ----------------------------------------------------
GAP = 0.5               # between gates
PAIR = 0.3              # between the two halves of a gate
TRACK = 0.51            # Metal2 pitch of a 0.2 um wire past a stack's 0.4 um pad (0.1 + 0.21 + 0.2)
RAISE = 0.55            # MPF above the PMOS row's foot, clear of the gate contacts under it
LEFT = 0.6              # row A's first activ, right of the vdd spine
SPINE = 0.26            # Metal2 joining the vdd rails along the left edge


# ---- helpers -----------------------------------------------------------------

def gap_in(devs, x, y):
    """A gate contact at (x, y) on a bar that meets the gates of devs."""
    xs = [v for d in devs for i in range(len(d.gates)) for v in (d.g(i)[0], d.g(i)[2])]
    bar(min(xs + [x - 0.15]), max(xs + [x + 0.15]), y)
    for d in devs:
        for i in range(len(d.gates)):
            g = d.g(i)
            rect("poly", g[0], min(g[3] - 0.05, y), g[2], max(g[1] + 0.05, y))
    return contact(x, y)


def riser(x, y, lower=0, to="n"):
    """Via1 and Via2 at (x, y) from a contact or a pad up to Metal3, the pads stretched to n, s or w (M2.d)."""
    via(1, x, y, lower=lower, upper=0)
    via(2, x, y, lower=0, upper=0)
    long_pad("m2", x, y, to)
    long_pad("m3", x, y, to)


def stretch(box):
    """A strap's Metal2 pad stretched 0.21 down (M2.d where a via2 lands on it)."""
    rect("m2", box[0], box[1] - 0.21, box[2], box[3])


def jog(x, y, lower=PAD):
    """Via2 at (x, y) between a Metal2 wire and a Metal3 wire."""
    via(2, x, y, lower=lower)


def link(a, b, y=None):
    """Two regions side by side joined on Metal1 at height y (default their common middle)."""
    y = mid((a[0], max(a[1], b[1]), a[2], min(a[3], b[3])))[1] if y is None else y
    rect("m1", min(a[0], b[0]), y - 0.1, max(a[2], b[2]), y + 0.1)


def aligned(dev, other, i=0, j=0):
    """x of dev's activ that puts its gate j over other's gate i."""
    return other.g(i)[0] - (dev.gates[j][0] - dev.act[0])


class Row:
    """A row of gates: vss rail at y0, NMOS tops at yt, PMOS feet at yp, tracks above, vdd rail."""

    def __init__(self, y0, nmos, pmos, tracks, lift=0.0, extra=0.0):
        self.y0 = y0
        self.y_n = y0 + 0.03 + max(RAIL + 0.25, TIE + 0.03 + 0.3) + lift
        self.yt = self.y_n + max(height(v) for v in nmos)
        self.yp = self.yt + ROW_GAP
        self.yc = self.yt + 0.31
        self.top = self.yp + max(height(v) for v in pmos)
        self.t = [snap(self.top + 0.37 + extra + k * TRACK) for k in range(tracks)]
        self.y_vdd = snap(max(self.t[-1] + 0.35, self.top + 0.33))

    def finish(self, x1, tag, pmos):
        self.vss, self.vdd = rails(x1, self.y_vdd, self.y0, tag)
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

def row_a():
    names = {"mnt3": "mnt", "mnt2": "mnt", "mnt1": "mnt", "mpt3": "mpt", "mpt2": "mpt", "mpt1": "mpt",
             "mnt4": "mnt4", "mpt4": "mpt4", "mph": "mph", "mnhs": "mnhs", "mnfi": "mnfi", "mpfi": "mpfi",
             "mnfr": "mnfr", "mpfs": "mpfs", "mpf": "mpf", "mnft": "mnft", "mnhc1": "mnhc", "mnhc2": "mnhc"}
    d = {k: Dev(k, v) for k, v in names.items()}
    nmos = [v for k, v in d.items() if k.startswith("mn")]
    pmos = [v for k, v in d.items() if k.startswith("mp")]
    row = Row(0.0, nmos, pmos, 2)
    yt, yp = row.yt, row.yp

    # placement, left to right; each gate takes its input at its left and drives at its right
    x = LEFT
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


def wire_a(d, row):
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


# ---- row B: threshold on h, Schmitt, latch, NAND4, outputs --------------------

def make_b(y0):
    names = {"mpht": "mpht", "mnhe": "mnhe",
             "mps1": "mps", "mns1": "mns", "mps2": "mps", "mns2": "mns", "mns3": "mns", "mps3": "mps3",
             "mpl1": "mpl", "mnl1": "mnl", "mpl2": "mpl", "mnl2": "mnl",
             "mpm1": "mpm", "mnm1": "mnm", "mpm2": "mpm", "mnm2": "mnm", "mpm3": "mpm", "mnm3": "mnm",
             "mpm4": "mpm", "mnm4": "mnm", "mpq1": "mpq1", "mnq1": "mnq1", "mpq2": "mpq2", "mnq2": "mnq2"}
    d = {k: Dev(k, v) for k, v in names.items()}
    nmos = [v for k, v in d.items() if k.startswith("mn")]
    pmos = [v for k, v in d.items() if k.startswith("mp")]
    return d, Row(y0, nmos, pmos, 2, lift=0.1, extra=0.3)     # risers over n1's strap


def place_b(d, row, enb_x, tob_x):
    """Row B's devices, MNHE's gate contact at enb_x, MPM2's tob contact at tob_x or right of it."""
    yt, yp = row.yt, row.yp

    # MNHE's south contact sits under its left region, on enb's Metal3 from row A
    mnhe, mpht = d["mnhe"], d["mpht"]
    mnhe.place(enb_x - (mnhe.sd[0][0] + mnhe.sd[0][2]) / 2, yt - height(mnhe))
    mpht.place(mnhe.r(0)[0] - (mpht.sd[1][0] - mpht.act[0]), yp)
    x = max(mnhe.box[2], mpht.box[2]) + GAP
    x = pair(d["mns1"], d["mps1"], x, yt, yp) + PAIR
    x = pair(d["mns2"], d["mps2"], x, yt, yp) + PAIR
    d["mns3"].place(x, yt - height(d["mns3"]))
    d["mps3"].place(x + 1.0, yp)
    x = max(d["mps3"].box[2], d["mns3"].box[2]) + PAIR
    x = pair(d["mnl1"], d["mpl1"], x, yt, yp) + PAIR
    x = pair(d["mnl2"], d["mpl2"], x, yt, yp) + PAIR
    # NAND4 moved right until tob's and a's Metal3 clear qb's in row C
    p2 = d["mpm2"]
    x = max(x, snap(tob_x - (p2.sd[1][0] + p2.sd[1][2]) / 2 - 0.81 - PAIR))
    for k in range(1, 5):
        x = pair(d[f"mnm{k}"], d[f"mpm{k}"], x, yt, yp) + (PAIR if k < 4 else GAP)
    x = pair(d["mnq1"], d["mpq1"], x, yt, yp) + PAIR
    pair(d["mnq2"], d["mpq2"], x, yt, yp)


def wire_b(d, row):
    yt, yp, yc = row.yt, row.yp, row.yc
    t_lo, t_hi = row.t
    g = d
    nets = {}

    # ---- supplies ------------------------------------------------------------
    for k, i in (("mnhe", 1), ("mns1", 0), ("mnl2", 1), ("mnm4", 1), ("mnq1", 0), ("mnq2", 0), ("mps3", 1)):
        row.down(g[k], i)
    for k, i in (("mpht", 0), ("mps1", 0), ("mpl1", 1), ("mpl2", 0), ("mpm1", 1), ("mpm2", 0), ("mpm3", 1),
                 ("mpm4", 0), ("mpq1", 0), ("mpq2", 0), ("mns3", 1)):
        row.up(g[k], i)

    # ---- hs = MPHT (gate h) against MNHE (gate enb) ----------------------------
    mnhe, mpht = g["mnhe"], g["mpht"]
    hx = cx(mpht.r(0))
    gap_in([mpht], hx, yc)                                   # h, Metal3 from row A and on to Ch
    riser(hx, yc)
    nets["h"] = hx
    ex = cx(mnhe.r(0))
    gt = mnhe.g(0)
    ys = mnhe.box[1] - 0.31
    rect("poly", gt[0], ys, gt[2], gt[1] + 0.05)
    bar(ex - 0.15, gt[2], ys)
    contact(ex, ys)                                          # enb, Metal3 from row A
    stack(ex, ys, 1, 3, bottom=0)
    nets["enb"] = (ex, ys)
    drain(mnhe, 0, mpht, 1)
    hs = strap(mpht, [1])
    nets["hs"] = mid(hs)                                     # Metal2 up to MNHT

    # ---- sb: Schmitt on hs ---------------------------------------------------
    mns1, mps1, mns2, mps2, mns3, mps3 = (g[k] for k in ("mns1", "mps1", "mns2", "mps2", "mns3", "mps3"))
    join(mns1, mps1)
    join(mns2, mps2)
    sx = cx(mns1.r(0))
    gap_in([mns1, mps1, mns2, mps2], sx, yc)
    wire("m1", (cx(mnhe.r(0)), yc), (sx, yc))
    link(mns1.r(1), mns2.r(0))                               # hsn
    link(mps1.r(1), mps2.r(0))                               # hsp
    drain(mns2, 1, mps2, 1)
    bx = cx(mns3.r(0))
    wire("m1", (cx(mns2.r(1)), yc), (bx, yc))
    a = [strap(mns2, [0]), strap(mns3, [0], mid(mns2.box)[1])]
    rect("m2", a[0][0], a[0][1], a[1][2], a[0][3])
    a = [strap(mps2, [0]), strap(mps3, [0], mid(mps2.box)[1])]
    rect("m2", a[0][0], a[0][1], a[1][2], a[0][3])

    # ---- latch = !(sb & n1) --------------------------------------------------
    mnl1, mpl1, mnl2, mpl2 = (g[k] for k in ("mnl1", "mpl1", "mnl2", "mpl2"))
    join(mnl1, mpl1)
    join(mnl2, mpl2)
    gap_in([mns3, mps3, mnl1], bx, yc)                       # sb: one poly bar to MNS3, MPS3 and MNL1/MPL1
    drain(mnl1, 0, mpl1, 0)
    link(mnl1.r(1), mnl2.r(0))                               # nl1
    la = [strap(mpl1, [0]), strap(mpl2, [1])]
    rect("m2", la[0][0], la[0][1], la[1][2], la[0][3])
    lx = cx(mpl1.r(0))
    wire("m2", (lx, mid(la[0])[1]), (lx, t_hi))
    nx = cx(mnl2.r(1))
    gap_in([mnl2], nx, yc)                                   # n1

    # ---- n1 = !(latch & tob & a & ar_en) ---------------------------------------
    m = [g[f"mnm{k}"] for k in range(1, 5)]
    p = [g[f"mpm{k}"] for k in range(1, 5)]
    for n_, p_ in zip(m, p):
        join(n_, p_)
    drain(m[0], 0, p[0], 0)
    wire("m1", (cx(m[0].r(0)), yc), (nx, yc))
    for k in range(3):
        link(m[k].r(1), m[k + 1].r(0))
    link(p[1].r(1), p[2].r(0))
    nb = [strap(p[0], [0], yp + 0.2), strap(p[1], [1], yp + 0.2), strap(p[3], [1], yp + 0.2)]
    rect("m2", nb[0][0], nb[0][1], nb[2][2], nb[0][3])
    north(p[0], cx(p[0].r(0)), t_hi)                         # latch
    via(1, cx(p[0].r(0)), t_hi, lower=0)
    for name, dev, i in (("tob", p[1], 1), ("a", p[2], 0)):
        x = cx(dev.r(i))
        north(dev, x, t_lo)
        riser(x, t_lo, to="s")
        nets[name] = x
    ax = cx(m[3].r(1))
    gap_in([m[3]], ax, yc)                                   # ar_en, Metal3 from row A
    riser(ax, yc, to="w")
    nets["ar_en"] = ax

    # ---- qb = !latch, rst = !qb ----------------------------------------------
    mnq1, mpq1, mnq2, mpq2 = (g[k] for k in ("mnq1", "mpq1", "mnq2", "mpq2"))
    join(mnq1, mpq1)
    join(mnq2, mpq2)
    qx = cx(mpq1.r(1))
    north(mpq1, qx, t_hi)                                    # latch
    via(1, qx, t_hi, lower=0)
    drain(mnq1, 1, mpq1, 1)
    qb = strap(mpq1, [1])
    stretch(qb)
    jog(qx, mid(qb)[1], lower=0)
    nets["qb"] = (qx, mid(qb)[1])                            # Metal3 down to row A, up to row C
    rx = cx(mnq2.r(0))
    gap_in([mnq2], rx, yc)
    wire("m1", (cx(mnq1.r(1)), yc), (rx, yc))
    drain(mnq2, 1, mpq2, 1)
    rs = strap(mnq2, [1])
    stretch(rs)
    jog(cx(rs), mid(rs)[1], lower=0)
    nets["rst"] = mid(rs)
    return nets


# ---- row C: minimum width, reset end, timeout, Schmitt on to -------------------

def make_c(y0, t1_min):
    names = {}
    for k in range(1, 5):
        names[f"mnw{k}"], names[f"mpw{k}"] = "mnw", "mpw"
    names.update({"mna1": "mna", "mpa1": "mpa", "mna2": "mna", "mpa2": "mpa", "mnd": "mnd", "mpd": "mpd",
                  "mnrs": "mnrs", "mpr": "mpr", "mpu": "mpu", "mnue": "mnue",
                  "mnr1": "mnr_s", "mpr1": "mpr_s", "mnr2": "mnr_s", "mpr2": "mpr_s", "mnr3": "mnr_s", "mpr3": "mpr3"})
    d = {k: Dev(k, v) for k, v in names.items()}
    nmos = [v for k, v in d.items() if k.startswith("mn")]
    pmos = [v for k, v in d.items() if k.startswith("mp")]
    row = Row(y0, nmos, pmos, 4)
    if row.t[0] < t1_min:                                  # Cr's plate 1.64 clear of Cf's
        row = Row(snap(y0 + t1_min - row.t[0]), nmos, pmos, 4)
    return d, row


def place_c(d, row):
    yt, yp = row.yt, row.yp
    x = 0.35
    for k in range(1, 5):
        x = pair(d[f"mnw{k}"], d[f"mpw{k}"], x, yt, yp) + (PAIR if k < 4 else GAP)
    x = pair(d["mna1"], d["mpa1"], x, yt, yp) + PAIR
    x = pair(d["mna2"], d["mpa2"], x, yt, yp) + PAIR
    x = pair(d["mnd"], d["mpd"], x, yt, yp) + GAP
    x = pair(d["mnrs"], d["mpr"], x, yt, yp) + PAIR
    mpu, mnue = d["mpu"], d["mnue"]
    mpu.place(x, yp)
    mnue.place(mpu.r(1)[0] - (mnue.sd[0][0] - mnue.act[0]), yt - height(mnue))
    x = max(mpu.box[2], mnue.box[2]) + GAP
    x = pair(d["mnr1"], d["mpr1"], x, yt, yp) + PAIR
    x = pair(d["mnr2"], d["mpr2"], x, yt, yp) + PAIR
    d["mnr3"].place(x, yt - height(d["mnr3"]))
    d["mpr3"].place(x + 1.15, yp)


def wire_c(d, row):
    yt, yp, yc = row.yt, row.yp, row.yc
    t1, t2, t3, t4 = row.t
    g = d
    nets = {}

    # ---- supplies ------------------------------------------------------------
    for k, i in (("mnw1", 0), ("mnw2", 0), ("mnw3", 0), ("mnw4", 0), ("mna2", 1), ("mnd", 1), ("mnue", 1),
                 ("mnr1", 0), ("mpr3", 1)):
        row.down(g[k], i)
    for k, i in (("mpw1", 0), ("mpw2", 0), ("mpw3", 0), ("mpw4", 0), ("mpa1", 1), ("mpa2", 0), ("mpd", 1),
                 ("mpr", 0), ("mpu", 0), ("mpr1", 0), ("mnr3", 1)):
        row.up(g[k], i)

    # ---- w1 to minw: four long inverters ---------------------------------------
    w = [(g[f"mnw{k}"], g[f"mpw{k}"]) for k in range(1, 5)]
    for n, p in w:
        join(n, p)
        drain(n, 1, p, 1)
    lx = cx(w[0][1].r(1))
    north(w[0][1], lx, t1)                                   # latch
    via(1, lx, t1, lower=0)
    nets["latch_w"] = lx
    for k in range(1, 4):
        x = cx(w[k][0].r(0))
        gap_in([w[k][0]], x, yc)
        wire("m1", (cx(w[k - 1][0].r(1)), yc), (x, yc))

    # ---- a = !(minw & detb) --------------------------------------------------
    mna1, mpa1, mna2, mpa2, mnd, mpd = (g[k] for k in ("mna1", "mpa1", "mna2", "mpa2", "mnd", "mpd"))
    join(mna1, mpa1)
    join(mna2, mpa2)
    mx = cx(w[3][0].r(1)) + 0.3
    rect("m1", w[3][0].r(1)[0], yc - 0.13, mx, yc + 0.13)
    gap_in([mna1], mx, yc)                                   # minw, its bar under a's drain
    drain(mna1, 0, mpa1, 0)
    link(mna1.r(1), mna2.r(0))                               # na
    ab = [strap(mpa1, [0]), strap(mpa2, [1])]
    rect("m2", ab[0][0], ab[0][1], ab[1][2], ab[0][3])
    ax = cx(mpa1.r(0))
    wire("m2", (ax, mid(ab[0])[1]), (ax, t2))
    nets["a"] = ax
    dx = cx(mna2.r(1))
    gap_in([mna2], dx, yc)                                   # detb

    # ---- detb = !det ---------------------------------------------------------
    join(mnd, mpd)
    drain(mnd, 0, mpd, 0)
    wire("m1", (cx(mnd.r(0)), yc), (dx, yc))
    tx = cx(mnd.r(1))
    gap_in([mnd], tx, yc)                                    # det, Metal3 from row A
    stack(tx, yc, 1, 3, bottom=0)
    nets["det"] = tx

    # ---- r: MPR charges Cr, MNRS discharges it through rx ------------------------
    mnrs, mpr, mpu, mnue = (g[k] for k in ("mnrs", "mpr", "mpu", "mnue"))
    join(mnrs, mpr)
    rx = cx(mnrs.r(0))
    gap_in([mnrs], rx, yc)                                   # latch, Metal3 from row B
    riser(rx, yc)
    nets["latch_r"] = rx
    rxs = strap(mnrs, [0])
    nets["rx"] = mid(rxs)                                    # Metal2 down to MNRC and MNRF
    drain(mnrs, 1, mpr, 1)
    rs = strap(mpr, [1])
    wire("m2", mid(rs), (cx(rs), t1))
    nets["r"] = (cx(rs), t1)                                 # on to Cr's island

    # ---- to = MPU (gate r) against MNUE (gate qb) ------------------------------
    ux = cx(mpu.r(0))
    gap_in([mpu], ux, yc)
    wire("m1", (cx(mnrs.r(1)), yc), (ux, yc))
    drain(mnue, 0, mpu, 1)
    qx = cx(mnue.r(1))
    gap_in([mnue], qx, yc)                                   # qb, Metal3 from T2
    stack(qx, yc, 1, 3, bottom=0)
    nets["qb"] = qx
    ts = strap(mpu, [1])

    # ---- tob: Schmitt on to --------------------------------------------------
    mnr1, mpr1, mnr2, mpr2, mnr3, mpr3 = (g[k] for k in ("mnr1", "mpr1", "mnr2", "mpr2", "mnr3", "mpr3"))
    join(mnr1, mpr1)
    join(mnr2, mpr2)
    ox = cx(mnr1.r(0))
    gap_in([mnr1, mpr1, mnr2, mpr2], ox, yc)
    via(1, ox, yc, lower=0)
    wire("m2", mid(ts), (ox, mid(ts)[1]), (ox, yc))
    nets["to"] = ox                                          # Metal2 down to MNUC
    link(mnr1.r(1), mnr2.r(0))                               # tsn
    link(mpr1.r(1), mpr2.r(0))                               # tsp
    drain(mnr2, 1, mpr2, 1)
    bx = cx(mnr3.r(0))
    wire("m1", (cx(mnr2.r(1)), yc), (bx, yc))
    gap_in([mnr3, mpr3], bx, yc)
    riser(bx, yc, to="w")
    nets["tob"] = bx                                         # Metal3 up to T3
    a = [strap(mnr2, [0], yt - 0.2), strap(mnr3, [0], yt - 0.2)]
    rect("m2", a[0][0], a[0][1], a[1][2], a[0][3])
    a = [strap(mpr2, [0], yp + 0.2), strap(mpr3, [0], yp + 0.2)]
    rect("m2", a[0][0], a[0][1], a[1][2], a[0][3])
    return nets


# ---- long NMOS between rows B and C -------------------------------------------

LINE = 0.3              # a line's activ height (w = 0.15 um devices)
LINE_GAP = 0.8          # a south contact's poly 0.18 past the gate ends of the line below


def strip_feet(b):
    """Heights of the three lines over row B's vdd rail, and row C's foot."""
    y1 = b.y_vdd + TAP + 0.6
    y2 = y1 + LINE + LINE_GAP
    y3 = y2 + LINE + LINE_GAP
    return (y1, y2, y3), snap(y3 + LINE + 0.65 - 0.03)   # row C's vss rail clear of MNRC's north contact


def strip(feet, hs_x, to_x, rx_x):
    """MNHT, MNUC, MNRC and MNRF on three lines over row B's vdd rail."""
    d = {"mnht": Dev("mnht", "mn_long"), "mnuc": Dev("mnuc", "mn_long"),
         "mnrc": Dev("mnrc", "mnrc"), "mnrf": Dev("mnrf", "mnrf")}
    y1, y2, y3 = feet
    mnht, mnuc, mnrc, mnrf = d["mnht"], d["mnuc"], d["mnrc"], d["mnrf"]
    mnht.place(hs_x - (mnht.sd[0][0] + mnht.sd[0][2]) / 2, y1)
    mnuc.place(to_x - (mnuc.sd[1][0] + mnuc.sd[1][2]) / 2, y2)
    mnrc.place(rx_x - (mnrc.sd[1][0] + mnrc.sd[1][2]) / 2, y3)
    mnrf.place(mnrc.box[2] + PAIR, y3)
    return d


def south(dev, x):
    """A gate contact under a long gate at x; returns its centre."""
    g = dev.g(0)
    y = dev.box[1] - 0.31
    rect("poly", x - 0.15, y, x + 0.15, g[1] + 0.05)
    contact(x, y)
    return (x, y)


def wire_strip(d, b, c):
    mnht, mnuc, mnrc, mnrf = d["mnht"], d["mnuc"], d["mnrc"], d["mnrf"]
    vdd_y, vss_y = mid(b.vdd)[1], mid(c.vss)[1]
    nets = {}

    # sources up to row C's vss rail: Metal2 across the lines above, else Metal1
    for dev, i in ((mnht, 1), (mnuc, 0)):
        s = strap(dev, [i])
        wire("m2", mid(s), (cx(s), vss_y))
        via(1, cx(s), vss_y)
    for dev, i in ((mnrc, 0), (mnrf, 1)):
        r = dev.r(i)
        rect("m1", r[0], r[3] - 0.05, r[2], c.vss[1] + 0.05)
    link(mnrc.r(1), mnrf.r(0))                             # rx

    # gates on vdd: MNHT on Metal1, MNUC and MNRF on Metal2 past the lines below
    x, y = south(mnht, cx(mnht.g(0)) - 2.0)
    rect("m1", x - 0.2, b.vdd[3] - 0.05, x + 0.2, y)
    for dev, x in ((mnuc, cx(mnuc.g(0)) - 2.0), (mnrf, mnrf.g(0)[2] - 0.3)):
        x, y = south(dev, x)
        via(1, x, y, lower=0)
        wire("m2", (x, y), (x, vdd_y))
        via(1, x, vdd_y)
        nets.setdefault("gates", []).append(x)

    # vctl: MNRC's north contact, Metal2 to the left, Metal3 down to row A
    g = mnrc.g(0)
    vx = cx(g)
    vy = mnrc.box[3] + 0.31
    rect("poly", vx - 0.15, g[3] - 0.05, vx + 0.15, vy)
    contact(vx, vy)
    via(1, vx, vy, lower=0)
    nets["vctl"] = (vx - 1.0, vy)
    wire("m2", (vx, vy), (vx - 1.0, vy))
    jog(vx - 1.0, vy)

    # drains: hs from row B, to and rx from row C
    nets["hs"] = strap(mnht, [0])
    nets["to"] = strap(mnuc, [1])
    nets["rx"] = strap(mnrc, [1])
    return nets


# ---- MIMs ----------------------------------------------------------------------

def inset(name):
    """How far the kit's TopMetal1 plate lies inside its MIM (it differs with the size)."""
    cell = KIT[name]
    body = kit.bbox(p.bounding_box()[0] + p.bounding_box()[1] for p in cell.get_polygons(layer=36, datatype=0))
    return kit.bbox(kit.shapes(cell, "tm1"))[0] - body[0]


def mim(name, x, y):
    """A kit MIM with its lower left at (x, y); returns its outline and its TopMetal1 plate."""
    cell = KIT[name]
    kit.place(cell, x, y)
    body = kit.bbox(p.bounding_box()[0] + p.bounding_box()[1] for p in cell.get_polygons(layer=36, datatype=0))
    plate = kit.bbox(kit.shapes(cell, "tm1"))
    return (x + body[0], y + body[1], x + body[2], y + body[3]), (x + plate[0], y + plate[1], x + plate[2], y + plate[3])


def island(x, y, strip_to, lo):
    """The top plate's Metal5 island at (x, y): TopVia1, TopMetal1 to the plate, the stack from Metal lo."""
    rect("m5", x - 0.5, y - 0.5, x + 0.5, y + 0.5)
    rect("tv1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    x0, x1 = sorted((x - 0.8 if strip_to > x else x + 0.8, strip_to))
    rect("tm1", x0, y - 0.82, x1, y + 0.82)
    stack(x, y, lo, 5)


def plate_tie(x, y):
    """A bottom plate's via stack from a vss rail at (x, y) up to Metal5."""
    stack(x, y, 1, 5)


# ---- the cell --------------------------------------------------------------------

TM_GAP = 1.64                           # TopMetal1 plate to plate (TM1.b)
M5_OUT = 0.6                            # the kit's Metal5 plate past its MIM


def m3_path(*points):
    """Metal3 through points, a Via2 at each corner onto a Metal2 jog (odd legs on Metal2)."""
    for k, (a, b) in enumerate(zip(points, points[1:])):
        wire("m3" if k % 2 == 0 else "m2", a, b)
    for p in points[1:-1]:
        via(2, *p)


def main():
    kit.begin("vq_mono", DEVICES)
    pins = {}

    # ---- placement -----------------------------------------------------------
    # rows A, B and C from the bottom, the long NMOS between B and C; Cr's plate over row C
    # must clear Cf's by 1.64 um, so row C's first track (r, to Cr's island) rises above it
    da, ra = row_a()
    levels = [snap(ra.t[1] + TRACK * (k + 1)) for k in range(4)]      # jogs between rows A and B
    db, rb = make_b(snap(levels[3] - 0.3))
    feet, y_c = strip_feet(rb)
    y_m = snap(0.6 + 13.5 - inset("cf") + TM_GAP - inset("ch"))         # Ch's and Cr's foot
    t1_min = y_m + inset("cr") + 0.82 + 0.05
    dc, rc = make_c(y_c, t1_min)
    place_c(dc, rc)
    qb_c = cx(dc["mnue"].r(1))
    place_b(db, rb, cx(da["mpt2"].r(0)), qb_c + 0.6)
    ds = strip(feet, cx(db["mpht"].r(1)), cx(dc["mnr1"].r(0)), cx(dc["mnrs"].r(0)))
    every = [*da.values(), *db.values(), *dc.values(), *ds.values()]
    x1 = snap(max(v.box[2] for v in every) + 0.4)
    for row, d, tag in ((ra, da, "a"), (rb, db, "b"), (rc, dc, "c")):
        row.finish(x1, tag, [v for k, v in d.items() if k.startswith("mp")])

    # ---- wiring in the rows --------------------------------------------------
    na = wire_a(da, ra)
    nb = wire_b(db, rb)
    nc = wire_c(dc, rc)
    ns = wire_strip(ds, rb, rc)

    # vdd rails joined on Metal2 along the left edge
    sx = 0.03 + SPINE / 2
    for row in (ra, rb, rc):
        v = row.vdd
        rect("m1", 0.0, v[1] + 0.1, v[0] + 0.1, v[3] - 0.1)
        via(1, sx, mid(v)[1], lower=0, upper=0)
    rect("m2", 0.03, mid(ra.vdd)[1] - PAD / 2, 0.03 + SPINE, mid(rc.vdd)[1] + PAD / 2)

    # ---- ports of row A --------------------------------------------------------
    t1, t2 = ra.t
    px = x1 - 0.35
    jx = x1 - 1.0
    wire("m2", (na["vctl"][0], t1), (jx, t1), (jx, t1 - 0.8), (px, t1 - 0.8))
    port("vctl", px, t1 - 0.8, pins)                        # below ar_en, clear of the jogs above row A
    wire("m2", (cx(da["mpt2"].r(0)), t2), (px, t2))
    port("ar_en", px, t2, pins)
    dx, dy = na["det"]
    wire("m3", (dx, dy), (dx, 0.35))
    via(2, dx, 0.35)
    wire("m2", (dx, 0.35), (dx + 0.7, 0.35))
    port("det", dx + 0.7, 0.35, pins)

    # ---- between rows A and B: Metal3, jogs on Metal2 ---------------------------
    l1, l2, l3, l4 = levels
    x, y = na["enb"]
    via(2, x, y)
    wire("m3", (x, y), nb["enb"])
    x, y = na["h"]
    via(2, x, y)
    hx = nb["h"]
    m3_path((x, y), (x, l2), (hx, l2), (hx, rb.yc))
    qx, qy = na["qb"]
    qbx, qby = nb["qb"]
    m3_path((qx, qy), (qx, l1), (qbx, l1), (qbx, qby))
    m3_path((dx, dy), (dx, l3), (nc["det"], l3), (nc["det"], rc.yc))
    vx, vy = na["vctl"]
    svx, svy = ns["vctl"]
    m3_path((vx, vy), (vx, l4), (svx, l4), (svx, svy))
    arx = nb["ar_en"]
    via(2, arx, t2)
    wire("m3", (arx, t2), (arx, rb.yc))
    rsx, rsy = nb["rst"]
    x_ra = cx(da["mnhs"].r(1)) + 0.55                      # rst down row A between MNHS and MNFI
    m3_path((rsx, rsy), (rsx, l2), (x_ra, l2), (x_ra, 0.35))
    via(2, x_ra, 0.35)
    wire("m2", (x_ra, 0.35), (x_ra + 0.7, 0.35))
    port("rst", x_ra + 0.7, 0.35, pins)

    # ---- between rows B and C: Metal3 through the long NMOS, jogs on C's tracks --
    c1, c2, c3, c4 = rc.t
    t_lo, t_hi = rb.t
    m3_path((qbx, qby), (qbx, c4), (nc["qb"], c4), (nc["qb"], rc.yc))
    m3_path((nc["tob"], rc.yc), (nc["tob"], c3), (nb["tob"], c3), (nb["tob"], t_lo))
    wire("m2", (nc["a"], c2), (nb["a"], c2))
    via(2, nb["a"], c2)
    wire("m3", (nb["a"], c2), (nb["a"], t_lo))
    x_l1 = nc["a"] - 0.6                                   # latch up to W1 on C's first track
    wire("m2", (x_l1, t_hi), (px, t_hi))
    port("latch", px, t_hi, pins)
    m3_path((x_l1, t_hi), (x_l1, c1), (nc["latch_w"], c1))
    via(2, x_l1, t_hi)
    via(2, nc["latch_r"], t_hi)
    wire("m3", (nc["latch_r"], t_hi), (nc["latch_r"], rc.yc))
    hs = ns["hs"]
    wire("m2", nb["hs"], (cx(hs), mid(hs)[1]))
    wire("m2", (nc["to"], rc.yc), mid(ns["to"]))
    wire("m2", nc["rx"], mid(ns["rx"]))

    # ---- MIMs over the logic ---------------------------------------------------
    # Cf over rows A and B, its island right of it on f; Ch and Cr over row C, their TopMetal1
    # 1.64 clear of Cf's; Ch's island left of it on h's Metal3, Cr's right of it on r's track
    cf, cf_tm = mim("cf", 0.6, 0.6)
    fx, fy = na["f"]
    ix, iy = cf[2] + M5_OUT + 0.8, snap(cf_tm[1] + 0.9)
    wire("m2", (fx, iy), (ix, iy), w=PAD)
    island(ix, iy, cf_tm[2] - 0.2, 2)
    ch, ch_tm = mim("ch", hx + 0.5 + 0.3 + M5_OUT, y_m)
    cr, cr_tm = mim("cr", snap(ch_tm[2] + TM_GAP - inset("cr") + 0.05), y_m)
    y_h = snap(ch_tm[1] + 0.82 + 0.1)
    wire("m3", (hx, rb.yc), (hx, y_h))
    island(hx, y_h, ch_tm[0] + 0.2, 3)
    rx_, ry = nc["r"]
    ir = snap(max(cr[2] + M5_OUT + 0.8, nc["tob"] + 0.65, qbx + 0.65))
    wire("m2", (rx_, ry), (ir, ry), w=PAD)
    island(ir, ry, cr_tm[2] - 0.2, 2)
    rect("m5", ch[0] - M5_OUT, cf[3], min(cr[2], cf[2]) + M5_OUT, ch[1])    # the vss plates merged
    # Ch's and Cr's plates lie 0.23 um apart, a notch that breaks M5.e (0.24 um); the gap is filled
    rect("m5", ch[2] + M5_OUT, ch[1] - M5_OUT, cr[0] - M5_OUT, min(ch[3], cr[3]) + M5_OUT)
    plate_tie(cf[0] + 0.75 * (cf[2] - cf[0]), mid(ra.vss)[1])
    plate_tie(ch[0] + 1.5, mid(rc.vss)[1])
    plate_tie(cr[0] + 3.6, mid(rc.vss)[1])

    # ---- labels and write ----------------------------------------------------
    kit.done(pins, [(name, box) for row in (ra, rb, rc) for name, box in (("vss", row.vss), ("vdd", row.vdd))])


if __name__ == "__main__":
    main()
