#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# vq_pq.py            Drawn passive-quench cell of the Vilqar pixel
# ------------------------------------------------------------------------------
import kit
from kit import PAD, Dev, late, mid, mos, ntap, rect, um, via, well

# ---- device sizes (um) -------------------------------------------------------
# as in ip/vq_pq.sp
MPI_W, MPI_L = 0.3, 0.13        # pq_en inverter PMOS
MNI_W, MNI_L = 0.15, 0.13       # pq_en inverter NMOS
MNT_W, MNT_L = 0.15, 0.13       # gate switch, NMOS half (gate pq_en)
MPT_W, MPT_L = 0.15, 0.13       # gate switch, PMOS half (gate pqb)
MNP_W, MNP_L = 0.15, 0.13       # g4 pull-down (gate pqb)
MN4_W, MN4_L = 0.15, 1.0        # passive quench, drain on the anode

# ---- drawing pitches (um) ----------------------------------------------------
EDGE = 0.20         # cell's left edge to MN4's activ
RAIL = 0.50         # vss rail
NTAP_L = 0.52       # vdd rail and its tie: nBuLay 1 um tall (NBL.a)
WIDE = 0.22         # Metal1 beside a rail (M1.e)
NW_GAP = 0.62       # NMOS activ to PMOS activ across the well's edge (NW.d + NW.c)
ACT_GAP = 0.21      # activ to activ (Act.b)
OFFSET = 0.36       # a gate contact moved off its gate, from the region beside it

DEVICES = {
    "mpi": mos("p", MPI_W, MPI_L), "mni": mos("n", MNI_W, MNI_L),
    "mnt": mos("n", MNT_W, MNT_L), "mpt": mos("p", MPT_W, MPT_L),
    "mnp": mos("n", MNP_W, MNP_L), "mn4": mos("n", MN4_W, MN4_L),
}


def after(dev, prev, region=1):
    """x of dev's activ when its r0 lies on prev's region (a shared diffusion)."""
    return prev.r(region)[0] - (dev.sd[0][0] - dev.act[0])


def main():
    kit.begin("vq_pq", DEVICES)
    mn4, mnp, mnt, mni = Dev("mn4", "mn4"), Dev("mnp", "mnp"), Dev("mnt", "mnt"), Dev("mni", "mni")
    mpt, mpi = Dev("mpt", "mpt"), Dev("mpi", "mpi")

    # ---- heights -------------------------------------------------------------
    # vss rail, gate contacts under the NMOS row, NMOS row, channel, PMOS row, contacts, vdd rail
    y_rail = 0.03                                  # ptap1's pSD reaches 0.03 past its activ
    y_south = y_rail + RAIL + WIDE + 0.13          # gate pads below the NMOS row
    y_n = y_south + 0.31

    # ---- NMOS row ------------------------------------------------------------
    # anode | MN4 | vss | MNP | g4 | MNT | vpq, one diffusion; MNI (pqb | vss) apart
    mn4.place(EDGE, y_n)
    mnp.place(after(mnp, mn4), y_n)
    mnt.place(after(mnt, mnp), y_n)
    mni.place(mnt.box[2] + ACT_GAP, y_n)

    # ---- PMOS row ------------------------------------------------------------
    # MPT (g4 | vpq) over MNT, MPI (pqb | vdd) over MNI with its gate on MNI's
    y_p = mnt.box[3] + NW_GAP
    mpt.place(mnt.box[0], y_p)
    mpi.place(mni.g(0)[0] - (mpi.gates[0][0] - mpi.act[0]), y_p)
    width = mpi.box[2] + 0.31                      # NW.c past MPI

    # ---- gates ---------------------------------------------------------------
    # g4: MN4's contact at the far end of its gate from the anode
    g = mn4.gates[0]
    g4_pad = mn4.at(mn4.gate([0], "n", bar=False, at=g[2] - 0.15)[0])
    # pqb: MNP's contact below, moved off the vss drop; MPT's above
    pqb_south = mnp.at(mnp.gate([0], "s", bar=False, at=mnp.sd[0][2] + OFFSET)[0])
    pqb_north = mpt.at(mpt.gate([0], "n", bar=False)[0])
    # pq_en: MNI and MPI on one poly line, its contact in the channel; MNT on a poly band below
    en_pad = mni.at(mni.gate([0], "n", bar=False, at=mni.sd[0][2] + OFFSET)[0])
    gn, gp, gt = mni.g(0), mpi.g(0), mnt.g(0)
    rect("poly", gn[0], gn[3], gn[2], gp[1])
    yb = mid(pqb_south)[1]
    rect("poly", gt[0], yb - 0.09, gn[2], yb + 0.09)
    rect("poly", gt[0], yb, gt[2], gt[1])
    rect("poly", gn[0], yb, gn[2], gn[1])
    g = mnp.g(0)
    rect("poly", g[0], yb, g[2], g[1])             # no notch where the moved contact leaves its gate

    # ---- wiring --------------------------------------------------------------
    # g4: MN4's pad along the channel to the shared MNP/MNT region, up to MPT's r0
    r = mnp.r(1)
    rect("m1", g4_pad[0], g4_pad[1], r[2], g4_pad[3])
    rect("m1", r[0], r[1], r[2], mpt.r(0)[3])
    # vpq: MNT's r1 up to MPT's r1
    r = mnt.r(1)
    rect("m1", r[0], r[1], r[2], mpt.r(1)[3])
    # pqb: MNI's r0 up to MPI's r0, down to MNP's pad, over to MPT's pad
    r, rp = mni.r(0), mpi.r(0)
    rect("m1", min(r[0], rp[0]), pqb_south[1], max(r[2], rp[2]), rp[3])
    rect("m1", pqb_south[0], pqb_south[1], r[2], pqb_south[3])
    r = mpi.r(0)
    rect("m1", r[0], r[3] - 0.05, r[2], pqb_north[3])
    rect("m1", pqb_north[0], pqb_north[1], r[2], pqb_north[3])

    # ---- supplies ------------------------------------------------------------
    # ptap1 and the vss rail along the bottom; ntap1 and the vdd rail along the top, in MPI and MPT's well
    late({"ptap": ("ptap1", {"w": um(width - 0.06), "l": um(RAIL)}),
          "ntap": ("ntap1", {"w": um(width - 0.48), "l": um(NTAP_L)})})
    kit.place(kit.KIT["ptap"], 0.03, y_rail)
    vss = rect("m1", 0, y_rail, width, y_rail + RAIL)
    y_top = pqb_north[3] + WIDE
    ntap(0.24, y_top)
    vdd = rect("m1", 0, y_top, width, y_top + NTAP_L)
    well((0, y_p - 0.31, width, y_top + NTAP_L + 0.24))
    # drops: the MN4/MNP region and MNI's r1 to vss, MPI's r1 to vdd
    for r in (mn4.r(1), mni.r(1)):
        rect("m1", r[0], vss[3] - 0.05, r[2], r[1] + 0.05)
    r = mpi.r(1)
    rect("m1", r[0], r[3] - 0.05, r[2], vdd[1] + 0.05)

    # ---- port pads -----------------------------------------------------------
    # anode: one via on MN4's drain, nothing else of the cell on the node
    ax, ay = mid(mn4.r(0))
    rect("m1", ax - 0.16, ay - 0.15, ax + 0.16, ay + 0.15)          # Metal1 area >= 0.09 um^2
    via(1, ax, ay, lower=0, upper=0.4)
    # vpq: a via on MNT's r1, the pad below it at the bottom edge
    vx, vy = mid(mnt.r(1))
    via(1, vx, vy)
    vpq = (vx, vss[3] + 0.35)
    rect("m2", vx - 0.2, vpq[1] - 0.2, vx + 0.2, vy + PAD / 2)
    # pq_en: a via on the channel contact, the pad at the right edge
    ex, ey = mid(en_pad)
    rect("m1", ex - 0.15, en_pad[1], ex + 0.22, en_pad[3])          # V1.c1 and M1.d
    via(1, ex, ey, lower=0, upper=0.4)

    # ---- labels --------------------------------------------------------------
    kit.done({"anode": (ax, ay), "vpq": vpq, "pq_en": (ex, ey)}, [("vdd", vdd), ("vss", vss)])


if __name__ == "__main__":
    main()
