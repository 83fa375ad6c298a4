# ------------------------------------------------------------------------------
# kit.py              Kit PCells and drawing helpers for layout/
# ------------------------------------------------------------------------------
import math
import os
import shutil
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds"
sys.path.insert(0, str(ROOT / "build" / "pylayout"))
import gdstk  # noqa: E402  (pinned copy for KLayout's Python, make layout)

LAYER = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "v1": (19, 0), "m2": (10, 0),
         "v2": (29, 0), "m3": (30, 0), "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0),
         "tv1": (125, 0), "tm1": (126, 0), "nwell": (31, 0), "psd": (14, 0)}
METALS = ["m1", "m2", "m3", "m4", "m5"]
VIAS = ["v1", "v2", "v3", "v4"]
TEXT = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25), "m4": (50, 25), "m5": (67, 25)}

GRID = 0.005
VIA, PAD, BIG_PAD = 0.19, 0.29, 0.40   # via side; its pads (0.05 around); middle pads of a stack (area rules)
RING = 0.78                            # substrate ring (ptap1) width

TOP = None      # the cell being drawn (begin)
KIT = {}        # static kit cells by name (load)


def um(value):
    """A PCell parameter string: '0.15u'."""
    return f"{value:.6g}u"


# ---- kit PCells through KLayout ----------------------------------------------

def kit_cells(specs, path):
    """Write the static PCells {name: (pcell, {param: value})} to path, one cell each."""
    tmp = Path(tempfile.mkdtemp(prefix="pcell-", dir=path.parent))
    before = os.environ.get("TMPDIR")
    os.environ["TMPDIR"] = str(tmp)   # the library writes and deletes modules in the temporary folder
    tempfile.tempdir = None
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
    for folder in (kit / "pycell4klayout-api" / "source" / "python", kit):
        if str(folder) not in sys.path:
            sys.path.insert(0, str(folder))
    import klayout.db as kdb
    import sg13g2_pycell_lib  # noqa: F401  (registers the library SG13_dev)
    layout = kdb.Layout()
    layout.dbu = 0.001
    holder = layout.create_cell("pcells")
    for name, (pcell, params) in specs.items():
        proxy = layout.create_cell(pcell, "SG13_dev", params)
        if proxy is None:
            raise SystemExit(f"SG13_dev has no PCell {pcell}")
        static = layout.cell(layout.convert_cell_to_static(proxy.cell_index()))
        static.name = name
        holder.insert(kdb.CellInstArray(static.cell_index(), kdb.Trans()))
    layout.write(str(path))
    shutil.rmtree(tmp, ignore_errors=True)
    if before is None:
        os.environ.pop("TMPDIR")
    else:
        os.environ["TMPDIR"] = before
    tempfile.tempdir = None
    return path


def mos(model, w, l, ng=1):
    """A kit MOS PCell: w is the total width of its ng fingers."""
    if abs(w / ng * 200 - round(w / ng * 200)) > 1e-6:
        raise SystemExit(f"a finger of {w / ng:.6g} um is off the 5 nm grid: choose w and ng to suit")
    return ("nmos" if model == "n" else "pmos", {"model": f"sg13_lv_{model}mos", "w": um(w), "l": um(l), "ng": str(ng)})


def begin(name, devices):
    """Start the cell name: its kit devices {name: (pcell, params)} into KIT; returns the cell."""
    global TOP
    GDS.mkdir(parents=True, exist_ok=True)
    KIT.clear()
    TOP = gdstk.Cell(name)
    if devices:
        late(devices)                     # named after the cell: unique once the pixel reads every block
    return TOP


def write(extra=()):
    """Write TOP and what it uses to build/gds/NAME.gds; returns the path."""
    out = GDS / f"{TOP.name}.gds"
    lib = gdstk.Library(TOP.name, unit=1e-6, precision=1e-9)
    lib.add(TOP, *TOP.dependencies(True), *extra)
    lib.write_gds(str(out))
    return out


def done(pins=(), rails=()):
    """Label the Metal2 ports {name: (x, y)} and the rails [(name, box)], write, print the size."""
    for name, (x, y) in dict(pins).items():
        label("m2", name, x, y)
    for name, box in rails:
        label("m1", name, *mid(box))
    out = write()
    x0, y0, x1, y1 = outline()
    print(f"wrote {out.relative_to(ROOT)}: {x1 - x0:.2f} x {y1 - y0:.2f} um")


def outline(cell=None):
    (x0, y0), (x1, y1) = (cell or TOP).bounding_box()
    return (x0, y0, x1, y1)


# ---- drawing in gdstk --------------------------------------------------------

def snap(value):
    return round(round(value / GRID) * GRID, 4)


def bbox(boxes):
    boxes = list(boxes)
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def mid(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def grow(box, d):
    return (box[0] - d, box[1] - d, box[2] + d, box[3] + d)


def rect(layer, x0, y0, x1, y1, cell=None):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    number, datatype = LAYER[layer]
    (cell or TOP).add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    return (x0, y0, x1, y1)


def wire(layer, *points, w=0.2, cell=None):
    """A Manhattan path through points: each segment a rectangle reaching w/2 past its ends."""
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        rect(layer, min(xa, xb) - w / 2, min(ya, yb) - w / 2, max(xa, xb) + w / 2, max(ya, yb) + w / 2, cell)


def via(k, x, y, cell=None, lower=PAD, upper=PAD):
    """Via k (1: Metal1 to Metal2, ... 4: Metal4 to Metal5) at (x, y), with a pad on each metal."""
    rect(VIAS[k - 1], x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2, cell)
    if lower:      # no lower pad where the via lands on a bar that already encloses it
        rect(METALS[k - 1], x - lower / 2, y - lower / 2, x + lower / 2, y + lower / 2, cell)
    rect(METALS[k], x - upper / 2, y - upper / 2, x + upper / 2, y + upper / 2, cell)


def stack(x, y, lo, hi, cell=None, bottom=PAD):
    """Vias from Metal lo up to Metal hi at (x, y); bottom = 0 on a gate or bus bar."""
    for k in range(lo, hi):
        via(k, x, y, cell, bottom if k == lo else BIG_PAD, PAD if k + 1 == hi else BIG_PAD)


def long_pad(layer, x, y, to="n"):
    """A via pad at (x, y) drawn 0.21 um longer to n, s or w, so that it meets the area rule."""
    h, s = PAD / 2, PAD / 2 + 0.21
    box = {"n": (x - h, y - h, x + h, y + s), "s": (x - h, y - s, x + h, y + h), "w": (x - s, y - h, x + h, y + h)}[to]
    return rect(layer, *box)


def label(layer, text, x, y, cell=None):
    number, texttype = TEXT[layer]
    (cell or TOP).add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=texttype))


def shapes(cell, layer):
    number, datatype = LAYER[layer]
    found = {tuple(round(v, 4) for v in (*p.bounding_box()[0], *p.bounding_box()[1]))
             for p in cell.get_polygons(layer=number, datatype=datatype)}
    return sorted(found)


def place(cell, x, y, rotation=0, x_reflection=False):
    """A reference to cell in TOP at (x, y)."""
    ref = gdstk.Reference(cell, (snap(x), snap(y)), rotation=math.radians(rotation), x_reflection=x_reflection)
    TOP.add(ref)
    return ref


class Dev:
    """A kit MOS in a wrapper cell, drawn with gates vertical and placed turned by 0 to 270."""

    def __init__(self, name, kit):
        self.cell = gdstk.Cell(f"{TOP.name}_w_{name}")
        self.cell.add(gdstk.Reference(KIT[kit]))
        self.act = bbox(shapes(KIT[kit], "activ"))
        self.sd = sorted((b for b in shapes(KIT[kit], "m1") if b[1] < self.act[3] and b[3] > self.act[1]), key=lambda b: b[0])
        self.gates = sorted({b for b in shapes(KIT[kit], "poly")}, key=lambda b: b[0])
        self.top, self.bottom = max(b[3] for b in self.sd), min(b[1] for b in self.sd)
        self.rot, self.origin = 0, (0, 0)

    def gate(self, index, side="n", bar=True, further=0.0, at=None):
        """Contacts on the gates index at side n or s, on one bar or a pad each; their Metal1, local."""
        yc = self.yc(side, further)
        pads, xs = [], []
        for i in index:
            g = self.gates[i]
            cx, half, reach = (g[0] + g[2]) / 2, max((g[2] - g[0]) / 2, 0.15), (g[2] - g[0]) / 2
            if at is not None:                                # a long gate: its contact at x = at
                cx, half, reach = at, 0.15, 0.15
            rect("poly", cx - reach, g[3] if side == "n" else g[1], cx + reach, yc, self.cell)
            rect("poly", cx - half, yc - 0.15, cx + half, yc + 0.15, self.cell)
            rect("cont", cx - 0.08, yc - 0.08, cx + 0.08, yc + 0.08, self.cell)
            xs.append((cx, half))
            if not bar:
                pads.append(rect("m1", cx - 0.13, yc - 0.13, cx + 0.13, yc + 0.13, self.cell))
        if bar:
            rect("poly", xs[0][0] - xs[0][1], yc - 0.15, xs[-1][0] + xs[-1][1], yc + 0.15, self.cell)
            pads.append(rect("m1", xs[0][0] - 0.13, yc - 0.13, xs[-1][0] + 0.13, yc + 0.13, self.cell))
        return pads

    def yc(self, side="n", further=0.0):
        """Height (local) of gate contacts on side n or s: 0.14 from the activ, Metal1 0.18 from the regions'."""
        if side == "n":
            return max(self.act[3], self.top) + 0.31 + further
        return min(self.act[1], self.bottom) - 0.31 - further

    def bus(self, index, side="s", width=0.26):
        """Join the regions index with a Metal1 bus past the activ on side s (below) or n (above)."""
        if side == "s":
            y1 = self.bottom - 0.18
            y0 = y1 - width
        else:
            y0 = self.top + 0.18
            y1 = y0 + width
        for i in index:
            r = self.sd[i]
            rect("m1", r[0], y0 if side == "s" else r[3], r[2], r[1] if side == "s" else y1, self.cell)
        return rect("m1", self.sd[index[0]][0], y0, self.sd[index[-1]][2], y1, self.cell)

    def strap(self, index, y=None, lo=1, hi=2):
        """A via stack on each region index at height y (default the activ's middle), and a bar on Metal hi."""
        y = mid(self.act)[1] if y is None else y
        xs = [mid(self.sd[i])[0] for i in index]
        for x in xs:
            rect("m1", x - 0.16, y - 0.15, x + 0.16, y + 0.15, self.cell)   # Metal1 area >= 0.09 um^2
            stack(x, y, lo, hi, self.cell)
        return rect(METALS[hi - 1], xs[0] - PAD / 2, y - PAD / 2, xs[-1] + PAD / 2, y + PAD / 2, self.cell)

    # placement, boxes in the top cell's frame
    def _turn(self, x, y):
        c, s = {0: (1, 0), 90: (0, 1), 180: (-1, 0), 270: (0, -1)}[self.rot]
        return x * c - y * s, x * s + y * c

    def at(self, box):
        (xa, ya), (xb, yb) = self._turn(box[0], box[1]), self._turn(box[2], box[3])
        ox, oy = self.origin
        return (min(xa, xb) + ox, min(ya, yb) + oy, max(xa, xb) + ox, max(ya, yb) + oy)

    def place(self, x, y, rotation=0):
        """Put the activ's lower left corner (after turning) at (x, y)."""
        self.rot, self.origin = rotation % 360, (0, 0)
        b = self.at(self.act)
        self.origin = (snap(x - b[0]), snap(y - b[1]))
        TOP.add(gdstk.Reference(self.cell, self.origin, rotation=math.radians(self.rot)))
        return self

    def r(self, i):
        """Region i's Metal1, placed."""
        return self.at(self.sd[i])

    def g(self, i):
        return self.at(self.gates[i])

    @property
    def box(self):
        return self.at(self.act)


# ---- taps, wells and the substrate ring --------------------------------------

def ring(box, margin):
    """The substrate ring (ptap1 strips on vss) margin around box; returns its outline."""
    x0, y0, x1, y1 = box[0] - margin - RING, box[1] - margin - RING, box[2] + margin + RING, box[3] + margin + RING
    x0, y0, x1, y1 = (snap(v) for v in (x0, y0, x1, y1))
    gap = 0.5                             # at each corner, keeps the kit's contact arrays apart
    specs = {"ring_h": ("ptap1", {"w": um(x1 - x0), "l": um(RING)}),
             "ring_v": ("ptap1", {"w": um(RING), "l": um(y1 - y0 - 2 * RING - 2 * gap)})}
    cells = late(specs)
    for name, (x, y) in (("ring_h", (x0, y0)), ("ring_h", (x0, y1 - RING)),
                         ("ring_v", (x0, y0 + RING + gap)), ("ring_v", (x1 - RING, y0 + RING + gap))):
        TOP.add(gdstk.Reference(cells[name], (x, y)))
    # Metal1 closes the ring
    for b in ((x0, y0, x1, y0 + RING), (x0, y1 - RING, x1, y1), (x0, y0, x0 + RING, y1), (x1 - RING, y0, x1, y1)):
        rect("m1", b[0] + 0.08, b[1] + 0.08, b[2] - 0.08, b[3] - 0.08)
    return (x0, y0, x1, y1)


def late(specs):
    """Kit cells {name: (pcell, params)} sized after placement, into KIT; returns them."""
    scratch = GDS / f"{TOP.name}_late.gds"
    kit_cells(specs, scratch)
    cells = {c.name: c for c in gdstk.read_gds(str(scratch)).cells if c.name in specs}
    scratch.unlink()
    for name, c in cells.items():
        c.name = f"{TOP.name}_{name}"
        KIT[name] = c
    return cells


def ntap(x, y, kit="ntap"):
    """An n-well tie (ntap1), its activ's lower left at (x, y); returns its Metal1 and nBuLay boxes."""
    x, y = snap(x), snap(y)
    TOP.add(gdstk.Reference(KIT[kit], (x, y)))
    m1, act = shapes(KIT[kit], "m1")[0], shapes(KIT[kit], "activ")[0]
    # the kit's ntap1 draws nBuLay 0.24 around its activ
    return (m1[0] + x, m1[1] + y, m1[2] + x, m1[3] + y), grow((act[0] + x, act[1] + y, act[2] + x, act[3] + y), 0.24)


def well(*boxes):
    for b in boxes:
        rect("nwell", *b)


# ---- rows of gates (vq_buf, vq_gates, vq_mono) -------------------------------
RAIL = 0.5              # vss rail Metal1 height
TIE = 0.42              # its ptap1 activ, lower than the rail (pSD.j to the NMOS gates)
TAP = 0.6               # vdd rail (ntap1) height; its nBuLay reaches 1 um (NBL.a)
ROW_GAP = 0.62          # NMOS activ top to PMOS activ bottom (pSD.j, NW.d, NW.c)
PORT = 0.40             # port pad side on Metal2


def rails(x1, y_vdd, y0=0.0, tag=""):
    """Full-width ptap1 (vss, its foot at y0) and ntap1 (vdd, its activ from y_vdd) with their Metal1."""
    vss_tap, vdd_tap = (f"vss_tap_{tag}", f"vdd_tap_{tag}") if tag else ("vss_tap", "vdd_tap")
    cells = late({vss_tap: ("ptap1", {"w": um(x1 - 0.06), "l": um(TIE)}),
                  vdd_tap: ("ntap1", {"w": um(x1 - 0.48), "l": um(TAP)})})
    TOP.add(gdstk.Reference(cells[vss_tap], (0.03, snap(y0 + 0.03))))
    TOP.add(gdstk.Reference(cells[vdd_tap], (0.24, snap(y_vdd))))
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


def drain(nmos, i, pmos, j):
    """NMOS region i up to PMOS region j on Metal1, across the gap."""
    a, b = nmos.r(i), pmos.r(j)
    rect("m1", min(a[0], b[0]), a[3] - 0.05, max(a[2], b[2]), b[1] + 0.05)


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
