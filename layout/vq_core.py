#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# vq_core.py          Drawn analog core of the Vilqar pixel
# ------------------------------------------------------------------------------
import kit
from kit import BIG_PAD, KIT, METALS, PAD, RING, Dev, bbox, grow, label, mid, mos, ntap, rect, shapes, snap, stack, um, via, well, wire

# ---- device sizes (um) -------------------------------------------------------
# as in ip/vq_det.sp, vq_nwbias.sp, vq_quench.sp and vq_reset.sp
MN1_W, MN1_L, MN1_NG = 16.0, 0.4, 4        # detector NMOS (total W), plus a dummy finger at each end
MP1_W, MP1_L = 0.15, 2.0                   # detector PMOS, alone in its n-well nw
MPU_W, MPU_L = 0.5, 0.13                   # reset pull-up of qg
MP3_W, MP3_L, MP3_NG = 30.0, 0.13, 12      # quench series switch (gate aqb)
MP2_W, MP2_L, MP2_NG = 3.0, 0.13, 2        # quench, gate qg
MP4_W, MP4_L, MP4_NG = 10.5, 0.13, 6       # quench, gate armed
MPX_W, MPX_L = 0.15, 20.0                  # holds x at VDD in PQ mode (gate aq_en)
MN2_W, MN2_L, MN2_NG = 4.0, 0.13, 2        # active reset (gate rsn)
MNK_W, MNK_L = 0.15, 6.0                   # keeper (gate keep)
INV_NW, INV_PW, INV_L = 0.3, 0.6, 0.13     # trim-bit input inverters
LSN_W, LSN_L = 1.0, 0.13                   # level shifter NMOS (each)
LSP_W, LSP_L = 0.15, 0.5                   # level shifter PMOS (each, well and source on n7)
SW_W, SW_L = 0.3, 0.13                     # switch tree PMOS (each, well on n7)
R_W, R_L, R_UNITS = 0.5, 19.0, 9           # rhigh string, plus a dummy unit at each end
C_W, C_L = 5.0, 5.0                        # nw decoupling MIM

# ---- drawing pitches (um) ----------------------------------------------------
R_PITCH = 0.86          # rhigh units side by side (their nSD, pSD and EXTBlock merge)
MARGIN = 0.60           # from the ring's inner edge to the nearest device layer

MN1_FW = MN1_W / MN1_NG                       # finger width
# With an even ng both end regions are sources and a dummy shares each; with an odd ng the drain
# end's dummy stands apart (mn1d).
MN1_FINGERS = MN1_NG + 1 + (MN1_NG % 2 == 0)
DEVICES = {
    "mn1": mos("n", MN1_FW * MN1_FINGERS, MN1_L, MN1_FINGERS),
    "mn1d": mos("n", MN1_FW, MN1_L, 1),
    "mp1": mos("p", MP1_W, MP1_L), "mpu": mos("p", MPU_W, MPU_L),
    "mp3": mos("p", MP3_W, MP3_L, MP3_NG), "mp2": mos("p", MP2_W, MP2_L, MP2_NG),
    "mp4": mos("p", MP4_W, MP4_L, MP4_NG), "mpx": mos("p", MPX_W, MPX_L),
    "mn2": mos("n", MN2_W, MN2_L, MN2_NG), "mnk": mos("n", MNK_W, MNK_L),
    "inv_n": mos("n", INV_NW, INV_L), "inv_p": mos("p", INV_PW, INV_L),
    "ls_n": mos("n", 2 * LSN_W, LSN_L, 2), "ls_p": mos("p", 2 * LSP_W, LSP_L, 2),
    "sw": mos("p", 2 * SW_W, SW_L, 2),
    "rhigh": ("rhigh", {"w": um(R_W), "l": um(R_L), "b": "0"}),
    "cmim": ("cmim", {"w": um(C_W), "l": um(C_L)}),
    "ntap": ("ntap1", {"w": "1u", "l": "0.78u"}),
}


# ---- the core ----------------------------------------------------------------

def string(x0, y0):
    """The rhigh string; returns {node: [Metal1 head boxes]} and the dummies' Metal1 strips."""
    # units 1..R_UNITS side by side, n0 (vdd) to vb, head to head; a dummy on vss at each end
    unit = KIT["rhigh"]
    heads = sorted(shapes(unit, "m1"), key=lambda b: b[1])          # bottom head, top head
    nodes, dummies = {}, []
    for k in range(R_UNITS + 2):
        x = x0 + k * R_PITCH
        kit.place(unit, x, y0)
        bottom, top = [(h[0] + x, h[1] + y0, h[2] + x, h[3] + y0) for h in heads]
        if k in (0, R_UNITS + 1):
            dummies.append(rect("m1", bottom[0], bottom[1], bottom[2], top[3]))
            continue
        # unit k joins n(k-1) and n(k); odd units run up from n(k-1), even ones down
        low, high = (k - 1, k) if k % 2 else (k, k - 1)
        nodes.setdefault(low, []).append(bottom)
        nodes.setdefault(high, []).append(top)
    for node, found in nodes.items():
        if len(found) == 2:   # a tap between two units: a Metal1 bridge
            rect("m1", found[0][0], found[0][1], found[1][2], found[1][3])
    return nodes, dummies


def main():
    kit.begin("vq_core", DEVICES)
    pins, drops = {}, []      # port: (layer, x, y) of its label; vss straps down to the ring

    # ---- bottom band ---------------------------------------------------------
    # MPX on a vdd well: gate aq_en, source vdd at the left, drain x at the right
    mpx = Dev("mpx", "mpx")
    mpx.place(2.3, 1.5)
    bx = mpx.box
    well(grow(bx, 0.31))
    mpx_tap, mpx_nbl = ntap(bx[0] + 19.9, bx[3] + 0.5)  # LU.a: all of MPX's activ within 20 um of its tie
    well((mpx_nbl[0], bx[1] - 0.31, mpx_nbl[2], mpx_nbl[3]))

    # ---- rhigh string --------------------------------------------------------
    # above MPX, its EXTBlock 0.31 from MPX's pSD
    sy0 = bx[3] + 0.225 + 0.31 + 0.61
    nodes, dummies = string(1.61, sy0)
    head = {k: bbox(v) for k, v in nodes.items()}          # 0 = vdd, 1..8 = n1..n8, 9 = vb
    rect("m1", mid(mpx.r(0))[0] - 0.1, mpx.r(0)[1], head[0][2], head[0][3])   # MPX's source to n0
    # MPX's gate under the string, between its feet (Metal1 0.3 from the heads)
    aq = mpx.at(mpx.gate([0], "n", bar=False, at=(head[4][0] + head[4][2]) / 2 - mpx.origin[0])[0])
    rect("m1", aq[0] - 0.12, aq[1], aq[2] + 0.12, aq[3])
    xr = dummies[1][2] + 0.6                                # the right part's left edge (string's pSD + 0.31)

    # ---- right part, bottom up -----------------------------------------------
    # MN1: dummies g0 and g(last) on vss with the sources at the bottom, gates on anode at the top
    mn1 = Dev("mn1", "mn1")
    mn1.place(xr, 2.9)
    fingers = len(mn1.gates)
    real = list(range(1, MN1_NG + 1))
    sources = [0] + list(range(1, MN1_NG + 2, 2)) + ([fingers] if MN1_NG % 2 == 0 else [])
    drains = list(range(2, MN1_NG + 2, 2))
    mn1.gate([0] + ([fingers - 1] if MN1_NG % 2 == 0 else []), "s", bar=False)
    mn1.bus(sorted(set(sources)), "s")
    anode_bar = mn1.at(mn1.gate(real, "n")[0])
    anode_bar = rect("m1", anode_bar[0] - 0.5, anode_bar[1], anode_bar[2], anode_bar[3])   # room for the trunk
    qg_strap = mn1.at(mn1.strap(drains))
    right = mn1.box[2]
    if MN1_NG % 2:                                          # odd ng: the drain end's dummy on its own activ
        dum = Dev("mn1d", "mn1d")
        dum.place(right + 0.3, 2.9)
        dum.gate([0], "s", bar=False)
        dum.bus([0, 1], "s")
        right = dum.box[2]
    assert right + 1.0 <= mpx_nbl[0], "MN1 reaches MPX's tie (NBL.e): move the tie or MN1"
    drops.append((mn1.box[0], right, mn1.r(0)[1] - 0.3))
    # MP1 (gate anode, drain qg, source vdd) alone in its n-well nw; its gate contact 0.48 above
    # MN1's anode bar (poly apart), the two pads joined on Metal1
    mp1 = Dev("mp1", "mp1")
    mp1.place(mn1.box[0] + 0.4, anode_bar[1] + 0.13 + 0.48 + 0.31)
    g = mp1.g(0)
    at = min(max(mid(g)[0], anode_bar[0] + 0.13, g[0] + 0.15), anode_bar[2] - 0.13, g[2] - 0.15)
    mp1_pad = mp1.at(mp1.gate([0], "s", bar=False, at=at - mp1.origin[0])[0])
    rect("m1", mp1_pad[0], anode_bar[1], mp1_pad[2], mp1_pad[3])
    nw_tap, nbl = ntap(mp1.box[2] + 0.45, max(mp1.box[1] + 0.35, mn1.box[3] + 1.25))   # NBL.e: 1 um from MN1
    well(grow(mp1.box, 0.31), (mp1.box[2], mp1.box[1] - 0.31, nbl[2], nbl[3]))
    # MN2 (gate rsn, drain anode) right of nw's tie, its sources to a vss strap on the right
    mn2 = Dev("mn2", "mn2")
    x2 = max(nbl[2] + 1.05, mp1.box[2] + 1.0)
    mn2.place(x2, mn1.box[3] + (1.1 if x2 < anode_bar[2] + 0.4 else 0.65))  # its vss bus clear of the anode bar
    mn2_vss = mn2.at(mn2.bus(list(range(0, MN2_NG + 1, 2)), "s"))
    rsn_bar = mn2.at(mn2.gate(list(range(MN2_NG)), "n")[0])
    mn2_anode = mn2.at(mn2.strap(list(range(1, MN2_NG + 1, 2)), y=mn2.act[3] - 0.15, lo=1, hi=4))

    # ---- quench block (vdd well) ---------------------------------------------
    # MP4 and MP2 with gates at the bottom and tops aligned, the x bus, MP3 above, MPU beside MP2
    # MNK under MP4, its gate pad (keep) under MP4's gate bar (armed)
    yw = max(nbl[3] + 2.25, mn2.box[3] + 1.9, nbl[3] + 1.0 + 1.11)   # NBL.d; MNK over MN2 and nw's tie (NBL.e)
    qx0 = mp1.box[0] - 0.2
    mp4, mp2, mp3, mpu = Dev("mp4", "mp4"), Dev("mp2", "mp2"), Dev("mp3", "mp3"), Dev("mpu", "mpu")
    top = yw + 0.31 + max(d.act[3] - d.act[1] for d in (mp4, mp2, mpu))
    mp4.place(qx0, top - (mp4.act[3] - mp4.act[1]))
    mp2.place(mp4.box[2] + 0.45, top - (mp2.act[3] - mp2.act[1]))
    mpu.place(mp2.box[2] + 0.5, yw + 0.31)
    x4 = list(range(0, MP4_NG + 1, 2))                      # MP4: ends on x, the rest on the anode
    x2 = list(range(0, MP2_NG + 1, 2))                      # MP2: r0 r2 .. on x
    armed_bar = mp4.at(mp4.gate(list(range(MP4_NG)), "s")[0])
    qg_bar = mp2.at(mp2.gate(list(range(MP2_NG)), "s")[0])
    xbus = [mp4.at(mp4.bus(x4, "n")), mp2.at(mp2.bus(x2, "n"))]
    anode_strap = [mp4.at(mp4.strap([i for i in range(MP4_NG + 1) if i not in x4], y=mp4.act[3] - 0.4)),
                   mp2.at(mp2.strap([i for i in range(MP2_NG + 1) if i not in x2], y=mp2.act[3] - 0.4))]
    rect("m2", anode_strap[0][0], anode_strap[0][1], anode_strap[1][2], anode_strap[0][3])
    rstb_pad = mpu.at(mpu.gate([0], "s", bar=False)[0])
    rect("m1", rstb_pad[0], rstb_pad[1] - 0.2, rstb_pad[2], rstb_pad[3])
    mpu_qg = mpu.at(mpu.strap([0]))
    mp3.place(qx0, top + 0.62)
    xb3 = mp3.at(mp3.bus(list(range(1, MP3_NG + 1, 2)), "s"))
    rect("m1", min(xb3[0], xbus[0][0]), xb3[1], max(xb3[2], xbus[1][2]), xb3[3])
    vdd_strap = mp3.at(mp3.strap(list(range(0, MP3_NG + 1, 2))))
    aqb_bar = mp3.at(mp3.gate(list(range(MP3_NG)), "n")[0])
    quench = bbox([mp4.box, mp2.box, mp3.box, mpu.box])
    rect("psd", quench[0] - 0.18, quench[1] - 0.3, quench[2] + 0.18, quench[3] + 0.3)
    qw = grow(quench, 0.31)
    vx = max(mid(mpu.r(1))[0], mp3.box[2] + 0.45)            # vdd: Metal1 up the block's right side
    vdd_tap, nbl = ntap(vx + 0.5, mid(xb3)[1] + 0.5)         # inside the derived nBuLay of the vdd well
    well((qw[0], qw[1], nbl[2] + 1.05, max(qw[3], nbl[3] + 1.05)))
    # MNK: r0 (anode) at the left, r1 (vss) at the right; its gate contact under MP4's bar
    mnk = Dev("mnk", "mnk")
    mnk.place(mp4.box[0], yw - 1.11)
    g = mnk.g(0)
    at = min(max(mid(armed_bar)[0], g[0] + 0.15), g[2] - 0.15) - mnk.origin[0]
    keep_pad = mnk.at(mnk.gate([0], "n", bar=False, at=at)[0])
    keep_pad = rect("m1", keep_pad[0] - 0.11, keep_pad[1], keep_pad[2] + 0.11, keep_pad[3])   # M1.d area
    mnk_vss = mnk.r(1)
    # ---- trim-bit cells ------------------------------------------------------
    # IP (vdd well), IN and LN above the quench block, k = 0, 1, 2 left to right
    # IP and IN share their gate (tK); LN: r0 = sK, g0 = tKb, r1 = vss, g1 = tK, r2 = sKb
    yi = snap(aqb_bar[3] + 0.18 + 0.44)
    cells = []
    for k in range(3):
        x = mp3.box[0] + 0.2 + 2.7 * k
        ip, inn, ln = Dev(f"ip{k}", "inv_p"), Dev(f"in{k}", "inv_n"), Dev(f"ln{k}", "ls_n")
        ip.place(x + 0.51, yi)
        inn.place(x + 0.51, yi + INV_PW + 0.62)
        ln.place(x, inn.box[3] + 0.62)
        tk = ip.at(ip.gate([0], "n", bar=False)[0])
        inn.gate([0], "s", bar=False)
        g = ln.g(1)
        rect("poly", g[0], inn.g(0)[3], g[2], g[1])           # tK on up into LN's g1
        rect("m1", tk[0], tk[1], tk[2] + 0.6, tk[3])          # tK pad (the port's label)
        pad = ln.at(ln.gate([0], "s", bar=False)[0])          # tKb: IN's r0 up to LN's g0
        r = inn.r(0)
        rect("m1", r[0], r[3] - 0.05, r[2], pad[3])
        rect("m1", pad[0], pad[1], r[2], pad[3])
        a, b = ip.at(ip.strap([0])), inn.at(inn.strap([0]))  # tKb: IP's r0 to IN's r0 on Metal2
        rect("m2", a[0], a[1], a[2], b[3])
        ip.bus([1], "s")                                      # vdd
        ln_top = ln.at(ln.bus([1], "n"))                      # vss: LN's r1 and IN's r1 to a rail
        sx = ln.box[2] + 0.6
        rect("m1", inn.r(1)[0], inn.r(1)[1], sx + 0.1, inn.r(1)[3])
        rect("m1", sx - 0.1, inn.r(1)[1], sx + 0.1, ln_top[3])
        rect("m1", ln_top[0], ln_top[1], sx + 0.1, ln_top[3])
        cells.append((ip, inn, ln, tk))
    ip_bus = cells[0][0].at((0, cells[0][0].bottom - 0.44, 0, cells[0][0].bottom - 0.18))
    well((cells[0][0].box[0] - 0.31, qw[3] - 0.1, cells[2][0].box[2] + 0.31, yi + INV_PW + 0.31))
    vss_top = cells[0][2].at((0, cells[0][2].top + 0.18, 0, cells[0][2].top + 0.44))

    # ---- switch tree (n7 well) -----------------------------------------------
    # above the string and the trim cells' channel; row A level 1 (t0), row B levels 2 and 3
    ya = snap(max(sy0 + R_L + 0.61 + 0.31 + 0.30, vss_top[3] + 2.0))
    yb = ya + 2.5
    row_a = []
    for j in range(4):
        d = Dev(f"s1{j}", "sw")
        c = mid(head[2 * j + 1])[0]                           # its upper tap n(2j+1) straight below r2
        d.place(c - (mid(d.sd[2])[0] - d.act[0]), ya)
        d.lo = d.gate([0], "n", bar=False)                    # s0, then s0b half a track higher
        d.hi = d.gate([1], "n", bar=False, further=0.5)
        d.strap([1])                                          # m_j up on Metal2
        row_a.append(d)
        wire("m1", (c, head[2 * j + 1][3] - 0.1), (c, d.r(2)[1] + 0.1))     # upper tap straight up
        fx, fy = mid(head[2 * j])                             # lower tap: Metal3 over the string
        x0 = mid(d.r(0))[0]
        stack(fx, fy, 1, 3)
        stack(x0, ya - 0.48, 1, 3)
        wire("m3", (fx, fy), (fx, ya - 0.48), (x0, ya - 0.48))
        wire("m1", (x0, ya - 0.48), (x0, ya + 0.1), w=0.16)
    l2 = [Dev("s2a", "sw"), Dev("s2b", "sw")]
    l2[0].place(mid(row_a[0].r(1))[0] - mid(l2[0].sd[0])[0], yb)
    l2[1].place(l2[0].box[2] + 0.5, yb)
    l3 = Dev("s3", "sw")
    l3.place(row_a[3].box[2] + 0.5, yb)
    for d in l2:
        d.lo = d.gate([0], "n", bar=False)
        d.hi = d.gate([1], "n", bar=False, further=0.5)
    l3.lo = l3.gate([0], "s", bar=False, further=0.5)         # s2 below the row, s2b nearer it
    l3.hi = l3.gate([1], "s", bar=False)
    for d in (*l2, l3):
        for i in (0, 1, 2):
            d.strap([i])
    # m0..m3: row A's middles up into level 2 (m1 lowest jog, m3 highest)
    legs = [(row_a[0], l2[0].r(0), None), (row_a[1], l2[0].r(2), ya + 0.8),
            (row_a[2], l2[1].r(0), ya + 1.3), (row_a[3], l2[1].r(2), ya + 1.8)]
    for d, target, jog in legs:
        xa, xb = mid(d.r(1))[0], mid(target)[0]
        if jog is None:
            wire("m2", (xa, mid(d.r(1))[1]), (xb, mid(target)[1]))
        else:
            wire("m2", (xa, mid(d.r(1))[1]), (xa, jog), (xb, jog), (xb, mid(target)[1]))
    # p0 (Metal3 across) and p1 (Metal2 across, higher) into level 3
    yp0, yp1 = yb + 1.7, yb + 2.2
    p0a, p0b = mid(l2[0].r(1)), mid(l3.r(0))
    wire("m2", p0a, (p0a[0], yp0))
    stack(p0a[0], yp0, 2, 3)
    wire("m3", (p0a[0], yp0), (p0b[0], yp0))
    stack(p0b[0], yp0, 2, 3)
    wire("m2", (p0b[0], yp0), p0b)
    p1a, p1b = mid(l2[1].r(1)), mid(l3.r(2))
    wire("m2", p1a, (p1a[0], yp1), (p1b[0], yp1), p1b)
    # nw: level 3's middle down under the row, then Metal3 down over the string
    nw_x = mid(l3.r(1))[0]
    nw_via = (nw_x, ya + 1.25)
    wire("m2", mid(l3.r(1)), nw_via)
    stack(*nw_via, 2, 3)

    # ---- level shifter PMOS (n7 well) ----------------------------------------
    # two columns right of the tree, each pair at the height of its select lines
    # r0 = sK, r1 = n7, r2 = sKb; g0 = sKb (upper pad), g1 = sK (XLkPB: sK sKb n7; XLkPA: sKb sK n7)
    # column 1: bits 0 and 1 (s0/s0b, s1/s1b); column 2: bit 2 (s2/s2b pass column 1 between them)
    trunk_x = l3.box[2] + 0.8                                # n7 on Metal3
    col1 = trunk_x + 0.5
    lows = {0: row_a[0].at(row_a[0].lo[0]), 1: l2[0].at(l2[0].lo[0]), 2: l3.at(l3.lo[0])}
    highs = {0: row_a[0].at(row_a[0].hi[0]), 1: l2[0].at(l2[0].hi[0]), 2: l3.at(l3.hi[0])}
    lp = {}
    for k in (0, 1, 2):
        d = Dev(f"lp{k}", "ls_p")
        x = col1 if k < 2 else lp[0].box[2] + 0.6
        d.place(x, mid(lows[k])[1] - (d.yc("n") - d.act[1]))
        d.lo = d.at(d.gate([1], "n", bar=False)[0])
        d.hi = d.at(d.gate([0], "n", bar=False, further=0.5)[0])
        # sK line onto g1 and r0, sKb line onto g0 and r2
        rect("m1", lows[k][0], lows[k][1], d.lo[2], lows[k][3])
        rect("m1", highs[k][0], highs[k][1], mid(d.r(2))[0] + 0.1, highs[k][3])
        rect("m1", mid(d.r(0))[0] - 0.1, d.r(0)[3] - 0.05, mid(d.r(0))[0] + 0.1, lows[k][3])
        rect("m1", mid(d.r(2))[0] - 0.1, d.r(2)[3] - 0.05, mid(d.r(2))[0] + 0.1, highs[k][3])
        d.strap([1], lo=1, hi=4)                             # n7 on Metal4 to the Metal3 trunk
        wire("m4", (trunk_x, mid(d.r(1))[1]), mid(d.r(1)))
        via(3, trunk_x, mid(d.r(1))[1])
        lp[k] = d
    # the n7 tie above column 1, and the trunk from the string's tap n7 (on row A's r2 wire) up to it
    n7_tap, nbl = ntap(col1 + 0.4, lp[1].hi[3] + 0.25)
    stack(trunk_x, mid(n7_tap)[1], 1, 3)
    rect("m1", trunk_x - 0.15, n7_tap[1], n7_tap[2], n7_tap[3])
    n7_x, n7_y = mid(head[7])
    stack(n7_x, n7_y, 1, 2)
    wire("m2", (n7_x, n7_y), (n7_x, n7_y - 0.45), w=PAD)
    wire("m2", (n7_x, n7_y - 0.45), (trunk_x, n7_y - 0.45))
    stack(trunk_x, n7_y - 0.45, 2, 3)
    wire("m3", (trunk_x, n7_y - 0.45), (trunk_x, mid(n7_tap)[1]))
    # the n7 well: row bands, column 1 (narrower than 3 um, so that no nBuLay is derived), column 2's band
    c1 = (col1 - 0.31, lp[0].box[1] - 0.31, lp[0].box[2] + 0.31, nbl[3])
    well((row_a[0].box[0] - 0.31, ya - 0.31, c1[0] + 0.1, ya + 0.3 + 0.31),
         (l2[0].box[0] - 0.31, yb - 0.31, c1[0] + 0.1, yb + 0.3 + 0.31), c1,
         (c1[2] - 0.1, lp[2].box[1] - 0.31, lp[2].box[2] + 0.31, lp[2].box[3] + 0.31))
    for row in ((row_a[0].box[0], ya, row_a[3].box[2]), (l2[0].box[0], yb, l3.box[2])):
        rect("psd", row[0] - 0.18, row[1] - 0.3, row[2] + 0.18, row[1] + 0.6)
    # shifter outputs down to the LN pairs: bits 0 and 2 on Metal2, bit 1 on Metal3
    base = vss_top[3] + 0.5
    for k, jogs in ((0, (base, base)), (2, (base, base + 0.5)), (1, (base, base + 0.5))):
        d, ln, top = lp[k], cells[k][2], 3 if k == 1 else 2
        for region, jog in ((0, jogs[0]), (2, jogs[1])):
            a = mid(d.r(region))
            b = (mid(ln.r(region))[0], ln.r(region)[3] - 0.2)
            stack(*a, 1, top)
            stack(*b, 1, top)
            wire(METALS[top - 1], a, (a[0], jog), (b[0], jog), b)

    # ---- MIM (nw to vss) over the string -------------------------------------
    # bottom plate (Metal5) down onto the first dummy's Metal1
    # top plate (TopMetal1) to a Metal5 island, and down to nw's Metal3
    mx, my = dummies[0][2] + 0.1, snap(sy0 + R_L / 2 - C_L / 2)
    kit.place(KIT["cmim"], mx, my)
    yc = my + C_L / 2
    for k in (1, 2, 3, 4):
        via(k, mid(dummies[0])[0], yc, lower=PAD if k == 1 else BIG_PAD, upper=BIG_PAD)
    rect("m5", nw_x - 0.5, yc - 0.5, nw_x + 0.5, yc + 0.5)
    rect("tv1", nw_x - 0.21, yc - 0.21, nw_x + 0.21, yc + 0.21)
    rect("tm1", mx + C_W - 0.5, yc - 0.82, nw_x + 0.8, yc + 0.82)
    stack(nw_x, yc, 3, 5)

    # ---- wiring of the right part --------------------------------------------
    # qg: MN1's drains up a Metal2 trunk through MP1's drain to MP2's gates and MPU's drain
    qx = mid(mp1.r(1))[0]
    mp1.strap([1])
    rect("m2", min(qg_strap[0], qx - 0.1), qg_strap[1], max(qg_strap[2], qx + 0.1), qg_strap[3])
    qy = mid(qg_bar)[1]
    qv = qx if qg_bar[0] + 0.15 <= qx <= qg_bar[2] - 0.15 else mid(qg_bar)[0]
    wire("m2", (qx, mid(qg_strap)[1]), (qx, qy), (mid(mpu_qg)[0], qy), mid(mpu_qg))
    # the last leg at pad width: a short leg left an M2.b notch under MPU's pad
    rect("m2", mid(mpu_qg)[0] - PAD / 2, qy - 0.1, mid(mpu_qg)[0] + PAD / 2, mid(mpu_qg)[1])
    wire("m2", (min(qx, qv), qy), (max(qx, qv), qy))
    via(1, qv, qy, lower=0)
    # anode: a Metal3 trunk from MN1's gate bar to the quench drains; MN2 on Metal4, MNK on Metal2
    ax = max(anode_bar[0] + 0.15, mid(mp1.r(0))[0] + 0.56)     # clear of MP1's source stack
    stack(ax, mid(anode_bar)[1], 1, 3, bottom=0)
    stack(ax, mid(anode_strap[0])[1], 2, 3)
    wire("m3", (ax, mid(anode_bar)[1]), (ax, mid(anode_strap[0])[1]))
    wire("m4", mid(mn2_anode), (ax, mid(mn2_anode)[1]))
    stack(ax, mid(mn2_anode)[1], 3, 4)
    mk = mnk.at(mnk.strap([0]))
    stack(ax, mid(mk)[1], 2, 3)
    wire("m2", mid(mk), (ax, mid(mk)[1]))
    # vss of MN2's sources and MNK's right end: Metal1 to the right ring
    vss_right = [(mn2_vss[0], mn2_vss[1], mn2_vss[3]), (mnk_vss[0], mnk_vss[1], mnk_vss[3])]
    # nw: MP1's tie on Metal4 to the nw Metal3 line, which runs from level 3 down past the MIM
    stack(*mid(nw_tap), 1, 4)
    wire("m4", mid(nw_tap), (nw_x, mid(nw_tap)[1]))
    stack(nw_x, mid(nw_tap)[1], 3, 4)
    wire("m3", (nw_x, mid(nw_tap)[1]), nw_via)
    # x: the quench bus on Metal2 to the right, Metal3 down past MPX's tie, Metal2 into MPX's drain
    xx = mpx.box[2] + 0.35
    via(1, xb3[2] - 0.2, mid(xb3)[1], lower=0)
    xa, xz = sorted((xb3[2] - 0.2, xx))
    rect("m2", xa - PAD / 2, mid(xb3)[1] - PAD / 2, max(xz + PAD / 2, xa + 0.5), mid(xb3)[1] + PAD / 2)
    stack(xx, mid(xb3)[1], 2, 3)
    mpx.strap([1])
    stack(xx, mid(mpx.r(1))[1], 2, 3)
    wire("m3", (xx, mid(xb3)[1]), (xx, mid(mpx.r(1))[1]))
    wire("m2", mid(mpx.r(1)), (xx, mid(mpx.r(1))[1]))
    # vdd: MPU's source, the tie and MP3's sources on a Metal1 line up to the IP rail; from MP3's
    # sources a Metal3 line down through MP1's source to a Metal4 rail at the bottom that joins the
    # string's foot (n0) and MPX's tie
    vt = mid(vdd_tap)[1]
    rect("m1", mid(mpu.r(1))[0] - 0.1, mpu.r(1)[1], vx + 0.1, mpu.r(1)[1] + 0.2)
    rect("m1", vx - 0.1, mpu.r(1)[1], vx + 0.1, ip_bus[3])
    rect("m1", vx - 0.1, vt - 0.13, vdd_tap[2], vt + 0.13)
    rect("m2", vdd_strap[0], vdd_strap[1], vx + 0.145, vdd_strap[3])
    via(1, vx, mid(vdd_strap)[1])
    rect("m1", cells[0][0].r(1)[0], ip_bus[1], max(vx, mid(cells[2][0].r(1))[0]) + 0.1, ip_bus[3])
    rail = mid(head[0])[1]
    stack(*mid(head[0]), 3, 4)
    stack(*mid(mpx_tap), 1, 4)
    wire("m4", mid(head[0]), (mid(mpx_tap)[0], rail))
    wire("m4", (mid(mpx_tap)[0], rail), mid(mpx_tap))
    mp1.strap([0], hi=3)
    vl = mid(mp1.r(0))[0]
    via(2, vl, mid(vdd_strap)[1], lower=0)
    wire("m3", (vl, mid(vdd_strap)[1]), (vl, rail))
    via(3, vl, rail)

    # port labels
    pins.update(anode=("m2", *mid(anode_strap[0])), qg=("m2", qx, (mid(qg_strap)[1] + qy) / 2), armed=("m1", *mid(armed_bar)), keep=("m1", *mid(keep_pad)),
                aqb=("m1", *mid(aqb_bar)), rsn=("m1", *mid(rsn_bar)), rstb=("m1", *mid(rstb_pad)), aq_en=("m1", *mid(aq)),
                t0=("m1", *mid(cells[0][3])), t1=("m1", *mid(cells[1][3])), t2=("m1", *mid(cells[2][3])),
                nw=("m3", nw_x, mid(nw_tap)[1] + 1.0), vb=("m1", *mid(head[9])), vdd=("m4", mid(head[0])[0] + 3.0, rail))

    # ---- substrate ring and vss ----------------------------------------------
    outline = kit.ring(kit.outline(), MARGIN)
    for d in dummies:
        rect("m1", d[0], outline[1] + 0.2, d[2], d[1] + 0.1)
    for x0, x1, y1 in drops:
        rect("m1", x0, outline[1] + 0.2, x1, y1)
    for x0, y0, y1 in vss_right:
        rect("m1", x0, y0, outline[2] - 0.2, y1)
    rect("m1", cells[0][2].r(1)[0], vss_top[1], outline[2] - 0.2, vss_top[3])
    pins["vss"] = ("m1", outline[0] + RING / 2, (outline[1] + outline[3]) / 2)
    for port, (layer, x, y) in pins.items():
        label(layer, port, x, y)

    # ---- write ---------------------------------------------------------------
    out = kit.write()
    print(f"wrote {out.relative_to(kit.ROOT)}: {outline[2] - outline[0]:.2f} x {outline[3] - outline[1]:.2f} um")


if __name__ == "__main__":
    main()
