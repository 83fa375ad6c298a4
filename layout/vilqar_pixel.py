#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# vilqar_pixel.py     Drawn Vilqar pixel: five blocks and their wiring
# ------------------------------------------------------------------------------
import kit
from kit import BIG_PAD, GDS, PAD, RING, gdstk, label, long_pad, mid, rect, snap, stack, via, wire

BLOCKS = ("vq_core", "vq_pq", "vq_buf", "vq_mono", "vq_gates")


# ---- blocks ------------------------------------------------------------------

class Block:
    """A drawn block read from build/gds: its cell, port labels and shapes."""

    def __init__(self, name):
        lib = gdstk.read_gds(str(GDS / f"{name}.gds"))
        self.cell = next(c for c in lib.top_level() if c.name == name)
        self.texts = [(lb.text, lb.layer, *lb.origin) for lb in self.cell.labels if lb.texttype == 25]
        self.labels = {text: (layer, x, y) for text, layer, x, y in self.texts}
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        self.outline = (x0, y0, x1, y1)
        self.origin = (0.0, 0.0)
        self._polys = {}

    def place(self, x, y):
        """Put the outline's lower left corner at (x, y)."""
        self.origin = (snap(x - self.outline[0]), snap(y - self.outline[1]))
        kit.place(self.cell, *self.origin)
        return self

    def at(self, x, y):
        return (x + self.origin[0], y + self.origin[1])

    @property
    def box(self):
        (x0, y0), (x1, y1) = self.at(*self.outline[:2]), self.at(*self.outline[2:])
        return (x0, y0, x1, y1)

    def pin(self, port):
        """The port label's point, placed."""
        return self.at(*self.labels[port][1:])

    def pins(self, port):
        """Every label point of the port (a block may label several rails), placed."""
        return [self.at(x, y) for text, _, x, y in self.texts if text == port]

    def metal(self, layer, x, y, key="area"):
        """The largest (area, wide or tall) box on layer under the placed point (x, y)."""
        if layer not in self._polys:
            number, datatype = kit.LAYER[layer]
            self._polys[layer] = self.cell.get_polygons(layer=number, datatype=datatype)
        local = (x - self.origin[0], y - self.origin[1])
        hits = [p.bounding_box() for p in self._polys[layer] if p.contain(local)]
        if not hits:
            raise SystemExit(f"{self.cell.name}: no {layer} at ({x:.3f}, {y:.3f})")
        size = {"area": lambda b: (b[1][0] - b[0][0]) * (b[1][1] - b[0][1]),
                "wide": lambda b: b[1][0] - b[0][0], "tall": lambda b: b[1][1] - b[0][1]}[key]
        (x0, y0), (x1, y1) = max(hits, key=size)
        return (x0 + self.origin[0], y0 + self.origin[1], x1 + self.origin[0], y1 + self.origin[1])


def pad(layer, x, y, w=PAD, h=PAD):
    return rect(layer, x - w / 2, y - h / 2, x + w / 2, y + h / 2)


# ---- the core's ports --------------------------------------------------------
# Each port's first stub, from the core's own shapes under its label: Metal2 where that layer
# is free across the core's right part, Metal4 from the ports deep inside, Metal5 or Metal3 up
# to the pixel's top edge.

def core_ports(core):
    """Draw the stubs; returns {net: (layer, x, y)}, each stub's open end."""
    out = {}

    # qg: the drains' bar at the trunk's foot
    trunk = core.metal("m2", *core.pin("qg"))
    foot = core.metal("m2", trunk[0] + 0.1, trunk[1] + 0.1, key="wide")
    out["qg"] = ("m2", foot[2] - 0.1, mid(foot)[1])

    # rsn: MN2's gate bar on Metal1 to the right, past MN2's source tie
    bar = core.metal("m1", *core.pin("rsn"))
    rect("m1", bar[2] - 0.1, bar[1], bar[2] + 0.75, bar[3])
    via(1, bar[2] + 0.6, mid(bar)[1], lower=0)
    out["rsn"] = ("m2", bar[2] + 0.6, mid(bar)[1])

    # rstb: MPU's gate pad, a via near its lower end
    gate = core.metal("m1", *core.pin("rstb"))
    x, y = mid(gate)[0], snap(gate[1] + 0.11)
    via(1, x, y)
    out["rstb"] = ("m2", x, y)

    # aqb: MP3's gate bar at its right end
    bar = core.metal("m1", *core.pin("aqb"))
    via(1, bar[2] - 0.3, mid(bar)[1], lower=0)
    out["aqb"] = ("m2", bar[2] - 0.3, mid(bar)[1])

    # armed and keep: up to Metal4 beside each other, Metal3 pads drawn long (area rule)
    keep = core.metal("m1", *core.pin("keep"))
    armed = core.metal("m1", *core.pin("armed"))
    for net, x, y, to in (("keep", mid(keep)[0], mid(keep)[1], "s"), ("armed", mid(keep)[0] + 0.43, mid(armed)[1], "n")):
        via(1, x, y, lower=0, upper=0)
        via(2, x, y, lower=0, upper=0)
        long_pad("m2", x, y, to)
        long_pad("m3", x, y, to)
        via(3, x, y, lower=0)
        out[net] = ("m4", x, y)

    # anode: MP2 and MP4's drain strap up to Metal4, and on to Metal5 for the SPAD's pin
    strap = core.metal("m2", *core.pin("anode"))
    x, y = strap[2] - 0.5, mid(strap)[1]
    via(2, x, y, lower=0, upper=BIG_PAD)
    via(3, x, y, lower=0)
    via(4, x, y, lower=0, upper=0)
    out["anode"] = ("m4", x, y)

    # trim bits: their input pads straight up to Metal5
    for net in ("t0", "t1", "t2"):
        bar = core.metal("m1", *core.pin(net))
        x, y = mid(bar)
        via(1, x, y, lower=0, upper=0)
        long_pad("m2", x, y, "n")
        via(2, x, y, lower=0, upper=BIG_PAD)
        via(3, x, y, lower=0, upper=BIG_PAD)
        via(4, x, y, lower=0)
        out[net] = ("m5", x, y)

    # vb: the string's top head, beside the nw line, over on Metal2 and up on Metal3
    head = core.metal("m1", *core.pin("vb"))
    xa, y = head[2] + 0.07, snap(head[3] - 0.09)
    via(1, xa, y)
    rect("m2", xa, y - 0.1, xa + 0.6, y + 0.1)
    via(2, xa + 0.6, y)
    out["vb"] = ("m3", xa + 0.6, y)

    # aq_en: MPX's gate pad up to Metal4, below the vdd rail
    gate = core.metal("m1", *core.pin("aq_en"))
    x, y = mid(gate)[0], snap(gate[1] + 0.07)
    via(1, x, y, upper=0)
    long_pad("m2", x, y, "s")
    via(2, x, y, lower=0, upper=BIG_PAD)
    via(3, x, y, lower=0)
    out["aq_en"] = ("m4", x, y)

    # vdd: the core's Metal4 rail, its right end
    rail = core.metal("m4", *core.pin("vdd"))
    out["vdd"] = ("m4", rail[2] - 0.1, mid(rail)[1])
    return out


def land(x, y, layer="m3"):
    """Via2 onto a block's Metal2 pad from layer (m3 or m4) at (x, y)."""
    via(2, x, y, lower=0)
    if layer == "m4":
        via(3, x, y, lower=0)


def hop(x, y):
    """Via3 between a Metal3 and a Metal4 wire."""
    via(3, x, y)


def main():
    kit.begin("vilqar_pixel", {})
    core = Block("vq_core").place(0, 0)
    ports = core_ports(core)
    col = core.box[2] + 1.45                 # the column's left edge; channel tracks between
    track = {"keep": col - 2.5, "armed": col - 2.0, "anode": col - 0.8}

    # ---- placement -----------------------------------------------------------
    # vq_buf's qg pad level with the core's qg bar; vq_pq beside it; vq_gates above; vq_mono on top
    buf = Block("vq_buf")
    buf.place(col, ports["qg"][2] - (buf.labels["qg"][2] - buf.outline[1]))
    pq = Block("vq_pq").place(buf.box[2] + 1.6, buf.box[1])      # n-wells 1.5 um apart (NBL.b)
    gates = Block("vq_gates").place(col, buf.box[3] + 1.0)
    mono = Block("vq_mono").place(col, gates.box[3] + 1.0)
    top = mono.box[3]
    lane = gates.box[3] + 0.5                # Metal3 between vq_gates and vq_mono
    right = mono.box[2] + 0.65               # Metal3 past vq_mono's right edge

    # ---- qg: straight across on Metal2 -------------------------------------
    # No shields: they cost about 2 fF on qg, and the nearest anode wire is 3 um away.
    _, x, y = ports["qg"]
    qx, qy = buf.pin("qg")
    wire("m2", (x, y), (qx, qy))
    ring_x = core.box[2] - RING / 2

    # ---- rsn, rstb, aqb: Metal2 with a jog in the core's free right part ----
    for net, jog in (("rsn", 0.8), ("rstb", 2.9), ("aqb", None)):
        _, x, y = ports[net]
        px, py = gates.pin(net)
        xj = x + jog if jog is not None else ring_x - 0.65
        wire("m2", (x, y), (xj, y), (xj, py), (px, py))

    # ---- armed and keep: Metal4 out, down a channel track, Metal3 onto vq_buf's pads
    for net in ("keep", "armed"):
        _, x, y = ports[net]
        px, py = buf.pin(net)
        xt = track[net]
        wire("m4", (x, y), (xt, y))
        hop(xt, y)
        wire("m3", (xt, y), (xt, py), (px, py))
        land(px, py)

    # ---- anode: down a channel track, between vq_buf and vq_gates to vq_pq --
    _, x, y = ports["anode"]
    px, py = pq.pin("anode")
    xt, yg = track["anode"], (buf.box[3] + gates.box[1]) / 2
    wire("m4", (x, y), (xt, y))
    hop(xt, y)
    wire("m3", (xt, y), (xt, yg))
    hop(xt, yg)
    wire("m4", (xt, yg), (px, yg))
    hop(px, yg)
    wire("m3", (px, yg), (px, py))
    land(px, py)

    # ---- aq_en: Metal4 under vq_buf, up on Metal3 to both pads --------------
    _, x, y = ports["aq_en"]
    bx, by = buf.pin("aq_en")
    gx, gy = gates.pin("aq_en")
    wire("m4", (x, y), (bx, y))
    hop(bx, y)
    wire("m3", (bx, y), (bx, gy), (gx, gy))
    land(bx, by)
    land(gx, gy)

    # ---- det, rst: Metal3 up over vq_gates and across to vq_mono ------------
    for src, dst, net in ((buf, mono, "det"), (gates, mono, "rst")):
        (xa, ya), (xb, yb) = src.pin(net), dst.pin(net)
        land(xa, ya)
        wire("m3", (xa, ya), (xa, lane), (xb, lane), (xb, yb))
        land(xb, yb)

    # ---- ar_en, vctl: vq_mono's right edge to the pins -----------------------
    (xa, ya), (xb, yb) = gates.pin("ar_en"), mono.pin("ar_en")
    land(xa, ya)
    wire("m3", (xa, ya), (xa, lane), (right + 0.6, lane), (right + 0.6, yb), (xb, yb))
    land(xb, yb)
    label("m3", "ar_en", right + 0.6, lane + 1.0)
    xb, yb = mono.pin("vctl")
    land(xb, yb)
    wire("m3", (xb, yb), (right, yb))
    label("m3", "vctl", right, yb)

    # ---- vdd: the core's Metal4 rail out to a spine right of every block ----
    spine = right + 0.55
    _, x, y = ports["vdd"]
    rails = [block.metal("m1", *at, key="wide") for block in (buf, pq, gates, mono) for at in block.pins("vdd")]
    rect("m4", x, y - 0.1, spine, y + 0.1)
    spine_top = max(mid(r)[1] for r in rails) + 0.25
    rect("m4", spine - 0.25, y - 0.1, spine + 0.25, spine_top)
    for rail in rails:
        rect("m1", rail[2] - 0.1, rail[1], spine + 0.25, rail[3])
        stack(spine, mid(rail)[1], 1, 4, bottom=0)

    # ---- vss: the core's substrate ring to the blocks' rails on Metal1 ------
    ring_inner = core.box[2] - RING
    rails = [block.metal("m1", *at, key="wide") for block in (buf, gates, mono) for at in block.pins("vss")]
    for rail in rails:
        rect("m1", ring_inner + 0.1, rail[1], rail[0] + 0.1, rail[3])
    rect("m1", ring_inner + 0.1, mono.box[1], ring_inner + RING - 0.1, max(r[3] for r in rails))
    a = buf.metal("m1", *buf.pin("vss"), key="wide")
    b = pq.metal("m1", *pq.pin("vss"), key="wide")
    rect("m1", a[2] - 0.1, max(a[1], b[1]), b[0] + 0.1, min(a[3], b[3]))

    # ---- pins on the top edge ------------------------------------------------
    for net in ("t0", "t1", "t2"):
        _, x, y = ports[net]
        wire("m5", (x, y), (x, top - 0.3))
        label("m5", net, x, top - 0.4)
    _, x, y = ports["vb"]
    wire("m3", (x, y), (x, top - 0.3))
    label("m3", "vb", x, top - 0.4)

    # ---- pins on the bottom edge ---------------------------------------------
    _, x, y = ports["aq_en"]
    wire("m4", (x, y), (x, 0.3))
    label("m4", "aq_en", x, 0.4)
    for block, net in ((buf, "dout"), (pq, "vpq"), (pq, "pq_en")):
        x, y = block.pin(net)
        land(x, y)
        wire("m3", (x, y), (x, 0.3))
        label("m3", net, x, 0.4)

    # ---- anode pin: a Metal5 pad over the quench drains ----------------------
    _, x, y = ports["anode"]
    pad("m5", x, y, 1.0, 1.0)
    label("m5", "anode", x, y)

    # ---- labels: pins and the nets that benches reach ------------------------
    label("m4", "vdd", spine, spine_top - 0.2)
    label("m1", "vss", ring_inner + RING / 2, mid(core.box)[1])
    for block, nets in ((buf, ("qg", "armed", "keep", "det")), (gates, ("rsn", "rstb", "aqb", "rst")),
                        (mono, ("latch",))):
        for net in nets:
            label("m2", net, *block.pin(net))
    label("m3", "nw", *core.pin("nw"))
    kit.done()


if __name__ == "__main__":
    main()
