#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# vq_gates.py         Drawn quench and reset gate drive of Vilqar
# ------------------------------------------------------------------------------
import kit
from kit import RAIL, ROW_GAP, TAP, TIE, Dev, bar, contact, cx, drain, height, join, mid, mos, north, port, rails, rect, snap, strap, um, via, well, wire

# ---- device sizes (um) -------------------------------------------------------
# as in ip/vq_gates.sp
MPA_W, MNA_W = 0.3, 0.4                    # gn NAND, about 1 fF on each input
MPB_W, MNB_W = 2.0, 1.0                    # g inverter
MPC_W = 2.4                                # n NOR, series PMOS (MPC1, MPC2)
MNC1_W, MNC2_W = 1.2, 0.4                  # n NOR, rsn feedback the weaker
MPD_W, MND_W, D_NG = 3.0, 3.0, 2           # aqb NAND, 60 fF on aqb
MPE_W, MNE_W = 0.6, 0.8                    # rstb NAND, 5 fF on rstb
MPF_W, MNF_W = 2.0, 1.0                    # rsn inverter, 8 fF at 40 ps edges
L = 0.13

DEVICES = {
    "pa": mos("p", MPA_W, L), "na": mos("n", MNA_W, L),
    "pb": mos("p", MPB_W, L), "nb": mos("n", MNB_W, L),
    "pc": mos("p", MPC_W, L), "nc1": mos("n", MNC1_W, L), "nc2": mos("n", MNC2_W, L),
    "pd": mos("p", MPD_W, L, D_NG), "nd": mos("n", MND_W, L, D_NG),
    "pe": mos("p", MPE_W, L), "ne": mos("n", MNE_W, L),
    "pf": mos("p", MPF_W, L), "nf": mos("n", MNF_W, L),
}

# ---- drawing pitches (um) ----------------------------------------------------
GAP = 0.5               # between gates
PAIR = 0.3              # between the two halves of a gate
TRACK = 0.455           # Metal2 pitch of a 0.2 um wire past a via pad (0.1 + 0.21 + 0.145)


# ---- helpers -----------------------------------------------------------------

def nand2(n1, n2, p1, p2, x_out, y):
    """A NAND2 drawn as two stacked NMOS under their PMOS: output into the next gate at x_out."""
    join(n1, p1)
    join(n2, p2)
    drain(n1, 0, p1, 0)
    wire("m1", (cx(n1.r(0)), y), (x_out, y))
    a, b = n1.r(1), n2.r(0)                                # series node
    rect("m1", a[0], mid(a)[1] - 0.1, b[2], mid(a)[1] + 0.1)


def main():
    kit.begin("vq_gates", DEVICES)
    pins = {}
    names = {"mnf": "nf", "mpf": "pf", "mne1": "ne", "mne2": "ne", "mpe1": "pe", "mpe2": "pe",
             "mnd1": "nd", "mnd2": "nd", "mpd1": "pd", "mpd2": "pd", "mnc1": "nc1", "mnc2": "nc2",
             "mpc1": "pc", "mpc2": "pc", "mnb": "nb", "mpb": "pb", "mna1": "na", "mna2": "na",
             "mpa1": "pa", "mpa2": "pa"}
    d = {n: Dev(n, k) for n, k in names.items()}
    nmos = [v for k, v in d.items() if k.startswith("mn")]
    pmos = [v for k, v in d.items() if k.startswith("mp")]

    # ---- rows ----------------------------------------------------------------
    # Left to right, outputs first: rsn (F), rstb (E), aqb (D), n (C), g (B), gn (A). Each gate
    # has its output at its left and takes its neighbour's output on Metal1 across the gap
    # between the rows; g, rsn, aqb and rstb run further on Metal2.
    y_n = 0.03 + max(RAIL + 0.25, TIE + 0.03 + 0.3)        # lowest NMOS activ (M1.b, pSD.j)
    yt = y_n + max(height(v) for v in nmos)                # NMOS tops
    yp = yt + ROW_GAP                                      # PMOS bottoms
    yc = yt + 0.31                                         # gate contacts across the gap
    top = yp + max(height(v) for v in pmos)

    x = 0.35
    for group in (("mnf", "mpf"), ("mne1", "mpe2", "mne2", "mpe1"), ("mnd2", "mpd1", "mnd1", "mpd2"),
                  ("mnc2", "mpc2", "mnc1", "mpc1"), ("mnb", "mpb"), ("mna1", "mpa1", "mna2", "mpa2")):
        for k in range(0, len(group), 2):
            n, p = d[group[k]], d[group[k + 1]]
            n.place(x, yt - height(n))
            p.place(x, yp)
            x = max(n.box[2], p.box[2]) + (PAIR if k + 2 < len(group) else GAP)
    x1 = d["mpa2"].box[2] + 0.4
    mnf, mpf, mne1, mne2, mpe1, mpe2 = (d[k] for k in ("mnf", "mpf", "mne1", "mne2", "mpe1", "mpe2"))
    mnd1, mnd2, mpd1, mpd2, mnc1, mnc2 = (d[k] for k in ("mnd1", "mnd2", "mpd1", "mpd2", "mnc1", "mnc2"))
    mpc1, mpc2, mnb, mpb, mna1, mna2, mpa1, mpa2 = (d[k] for k in ("mpc1", "mpc2", "mnb", "mpb", "mna1", "mna2", "mpa1", "mpa2"))

    # ---- supplies, well and pSD ----------------------------------------------
    y_vdd = snap(top + 0.33)                               # pSD.d1 to the tie
    vss, vdd = rails(x1, y_vdd)
    well((0, yp - 0.31, x1, y_vdd + TAP))
    rect("psd", mpf.box[0] - 0.18, yp - 0.3, mpa2.box[2] + 0.18, top + 0.3)
    for dev, regions in ((mnf, [1]), (mne2, [1]), (mnd2, [0, 2]), (mnc2, [1]), (mnc1, [0]), (mnb, [1]), (mna2, [1])):
        for i in regions:
            r = dev.r(i)
            rect("m1", r[0], vss[3] - 0.05, r[2], r[1] + 0.05)
    for dev, regions in ((mpf, [1]), (mpe2, [1]), (mpe1, [0]), (mpd1, [0, 2]), (mpd2, [0, 2]), (mpc1, [1]),
                         (mpb, [1]), (mpa1, [1]), (mpa2, [0])):
        for i in regions:
            r = dev.r(i)
            rect("m1", r[0], r[3] - 0.05, r[2], vdd[1] + 0.05)

    # ---- Metal2 heights ------------------------------------------------------
    # rstb's strap on the short MPE pair, then aqb, g and the aq_en contact a track apart
    y_rstb = yp + height(mpe1) / 2 + 0.05
    y_aqb = y_rstb + 0.72                                  # the two left pads 0.32 apart
    y_g = y_aqb + TRACK + 0.005
    y_aq_en = max(y_g + TRACK + 0.005, mpd1.box[3] + 0.31)
    y_in = mpa1.box[3] + 0.37                              # clear of gn's strap below
    y_top = mid(vdd)[1]
    px = cx(mnf.r(0))                                      # left pads

    # ---- F: rsn = !rstb ------------------------------------------------------
    fx = cx(mnf.r(1))
    contact(fx, yc)                                        # rstb
    bar(mnf.g(0)[0], fx + 0.15, yc)
    drain(mnf, 0, mpf, 0)
    rs = strap(mnf, [0], mid(mnf.box)[1])                  # rsn pad, then along the gap to C
    port("rsn", px, mid(rs)[1], pins)
    sx = cx(mnc2.r(1))
    wire("m2", (px, mid(rs)[1]), (px, yc), (sx, yc))

    # ---- E: rstb = !(g & aqb) ------------------------------------------------
    nand2(mne1, mne2, mpe2, mpe1, fx, yc)                  # rstb into F
    rb = [strap(mpe2, [0], y_rstb), strap(mpe1, [1], y_rstb)]
    rect("m2", px - 0.1, rb[0][1], rb[1][2], rb[0][3])
    port("rstb", px, y_rstb, pins)
    ax = cx(mpe2.r(0))
    north(mpe2, ax, y_aqb)                                 # aqb
    via(1, ax, y_aqb, lower=0)
    gx = cx(mpe1.r(1))
    north(mpe1, gx, y_g)                                   # g
    via(1, gx, y_g, lower=0)

    # ---- D: aqb = !(aq_en & n) -----------------------------------------------
    join(mnd2, mpd1)
    join(mnd1, mpd2)
    nx = cx(mnd1.r(2))
    contact(nx, yc)                                        # n
    bar(mnd1.g(0)[0], nx + 0.15, yc)
    drain(mnd1, 1, mpd2, 1)
    ab = [strap(mpd1, [1], y_aqb), strap(mpd2, [1], y_aqb)]
    wire("m2", (px, y_aqb), (cx(ab[1]), y_aqb))
    port("aqb", px, y_aqb, pins)
    nd = [strap(mnd2, [1], mid(mnd2.box)[1]), strap(mnd1, [0, 2], mid(mnd1.box)[1])]
    rect("m2", nd[0][0], nd[0][1], nd[1][2], nd[0][3])
    ex = cx(mpd1.r(1))
    north(mpd1, ex, y_aq_en)                               # aq_en
    via(1, ex, y_aq_en, lower=0)
    wire("m2", (ex, y_aq_en), (ex, y_top))
    port("aq_en", ex, y_top, pins)

    # ---- C: n = !(g | rsn) ---------------------------------------------------
    contact(sx, yc)                                        # rsn
    bar(mnc2.g(0)[0], sx + 0.15, yc)
    via(1, sx, yc, lower=0)
    cgx = cx(mnc1.r(1))
    contact(cgx, yc)                                       # g
    bar(mnc1.g(0)[0], cgx + 0.15, yc)
    drain(mnc2, 0, mpc2, 0)
    wire("m1", (cx(mnc2.r(0)), yc), (nx, yc))              # n into D
    y = mid(mnc2.box)[1]
    nn = [strap(mnc2, [0], y), strap(mnc1, [1], y)]
    rect("m2", nn[0][0], nn[0][1], nn[1][2], nn[0][3])
    a, b = mpc2.r(1), mpc1.r(0)                            # nc
    rect("m1", a[0], mid(a)[1] - 0.1, b[2], mid(a)[1] + 0.1)

    # ---- B: g = !gn ----------------------------------------------------------
    bx = cx(mnb.r(1))
    contact(bx, yc)                                        # gn
    bar(mnb.g(0)[0], bx + 0.15, yc)
    drain(mnb, 0, mpb, 0)
    wire("m1", (cx(mnb.r(0)), yc), (cgx, yc))              # g into C
    gb = strap(mpb, [0], y_g)                              # g back to E
    wire("m2", (gx, y_g), mid(gb))

    # ---- A: gn = !(rst & ar_en) ----------------------------------------------
    nand2(mna1, mna2, mpa1, mpa2, bx, yc)                  # gn into B
    y = mid(mpa1.box)[1]
    gn = [strap(mpa1, [0], y), strap(mpa2, [1], y)]
    rect("m2", gn[0][0], gn[0][1], gn[1][2], gn[0][3])
    for name, dev, i in (("rst", mpa1, 0), ("ar_en", mpa2, 1)):
        x = cx(dev.r(i))
        north(dev, x, y_in)
        via(1, x, y_in, lower=0)
        wire("m2", (x, y_in), (x, y_top))
        port(name, x, y_top, pins)

    # ---- labels and write ----------------------------------------------------
    kit.done(pins, [("vss", vss), ("vdd", vdd)])


if __name__ == "__main__":
    main()
