#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# vq_buf.py           Drawn detector buffer of the Vilqar pixel
# ------------------------------------------------------------------------------
import kit
from kit import PORT, RAIL, ROW_GAP, TAP, TIE, Dev, bar, contact, cx, drain, height, mid, mos, port, rails, rect, snap, stack, um, via, well, wire

# ---- device sizes (um) -------------------------------------------------------
# as in ip/vq_buf.sp
MN1_W, MN1_L = 0.3, 0.13                   # stage 1 NMOS, light on qg
MP1_W, MP1_L, MP1_NG = 2.0, 0.13, 2        # stage 1 PMOS, det rises early
MN2_W, MN2_L, MN2_NG = 4.0, 0.13, 2        # stage 2, det on top of the stack
MN2E_W, MN2E_L, MN2E_NG = 8.0, 0.13, 4     # stage 2 foot (aq_en), wide
MP2_W, MP2_L, MP2_NG = 2.4, 0.13, 2        # stage 2 pull-up (det)
MP2E_W, MP2E_L = 0.3, 0.13                 # holds armed high in PQ mode
MN4_W, MN4_L = 0.8, 0.13                   # keeper drive NMOS
MP4_W, MP4_L = 1.6, 0.13                   # keeper drive PMOS
MN3_W, MN3_L = 1.5, 0.13                   # stage 3 NMOS, 20 fF on dout
MP3_W, MP3_L, MP3_NG = 3.0, 0.13, 2        # stage 3 PMOS

DEVICES = {
    "mn1": mos("n", MN1_W, MN1_L), "mp1": mos("p", MP1_W, MP1_L, MP1_NG),
    "mn2": mos("n", MN2_W, MN2_L, MN2_NG), "mn2e": mos("n", MN2E_W, MN2E_L, MN2E_NG),
    "mp2": mos("p", MP2_W, MP2_L, MP2_NG), "mp2e": mos("p", MP2E_W, MP2E_L),
    "mn4": mos("n", MN4_W, MN4_L), "mp4": mos("p", MP4_W, MP4_L),
    "mn3": mos("n", MN3_W, MN3_L), "mp3": mos("p", MP3_W, MP3_L, MP3_NG),
}

# ---- drawing pitches (um) ----------------------------------------------------


# ---- helpers -----------------------------------------------------------------

def main():
    kit.begin("vq_buf", DEVICES)
    pins = {}
    mn1, mp1, mn2, mn2e, mp2, mp2e = (Dev(n, n) for n in ("mn1", "mp1", "mn2", "mn2e", "mp2", "mp2e"))
    mn4, mp4, mn3, mp3 = (Dev(n, n) for n in ("mn4", "mp4", "mn3", "mp3"))

    # ---- rows ----------------------------------------------------------------
    # Left to right: stage 1 (qg), stage 2 (armed), keeper drive (keep), stage 3 (dout).
    # NMOS under PMOS, gates joined by poly in the gap between the rows. The left two groups
    # sit higher than the right two, so that the 2 um stage 2 NMOS and the 1.6 um MP4 fit one
    # cell height; the n-well steps between them.
    y_n = 0.03 + max(RAIL + 0.25, TIE + 0.03 + 0.3)        # lowest NMOS activ (M1.b, pSD.j)
    yt_l = y_n + max(height(mn2), height(mn2e))            # NMOS tops, left groups
    top = yt_l + ROW_GAP + max(height(mp1), height(mp2), height(mp2e))
    yt_r = top - ROW_GAP - max(height(mp4), height(mp3))   # NMOS tops, right groups
    assert yt_r - max(height(mn4), height(mn3)) >= y_n - 1e-6, "right NMOS below the vss rail's clearance"
    yp_l, yp_r = yt_l + ROW_GAP, yt_r + ROW_GAP
    yc_l, yc_r = yt_l + 0.31, yt_r + 0.31                  # gate contacts

    # stage 1 at the left edge
    x = 0.35
    mn1.place(x, yt_l - height(mn1))
    mp1.place(x, yp_l)
    # stage 2: MN2 under MP2, MN2E under MP2E (MP2E over MN2E's first gate)
    x = mp1.box[2] + 0.5
    mn2.place(x, yt_l - height(mn2))
    mp2.place(x, yp_l)
    x = mn2.box[2] + 0.28
    mn2e.place(x, yt_l - height(mn2e))
    mp2e.place(x, yp_l)
    # keeper drive and stage 3
    x = mn2e.box[2] + 0.66                                 # NW.d from MN2E, pSD.j
    mn4.place(x, yt_r - height(mn4))
    mp4.place(x, yp_r)
    x = mp4.box[2] + 0.3
    mn3.place(x, yt_r - height(mn3))
    mp3.place(x, yp_r)
    x1 = mp3.box[2] + 0.8                                  # room for the dout pad

    # ---- supplies, wells and pSD ---------------------------------------------
    y_vdd = snap(top + 0.33)                               # pSD.d1 to the tie
    vss, vdd = rails(x1, y_vdd)
    x_step = mn4.box[0] - 0.31
    assert x_step - mn2e.box[2] >= 0.31 - 1e-6, "n-well step too close to MN2E (NW.d)"
    well((0, yp_l - 0.31, x_step, y_vdd + TAP), (x_step, yp_r - 0.31, x1, y_vdd + TAP))
    rect("psd", mp1.box[0] - 0.18, yp_l - 0.3, mp2e.box[2] + 0.18, top + 0.3)
    rect("psd", mp4.box[0] - 0.18, yp_r - 0.3, mp3.box[2] + 0.18, top + 0.3)
    for dev, regions in ((mn1, [0]), (mn2e, [0, 2, 4]), (mn4, [0]), (mn3, [0])):
        for i in regions:
            r = dev.r(i)
            rect("m1", r[0], vss[3] - 0.05, r[2], r[1] + 0.05)
    for dev, regions in ((mp1, [0, 2]), (mp2, [0, 2]), (mp2e, [1]), (mp4, [0]), (mp3, [0, 2])):
        for i in regions:
            r = dev.r(i)
            rect("m1", r[0], r[3] - 0.05, r[2], vdd[1] + 0.05)

    # ---- stage 1: qg -----------------------------------------------------------
    # The qg contact sits over MN1's source with the port pad straight on it; MP1's gates are
    # joined above the row, so that det's Metal1 crosses no qg poly.
    qx = cx(mn1.r(0))
    contact(qx, yc_l)
    bar(qx - 0.15, mn1.g(0)[2], yc_l)
    g0, g1 = mp1.g(0), mp1.g(1)
    rect("poly", g0[0], mp1.box[3] + 0.08, g1[2], mp1.box[3] + 0.21)
    via(1, qx, yc_l, lower=0, upper=PORT)
    port("qg", qx, yc_l, pins)
    # det: the drains joined, then along the gap to stage 2
    a, b = mn1.r(1), mp1.r(1)
    rect("m1", a[0], a[3] - 0.05, a[2], b[1] + 0.05)
    dx = cx(mn2.r(0))
    wire("m1", (cx(a), yc_l), (dx, yc_l))

    # ---- stage 2: armed --------------------------------------------------------
    contact(dx, yc_l)                                      # det
    bar(dx - 0.15, mn2.g(1)[2], yc_l)
    ex = cx(mn2e.r(3))
    contact(ex, yc_l)                                      # aq_en
    bar(mn2e.g(0)[0], mn2e.g(3)[2], yc_l)
    # armed: MN2's drain, MP2's drain and MP2E's drain
    a, b, c = mn2.r(1), mp2.r(1), mp2e.r(0)
    rect("m1", a[0], a[3] - 0.05, a[2], b[1] + 0.05)
    wire("m1", (cx(a), yc_l), (cx(c), yc_l))
    rect("m1", c[0], yc_l, c[2], c[1] + 0.05)
    # na on Metal2
    na = [mn2.at(mn2.strap([0, 2])), mn2e.at(mn2e.strap([1, 3]))]
    rect("m2", na[0][0], na[0][1], na[1][2], na[0][3])
    # armed up to the top track and left to its pad (wide: it drives MP4 in the core)
    arm = mp2.at(mp2.strap([1]))
    y_top = mid(vdd)[1]
    px = qx                                                # left pads in one column
    wire("m2", mid(arm), (cx(arm), y_top), (px, y_top), w=0.3)
    port("armed", px, y_top, pins)
    # aq_en up to its pad
    via(1, ex, yc_l, lower=0)
    wire("m2", (ex, yc_l), (ex, y_top))
    port("aq_en", ex, y_top, pins)

    # ---- keeper drive: keep ----------------------------------------------------
    kx = cx(mn4.r(0))
    contact(kx, yc_r)                                      # det
    bar(kx - 0.15, mn4.g(0)[2], yc_r)
    # det on Metal2 under stage 2's contacts, then up to its pad
    y_hop = yc_r - 0.15
    via(1, dx, yc_l, lower=0)
    via(1, kx, yc_r, lower=0)
    wire("m2", (dx, yc_l), (dx, y_hop), (kx, y_hop), (kx, yc_r))
    gx = (mn2e.box[2] + mn4.box[0]) / 2                    # up the gap, clear of MP4's Metal1
    wire("m2", (gx, y_hop), (gx, y_top))
    port("det", gx, y_top, pins)
    # keep: the drains joined, then to stage 3 and down to its pad
    a, b = mn4.r(1), mp4.r(1)
    rect("m1", a[0], a[3] - 0.05, a[2], b[1] + 0.05)
    sx = cx(mn3.r(0))
    wire("m1", (cx(a), yc_r), (sx, yc_r))
    k = mn4.at(mn4.strap([1]))
    y_bot = mid(vss)[1]
    wire("m2", mid(k), (cx(k), y_bot), (px, y_bot))
    port("keep", px, y_bot, pins)

    # ---- stage 3: dout ---------------------------------------------------------
    contact(sx, yc_r)                                      # keep
    bar(sx - 0.15, mp3.g(1)[2], yc_r)
    a, b = mn3.r(1), mp3.r(1)
    rect("m1", a[0], a[3] - 0.05, a[2], b[1] + 0.05)
    d = mp3.at(mp3.strap([1]))
    ox = mp3.box[2] + 0.45
    wire("m2", mid(d), (ox, mid(d)[1]))
    port("dout", ox, mid(d)[1], pins)

    # ---- labels and write ------------------------------------------------------
    kit.done(pins, [("vss", vss), ("vdd", vdd)])


if __name__ == "__main__":
    main()
