"""SKY130 device drawing for the NarrowBias layout scripts (klayout.db, microns, 5 nm grid)."""

import os

import klayout.db as db

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "rpm": (86, 20),
    "polyres": (66, 13), "boundary": (235, 4),
}
LABEL = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PIN = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}

# cut: size, spacing
CUT = {"licon": (0.17, 0.17), "mcon": (0.17, 0.19), "via1": (0.15, 0.17), "via2": (0.20, 0.20),
       "via3": (0.20, 0.20)}
# via stacks: cut between two layers, and the pads (width, height) on the lower and upper layer
STACK = [("li", "mcon", "met1", (0.17, 0.17), (0.26, 0.32)),
         ("met1", "via1", "met2", (0.26, 0.32), (0.26, 0.32)),
         ("met2", "via2", "met3", (0.28, 0.37), (0.50, 0.50)),
         ("met3", "via3", "met4", (0.50, 0.50), (0.50, 0.50))]
ORDER = ["li", "met1", "met2", "met3", "met4"]

SD = 0.29          # source/drain strip between gates: licon plus 0.06 to each gate
GATE_HEAD = 0.485  # poly beyond the diffusion on the contacted side
ENDCAP = 0.13      # poly beyond the diffusion on the other side
HEAD_MIN = 0.37    # narrowest gate head that holds a licon and an mcon
RES_PITCH = 0.83   # res_high_po 0.35 stripes: 0.48 apart
RES_HEAD = 2.08    # res_high_po poly beyond the body at each end (2 um contact and its 0.08)


def snap(v):
    return round(v / 0.005) * 0.005


class Drawing:
    """A layout with one top cell; every coordinate in um."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {k: self.layout.layer(*v) for k, v in LAYER.items()}

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.top.shapes(self.index[layer]).insert(db.DBox(x0, y0, x1, y1))

    def label(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(*LABEL[layer])).insert(
            db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))

    def pin(self, layer, text, x0, y0, x1, y1):
        """A port: pin shape and label on the metal, over a piece of the net's own metal."""
        self.top.shapes(self.layout.layer(*PIN[layer])).insert(db.DBox(x0, y0, x1, y1))
        self.label(layer, text, (x0 + x1) / 2, (y0 + y1) / 2)

    def cuts(self, layer, x0, y0, x1, y1):
        """As many cuts as fit in the box (cut edges inside it), centred."""
        size, space = CUT[layer]
        pitch = size + space
        nx = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
        ny = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
        ox = snap((x0 + x1 - (nx - 1) * pitch - size) / 2)
        oy = snap((y0 + y1 - (ny - 1) * pitch - size) / 2)
        for i in range(nx):
            for j in range(ny):
                self.box(layer, ox + i * pitch, oy + j * pitch, ox + i * pitch + size, oy + j * pitch + size)
        return ox, oy, ox + (nx - 1) * pitch + size, oy + (ny - 1) * pitch + size

    def via(self, x, y, lower, upper):
        """Via stack centred at (x, y) from `lower` up to `upper` metal, with pads."""
        for low, cut, high, pad_low, pad_high in STACK[ORDER.index(lower):ORDER.index(upper)]:
            size = CUT[cut][0]
            self.box(cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
            self.box(low, x - pad_low[0] / 2, y - pad_low[1] / 2, x + pad_low[0] / 2, y + pad_low[1] / 2)
            self.box(high, x - pad_high[0] / 2, y - pad_high[1] / 2, x + pad_high[0] / 2, y + pad_high[1] / 2)

    def hwire(self, layer, x0, x1, y, width=0.26):
        self.box(layer, x0, y - width / 2, x1, y + width / 2)

    def vwire(self, layer, x, y0, y1, width=0.26):
        self.box(layer, x - width / 2, y0, x + width / 2, y1)

    def area_box(self):
        return self.top.dbbox()

    def write(self, path):
        bb = self.top.dbbox()
        self.box("boundary", bb.left, bb.bottom, bb.right, bb.top)
        self.layout.write(str(path))


class Row:
    """A row of MOS fingers along x sharing diffusion; the result of mos_row."""

    def __init__(self, x0, x1, y0, y1, strips, gates, bars):
        self.x0, self.x1, self.y0, self.y1 = x0, x1, y0, y1
        self.strips = strips   # [(x centre, net)]
        self.gates = gates     # [(x0, x1, net)]
        self.bars = bars       # gate bars: [(net, x0, x1, y centre)] in met1


def mos_row(d, kind, x0, y0, w, l, gates, strips, tracks, diffusion=True):
    """Fingers of width w from x0; diffusion from y0 to y0 + w; l is one length or one per finger.

    kind: nfet, pfet or pfet_lvt. gates: the gate net of each finger; strips: the net of each of
    the nf + 1 source/drain strips. Gates are contacted above the row, joined in met1 over each run
    of neighbouring fingers of one net. Each strip goes down in met1 to its net's met2 track at
    tracks[net] (a y below the row), with a via1 there; the caller draws the tracks. A strip whose
    net has no track (inside a series stack) gets no contact. diffusion=False draws the gates alone
    (poly dummies, which extract as no device).
    """
    nf = len(gates)
    assert len(strips) == nf + 1
    lengths = l if isinstance(l, (list, tuple)) else [l] * nf
    edges = [x0]                              # left edge of each strip
    for length in lengths:
        edges.append(edges[-1] + SD + length)
    x1 = edges[-1] + SD
    y1 = y0 + w
    if diffusion:
        d.box("diff", x0, y0, x1, y1)
        implant = "nsdm" if kind == "nfet" else "psdm"
        d.box(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        if kind == "pfet_lvt":
            d.box("lvtn", x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)

    # source and drain strips
    strip_list = []
    for edge, net in zip(edges, strips):
        sx = edge + SD / 2
        strip_list.append((sx, net))
        if net not in tracks or not diffusion:
            continue
        licons = d.cuts("licon", sx - 0.085, y0 + 0.04, sx + 0.085, y1 - 0.04)
        d.box("li", sx - 0.085, licons[1] - 0.08, sx + 0.085, licons[3] + 0.08)
        mcons = d.cuts("mcon", sx - 0.085, y0 + 0.06, sx + 0.085, y1 - 0.06)
        ty = tracks[net]
        d.box("met1", sx - 0.13, ty - 0.16, sx + 0.13, mcons[3] + 0.06)
        d.box("via1", sx - 0.075, ty - 0.075, sx + 0.075, ty + 0.075)
        d.box("met2", sx - 0.13, ty - 0.16, sx + 0.13, ty + 0.16)

    # gates, contacted on the head above the row
    gate_list = []
    hy0, hy1 = y1 + 0.235, y1 + 0.405
    heads = []
    for edge, length, net in zip(edges, lengths, gates):
        gx0 = edge + SD
        gx1 = gx0 + length
        d.box("poly", gx0, y0 - ENDCAP, gx1, y1 + GATE_HEAD)
        px0, px1 = gx0, gx1
        if length < HEAD_MIN:
            # a short gate (single finger only) gets a head wide enough for its contact
            px0, px1 = (gx0 + gx1 - HEAD_MIN) / 2, (gx0 + gx1 + HEAD_MIN) / 2
            d.box("poly", px0, y1 + 0.155, px1, y1 + GATE_HEAD)
        d.cuts("licon", px0 + 0.1, hy0, px1 - 0.1, hy1)
        d.box("li", px0 + 0.02, hy0, px1 - 0.02, hy1)
        gate_list.append((gx0, gx1, net))
        heads.append((px0, px1))
    d.box("npc", x0, y1 + 0.135, x1, y1 + 0.505)

    bars = []
    i = 0
    while i < nf:
        j = i
        while j + 1 < nf and gates[j + 1] == gates[i]:
            j += 1
        bx0, bx1 = heads[i][0], heads[j][1]
        for px0, px1 in heads[i:j + 1]:
            d.cuts("mcon", px0 + 0.1, hy0, px1 - 0.1, hy1)
        grow = 0.05 if bx1 - bx0 < HEAD_MIN + 0.01 else 0.03    # met1 area on a short head
        d.box("met1", bx0 + 0.02, hy0 - grow, bx1 - 0.02, hy1 + grow)
        bars.append((gates[i], bx0, bx1, (hy0 + hy1) / 2))
        i = j + 1
    return Row(x0, x1, y0, y1, strip_list, gate_list, bars)


class Spines:
    """Vertical met1 wires beside the rows, one per net and side, that the rows' met2 tracks and
    gate straps reach with a via1 each. A net may have a spine on either side or both."""

    def __init__(self, d):
        self.d = d
        self.x = {}        # net: [x of each of its spines]
        self.joins = {}    # (net, x): [y of each via1]

    def add(self, net, x):
        self.x.setdefault(net, []).append(x)
        self.joins[(net, x)] = []

    def side(self, nets, x, step):
        """Spines for nets from x outwards, step apart (negative: to the left)."""
        for k, net in enumerate(nets):
            self.add(net, x + k * step)

    def join(self, net, x, y):
        self.joins[(net, x)].append(y)

    def nearest(self, net, x):
        return min(self.x[net], key=lambda sx: abs(sx - x))

    def track(self, net, y, xs=()):
        """A met2 track at y from the points xs to every spine of the net."""
        ends = list(xs) + self.x[net]
        self.d.hwire("met2", min(ends) - 0.13, max(ends) + 0.13, y)
        for sx in self.x[net]:
            self.join(net, sx, y)

    def strap(self, net, bx0, bx1, y):
        """A met1 gate bar from bx0 to bx1 at y, to the nearest spine of its net in met2."""
        sx = self.nearest(net, (bx0 + bx1) / 2)
        vx = bx0 + 0.3 if sx < bx0 else bx1 - 0.3
        self.d.via(vx, y, "met1", "met2")
        self.d.hwire("met2", min(vx, sx), max(vx, sx), y)
        self.join(net, sx, y)

    def row(self, row, track_y):
        """The tracks under a row and the straps of its gate bars."""
        for net, ty in track_y.items():
            self.track(net, ty, [sx for sx, n in row.strips if n == net])
        for net, bx0, bx1, by in row.bars:
            self.strap(net, bx0, bx1, by)

    def draw(self):
        for (net, x), ys in self.joins.items():
            if ys:
                self.d.vwire("met1", x, min(ys) - 0.16, max(ys) + 0.16)
                for y in ys:
                    self.d.via(x, y, "met1", "met2")

    def pin(self, net, x=None):
        """Port label at the top end of a spine of the net (the leftmost unless x is given)."""
        x = min(self.x[net]) if x is None else x
        top = max(self.joins[(net, x)])
        self.d.pin("met1", net, x - 0.13, top - 0.13, x + 0.13, top + 0.13)


def tap(d, kind, x0, y0, x1, y1, met1=True):
    """A tap strip (kind n: n+ in an n-well; p: p+ on the substrate) with li, and met1 unless
    met1 is False, over it; at least 0.41 wide."""
    d.box("tap", x0, y0, x1, y1)
    d.box("nsdm" if kind == "n" else "psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    d.cuts("licon", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12)
    d.box("li", x0, y0, x1, y1)
    if met1:
        d.cuts("mcon", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12)
        d.box("met1", x0, y0, x1, y1)


def tap_ring(d, kind, x0, y0, x1, y1, width=0.41):
    """Four tap strips around a box (outer edges given); the sides end where the strips start."""
    tap(d, kind, x0, y1 - width, x1, y1)
    tap(d, kind, x0, y0, x1, y0 + width)
    tap(d, kind, x0, y0 + width, x0 + width, y1 - width)
    tap(d, kind, x1 - width, y0 + width, x1, y1 - width)


def res_high_po(d, x0, yc, l):
    """One res_high_po stripe, 0.35 wide, body from x0 to x0 + l along x, centred on yc.

    Draws poly, the body marker, NPC and both heads (2 um licon slot, li, mcons, met1).
    Returns the heads' met1 boxes: (left, right), each (x0, y0, x1, y1). The caller covers the
    array with PSDM and RPM (res_implants).
    """
    y0, y1 = yc - 0.175, yc + 0.175
    d.box("poly", x0 - RES_HEAD, y0, x0 + l + RES_HEAD, y1)
    d.box("polyres", x0, y0, x0 + l, y1)
    d.box("npc", x0 - RES_HEAD - 0.095, y0 - 0.095, x0 + l + RES_HEAD + 0.095, y1 + 0.095)
    heads = []
    for hx0, hx1 in ((x0 - 2.0, x0), (x0 + l, x0 + l + 2.0)):
        d.box("licon", hx0, yc - 0.095, hx1, yc + 0.095)
        d.box("li", hx0 - 0.08, y0, hx1 + 0.08, y1)
        d.cuts("mcon", hx0 + 0.03, y0, hx1 - 0.03, y1)
        m = (hx0 + 0.03 - 0.06, yc - 0.175, hx1 - 0.03 + 0.06, yc + 0.175)
        d.box("met1", *m)
        heads.append(m)
    return heads


def res_implants(d, x0, y0, x1, y1):
    """PSDM and RPM over a resistor array whose poly spans the box (stripes along x)."""
    d.box("psdm", x0 - 0.11, y0 - 0.11, x1 + 0.11, y1 + 0.11)
    d.box("rpm", x0 - 0.2, y0 - 0.46, x1 + 0.2, y1 + 0.46)


def mim(d, x0, y0, w, l):
    """cap_mim_m3_1 of w x l um from (x0, y0): CAPM, the met3 bottom plate 0.2 um around it,
    the met4 top plate over it with a grid of via3. Returns (bottom plate, top plate) boxes."""
    d.box("capm", x0, y0, x0 + w, y0 + l)
    bottom = (x0 - 0.2, y0 - 0.2, x0 + w + 0.2, y0 + l + 0.2)
    d.box("met3", *bottom)
    top = (x0 + 0.195, y0 + 0.195, x0 + w - 0.195, y0 + l - 0.195)
    d.box("met4", *top)
    step = 2.0
    nx, ny = int((w - 0.8) / step) + 1, int((l - 0.8) / step) + 1
    ox, oy = x0 + (w - (nx - 1) * step) / 2, y0 + (l - (ny - 1) * step) / 2
    for i in range(nx):
        for j in range(ny):
            cx, cy = ox + i * step, oy + j * step
            d.box("via3", cx - 0.1, cy - 0.1, cx + 0.1, cy + 0.1)
    return bottom, top


def picture(gds, png, size=800):
    """PNG of a GDS in the kit's layer colours, labels shown; its longer side is size pixels."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(str(gds), 0)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                       "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    bb = view.active_cellview().cell.dbbox()
    scale = size / max(bb.width(), bb.height())
    view.save_image(str(png), round(bb.width() * scale), round(bb.height() * scale))
