"""nb_ref2t layout: the M1 unit array in common centroid in an n-well on VW under the VREF
capacitor; below it the well follower (its input pair in an n-well on TW, the loads and the tail)
on the left and the trim switches with their bootstraps and the power-down hold on the right, with
the spines of their nets between them; M2 beside all of these in its own n-well. Writes
build/gds/nb_ref2t.gds (or the path given), and with --png PATH a picture of it."""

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

# M1 units (pfet_01v8 3/4, source on VREF, well on VW, drain on VSS), one per label: 0 is XU0 (gate
# on VSS), 1 the trim group G1, 2 G2, 4 G4, 8 G8, D a dummy: its gate alone, on the well (VW), tied to
# the tap band above it. A dummy with diffusion puts one more device on VREF, and 29 such devices
# moved the simulated VREF by 4 mV at sf, 0 C (where M2 carries 34 fA) while each carried under
# 0.01 fA.
# Groups 2, 4 and 8 are point-symmetric about unit 0; unit 1 sits beside it, opposite a dummy.
ARRAY = [
    "DDDDDDDDD",
    "DD84248DD",
    "D88D0188D",
    "DD84248DD",
    "DDDDDDDDD",
]
GATE = {"0": "VSS", "1": "G1", "2": "G2", "4": "G4", "8": "G8", "D": "VW"}
UNIT_W, UNIT_L, UNIT_PITCH = 3.0, 4.0, 5.0
TAP_BANDS = (0, 1, 2, 3)    # bands with an n-tap across the array, one above each row of dummies

# Trim bit k: (TRIMk, TBk, its group's gate net)
TRIM = [("TRIM0", "TB0", "G1"), ("TRIM1", "TB1", "G2"), ("TRIM2", "TB2", "G4"),
        ("TRIM3", "TB3", "G8")]
SWITCH_W, SWITCH_L, HOLD_L, INV_PW = 0.42, 0.5, 4.0, 1.0

# M2: pfet_01v8_lvt 160/10 as two 80 um fingers on one drain (VREF); gate, sources and well on VDDI
M2_W, M2_L = 80.0, 10.0

# well follower: pair XFA and XFB (lvt 16/16) on one source diffusion (TW), loads XFL1 and XFL2
# (nfet 8/16) on one source diffusion (VSS), tail XFT (pfet 1/8)
PAIR_W, LOAD_W, FOLLOWER_L = 16.0, 8.0, 16.0
TAIL_W, TAIL_L = 1.0, 8.0
WELL_GAP = 1.27             # between n-wells on different nets
TAP_GAP = 0.5               # from an n-well to a p-tap ring

CAP = 45.0                  # VREF capacitor, cap_mim_m3_1 45 x 45 um

d = Drawing("nb_ref2t")
XC = 0.0
ARRAY_HALF = len(ARRAY[0]) * UNIT_PITCH / 2


def row_length(lengths):
    return sum(lengths) + (len(lengths) + 1) * 0.29


# The switch block's substrate ring lines up with the array's tap ring on the right; the spines of
# the switches' left nets and of the follower run between the follower and the switches' n-well.
a_ring = (XC - ARRAY_HALF - 1.11, XC + ARRAY_HALF + 1.11)
p_len = row_length([SWITCH_L])
n_len = max(row_length([SWITCH_L] * 5), row_length([HOLD_L] * 2))
pb_x0 = a_ring[1] - 1.11 - n_len - 0.5 - p_len - 3.0 - p_len
pa_x0 = pb_x0 - 0.5 - p_len
col_tap = (pa_x0 - 1.2, pa_x0 - 0.79)         # n-tap column of the pfets' well (VDDI)
spines = Spines(d)
spines.side(["VDDI", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "ENIB", "VBP", "VW", "TW"],
            col_tap[0] - 0.2 - 0.75, -SPINE)
spines.side(["VREF", "VSS", "G1", "G2", "G4", "G8", "TB0", "TB1", "TB2", "TB3"],
            XC + ARRAY_HALF + 2.0, SPINE)


def tie(ring_x, y):
    """A via from a met2 track down to the met1 of a tap strip of the same net."""
    d.via(ring_x, y, "met1", "met2")


# ---- M1 unit array in its n-well (VW) -----------------------------------------------------------
# Every band under a row has the same height, so the rows keep one pitch: tracks VREF and VSS for
# the row above, then the gate nets of the row below (each gate rises to its track in met1, a
# dummy's to the tap band instead).
a_top = 0.0
y = a_top - 0.41 - 0.9
row_y0 = []
for r in range(len(ARRAY)):
    y1 = y - 0.5
    row_y0.append(y1 - UNIT_W)
    y = row_y0[-1] - 0.6 - 4 * TRACK - 0.16 - 0.3 - 0.41 - 0.35   # next row's head top
a_bottom = row_y0[-1] - 0.6 - TRACK - 0.16 - 0.5 - 0.41


def tap_band_y(r):
    """Top of the tap band under row r."""
    return row_y0[r] - 0.6 - 4 * TRACK - 0.16 - 0.3


def band_tracks(r):
    """Track y of each net in the band under row r."""
    y0 = row_y0[r]
    nets = ["VREF", "VSS"]
    if r + 1 < len(ARRAY):
        nets += sorted({GATE[c] for c in ARRAY[r + 1]} - {"VREF", "VSS", "VW"})
    return {net: y0 - 0.6 - k * TRACK for k, net in enumerate(nets)}


bands = [band_tracks(r) for r in range(len(ARRAY))]
for r, labels in enumerate(ARRAY):
    track_y = bands[r]
    gate_y = bands[r - 1] if r else None
    for c, label in enumerate(labels):
        x0 = XC - ARRAY_HALF + c * UNIT_PITCH + (UNIT_PITCH - row_length([UNIT_L])) / 2
        dummy = label == "D"
        unit = mos_row(d, "pfet", x0, row_y0[r], UNIT_W, UNIT_L, [GATE[label]], ["VREF", "VSS"],
                       track_y, diffusion=not dummy)
        gx = (unit.gates[0][0] + unit.gates[0][1]) / 2
        bar_y = unit.bars[0][3]
        if not gate_y:
            target = a_top - 0.205
        elif dummy:
            target = tap_band_y(r - 1) - 0.205
        else:
            target = gate_y[GATE[label]]
        d.vwire("met1", gx, bar_y, target + 0.16)
        if gate_y and dummy:
            d.via(gx, target, "li", "met1")
        elif gate_y:
            d.via(gx, target, "met1", "met2")
    # one implant over the row: the units' own would sit closer than its spacing
    d.box("psdm", XC - ARRAY_HALF, row_y0[r] - 0.125, XC + ARRAY_HALF, row_y0[r] + UNIT_W + 0.125)
    for net, ty in track_y.items():
        xs = [XC - ARRAY_HALF, XC + ARRAY_HALF]
        spines.track(net, ty, xs)
    if r in TAP_BANDS:
        # li alone, so that the gates' met1 can cross it: no p diffusion 15 um from a tap (latch-up)
        tap_y = tap_band_y(r)
        tap(d, "n", a_ring[0] + 0.41, tap_y - 0.41, a_ring[1] - 0.41, tap_y, met1=False)
tap_ring(d, "n", a_ring[0], a_bottom, a_ring[1], a_top)
a_well = (a_ring[0] - 0.2, a_bottom - 0.2, a_ring[1] + 0.2, a_top + 0.2)
d.box("nwell", *a_well)

# ---- VREF capacitor over the array: top plate VREF (met4), bottom plate VSS (met3) ------------
# Each plate reaches its spine on one of the array's tracks of that net, which a via stack joins.
cap_y0 = (a_top + a_bottom) / 2 - CAP / 2
bottom_plate, top_plate = mim(d, XC - CAP / 2, cap_y0, CAP, CAP)
vref_x, vss_x = spines.x["VREF"][0], spines.x["VSS"][0]
vref_y, vss_y = bands[1]["VREF"], bands[3]["VSS"]
d.box("met4", top_plate[2] - 0.5, vref_y - 0.25, vref_x + 0.25, vref_y + 0.25)
d.via(vref_x, vref_y, "met2", "met4")
d.box("met3", bottom_plate[2] - 0.5, vss_y - 0.25, vss_x + 0.25, vss_y + 0.25)
d.via(vss_x, vss_y, "met2", "met3")

# ---- trim switches with their bootstraps, and the power-down hold -------------------------------
# A bit's row, left to right: in an n-well (VDDI) the inverter's pfet [TB, VDDI] and the bootstrap
# XBNk [VDDI, SNk]; on the substrate XBRk [VDDI, SRk], then one diffusion for the inverter's nfet and
# both stacks [TBk, VSS, SNk, Gk, SRk, VW]. Every gate but the TBk pair is TRIMk, so the TRIMk bars
# reach their spine on the left and the TBk bar its spine on the right.
nb_x0 = pb_x0 + p_len + 3.0
na_x0 = nb_x0 + p_len + 0.5
n_x1 = na_x0 + n_len
s_ring = (nb_x0 - 1.11, n_x1 + 1.11)          # substrate tap ring of the nfets (VSS)
s_top = a_well[1] - 1.6
y = s_top - 0.41 - 0.9


def bar_straps(*rows):
    for row in rows:
        for net, bx0, bx1, by in row.bars:
            spines.strap(net, bx0, bx1, by)


def tracks(track_y, strips):
    """A met2 track for each net: to its spines, or between its strips for a local net."""
    for net, ty in track_y.items():
        xs = [x for x, n in strips if n == net]
        if net in spines.x:
            spines.track(net, ty, xs)
        else:
            d.hwire("met2", min(xs) - 0.13, max(xs) + 0.13, ty)


for k, (trim, tb, g) in enumerate(TRIM):
    y1 = y - 0.5
    nets = ["VDDI", tb, f"SN{k}", "VSS", g, "VW", f"SR{k}"]
    track_y = {net: y1 - INV_PW - 0.6 - i * TRACK for i, net in enumerate(nets)}
    inv_p = mos_row(d, "pfet", pa_x0, y1 - INV_PW, INV_PW, SWITCH_L, [trim], [tb, "VDDI"], track_y)
    boot_n = mos_row(d, "pfet", pb_x0, y1 - SWITCH_W, SWITCH_W, SWITCH_L, [trim],
                     ["VDDI", f"SN{k}"], track_y)
    boot_r = mos_row(d, "nfet", nb_x0, y1 - SWITCH_W, SWITCH_W, SWITCH_L, [trim],
                     ["VDDI", f"SR{k}"], track_y)
    stack = mos_row(d, "nfet", na_x0, y1 - SWITCH_W, SWITCH_W, SWITCH_L, [trim] * 3 + [tb] * 2,
                    [tb, "VSS", f"SN{k}", g, f"SR{k}", "VW"], track_y)
    rows = (inv_p, boot_n, boot_r, stack)
    # implants across the gaps between neighbouring diffusions, narrower than their spacing
    d.box("psdm", pa_x0, y1 - SWITCH_W - 0.125, pb_x0 + p_len, y1 + 0.125)
    d.box("nsdm", nb_x0, y1 - SWITCH_W - 0.125, na_x0 + row_length([SWITCH_L] * 5), y1 + 0.125)
    tracks(track_y, [s for row in rows for s in row.strips])
    tie((col_tap[0] + col_tap[1]) / 2, track_y["VDDI"])
    tie(s_ring[1] - 0.205, track_y["VSS"])
    bar_straps(*rows)
    y = min(track_y.values()) - 0.16 - 0.9

# hold: XHA [VREF, HN] and XHB [HN, VSS] in one diffusion, XBH [VDDI, HN] in the well
y1 = y - 0.5
track_y = {net: y1 - INV_PW - 0.6 - i * TRACK for i, net in enumerate(["VDDI", "HN", "VSS", "VREF"])}
boot_h = mos_row(d, "pfet", pb_x0, y1 - SWITCH_W, SWITCH_W, SWITCH_L, ["ENIB"], ["VDDI", "HN"],
                 track_y)
hold = mos_row(d, "nfet", na_x0, y1 - SWITCH_W, SWITCH_W, HOLD_L, ["ENIB", "ENIB"],
               ["VREF", "HN", "VSS"], track_y)
tracks(track_y, boot_h.strips + hold.strips)
tie((col_tap[0] + col_tap[1]) / 2, track_y["VDDI"])
tie(s_ring[1] - 0.205, track_y["VSS"])
bar_straps(boot_h, hold)
s_bottom = min(track_y.values()) - 0.16 - 0.9
tap_ring(d, "p", s_ring[0], s_bottom, s_ring[1], s_top)
tap(d, "n", col_tap[0], s_bottom + 0.5, col_tap[1], s_top - 0.5)
d.box("nwell", col_tap[0] - 0.2, s_bottom + 0.3, pb_x0 + p_len + 0.6, s_top - 0.3)

# ---- well follower below the array ---------------------------------------------------------------
# The pair's n-well (TW) is held off the array's by the n-well spacing; VREF reaches XFA's gate on a
# track between the two wells. FD joins the pair and the loads on a met2 wire down their left ends.
f_len = row_length([FOLLOWER_L] * 2)
f_ring = (spines.x["TW"][0] - 0.7 - f_len - 2.22, spines.x["TW"][0] - 0.7)
f_x0 = f_ring[0] + 1.11
fd_x = f_x0 + 0.145
vref_track = a_well[1] - WELL_GAP / 2

# pair XFA [FD, TW] and XFB [TW, VW] in their n-well (TW)
p_top = a_well[1] - WELL_GAP - 0.2
p_y0 = p_top - 1.81 - PAIR_W
p_track = {"TW": p_y0 - 0.6, "VW": p_y0 - 0.6 - TRACK, "FD": p_y0 - 0.6 - 2 * TRACK}
pair = mos_row(d, "pfet_lvt", f_x0, p_y0, PAIR_W, FOLLOWER_L, ["VREF", "VW"], ["FD", "TW", "VW"],
               p_track)
p_bottom = p_track["FD"] - 0.16 - 0.9 - 0.41
tap_ring(d, "n", f_ring[0], p_bottom, f_ring[1], p_top)
p_well = (f_ring[0] - 0.2, p_bottom - 0.2, f_ring[1] + 0.2, p_top + 0.2)
d.box("nwell", *p_well)
for net in ("TW", "VW"):
    spines.track(net, p_track[net], [x for x, n in pair.strips if n == net])
tie(f_ring[1] - 0.205, p_track["TW"])
for net, bx0, bx1, by in pair.bars:
    if net == "VREF":
        vx = bx0 + 0.3
        d.via(vx, by, "met1", "met2")
        d.vwire("met2", vx, by, vref_track)
        spines.track("VREF", vref_track, [vx])
    else:
        spines.strap(net, bx0, bx1, by)

# loads XFL1 [FD, VSS] and XFL2 [VSS, VW] in their substrate ring (VSS)
l_top = p_well[1] - TAP_GAP
l_y0 = l_top - 1.81 - LOAD_W
l_track = {"FD": l_y0 - 0.6, "VW": l_y0 - 0.6 - TRACK, "VSS": l_y0 - 0.6 - 2 * TRACK}
loads = mos_row(d, "nfet", f_x0, l_y0, LOAD_W, FOLLOWER_L, ["FD", "FD"], ["FD", "VSS", "VW"],
                l_track)
l_bottom = l_track["VSS"] - 0.16 - 0.9 - 0.41
tap_ring(d, "p", f_ring[0], l_bottom, f_ring[1], l_top)
spines.track("VW", l_track["VW"], [x for x, n in loads.strips if n == "VW"])
spines.track("VSS", l_track["VSS"], [x for x, n in loads.strips if n == "VSS"] + [f_ring[1] - 0.205])
tie(f_ring[1] - 0.205, l_track["VSS"])
d.vwire("met2", fd_x, l_track["FD"], p_track["FD"])
_, bx0, bx1, by = loads.bars[0]
d.via(bx0 + 0.3, by, "met1", "met2")
d.hwire("met2", fd_x - 0.13, bx0 + 0.43, by)

# tail XFT [VDDI, TW] in an n-well (VDDI) of its own, with an n-tap column on its left
t_top = l_bottom - TAP_GAP
t_y0 = t_top - 0.7 - TAIL_W
t_track = {"TW": t_y0 - 0.6, "VDDI": t_y0 - 0.6 - TRACK}
t_x1 = f_ring[1] - 0.4
t_x0 = t_x1 - row_length([TAIL_L])
tail = mos_row(d, "pfet", t_x0, t_y0, TAIL_W, TAIL_L, ["VBP"], ["VDDI", "TW"], t_track)
t_tap = (t_x0 - 1.2, t_x0 - 0.79)
tap(d, "n", t_tap[0], t_track["VDDI"] - 0.3, t_tap[1], t_y0 + TAIL_W)
d.box("nwell", t_tap[0] - 0.2, t_track["VDDI"] - 0.5, t_x1 + 0.4, t_top)
spines.track("TW", t_track["TW"], [x for x, n in tail.strips if n == "TW"])
tie((t_tap[0] + t_tap[1]) / 2, t_track["VDDI"])
bar_straps(tail)

# the array's tap ring to its spine
spines.join("VW", spines.x["VW"][0], a_bottom + 0.205)

# ---- M2 beside the array, in its n-well (VDDI) --------------------------------------------------
# Its tracks run under the switches to the spines and on to the tail, so its foot lies below theirs.
m2_len = row_length([M2_L] * 2)
m2_ring = (max(spines.x["TB3"]) + 1.2, max(spines.x["TB3"]) + 1.2 + m2_len + 2.22)
m2_x0 = m2_ring[0] + 1.11
m2_track = {"VREF": t_track["TW"], "VDDI": t_track["VDDI"]}
m2_y0 = m2_track["VREF"] + 0.6
m2 = mos_row(d, "pfet_lvt", m2_x0, m2_y0, M2_W, M2_L, ["VDDI"] * 2, ["VDDI", "VREF", "VDDI"],
             m2_track)
m2_top = m2_y0 + M2_W + 0.5 + 0.9 + 0.41
m2_bottom = min(m2_track.values()) - 0.16 - 0.9 - 0.41
tap_ring(d, "n", m2_ring[0], m2_bottom, m2_ring[1], m2_top)
d.box("nwell", m2_ring[0] - 0.2, m2_bottom - 0.2, m2_ring[1] + 0.2, m2_top + 0.2)
for net, bx0, bx1, by in m2.bars:                  # gate up to the ring
    d.box("met1", bx0 + 0.02, by, bx1 - 0.02, m2_top - 0.2)
ring_sides = [m2_ring[0] + 0.205, m2_ring[1] - 0.205]
spines.track("VDDI", m2_track["VDDI"], [x for x, n in m2.strips if n == "VDDI"] + ring_sides
             + [(t_tap[0] + t_tap[1]) / 2] + [x for x, n in tail.strips if n == "VDDI"])
for x in ring_sides:
    tie(x, m2_track["VDDI"])
spines.track("VREF", m2_track["VREF"], [x for x, n in m2.strips if n == "VREF"])

# ---- spines and ports ---------------------------------------------------------------------------
spines.draw()
for net in ("VDDI", "VSS", "VREF", "ENIB", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "VBP", "VW"):
    spines.pin(net)

OUT.parent.mkdir(parents=True, exist_ok=True)
d.write(OUT)
bb = d.area_box()
well_w, well_h = a_well[2] - a_well[0], a_well[3] - a_well[1]
print(f"nb_ref2t: {bb.width():.2f} x {bb.height():.2f} um, {OUT}; M1 array n-well "
      f"{well_w:.2f} x {well_h:.2f} um: area {well_w * well_h:.1f} um2, perimeter "
      f"{2 * (well_w + well_h):.2f} um")
if PNG:
    picture(OUT, PNG)
