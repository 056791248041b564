"""nb_ref2t layout: M2 at the top in its own n-well under the VREF capacitor, the M1 unit array in
common centroid in an n-well on VREF, the trim switches and inverters and the power-down hold at
the foot. Writes build/gds/nb_ref2t.gds (or the path given), and with --png PATH a picture of it."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from sky130 import Drawing, Spines, mim, mos_row, picture, tap, tap_ring  # noqa: E402

args = sys.argv[1:]
PNG = None
if "--png" in args:
    PNG = args.pop(args.index("--png") + 1)
    args.remove("--png")
OUT = pathlib.Path(args[0] if args else "build/gds/nb_ref2t.gds")
TRACK = 0.5   # met2 track pitch under a row
SPINE = 0.6   # met1 spine pitch beside the block

# M1 units (pfet_01v8 3/4, source and well on VREF, drain on VSS), one per label: 0 is XU0 (gate on
# VSS), 1 the trim group G1, 2 G2, 4 G4, 8 G8, D a dummy (every terminal on VREF, so LVS drops it).
# Groups 2, 4 and 8 are point-symmetric about unit 0; unit 1 sits beside it, opposite a dummy.
ARRAY = [
    "DDDDDDDDD",
    "DD84248DD",
    "D88D0188D",
    "DD84248DD",
    "DDDDDDDDD",
]
GATE = {"0": "VSS", "1": "G1", "2": "G2", "4": "G4", "8": "G8", "D": "VREF"}
UNIT_W, UNIT_L, UNIT_PITCH = 3.0, 4.0, 5.0
TAP_BANDS = (0, 3)          # bands with an n-tap across the array, symmetric about the centre row

# Trim switches, one row a bit k: the inverter's nfet, then the two stacks on Gk (to VSS when TRIMk
# is high, to VREF through TBk when it is low); the inverter's pfet beside the row in an n-well.
TRIM = [("TRIM0", "TB0", "G1"), ("TRIM1", "TB1", "G2"), ("TRIM2", "TB2", "G4"),
        ("TRIM3", "TB3", "G8")]
SWITCH_W, SWITCH_L, INV_L, INV_PW = 0.42, 4.0, 0.5, 1.0

# M2: pfet_01v8_lvt 160/10 as two rows of four 20 um fingers; gate, source and well on VDDI
M2_W, M2_L = 20.0, 10.0

d = Drawing("nb_ref2t")
XC = 0.0
ARRAY_HALF = len(ARRAY[0]) * UNIT_PITCH / 2
spines = Spines(d)
spines.side(["VDDI", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "ENIB"], XC - ARRAY_HALF - 2.0, -SPINE)
spines.side(["VREF", "VSS", "G1", "G2", "G4", "G8", "TB0", "TB1", "TB2", "TB3"],
            XC + ARRAY_HALF + 2.0, SPINE)


def row_length(lengths):
    return sum(lengths) + (len(lengths) + 1) * 0.29


def tie(ring_x, y):
    """A via from a met2 track down to the met1 of a tap strip of the same net."""
    d.via(ring_x, y, "met1", "met2")


# ---- M2 in its n-well (VDDI), two rows with an n-tap between them ------------------------------
m2_half = row_length([M2_L] * 4) / 2
m2_ring = (XC - m2_half - 1.11, XC + m2_half + 1.11)
y = 0.0
m2_top = y + 0.41
y -= 0.9
for k in range(2):
    if k:
        tap(d, "n", m2_ring[0] + 0.41, y - 0.41, m2_ring[1] - 0.41, y)
        y -= 0.41 + 0.9
    y1 = y - 0.5
    y0 = y1 - M2_W
    track_y = {"VDDI": y0 - 0.6, "VREF": y0 - 1.1}
    row = mos_row(d, "pfet_lvt", XC - m2_half, y0, M2_W, M2_L, ["VDDI"] * 4,
                  ["VDDI", "VREF", "VDDI", "VREF", "VDDI"], track_y)
    spines.row(row, track_y)
    for ring_x in (m2_ring[0] + 0.205, m2_ring[1] - 0.205):
        tie(ring_x, track_y["VDDI"])
    y = min(track_y.values()) - 0.16 - 0.9
m2_bottom = y + 0.4 - 0.41
tap_ring(d, "n", m2_ring[0], m2_bottom, m2_ring[1], m2_top)
m2_well = (m2_ring[0] - 0.2, m2_bottom - 0.2, m2_ring[1] + 0.2, m2_top + 0.2)
d.box("nwell", *m2_well)

# VREF capacitor over M2: top plate VREF (met4), bottom plate VSS (met3)
cap = 32.0
cap_y0 = (m2_top + m2_bottom) / 2 - cap / 2
bottom_plate, top_plate = mim(d, XC - cap / 2, cap_y0, cap, cap)
vref_x, vss_x = spines.x["VREF"][0], spines.x["VSS"][0]
vref_y = top_plate[3] - 1.0
d.box("met4", top_plate[2] - 0.5, vref_y - 0.25, vref_x + 0.25, vref_y + 0.25)
d.via(vref_x, vref_y, "met1", "met4")
spines.join("VREF", vref_x, vref_y)
vss_y = bottom_plate[1] + 0.5
d.box("met3", bottom_plate[2] - 0.5, vss_y - 0.5, vss_x + 0.25, vss_y + 0.5)
d.via(vss_x, vss_y, "met1", "met3")
spines.join("VSS", vss_x, vss_y)

# ---- M1 unit array in its n-well (VREF) ---------------------------------------------------------
# Every band under a row has the same height, so the rows keep one pitch: tracks VREF and VSS for
# the row above, then the gate nets of the row below (each gate rises to its track in met1).
a_ring = (XC - ARRAY_HALF - 1.11, XC + ARRAY_HALF + 1.11)
a_top = m2_well[1] - 1.6
y = a_top - 0.41 - 0.9
row_y0 = []
for r in range(len(ARRAY)):
    y1 = y - 0.5
    row_y0.append(y1 - UNIT_W)
    y = row_y0[-1] - 0.6 - 4 * TRACK - 0.16 - 0.3 - 0.41 - 0.35   # next row's head top
a_bottom = row_y0[-1] - 0.6 - TRACK - 0.16 - 0.5 - 0.41


def band_tracks(r):
    """Track y of each net in the band under row r."""
    y0 = row_y0[r]
    nets = ["VREF", "VSS"]
    if r + 1 < len(ARRAY):
        nets += sorted({GATE[c] for c in ARRAY[r + 1]} - {"VREF", "VSS"})
    return {net: y0 - 0.6 - k * TRACK for k, net in enumerate(nets)}


bands = [band_tracks(r) for r in range(len(ARRAY))]
for r, labels in enumerate(ARRAY):
    track_y = bands[r]
    gate_y = bands[r - 1] if r else None
    for c, label in enumerate(labels):
        x0 = XC - ARRAY_HALF + c * UNIT_PITCH + (UNIT_PITCH - row_length([UNIT_L])) / 2
        strips = ["VREF", "VREF"] if label == "D" else ["VREF", "VSS"]
        unit = mos_row(d, "pfet", x0, row_y0[r], UNIT_W, UNIT_L, [GATE[label]], strips,
                       {net: track_y[net] for net in strips})
        gx = (unit.gates[0][0] + unit.gates[0][1]) / 2
        bar_y = unit.bars[0][3]
        target = gate_y[GATE[label]] if gate_y else a_top - 0.205
        d.vwire("met1", gx, bar_y, target + 0.16)
        if gate_y:
            d.via(gx, target, "met1", "met2")
    # one implant over the row: the units' own would sit closer than its spacing
    d.box("psdm", XC - ARRAY_HALF, row_y0[r] - 0.125, XC + ARRAY_HALF, row_y0[r] + UNIT_W + 0.125)
    for net, ty in track_y.items():
        xs = [XC - ARRAY_HALF, XC + ARRAY_HALF]
        spines.track(net, ty, xs)
        if net == "VREF":
            tie(a_ring[1] - 0.205, ty)
    if r in TAP_BANDS:
        # li alone, so that the gates' met1 can cross it: no p diffusion 15 um from a tap (latch-up)
        tap_y = row_y0[r] - 0.6 - 4 * TRACK - 0.16 - 0.3
        tap(d, "n", a_ring[0] + 0.41, tap_y - 0.41, a_ring[1] - 0.41, tap_y, met1=False)
tap_ring(d, "n", a_ring[0], a_bottom, a_ring[1], a_top)
a_well = (a_ring[0] - 0.2, a_bottom - 0.2, a_ring[1] + 0.2, a_top + 0.2)
d.box("nwell", *a_well)

# ---- trim switches and power-down hold ----------------------------------------------------------
s_len = row_length([INV_L] + [SWITCH_L] * 4)
n_x0 = XC - s_len / 2 + 2.0
p_x0 = n_x0 - 2.4 - row_length([INV_L])
col_tap = (p_x0 - 1.2, p_x0 - 0.79)           # n-tap column of the inverters' well (VDDI)
s_ring = (n_x0 - 1.11, n_x0 + s_len + 1.11)   # substrate tap ring of the nfets (VSS)
s_top = a_well[1] - 1.6
y = s_top - 0.41 - 0.9
for k, (trim, tb, g) in enumerate(TRIM):
    y1 = y - 0.5
    ybase = y1 - INV_PW
    track_y = {net: ybase - 0.6 - k * TRACK for k, net in enumerate(["VDDI", tb, "VSS", g, "VREF"])}
    inv_p = mos_row(d, "pfet", p_x0, y1 - INV_PW, INV_PW, INV_L, [trim], ["VDDI", tb], track_y)
    stack = mos_row(d, "nfet", n_x0, y1 - SWITCH_W, SWITCH_W, [INV_L] + [SWITCH_L] * 4,
                    [trim, trim, trim, tb, tb], [tb, "VSS", f"SN{k}", g, f"SR{k}", "VREF"], track_y)
    spines.track("VDDI", track_y["VDDI"], [p_x0])
    tie((col_tap[0] + col_tap[1]) / 2, track_y["VDDI"])
    spines.track(tb, track_y[tb], [p_x0])
    for net in ("VSS", g, "VREF"):
        spines.track(net, track_y[net], [n_x0])
    tie(s_ring[1] - 0.205, track_y["VSS"])
    for net, bx0, bx1, by in inv_p.bars + stack.bars:
        spines.strap(net, bx0, bx1, by)
    y = min(track_y.values()) - 0.16 - 0.9
y1 = y - 0.5
track_y = {"VREF": y1 - SWITCH_W - 0.6, "VSS": y1 - SWITCH_W - 1.1}
hold = mos_row(d, "nfet", n_x0, y1 - SWITCH_W, SWITCH_W, SWITCH_L, ["ENIB", "ENIB"],
               ["VREF", "HN", "VSS"], track_y)
spines.row(hold, track_y)
tie(s_ring[1] - 0.205, track_y["VSS"])
s_bottom = track_y["VSS"] - 0.16 - 0.9
tap_ring(d, "p", s_ring[0], s_bottom, s_ring[1], s_top)
tap(d, "n", col_tap[0], s_bottom + 2.0, col_tap[1], s_top - 0.5)
d.box("nwell", col_tap[0] - 0.2, s_bottom + 1.8, p_x0 + row_length([INV_L]) + 0.5, s_top - 0.3)

# ---- spines and ports ---------------------------------------------------------------------------
spines.draw()
for net in ("VDDI", "VSS", "VREF", "ENIB", "TRIM0", "TRIM1", "TRIM2", "TRIM3"):
    spines.pin(net)

OUT.parent.mkdir(parents=True, exist_ok=True)
d.write(OUT)
bb = d.area_box()
print(f"nb_ref2t: {bb.width():.2f} x {bb.height():.2f} um, {OUT}")
if PNG:
    picture(OUT, PNG)
