"""nb_vtoi layout: the OTA, Mp and Mc in one n-well, the nfet load below it, the resistor string
at the foot, and the compensation MIM over the pfets. Writes build/gds/nb_vtoi.gds (or the path
given), and with --png PATH a picture of it."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from sky130 import (RES_HEAD, RES_PITCH, Drawing, Spines, mim, mos_row, picture,  # noqa: E402
                    res_high_po, res_implants, tap, tap_ring)

args = sys.argv[1:]
PNG = None
if "--png" in args:
    PNG = args.pop(args.index("--png") + 1)
    args.remove("--png")
OUT = pathlib.Path(args[0] if args else "build/gds/nb_vtoi.gds")
TRACK = 0.5   # met2 track pitch under a row
SPINE = 0.6   # met1 spine pitch beside the rows

d = Drawing("nb_vtoi")

# pfet rows, top to bottom: (kind, W, L, gates, strips, tracks under the row)
# Mp (VR) and Mc (IIN) interdigitated ABBA; the input pair XMA (gate VR, drain NA) and XMB (gate
# VREF, drain OG) as a cross-coupled quad. Fingers stay as wide as the schematic allows: narrower
# ones fall in other model bins and moved the OTA's offset at ff, 70 C (design notes, Layout).
# The pair's fingers are 1.005 wide, not 1: at W = 1 the lvt model takes the bin below.
P_ROWS = [
    ("pfet", 3.5, 8, ["OG"] * 4, ["VR", "VDDI", "IIN", "VDDI", "VR"], ["VR", "VDDI", "IIN"]),
    ("pfet", 1.0, 8, ["VBP"], ["VDDI", "TAIL"], ["VDDI", "TAIL", "VREF"]),
    "TAP",
    ("pfet_lvt", 1.005, 16, ["VR", "VREF"], ["NA", "TAIL", "OG"], ["NA", "TAIL", "OG"]),
    ("pfet_lvt", 1.005, 16, ["VREF", "VR"], ["OG", "TAIL", "NA"], ["NA", "TAIL", "OG"]),
]
# nfet load: XML1 (diode, NA) and XML2 (OG) sharing their VSS strip
N_ROW = ("nfet", 0.5, 20, ["NA"] * 2, ["NA", "VSS", "OG"], ["NA", "OG"])


def row_length(nf, l):
    return nf * l + (nf + 1) * 0.29


XC = 0.0
N_LEN = row_length(2, 20)
spines = Spines(d)
spines.side(["TAIL", "NA", "VR", "VREF", "VBP"], XC - N_LEN / 2 - 0.6, -SPINE)
spines.side(["OG", "VR", "VREF", "IIN"], XC + N_LEN / 2 + 0.6, SPINE)


# ---- n-well: pfet rows inside an n-tap ring ----------------------------------------------------
P_HALF = max(row_length(len(r[3]), r[2]) for r in P_ROWS if r != "TAP") / 2
ring_x0, ring_x1 = XC - P_HALF - 1.11, XC + P_HALF + 1.11     # tap strips 0.41 wide
top_tap_y0 = 0.0
y = top_tap_y0 - 0.9                     # top of the first row's gate head
rows = []
for entry in P_ROWS:
    if entry == "TAP":
        # an n-tap across the well: no p diffusion more than 15 um from a tap (latch-up)
        tap(d, "n", ring_x0 + 0.41, y - 0.41, ring_x1 - 0.41, y)
        y -= 0.41 + 0.9
        continue
    kind, w, l, gates, strips, tracks = entry
    y1 = y - 0.5
    y0 = y1 - w
    track_y = {net: y0 - 0.6 - k * TRACK for k, net in enumerate(tracks)}
    x0 = XC - row_length(len(gates), l) / 2
    rows.append((mos_row(d, kind, x0, y0, w, l, gates, strips, track_y), track_y))
    y = min(track_y.values()) - 0.16 - 0.9
bottom_tap_y1 = y + 0.4
tap_ring(d, "n", ring_x0, bottom_tap_y1 - 0.41, ring_x1, top_tap_y0 + 0.41)
nwell = (ring_x0 - 0.2, bottom_tap_y1 - 0.61, ring_x1 + 0.2, top_tap_y0 + 0.61)
d.box("nwell", *nwell)

# ---- nfet load under the n-well -----------------------------------------------------------------
kind, w, l, gates, strips, tracks = N_ROW
n_y1 = nwell[1] - 1.0
n_y0 = n_y1 - w
n_track_y = {net: n_y0 - 0.6 - k * TRACK for k, net in enumerate(tracks)}
res_ring_y1 = min(n_track_y.values()) - 1.0        # top of the substrate tap ring, VSS
n_track_y["VSS"] = res_ring_y1 - 0.205
rows.append((mos_row(d, kind, XC - N_LEN / 2, n_y0, w, l, gates, strips, n_track_y),
             {k: v for k, v in n_track_y.items() if k != "VSS"}))

# ---- tracks and gate straps to the spines; VDDI's spines are the ring's sides -----------------
spines.add("VDDI", ring_x0 + 0.205)
spines.add("VDDI", ring_x1 - 0.205)
for row, track_y in rows:
    spines.row(row, track_y)

# ---- compensation capacitor over the pfets (XCC: top plate OG, bottom plate CZ) ----------------
cap_w = 22.0
cap_y0 = (top_tap_y0 + bottom_tap_y1) / 2 - cap_w / 2
bottom_plate, top_plate = mim(d, XC - cap_w / 2, cap_y0, cap_w, cap_w)
og_y = rows[0][0].bars[0][3]         # on Mp's gate strap, which reaches the OG spine in met2
og_x = spines.x["OG"][0]
d.box("met4", top_plate[2] - 0.5, og_y - 0.25, og_x + 0.25, og_y + 0.25)
d.via(og_x, og_y, "met2", "met4")

# ---- resistor string: ten segments of 51.7 um, RZ as two of 50 um, dummies ---------------------
# Stripes top to bottom: RZb, RZa, dummy, R1 ... R10, dummy. External ends on the right.
R_L, RZ_L = 51.7, 50.0
stripes = ["RZb", "RZa", "D", "R1", "R2", "R3", "R4", "R5", "R6", "R7", "R8", "R9", "R10", "D"]
r_x0 = XC - R_L / 2
r_y_top = res_ring_y1 - 0.41 - 0.7 - 0.175
heads = []
for k, name in enumerate(stripes):
    yc = r_y_top - k * RES_PITCH
    length = RZ_L if name.startswith("RZ") else R_L
    heads.append((name, yc, res_high_po(d, r_x0 + R_L - length, yc, length)))
poly_x0, poly_x1 = r_x0 - RES_HEAD, r_x0 + R_L + RES_HEAD
poly_y0, poly_y1 = heads[-1][1] - 0.175, heads[0][1] + 0.175
res_implants(d, poly_x0, poly_y0, poly_x1, poly_y1)

# substrate tap ring around the string, VSS
rx0, rx1 = poly_x0 - 0.7 - 0.41, poly_x1 + 0.7 + 0.41
ry0, ry1 = poly_y0 - 0.7 - 0.41, res_ring_y1
tap_ring(d, "p", rx0, ry0, rx1, ry1)


def strap(a, b, end):
    """li strap joining the heads of stripes a and b (indices) at end 0 (left) or 1 (right)."""
    box_a, box_b = heads[a][2][end], heads[b][2][end]
    x0 = box_a[0] + 0.3 if end == 0 else box_a[2] - 0.8
    d.box("li", x0, min(box_a[1], box_b[1]), x0 + 0.5, max(box_a[3], box_b[3]))


def to_ring(k, end):
    """li from a head of stripe k to the tap ring beside it."""
    bx = heads[k][2][end]
    yc = heads[k][1]
    if end == 0:
        d.box("li", rx0, yc - 0.175, bx[0] + 0.5, yc + 0.175)
    else:
        d.box("li", bx[2] - 0.5, yc - 0.175, rx1, yc + 0.175)


idx = {name: k for k, name in enumerate(stripes) if name != "D"}
strap(idx["RZa"], idx["RZb"], 0)
for i in range(1, 10, 2):
    strap(idx[f"R{i}"], idx[f"R{i + 1}"], 0)
for i in range(2, 10, 2):
    strap(idx[f"R{i}"], idx[f"R{i + 1}"], 1)
for k in (2, len(stripes) - 1):
    to_ring(k, 0)
    to_ring(k, 1)
strap(idx["R10"], len(stripes) - 1, 1)

# VR down the right spine to RZa and R1; CZ from the bottom plate to RZb in met3
head_in = heads[0][2][1][0] + 0.3
head_out = heads[0][2][1][2] - 0.3
vr_y = res_ring_y1 + 0.5
vr_x = max(spines.x["VR"])
d.hwire("met2", vr_x - 0.13, head_in + 0.13, vr_y)
spines.join("VR", vr_x, vr_y)
d.vwire("met2", head_in, heads[idx["R1"]][1], vr_y + 0.13)
for name in ("RZa", "R1"):
    d.via(head_in, heads[idx[name]][1], "met1", "met2")
cz_y = heads[idx["RZb"]][1]
d.via(head_out, cz_y, "met1", "met3")
d.box("met3", bottom_plate[2] - 1.0, bottom_plate[1], head_out + 0.25, bottom_plate[1] + 1.0)
d.box("met3", head_out - 0.25, cz_y - 0.25, head_out + 0.25, bottom_plate[1] + 1.0)

# ---- spines and ports ---------------------------------------------------------------------------
spines.draw()
for net in ("VREF", "VBP", "IIN"):
    spines.pin(net)
d.pin("met1", "VDDI", ring_x0, top_tap_y0, ring_x0 + 0.41, top_tap_y0 + 0.41)
d.pin("met1", "VSS", rx0, ry0, rx0 + 0.41, ry0 + 0.41)

OUT.parent.mkdir(parents=True, exist_ok=True)
d.write(OUT)
bb = d.area_box()
print(f"nb_vtoi: {bb.width():.2f} x {bb.height():.2f} um, {OUT}")
if PNG:
    picture(OUT, PNG)
