"""nb_kick layout: the replica 2T (its M2 pair, the 32 M1 units in common centroid in an n-well on
VREP, the trim switches), then rows of the follower, its bias, the timers and the logic, and the bias
resistor, with the MIM capacitors over them. Each row has its gate nets' met2 tracks above
and its source and drain tracks below; a net used in more than one place runs on a met1 spine
beside the rows (the capacitors' nets on the left, the others on the right, and the follower's
sense gate SB on a short one of its own between the left spines and the rows). Writes
build/gds/nb_kick.gds (or the path given), and with --png PATH a picture of it."""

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
OUT = pathlib.Path(args[0] if args else "build/gds/nb_kick.gds")
TRACK = 0.46  # met2 track pitch: via pads 0.32 high, 0.14 apart
SPINE = 0.4   # met1 spine pitch: via pads 0.26 wide, 0.14 apart
ARRAY_TRACK = 0.5
GAP = 0.6     # between diffusions in a row
LVT_GAP = 1.2
LVT_SPACE = 0.8   # between two lvt diffusions: their implants 0.38 apart
SPLIT = 3.6   # between diffusions in n-wells on different nets

# ---- rows: (body, groups), a group (kind, W, L, gates, strips) drawn as one diffusion -------------
# A row's third item, where there is one, lists nets whose tracks come first in its bands, in that
# order. The others follow as they first appear.
P, PL, N = "pfet", "pfet_lvt", "nfet"


def short(kind, w, gate, a, b):
    """A 0.15 um gate alone on its diffusion (its wide head leaves no room for a neighbour)."""
    return (kind, w, 0.15, [gate], [a, b])


# XR2A and XR2B, two 80 um fingers each on one drain. A group's sixth item, where there is one, is
# its body where it differs from the row's.
REPLICA_M2 = ("VDD", [(PL, 80, 10, ["VDD"] * 2, ["VDD", "VREP", "VDD"])] * 2)

# Replica trim bit k: (TRIMk, RTBk, group gate); stacks 0.42/4, bootstraps and inverters 0.5 long
BITS = [("TRIM0", "RTB0", "RG1"), ("TRIM1", "RTB1", "RG2"), ("TRIM2", "RTB2", "RG4"),
        ("TRIM3", "RTB3", "RG8")]
REPLICA_P = ("VDD", [g for k, (t, tb, _) in enumerate(BITS) for g in (
    (P, 1, 0.5, [t], [tb, "VDD"]),
    (P, 0.42, 0.5, [t], ["VDD", f"RSN{k}"]))])


def replica_n(bits):
    groups = []
    for k in bits:
        t, tb, g = BITS[k]
        groups.append((N, 0.42, 0.5, [t], ["VDD", f"RSR{k}"]))
        groups.append((N, 0.42, [0.5, 4, 4, 4, 4], [t, t, t, tb, tb],
                       [tb, "VSS", f"RSN{k}", g, f"RSR{k}", "VREP"]))
    return ("VSS", groups)


ROWS = [
    # bias mirror (pfet units of KP) and the timers' current sources
    ("VDD", [
        (P, 1, 2, ["KP"] * 4, ["KP", "VDD", "KP", "VDD", "KP"]),
        (P, 1, 2, ["KP"] * 5, ["FTAIL", "VDD", "FTAIL", "VDD", "FTAIL", "VDD"]),
        (P, 1, 2, ["KP"] * 2, ["FDET", "VDD", "FDET"]),
        (P, 1, 2, ["KP"] * 3, ["FDET2", "VDD", "FDET2", "VDD"]),
        (P, 1, 2, ["KP"], ["ISNS", "VDD"]),
        (P, 1, 4, ["KP"], ["C1N", "VDD"]),
        (P, 1, 8, ["KP"], ["C2N", "VDD"]),
        (P, 0.42, 0.5, ["KICK2"], ["KP", "VDD"]),
    ]),
    # follower pair in common centroid (XFA: VREP, XFB: SB, XFX: H), the output pull-ups, XLCB.
    # SB's gate track lies under H's and ends left of where the switching nets' tracks start. Its
    # drain track is the first under the tap.
    ("VDD", [
        (PL, 4, 2, ["VREP", "VREP", "SB", "H", "H", "SB", "VREP", "VREP"],
         ["FTAIL", "FA", "FTAIL", "BO", "FTAIL", "BO", "FTAIL", "FA", "FTAIL"]),
        (P, 0.42, 4, ["KICK2", "KICK2"], ["SB", "VDD", "BOM"]),
        (P, 2, 2, ["RELB"], ["VDD", "VDD"]),
    ], ["VREP", "H", "SB"]),
    # the follower's loads and its switches on SB (XSZ, XSS), nfet units of KN, the start current
    # and the window's copies. Only static nets lie between the switches and SB's spine, and SB's
    # track is the first under the tap. VREP's track lies on VSS's, which screens it from the next
    # row's gate tracks.
    ("VSS", [
        (N, 4, 8, ["FA", "FA"], ["FA", "VSS", "BO"]),
        (N, 0.42, 0.5, ["AZ", "SSG"], ["VREP", "SB", "VREF"]),
        (N, 1, 2, ["KN"] * 4, ["KN", "VSS", "KN", "VSS", "KN"]),
        (N, 1, 2, ["KN"], ["KP", "VSS"]),
        (N, 1, 2, ["KN", "KN"], ["VBP", "STS", "VBP"]),
        (N, 1, 0.5, ["KICK"], ["STS", "VSS"]),
        (N, 0.42, 0.5, ["KICK2B"], ["KN", "VSS"]),
        (N, 4, 8, ["FA", "FA"], ["FDET", "VSS", "FDET2"]),
    ], ["SB", "FA", "VREP", "VSS"]),
    # latch, supply-rise inverters, hold enable, kick bias switch, hold sequence gates
    ("VDD", [
        (P, 1, 0.5, ["RELB", "ENIB"], ["VDD", "REL_X", "REL"]),
        (P, 1, 0.5, ["REL", "SET", "RAMPB", "T1"], ["VDD", "RELB_X", "RELB", "VDD", "RELB"]),
        (P, 1, 0.5, ["RAMPQ", "RAMP"], ["RAMP", "VDD", "RAMPB"]),
        (P, 0.84, 0.5, ["KICK2B", "ENI", "T7B"], ["KICK2", "VDD", "KICK2B", "VDD"]),
        (P, 1, 0.5, ["KICK2B"], ["KR", "VDD"]),
        (P, 1, 0.5, ["RELB", "T3B"], ["T3G", "VDD", "T6G"]),
        (P, 1, 0.5, ["T6B"], ["VDD", "T7G"]),
        (P, 0.84, 0.5, ["C3N", "C6N"], ["T3B", "VDD", "T6B"]),
        (P, 0.84, 0.5, ["T6B", "C7N"], ["T6", "VDD", "T7B"]),
        (P, 0.42, 2, ["T6", "T6X"], ["T6X", "VDD", "T6D"]),
        (P, 0.84, 0.5, ["KICK2B", "T6"], ["VDD", "HGN_X", "HG"]),
        (P, 0.84, 0.5, ["T3B", "T6D"], ["VDD", "AZN_X", "AZ"]),
        (P, 0.84, 0.5, ["KICK2B", "AZ"], ["VDD", "SSN_X", "SSG"]),
        (P, 0.42, 0.5, ["ENIB", "ENIB"], ["T1H", "VDD", "T2H"]),
    ]),
    # kick enable, release condition and timer inverters on VDDI
    ("VDDI", [
        (PL, 2.52, 0.35, ["ENIB", "REL"], ["VDDI", "K_X", "KICK"]),
        short(P, 0.84, "FDET", "VDDI", "FDETB"),
        short(P, 0.84, "ISNS", "VDDI", "ISOK"),
        short(P, 0.84, "C1N", "VDDI", "T1B"),
        short(P, 0.84, "T1B", "VDDI", "T1"),
        short(P, 0.84, "C2N", "VDDI", "T2B"),
        short(P, 0.84, "T2B", "VDDI", "T2"),
        short(P, 0.84, "ENI", "VDDI", "SETB"),
        short(P, 0.84, "T1", "VDDI", "SETB"),
        short(P, 0.84, "ISOK", "VDDI", "SETB"),
        short(P, 0.84, "FDETB", "VDDI", "G_Y1"),
        short(P, 0.84, "FDET2", "VDDI", "G_Y1"),
        short(P, 0.84, "T2", "G_Y1", "SETB"),
        short(P, 0.84, "SETB", "VDDI", "SET"),
        (P, 0.42, 0.5, ["KICK"], ["T1H", "C1N"]),
        (P, 0.42, 0.5, ["KICK"], ["T2H", "C2N"]),
    ]),
    ("VSS", [
        (N, 0.42, 2, ["REL"], ["KICK", "VSS"]),
        short(N, 0.42, "ENIB", "KICK", "VSS"),
        short(N, 0.42, "FDET", "FDETB", "VSS"),
        short(N, 0.42, "ISNS", "ISOK", "VSS"),
        short(N, 0.42, "C1N", "T1B", "VSS"),
        short(N, 0.42, "T1B", "T1", "VSS"),
        (N, 0.42, 1, ["T1"], ["T1B", "VSS"]),
        short(N, 0.42, "C2N", "T2B", "VSS"),
        short(N, 0.42, "T2B", "T2", "VSS"),
        short(N, 0.42, "ENI", "SETB", "G_X0"),
        short(N, 0.42, "T1", "G_X0", "G_X1"),
        short(N, 0.42, "ISOK", "G_X1", "G_X2"),
        short(N, 0.42, "FDETB", "G_X2", "G_X3"),
        short(N, 0.42, "FDET2", "G_X3", "VSS"),
        short(N, 0.42, "T2", "G_X2", "VSS"),
        short(N, 0.42, "SETB", "SET", "VSS"),
    ]),
    # latch, inverters, hold enable, hold sequence and timer resets
    ("VSS", [
        (N, 0.42, 0.5, ["RELB", "ENIB"], ["REL", "VSS", "REL"]),
        (N, 0.42, 0.5, ["REL", "SET", "RAMPB", "T1"], ["RELB_N", "RELB", "RELB_N", "RELB_M", "VSS"]),
        (N, 0.42, 0.5, ["RAMPQ", "RAMP"], ["RAMP", "VSS", "RAMPB"]),
        (N, 0.42, 0.5, ["ENI", "T7B", "KICK2B"], ["KICK2B", "H_X", "VSS", "KICK2"]),
        (N, 0.42, 0.5, ["KICK2B", "T6"], ["HG", "VSS", "HG"]),
        (N, 0.42, 0.5, ["T3B", "T6D"], ["AZ", "VSS", "AZ"]),
        (N, 0.42, 0.5, ["KICK2B", "AZ"], ["SSG", "VSS", "SSG"]),
        (N, 0.42, 0.5, ["ENIB", "RAMP"], ["C1N", "VSS", "C1N"]),
        (N, 0.42, 0.5, ["ENIB", "RAMP"], ["C2N", "VSS", "C2N"]),
        (N, 0.42, 0.5, ["ENIB", "RELB"], ["C3N", "VSS", "C3N"]),
        (N, 0.42, 0.5, ["C3N", "T3B", "ENIB"], ["T3B", "VSS", "C6N", "VSS"]),
        (N, 0.42, 0.5, ["C6N", "T6B"], ["T6B", "VSS", "T6"]),
        (N, 0.42, 0.5, ["ENIB", "T6B", "C7N"], ["VSS", "C7N", "VSS", "T7B"]),
        (N, 0.42, 2, ["T6", "T6X"], ["T6X", "VSS", "T6D"]),
    ]),
    # supply-rise detector's copy, diode and VREP aid; XLCA; the follower's switches to VREF
    ("VSS", [
        (N, 7.5, 0.5, ["RAMPS"] * 4, ["RAMPQ", "VSS", "RAMPQ", "VSS", "RAMPQ"]),
        (N, 0.5, 20, ["RAMPS"], ["RAMPS", "VSS"]),
        (N, 0.42, 4, ["RAMP", "RAMP"], ["VDD", "PUM", "VREP"]),
        (N, 2, 2, ["REL"], ["VSS", "VSS"]),
        (N, 0.42, 0.5, ["HG", "KICK2", "KICK2"], ["H", "VREF", "BOM", "BO"]),
    ]),
    # long pull-ups: the detector's six 0.42/20 in series, the hold timers' pairs
    ("VDD", [(P, 0.42, 20, ["VSS"] * 3, ["VDD", "RAMPQ1", "RAMPQ2", "RAMPQ3"])]),
    ("VDD", [(P, 0.42, 20, ["VSS"] * 3, ["RAMPQ3", "RAMPQ4", "RAMPQ5", "RAMPQ"])]),
    ("VDD", [(P, 0.42, 20, ["VSS"] * 2, ["T3G", "T3S", "C3N"])]),
    ("VDD", [(P, 0.42, 20, ["VSS"] * 2, ["T6G", "T6S", "C6N"])]),
    ("VDD", [(P, 0.42, 20, ["VSS"] * 2, ["T7G", "T7S", "C7N"])]),
]

# Replica M1 units (pfet_01v8 3/4, source and well on VREP, drain on VSS): 0 has its gate on VSS,
# 1, 2, 4 and 8 are the groups RG1 to RG8, D a dummy (its gate alone, on the well, tied to the tap
# band above it). Every group is point-symmetric about the centre, with
# dummies around.
REP_ARRAY = [
    "DDDDDDDDDD",
    "D84844848D",
    "D88210288D",
    "D88201288D",
    "D84844848D",
    "DDDDDDDDDD",
]
REP_GATE = {"0": "VSS", "1": "RG1", "2": "RG2", "4": "RG4", "8": "RG8", "D": "VREP"}
UNIT_W, UNIT_L, UNIT_PITCH = 3.0, 4.0, 5.0
REP_TAP_BANDS = (0, 1, 2, 3, 4)     # one above each row of dummies

# Bias resistor: six res_high_po 0.35 x 50 in series, KR to KN
RES_L, RES_N = 50.0, 6

# MIM capacitors: (name, side in um, top plate, bottom plate), top to bottom over the rows. XCH
# follows XT1C so that the plate over SB's wiring is H's, not a timer's.
CAPS = [("XDC", 50, "RAMPS", "VDD"), ("XCREP", 45, "VREP", "VSS"), ("XT2C", 35, "C2N", "VSS"),
        ("XT1C", 21, "C1N", "VSS"), ("XCH", 32, "H", "VSS"),
        ("XT3C", 21, "C3N", "VSS"), ("XT6C", 21, "C6N", "VSS"),
        ("XT7C", 21, "C7N", "VSS")]

PORTS = ["VDD", "VDDI", "VSS", "VREF", "ENI", "ENIB", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "VBP",
         "ISNS", "REL", "VREP"]
BOTTOM = ["VSS", "VDD"]                          # the capacitors' bottom plates
LEFT = set(BOTTOM) | {c[2] for c in CAPS}        # nets whose spine is left of the rows

# SB's spine lies between the left spines and the rows, where only left-spine nets' tracks reach
# it, and in the follower's row and the next these are all static. In phase B any coupling from SB
# to a net that moves between XSS opening and XSZ opening leaves its charge on VREP.
SB_SPINE = -1.0

# XSP's 4 um gate lies beside its drain strip SB, and the strip's fringe reaches across all of it.
# A met1 of VDD over the gate, from its source strip, shields it.
GATE_SHIELD = {"SB": "VDD"}


def row_length(lengths):
    lengths = lengths if isinstance(lengths, (list, tuple)) else [lengths]
    return sum(lengths) + (len(lengths) + 1) * 0.29


def group_length(group):
    kind, w, l, gates, strips = group[:5]
    return row_length(l if isinstance(l, (list, tuple)) else [l] * len(gates))


# ---- which nets need a spine: those in more than one band, and the ports ---------------------------
SWITCH_ROWS = [REPLICA_P, replica_n([0, 1]), replica_n([2, 3])]
all_rows = [REPLICA_M2] + SWITCH_ROWS + ROWS
bands = []
for body, groups, *_ in all_rows:
    bands.append({n for g in groups for n in g[3]})
    bands.append({n for g in groups for n in g[4]} | {body})
bands.append({"VREP", "VSS", "RG1", "RG2", "RG4", "RG8"})      # the replica array
bands.append({"KR", "KN"})                                     # the resistor
bands.append({"VSS"})
for _, _, top, bottom in CAPS:
    bands.append({top})
    bands.append({bottom})
uses = {}
for band in bands:
    for net in band:
        uses[net] = uses.get(net, 0) + 1
spine_nets = sorted(({n for n, k in uses.items() if k > 1} | set(PORTS)) - {"SB"})

ROW_W = max(sum(group_length(g) + GAP for g in groups) for _, groups, *_ in all_rows) + 2.0
d = Drawing("nb_kick")
spines = Spines(d)
# Left: the bottom plates' nets nearest the rows, so that a capacitor's two straps can share a y
spines.side(BOTTOM, -2.5, -SPINE)
spines.side([n for n in spine_nets if n in LEFT - set(BOTTOM)], -2.5 - (len(BOTTOM) + 1) * SPINE,
            -SPINE)
spines.side([n for n in spine_nets if n not in LEFT], ROW_W + 2.5, SPINE)
spines.add("SB", SB_SPINE)
track_ys = []          # every met2 track's y, to keep the capacitors' via stacks clear of them
wells = {}             # n-well boxes by net


def connect(net, y, xs):
    """A met2 track at y through the points xs, to the net's spine if it has one."""
    track_ys.append(y)
    if net in spines.x:
        spines.track(net, y, xs)
    elif len(xs) > 1:
        d.hwire("met2", min(xs) - 0.13, max(xs) + 0.13, y)


def draw_row(y_top, body, groups, order=(), x0=1.0):
    """A row of diffusions: gate tracks above, then the body tap (li alone, so that the sources'
    and drains' met1 can cross it) and their tracks below. A row of tall devices gets tap columns
    beside each diffusion too. Groups with a body of their own follow the row's in an n-well of
    their own, whose tap joins that body's source strips on their track. Returns the y of its
    bottom."""
    gate_nets = list(dict.fromkeys(n for g in groups for n in g[3]))
    strip_nets = list(dict.fromkeys(n for g in groups for n in g[4]))
    gate_nets = [n for n in order if n in gate_nets] + [n for n in gate_nets if n not in order]
    strip_nets = [n for n in order if n in strip_nets] + [n for n in strip_nets if n not in order]
    gate_y = {net: y_top - 0.4 - k * TRACK for k, net in enumerate(gate_nets)}
    y1 = min(gate_y.values()) - 0.9
    wmax = max(g[1] for g in groups)
    tall = wmax > 10
    tap_y = y1 - wmax - 0.7 - 0.205
    strip_y = {net: tap_y - 0.205 - 0.6 - k * TRACK for k, net in enumerate(strip_nets)}
    x = x0
    gates = {}
    strips = {}
    segments = []          # [body, x0, x1, tap columns]
    previous = None
    for group in groups:
        kind, w, l, gnets, snets = group[:5]
        seg_body = group[5] if len(group) > 5 else body
        if previous is None or seg_body != segments[-1][0]:
            if previous is not None:
                x += SPLIT - GAP
            segments.append([seg_body, x, x, [x - 0.6]])
        elif tall:
            segments[-1][3].append(x - GAP + 1.0)
            x += 2.0 - GAP
        elif (previous == PL) != (kind == PL):
            x += LVT_GAP - GAP
        elif kind == PL:
            x += LVT_SPACE - GAP
        row = mos_row(d, kind, x, y1 - w, w, l, gnets, snets, strip_y)
        for (xa, a), (xb, b) in zip(row.strips, row.strips[1:]):
            if GATE_SHIELD.get(a) == b:
                d.box("met1", xa + 0.27, y1 - w - 0.25, xb, y1 + 0.04)
            elif GATE_SHIELD.get(b) == a:
                d.box("met1", xa, y1 - w - 0.25, xb - 0.27, y1 + 0.04)
        for net, bx0, bx1, by in row.bars:
            gx = (bx0 + bx1) / 2
            d.vwire("met1", gx, by, gate_y[net] + 0.16)
            d.via(gx, gate_y[net], "met1", "met2")
            gates.setdefault(net, []).append(gx)
        for sx, net in row.strips:
            strips.setdefault(net, []).append(sx)
        segments[-1][2] = row.x1
        x = row.x1 + GAP
        previous = kind
    if x - GAP + 1.1 > ROW_W + 1.0:
        raise SystemExit(f"a row reaches {x - GAP + 1.1:.2f} um, into the spines")

    well = groups[0][0] != N
    kind = "n" if well else "p"
    for seg_body, sx0, sx1, columns in segments:
        columns.append(sx1 + 0.6)
        # one implant over the segment: the diffusions' own would sit closer than its spacing
        if not tall:
            d.box("psdm" if well else "nsdm", sx0 - 0.125, y1 - wmax - 0.125, sx1 + 0.125,
                  y1 + 0.125)

        # body tap, contacted at both ends and joined there to its net's track
        tap(d, kind, sx0 - 0.9, tap_y - 0.205, sx1 + 0.9, tap_y + 0.205, met1=False)
        if tall:
            for cx in columns:
                tap(d, kind, cx - 0.205, tap_y + 0.205, cx + 0.205, y1, met1=False)
        ends = [sx0 - 0.6, sx1 + 0.6]
        for cx in ends:
            d.cuts("mcon", cx - 0.085, tap_y - 0.085, cx + 0.085, tap_y + 0.085)
            if seg_body == body:
                d.via(cx, tap_y, "met1", "met2")
            else:
                d.vwire("met1", cx, strip_y[seg_body] - 0.16, tap_y + 0.16)
                d.via(cx, strip_y[seg_body], "met1", "met2")
                strips[seg_body] += [cx]
        if seg_body == body:
            connect(body, tap_y, ends)
        if well:
            box = (sx0 - 1.1, tap_y - 0.405, sx1 + 1.1, y1 + 0.3)
            d.box("nwell", *box)
            wells.setdefault(seg_body, []).append(box)
    for net, xs in gates.items():
        connect(net, gate_y[net], xs)
    for net, xs in strips.items():
        connect(net, strip_y[net], xs)
    return min(strip_y.values()) - 0.16 - 1.2


# ---- replica M2 pair, then the replica array ------------------------------------------------------
y = 0.0
y = draw_row(y, *REPLICA_M2)

a_half = len(REP_ARRAY[0]) * UNIT_PITCH / 2
XC = 1.0 + 1.11 + a_half
a_ring = (XC - a_half - 1.11, XC + a_half + 1.11)
a_top = y - 0.5
y = a_top - 0.41 - 0.9
row_y0 = []
for r in range(len(REP_ARRAY)):
    y1 = y - 0.5
    row_y0.append(y1 - UNIT_W)
    y = row_y0[-1] - 0.6 - 4 * ARRAY_TRACK - 0.16 - 0.3 - 0.41 - 0.35
a_bottom = row_y0[-1] - 0.6 - ARRAY_TRACK - 0.16 - 0.5 - 0.41


def tap_band_y(r):
    """Top of the tap band under array row r."""
    return row_y0[r] - 0.6 - 4 * ARRAY_TRACK - 0.16 - 0.3


def band_tracks(r):
    """Track y of each net in the band under array row r: VREP, VSS, then the next row's gates."""
    nets = ["VREP", "VSS"]
    if r + 1 < len(REP_ARRAY):
        nets += sorted({REP_GATE[c] for c in REP_ARRAY[r + 1]} - {"VREP", "VSS"})
    return {net: row_y0[r] - 0.6 - k * ARRAY_TRACK for k, net in enumerate(nets)}


# Every gate rises in met1 to its track in the band above, a dummy's to the tap band above it
# instead (the top row's to the ring).
array_bands = [band_tracks(r) for r in range(len(REP_ARRAY))]
for r, labels in enumerate(REP_ARRAY):
    track_y = array_bands[r]
    gate_y = array_bands[r - 1] if r else None
    for c, label in enumerate(labels):
        x0 = XC - a_half + c * UNIT_PITCH + (UNIT_PITCH - row_length(UNIT_L)) / 2
        dummy = label == "D"
        unit = mos_row(d, "pfet", x0, row_y0[r], UNIT_W, UNIT_L, [REP_GATE[label]], ["VREP", "VSS"],
                       track_y, diffusion=not dummy)
        gx = (unit.gates[0][0] + unit.gates[0][1]) / 2
        if not gate_y:
            target = a_top - 0.205
        elif dummy:
            target = tap_band_y(r - 1) - 0.205
        else:
            target = gate_y[REP_GATE[label]]
        d.vwire("met1", gx, unit.bars[0][3], target + 0.16)
        if gate_y and dummy:
            d.via(gx, target, "li", "met1")
        elif gate_y:
            d.via(gx, target, "met1", "met2")
    d.box("psdm", XC - a_half, row_y0[r] - 0.125, XC + a_half, row_y0[r] + UNIT_W + 0.125)
    for net, ty in track_y.items():
        connect(net, ty, [XC - a_half, XC + a_half])
    if r in REP_TAP_BANDS:
        # li alone, so that the gates' met1 can cross it
        tap_y = tap_band_y(r)
        tap(d, "n", a_ring[0] + 0.41, tap_y - 0.41, a_ring[1] - 0.41, tap_y, met1=False)
tap_ring(d, "n", a_ring[0], a_bottom, a_ring[1], a_top)
a_well = (a_ring[0] - 0.2, a_bottom - 0.2, a_ring[1] + 0.2, a_top + 0.2)
d.box("nwell", *a_well)
wells.setdefault("VREP", []).append(a_well)

# the ring to the VREP spine at its top and bottom corners
for ry in (a_top - 0.205, a_bottom + 0.205):
    d.via(a_ring[0] + 0.205, ry, "met1", "met2")
    connect("VREP", ry, [a_ring[0] + 0.205])
y = a_bottom - 0.2 - 1.6

# ---- replica switches, the well buffer, then the rows ---------------------------------------------
for row in SWITCH_ROWS + ROWS:
    y = draw_row(y, *row)

# ---- bias resistor: a serpentine of six stripes, KR at the top stripe's left head, KN at the last's
r_x0 = 1.0 + RES_HEAD + 1.2
r_top = y - 1.0
heads = []
for k in range(RES_N):
    yc = r_top - 0.175 - k * RES_PITCH
    heads.append((yc, res_high_po(d, r_x0, yc, RES_L)))
poly = (r_x0 - RES_HEAD, heads[-1][0] - 0.175, r_x0 + RES_L + RES_HEAD, heads[0][0] + 0.175)
res_implants(d, *poly)
for k in range(RES_N - 1):
    end = 1 if k % 2 == 0 else 0
    a, b = heads[k][1][end], heads[k + 1][1][end]
    sx = a[0] + 0.3 if end == 0 else a[2] - 0.8
    d.box("li", sx, b[1], sx + 0.5, a[3])
for net, k in (("KR", 0), ("KN", RES_N - 1)):
    hx = heads[k][1][0][0] + 0.5
    d.via(hx, heads[k][0], "met1", "met2")
    connect(net, heads[k][0], [hx])
sub_y = poly[1] - 0.7 - 0.205
tap(d, "p", poly[0], sub_y - 0.205, poly[2], sub_y + 0.205)
for x in (poly[0] + 0.3, poly[2] - 0.3):
    d.via(x, sub_y, "met1", "met2")
connect("VSS", sub_y, [poly[0], poly[2]])
y_bottom = sub_y - 0.205


# ---- MIM capacitors over the rows, each plate to its net's spine on the left ---------------------
def clear_y(lo, hi):
    """A y in [lo, hi] at least 0.6 from every met2 track."""
    yy = hi
    while yy > lo:
        if all(abs(yy - t) >= 0.6 for t in track_ys):
            return yy
        yy -= 0.05
    raise SystemExit(f"no free y for a via stack between {lo:.2f} and {hi:.2f}")


cap_y = -0.5
cap_x0 = 1.5
for name, side, top_net, bottom_net in CAPS:
    bottom_plate, top_plate = mim(d, cap_x0, cap_y - side, side, side)
    # the bottom plate reaches over SB's spine too, to screen it from the top plate's edge
    d.box("met3", SB_SPINE - 0.8, bottom_plate[1], bottom_plate[0], bottom_plate[3])
    sy = clear_y(top_plate[1] + 1.0, top_plate[3] - 1.0)
    for net, layer, plate in ((top_net, "met4", top_plate), (bottom_net, "met3", bottom_plate)):
        sx = spines.x[net][0]
        d.box(layer, sx - 0.25, sy - 0.25, plate[0] + 0.5, sy + 0.25)
        d.via(sx, sy, "met2", layer)
        spines.join(net, sx, sy)
    cap_y -= side + 2.0
if cap_y < y_bottom:
    raise SystemExit(f"the capacitors reach {cap_y:.1f} um, below the rows ({y_bottom:.1f} um)")

# ---- spines and ports ---------------------------------------------------------------------------
spines.draw()
for net in PORTS:
    spines.pin(net)

OUT.parent.mkdir(parents=True, exist_ok=True)
d.write(OUT)
bb = d.area_box()
well_w, well_h = a_well[2] - a_well[0], a_well[3] - a_well[1]
well_area = sum((x1 - x0) * (y1 - y0) for x0, y0, x1, y1 in wells["VREP"])
well_perim = sum(2 * (x1 - x0 + y1 - y0) for x0, y0, x1, y1 in wells["VREP"])
print(f"nb_kick: {bb.width():.2f} x {bb.height():.2f} um, {OUT}; replica array n-well "
      f"{well_w:.2f} x {well_h:.2f} um: area {well_area:.1f} um2, perimeter {well_perim:.2f} um")
if PNG:
    picture(OUT, PNG)
