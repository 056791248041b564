#!/usr/bin/env python3
"""loop: phase margin of the V-to-I feedback loop (command bench).

Tian probes in a probed copy of the netlist break the loop in the settled run state at two points:
the gate line of Mp and Mc (OG to OGP) and the OTA's output (OGD to OG); the figure is the worse
margin. Mp's gate alone is no break point: Mc shares it, and the path through Mc's current, the
header and Mp's source stays closed as a positive loop of gain about 50 (tt), which leaves the plant
with a right-half-plane pole. A series source at XMA's gate gives the OTA's own gain (ota_a0_db).
"""

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import nbsim  # noqa: E402
from nbsim import SimError, last_values, value  # noqa: E402
from meas.loopgain import middlebrook, margins as _margins  # noqa: E402

ROOT = nbsim.ROOT

# .ac sweep: from well below the loops' dominant poles to far above their unity-gain frequencies.
AC_SWEEP = "dec 20 0.01 1e9"
# A loop gain at the lowest frequency must be near-real and positive (negative feedback).
DC_PHASE_TOL_DEG = 10.0



# ---- the probed copy of the netlist ---------------------------------------------------------------

def _split_cards(text):
    """Join SPICE continuation lines, so that each card is one string."""
    cards = []
    for line in text.splitlines():
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:].strip()
        else:
            cards.append(line)
    return cards


def probe_netlist(text, cell, edits, extra, header):
    """Return a copy of the netlist with pins of MOS devices in subckt `cell` renamed and cards added.

    edits: (gate_net, pins, old_net, new_net): in every MOS card of `cell` whose gate is on
    gate_net, each node token in `pins` (1 = drain, 2 = gate, 3 = source) that reads old_net becomes
    new_net. Devices are found by their nets, not their names, so that an extracted netlist (fingers
    renumbered, drain and source in either order) is probed like the schematic; each edit must
    change at least one card. extra: cards added just before the cell's .ends. header: comment
    lines put at the top.
    """
    cards = _split_cards(text)
    start = end = None
    for i, card in enumerate(cards):
        tok = card.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1].lower() == cell.lower():
            if start is not None:
                raise SimError(f"subckt {cell} defined twice in the netlist")
            start = i
        elif start is not None and end is None and tok and tok[0].lower() == ".ends":
            end = i
    if start is None or end is None:
        raise SimError(f"subckt {cell} not found in the netlist")
    mos = [i for i in range(start + 1, end)
           if len(cards[i].split()) > 5 and cards[i].split()[0][0] in "xX" and "fet" in cards[i].split()[5]]
    for gate, pins, old, new in edits:
        hits = 0
        for i in mos:
            tok = cards[i].split()
            if tok[2].lower() != gate.lower():
                continue
            for pin in pins:
                if tok[pin].lower() == old.lower():
                    tok[pin] = new
                    hits += 1
            cards[i] = " ".join(tok)
        if hits == 0:
            raise SimError(f"no MOS in {cell} with its gate on {gate} has {old} at pins {pins}")
    out = ["* " + h if h else "*" for h in header]
    out += cards[:end] + extra + cards[end:]
    return "\n".join(out) + "\n"


# ---- reading the .ac runs ---------------------------------------------------------------------------

def ac_vectors(plot, names):
    """Frequency and the named complex vectors of an .ac plot (a raw file's first plot)."""
    if plot.flags != "complex":
        raise SimError(f"plot {plot.plotname!r} is not an .ac (complex) plot")
    vecs = {}
    for n in names:
        # ngspice writes a `let` vector under its type: v(name) or i(name).
        hits = [k for k in (n, f"v({n})", f"i({n})") if k in plot.names]
        if len(hits) != 1:
            raise SimError(f"vector {n} not found once in the .ac plot; has {plot.names}")
        vecs[n] = np.asarray(plot[hits[0]], dtype=complex)
        if not np.all(np.isfinite(vecs[n])):
            raise SimError(f"{n} has NaN or inf in the .ac plot")
    return np.real(plot.scale), vecs


def ac_runs(runs, sources, lets, first_raw=2):
    """Control lines for the .ac runs, run after nbsim's operating point in the same deck.

    runs: {source: acmag} per run, in order; every probe source in `sources` not listed in a run
    is set to 0 for it (alter, no reset: the circuit and its nodesets stay as at the .op). Each
    run writes the `lets` vectors to $RAWk, k from first_raw on; then all sources go back to 0 and
    an .op is written to the next raw, so that the bench can check that it repeats the first.
    Returns the control text and the number of raws it writes.
    """
    ctl = []
    for k, mags in enumerate(runs):
        ctl += [f"alter @{s}[acmag] = {mags.get(s, 0)}" for s in sources]
        ctl += [f"ac {AC_SWEEP}"]
        ctl += [f"let {name} = {expr}" for name, expr in lets]
        ctl += [f"write $RAW{first_raw + k} {' '.join(name for name, _ in lets)}"]
    ctl += [f"alter @{s}[acmag] = 0" for s in sources]
    ctl += ["op", f"write $RAW{first_raw + len(runs)}"]
    return "\n".join(ctl), len(runs) + 1


# ---- loop-gain arithmetic ----------------------------------------------------------------------------

def margins(f, t):
    """meas.loopgain.margins, with its ValueError as a SimError (no figure)."""
    try:
        return _margins(f, t, DC_PHASE_TOL_DEG)
    except ValueError as exc:
        raise SimError(str(exc)) from exc


def write_curve(path, f, curves):
    """Bode data of each loop gain, one CSV (kept in the run folder, not committed)."""
    cols = ["freq_hz"]
    data = [f]
    for name, t in curves.items():
        cols += [f"{name}_mag_db", f"{name}_phase_deg"]
        data += [20 * np.log10(np.abs(t)), np.degrees(np.unwrap(np.angle(t)))]
    with open(path, "w") as fh:
        fh.write(",".join(cols) + "\n")
        for row in zip(*data):
            fh.write(",".join(f"{x:.6g}" for x in row) + "\n")


# ---- checks ------------------------------------------------------------------------------------------

def check_op_repeat(first, again, names):
    """The .op after the .ac runs must land on the first one's solution (same circuit, same
    nodesets). names: (vector, tolerance); the picoampere nodes jitter by about 1e-5 between solves
    at ss_cold, so the tolerances are loose against that and tight against another solution."""
    for n, tol in names:
        a, b = value(first, n), value(again, n)
        if abs(a - b) > tol:
            raise SimError(f"the .op after the .ac runs differs from the first: {n} {a:g} vs {b:g}")


def run_probed(bench, probed, runs, sources, lets, t_stop, release=True):
    """Transient from power-down on the probed copy, nbsim's .op in run, the .ac runs.

    release: whether the latch may release in the transient (nbsim's release check).
    Returns (transient plot, .op plot, [.ac plots], repeated .op plot)."""
    bench.netlist = str(probed)
    tran = bench.transient("tran", {"t_on": "5u"}, nbsim.spice_number(t_stop), [5e-6],
                           release=release)
    ctl, nraw = ac_runs(runs, sources, lets)
    plots = bench.op({"en_dc": 1}, last_values(tran), analyses=ctl)
    if len(plots) != 1 + nraw:
        raise SimError(f"expected {1 + nraw} plots from the .op deck, got {len(plots)}")
    return tran, plots[0], plots[1:-1], plots[-1]


def loop_gains(acs, names, probes):
    """T for each probe: probes is {tag: (v run index, i run index, driver, load, probe current)}."""
    f0 = None
    vecs = []
    for plot in acs:
        f, v = ac_vectors(plot, names)
        if f0 is not None and (len(f) != len(f0) or np.any(f != f0)):
            raise SimError("the .ac runs have different frequency points")
        f0 = f
        vecs.append(v)
    ts = {tag: middlebrook(vecs[iv][drv], vecs[iv][load], vecs[ii][cur])
          for tag, (iv, ii, drv, load, cur) in probes.items()}
    return f0, vecs, ts


def print_margins(prefix, tag_of, ms):
    """Print each probe's margins; tag_of maps probe tag to its suffix in the figure names."""
    for tag, m in ms.items():
        sfx = tag_of[tag]
        print(f"{prefix}a0{sfx}_db = {m['a0_db']:.4g}")
        print(f"{prefix}ugf{sfx}_hz = {m['ugf_hz']:.4g}")
        if m["gm_db"] is not None:
            print(f"{prefix}gm{sfx}_db = {m['gm_db']:.4g}")
        else:
            print(f"note: {tag} probe: the phase does not reach -180 deg in the band, no gain margin")
        print(f"{prefix}unity_crossings{sfx} = {m['n_crossings']}")
        print(f"{prefix}pm_{tag}_deg = {m['pm_deg']:.4g}")


def main():
    bench = nbsim.Bench("loop")
    netlist = pathlib.Path(bench.netlist)
    probed = bench.dir / "loop_probed_cells.spice"
    probed.write_text(probe_netlist(
        netlist.read_text(), "nb_vtoi",
        edits=[("OG", (2,), "OG", "OGP"),                            # Mp and Mc
               ("VREF", (1, 3), "OG", "OGD"), ("NA", (1, 3), "OG", "OGD"),  # XMB, XML2
               ("VR", (2,), "VR", "VRA")],                           # XMA
        extra=["* Probes of the loop bench (all dc 0): gate probe OG -> OGP, output probe OGD -> OG,",
               "* series source VR -> VRA at XMA's gate.",
               "VTP OGP OG dc 0 ac 0", "ITP VSS OGP dc 0 ac 0",
               "VTO OG OGD dc 0 ac 0", "ITO VSS OG dc 0 ac 0",
               "VTA VRA VR dc 0 ac 0"],
        header=["Probed copy of the design's netlist, made by benches/loop.py for the loop bench",
                f"from {netlist}; it is a bench copy, not the design. The only changes, all in nb_vtoi:",
                "  the gates of Mp and Mc (every MOS gate on OG) moved from OG to the new net OGP, with a",
                "    Tian probe between (VTP, voltage source OG -> OGP; ITP, current source into OGP);",
                "  the drains of XMB and XML2 (gates on VREF and NA) moved from OG to the new net OGD, with",
                "    a Tian probe between (VTO, voltage source OGD -> OG; ITO, current source into OG);",
                "  XMA's gate (every MOS gate on VR) moved from VR to the new net VRA, with a voltage",
                "    source VTA VR -> VRA.",
                "Every added source is dc 0, so the operating point is the design's. CC, RZ and the",
                "wire load stay on OG.", ""]))

    src = ["v.xdut.xvi.vtp", "i.xdut.xvi.itp", "v.xdut.xvi.vto", "i.xdut.xvi.ito", "v.xdut.xvi.vta"]
    runs = [{src[0]: 1}, {src[1]: 1}, {src[2]: 1}, {src[3]: 1}, {src[4]: 1}]
    lets = [("og", "v(xdut.xvi.og)"), ("ogp", "v(xdut.xvi.ogp)"), ("ogd", "v(xdut.xvi.ogd)"),
            ("vra", "v(xdut.xvi.vra)"), ("vref", "v(xdut.vref)"),
            ("ivtp", "i(v.xdut.xvi.vtp)"), ("ivto", "i(v.xdut.xvi.vto)")]
    tran, op, acs, op2 = run_probed(bench, probed, runs, src, lets, "150u")

    vdd = bench.vdd
    rel_tran, ia_tran = value(tran, "v(xdut.rel)"), value(tran, "i(vma)")
    rel_op, ia_op = value(op, "v(xdut.rel)"), value(op, "i(vma)")
    og, tail = value(op, "v(xdut.xvi.og)"), value(op, "v(xdut.xvi.tail)")
    loopdev = 100 * abs(ia_op - ia_tran) / abs(ia_op)
    print(f"rel_tran = {rel_tran:.4g}")
    print(f"rel_op = {rel_op:.4g}")
    print(f"iout_a_op_ua = {1e6 * ia_op:.5g}")
    print(f"loop_vs_tran_pct = {loopdev:.3g}")
    print(f"ota_margin_lo_v = {og:.4g}")
    print(f"ota_margin_hi_v = {tail - og:.4g}")
    if not rel_tran > 0.9 * vdd:
        raise SimError("latch not released at the end of the transient")
    if not rel_op > 0.9 * vdd:
        raise SimError("latch not released in the .op")
    if not loopdev < 2.0:
        raise SimError(f".op current differs from the transient's by {loopdev:.3g}% (limit 2%)")
    check_op_repeat(op, op2, [("v(xdut.rel)", 0.01), ("i(vma)", 1e-3 * abs(ia_op)),
                              ("v(xdut.xvi.og)", 1e-3)])

    names = [n for n, _ in lets]
    f, vecs, ts = loop_gains(acs, names, {"gate": (0, 1, "og", "ogp", "ivtp"),
                                          "otaout": (2, 3, "ogd", "og", "ivto")})
    ms = {tag: margins(f, t) for tag, t in ts.items()}

    # OTA gain: VTA's run plus k times the gate probe's voltage run, with k such that the gate line
    # OGP stays still; at the lowest frequency.
    gv, av = vecs[0], vecs[4]
    k = -av["ogp"][0] / gv["ogp"][0]
    og_s = av["og"][0] + k * gv["og"][0]
    vid_s = (av["vra"][0] - av["vref"][0]) + k * (gv["vra"][0] - gv["vref"][0])
    a_ota = og_s / vid_s
    if not (np.real(a_ota) > 0 and abs(np.angle(a_ota, deg=True)) < DC_PHASE_TOL_DEG):
        raise SimError(f"OTA gain {a_ota:.4g} is not positive real (VR up must lift OG)")

    write_curve(bench.dir / "loop_gain.csv", f, ts)
    print(f"ota_a0_db = {20 * np.log10(abs(a_ota)):.4g}")
    print_margins("", {"gate": "", "otaout": "_otaout"}, ms)
    print(f"pm_deg = {min(m['pm_deg'] for m in ms.values()):.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SimError as exc:
        print(f"bench check failed: {exc}")
        sys.exit(1)
