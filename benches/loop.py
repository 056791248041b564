#!/usr/bin/env python3
"""loop: stability of the V-to-I feedback loop of nb_vtoi (command bench).

The loop: OTA output OG -> gate line of Mp (and of Mc, its twin) -> Mp's drain VR (into R) -> OTA
input (XMA's gate) -> OG. It is measured with Tian probes (Middlebrook's double injection: a series
voltage source and a shunt current source, one .ac each) in the settled run state (EN high, latch
released).

Two single-point breaks; each is a valid loop gain of the same closed loop, and the figure is the
worse of the two:
  gate probe (VTP, ITP): between OG and the gate line of Mp and Mc (the new net OGP). It breaks every
    loop that leaves OG through a gate: the main loop (Mp -> VR -> OTA), the self-bias loop
    (Mc -> IIN -> mirror -> VBP -> OTA tail) and the supply loop (Mc's current -> VDDI through the
    header -> Mp's source). CC, RZ and the wire load stay on OG, on the probe's driver side, so the
    local loop OG -> CC -> VR -> OTA -> OG is closed, in the plant.
  output probe (VTO, ITO): between the OTA's output devices (XMB and XML2 drains, new net OGD) and OG.
    Every loop through the OTA passes here, the CC loop too; the plant left has no loop at all.
Why not Mp's gate alone: Mc shares Mp's gate. With Mp's gate alone broken, the path OG -> Mc ->
supply current -> VDDI (header on-resistance) -> Mp's source -> VR -> OTA -> OG stays closed around
the plant and is a positive loop of gain about 50 at DC (tt): the plant then has a right-half-plane
pole and T(0) is negative (measured -55 at tt: 34.9 dB at 180 deg), so a phase margin read from it
would need an encirclement count. (With the header made 100 times wider in a diagnostic copy, that
probe gave 54.7 dB at 0 deg.) Breaking the whole gate line removes that path from the plant.

The OTA's own gain (ota_a0_db) comes from a third .ac with a series source VTA at XMA's gate (VR to
the new net VRA): by superposition with the gate probe's voltage run, chosen so that the gate line of
Mp and Mc stays still, the OTA sees its input change with its tail current, VR and VDDI held, its
output loaded only by CC and the wire (the gates draw no current at low frequency); the ratio of OG
to v(VRA) - v(VREF) at the lowest frequency is its open-loop gain at the run operating point.

Steps (one ngspice deck, run once per corner and sample):
  1. the design's netlist ($SIGNOFF_NETLIST) is copied into $SIGNOFF_DIR with the probes inserted
     (all sources dc 0, so the operating point is the design's); the copy says so at its top;
  2. a transient from power-down through the kick (EN rises at 5 us, as in the dc bench) to 150 us;
  3. nodesets from its end, optran off (a failed operating point fails), an .op in run; the latch
     must have released (REL high) in the transient and in the .op, and the .op's output current
     must agree with the transient's end within 2%;
  4. five .ac runs (each probe's voltage and current injection, then VTA), written to raw files,
     then the .op again, which must repeat the first;
  5. T = (Tv Ti - 1) / (Tv + Ti + 2) for each probe, margins from T.
Prints pm_deg (the smaller of the two probes' margins), pm_gate_deg, pm_otaout_deg, ugf_hz (gate
probe), ugf_otaout_hz, gm_db and gm_otaout_db (gain margins; absent, with a note, where the phase
never reaches -180 deg while |T| > 1 after the crossing... see margins()), a0_db (|T| at the lowest
frequency) and ota_a0_db. Any failed simulation or check prints "bench check failed" and no figure,
and exits non-zero.
"""

import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from meas.rawfile import RawFileError, read_raw  # noqa: E402

# .ac sweep: from well below the loops' dominant poles to far above their unity-gain frequencies.
AC_SWEEP = "dec 20 0.01 1e9"
# A loop gain at the lowest frequency must be near-real and positive (negative feedback).
DC_PHASE_TOL_DEG = 10.0


class BenchError(RuntimeError):
    """A simulation or a check failed: no figure may be printed."""


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"environment variable {name} is not set (run through signoff)")
    return value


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
    """Return a copy of the netlist with pins of devices in subckt `cell` renamed and cards added.

    edits: (device, pin, old_net, new_net): token `pin` (1 = first node) of the card named
    `device` in `cell` must read old_net and becomes new_net; each device must occur exactly once.
    extra: cards added just before the cell's .ends. header: comment lines put at the top.
    """
    cards = _split_cards(text)
    start = end = None
    for i, card in enumerate(cards):
        tok = card.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1].lower() == cell.lower():
            if start is not None:
                raise BenchError(f"subckt {cell} defined twice in the netlist")
            start = i
        elif start is not None and end is None and tok and tok[0].lower() == ".ends":
            end = i
    if start is None or end is None:
        raise BenchError(f"subckt {cell} not found in the netlist")
    for device, pin, old, new in edits:
        hits = [i for i in range(start + 1, end)
                if cards[i].split() and cards[i].split()[0].lower() == device.lower()]
        if len(hits) != 1:
            raise BenchError(f"device {device} found {len(hits)} times in {cell}, expected once")
        tok = cards[hits[0]].split()
        if tok[pin].lower() != old.lower():
            raise BenchError(f"{device} pin {pin} is {tok[pin]}, expected {old}")
        tok[pin] = new
        cards[hits[0]] = " ".join(tok)
    out = ["* " + h if h else "*" for h in header]
    out += cards[:end] + extra + cards[end:]
    return "\n".join(out) + "\n"


# ---- running ngspice -------------------------------------------------------------------------------

FIG_RE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*$")
ERR_RE = re.compile(r"\berror\b|timestep too small|singular matrix|no convergence|"
                    r"gmin stepping failed|source stepping failed|simulation\(s\) aborted", re.I)


def run_ngspice(deck, log, marker):
    """Run a deck in batch mode; return its echoed `name = value` pairs. Fails on any error."""
    proc = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                          cwd=str(deck.parent))
    log.write_text(proc.stdout + "\n---- stderr ----\n" + proc.stderr)
    if proc.returncode != 0:
        raise BenchError(f"ngspice exited with {proc.returncode} (see {log})")
    bad = [ln for ln in (proc.stdout + proc.stderr).splitlines() if ERR_RE.search(ln)]
    if bad:
        raise BenchError(f"ngspice reported: {bad[0].strip()} (see {log})")
    if marker not in proc.stdout:
        raise BenchError(f"deck did not reach its end ({marker} missing; see {log})")
    values = {}
    for ln in proc.stdout.splitlines():
        m = FIG_RE.match(ln)
        if m:
            values[m.group(1)] = float(m.group(2))
    return values


def read_ac(path, names):
    """Frequency and the named complex vectors of the one .ac plot in a raw file."""
    try:
        plots = read_raw(path)
    except RawFileError as exc:
        raise BenchError(str(exc)) from exc
    acs = [p for p in plots if p.flags == "complex"]
    if len(acs) != 1:
        raise BenchError(f"{path}: expected one complex (.ac) plot, found {len(acs)}")
    p = acs[0]
    vecs = {}
    for n in names:
        # ngspice writes a `let` vector under its type: v(name) or i(name).
        hits = [k for k in (n, f"v({n})", f"i({n})") if k in p.names]
        if len(hits) != 1:
            raise BenchError(f"{path}: vector {n} not found once; has {p.names}")
        vecs[n] = np.asarray(p[hits[0]], dtype=complex)
        if not np.all(np.isfinite(vecs[n])):
            raise BenchError(f"{path}: {n} has NaN or inf")
    return np.real(p.scale), vecs


# ---- loop-gain arithmetic ----------------------------------------------------------------------------

def middlebrook(v_drv, v_load, i_probe):
    """Loop gain from the two injections of a series probe.

    Probe: a V source from the driver side (node a) to the load side (node b) of the break,
    v(b) - v(a) = Vi, and an I source injecting into b.
      voltage run (Vi = 1, Ii = 0): v_drv = v(a), v_load = v(b)      -> Tv = -v(a)/v(b)
      current run (Vi = 0, Ii = 1): i_probe = current through the V source from b to a (ngspice's
        i(V) for "V b a"); the driver's return current is i_r = -i_probe and the current into the
        load is i_f = 1 + i_r                                          -> Ti = -i_r/i_f
    T = (Tv Ti - 1) / (Tv + Ti + 2), positive real at low frequency for negative feedback.
    Checked against a driver E = -A v(b) behind an RC into an RC load, where T = A Zb'/(Za'+Zb').
    """
    tv = -v_drv / v_load
    i_r = -i_probe
    ti = -i_r / (1.0 + i_r)
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def margins(f, t):
    """Phase margin, unity-gain frequency, gain margin and low-frequency gain of a loop gain T(f).

    The phase is unwrapped from the lowest frequency, where T must be near-real and positive.
    Every 0 dB crossing is found (interpolated in log f); the phase margin is 180 deg plus the
    phase there, the smallest over all crossings, and ugf_hz is that crossing's frequency. The gain
    margin is minus |T| in dB where the phase crosses -180 deg (the smallest over such points), or
    None if it never does in the band. Raises BenchError where a figure cannot be had.
    """
    f = np.asarray(f, float)
    t = np.asarray(t, complex)
    if len(f) < 10 or np.any(np.diff(f) <= 0):
        raise BenchError("the .ac sweep is too short or not increasing")
    mag_db = 20 * np.log10(np.abs(t))
    ph = np.degrees(np.unwrap(np.angle(t)))
    if abs(ph[0]) > DC_PHASE_TOL_DEG:
        raise BenchError(f"loop gain at {f[0]:g} Hz has phase {ph[0]:.1f} deg, not near 0: "
                         "not a negative-feedback loop as probed")
    if mag_db[0] <= 0:
        raise BenchError(f"loop gain at {f[0]:g} Hz is {mag_db[0]:.1f} dB: no unity-gain crossing")
    if mag_db[-1] > 0:
        raise BenchError("|T| is above 0 dB at the top of the swept band")
    lf = np.log10(f)
    pms = []
    for k in np.nonzero((mag_db[:-1] > 0) != (mag_db[1:] > 0))[0]:
        x = mag_db[k] / (mag_db[k] - mag_db[k + 1])
        fu = 10 ** (lf[k] + x * (lf[k + 1] - lf[k]))
        pms.append((180.0 + ph[k] + x * (ph[k + 1] - ph[k]), fu))
    pm, fu = min(pms)
    gms = []
    for k in np.nonzero(((ph[:-1] + 180) > 0) != ((ph[1:] + 180) > 0))[0]:
        x = (ph[k] + 180) / (ph[k] - ph[k + 1])
        gms.append(-(mag_db[k] + x * (mag_db[k + 1] - mag_db[k])))
    return {"pm_deg": pm, "ugf_hz": fu, "gm_db": min(gms) if gms else None,
            "a0_db": mag_db[0], "n_crossings": len(pms)}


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


# ---- the deck ----------------------------------------------------------------------------------------

# Nodes the harness nodesets (dc bench pattern [L4]): (vector, harness parameter). Their values at
# the end of the transient become the nodesets of the .op.
NODESET_NODES = [
    ("v(XDUT.VREF)", "ns_vref"), ("v(XDUT.XKICK.VREP)", "ns_vrep"), ("v(XDUT.VDDI)", "ns_vddi"),
    ("v(XDUT.VBP)", "ns_vbp"), ("v(XDUT.IIN)", "ns_iin"), ("v(XDUT.ISNS)", "ns_isns"),
    ("v(XDUT.REL)", "ns_rel"), ("v(XDUT.XKICK.RELB)", "ns_relb"), ("v(XDUT.XKICK.KICK)", "ns_kick"),
    ("v(XDUT.XKICK.KICKB)", "ns_kickb"), ("v(XDUT.XVI.VR)", "ns_vr"), ("v(XDUT.XVI.OG)", "ns_og"),
    ("v(XDUT.XVI.TAIL)", "ns_tail"), ("v(XDUT.XVI.NA)", "ns_na"), ("v(XDUT.XMIR.VCAS)", "ns_vcas"),
    ("v(XDUT.XMIR.NI)", "ns_ni"), ("v(XDUT.XKICK.SB)", "ns_sb"), ("v(XDUT.XKICK.BO)", "ns_bo"),
    ("v(XDUT.XKICK.FTAIL)", "ns_ftail"), ("v(XDUT.XKICK.FA)", "ns_fa"), ("v(TA)", "ns_ta"),
    ("v(TB)", "ns_tb"),
]


def write_deck(deck, title, includes, tstop, new_nets, op_echo, ac_runs, lets, marker):
    """Write the bench deck.

    new_nets: (nodeset vector of the new net, vector whose transient end value it takes).
    op_echo: (name, expression) echoed after each .op. ac_runs: (raw file, {source: acmag}) in
    order; every probe source not listed in a run is set to 0 for it. lets: (name, expression)
    vectors written to each raw file.
    """
    sources = sorted({s for _, mags in ac_runs for s in mags})
    params = [f"ns_new{k}" for k in range(len(new_nets))]
    lines = [f"* {title}"] + [f".include {p}" for p in includes]
    lines += [".param " + " ".join(f"{p}=0" for p in params)] if params else []
    lines += [f".nodeset {vec}={{{p}}}" for (vec, _), p in zip(new_nets, params)]
    ctl = ["set num_threads=1"]
    nodes = NODESET_NODES + [(src, p) for (_, src), p in zip(new_nets, params)]
    ctl += [f"save {' '.join(v for v, _ in NODESET_NODES)} i(Vma) i(Vmb) v(vsup)",
            f"tran 0.1u {tstop}",
            "let n = length(time) - 1"]
    for name, expr in [("rel_tran", "v(XDUT.REL)"), ("ia_tran", "i(Vma)"), ("vdd_tran", "v(vsup)"),
                       ("vref_tran", "v(XDUT.VREF)"), ("vrep_tran", "v(XDUT.XKICK.VREP)")]:
        ctl += [f"let x = {expr}[n]", f"echo {name} = $&x"]
    for vec, par in nodes:
        ctl += [f"let x = {vec}[n]", f"alterparam {par} = $&x"]
    ctl += ["alterparam en_dc = 1", "reset", "save all", "optran 1 1 1 0 0 0", "op"]
    for name, expr in op_echo:
        ctl += [f"let x = {expr}", f"echo {name} = $&x"]
    for raw, mags in ac_runs:
        for s in sources:
            ctl += [f"alter @{s}[acmag] = {mags.get(s, 0)}"]
        ctl += [f"ac {AC_SWEEP}"]
        ctl += [f"let {name} = {expr}" for name, expr in lets]
        ctl += [f"write {raw} {' '.join(name for name, _ in lets)}"]
    for s in sources:
        ctl += [f"alter @{s}[acmag] = 0"]
    ctl += ["op"]
    for name, expr in op_echo:
        ctl += [f"let x = {expr}", f"echo {name}_again = $&x"]
    ctl += [f"echo {marker}"]
    lines += [".control"] + ctl + [".endc", ".end", ""]
    deck.write_text("\n".join(lines))


def check_op_repeat(vals, names):
    """The .op after the .ac runs must repeat the first (same circuit, same nodesets)."""
    for n in names:
        a, b = vals.get(n), vals.get(n + "_again")
        if a is None or b is None:
            raise BenchError(f"deck printed no {n} or {n}_again")
        if abs(a - b) > 1e-6 * max(abs(a), abs(b)) + 1e-12:
            raise BenchError(f"the .op after the .ac runs differs from the first: {n} {a:g} vs {b:g}")


def need(vals, names):
    miss = [k for k in names if k not in vals]
    if miss:
        raise BenchError(f"deck printed no {', '.join(miss)}")


def main():
    sdir = pathlib.Path(env("SIGNOFF_DIR"))
    header = env("SIGNOFF_HEADER")
    netlist = pathlib.Path(env("SIGNOFF_NETLIST"))
    sdir.mkdir(parents=True, exist_ok=True)

    probed = sdir / "loop_probed_cells.spice"
    probed.write_text(probe_netlist(
        netlist.read_text(), "nb_vtoi",
        edits=[("XMP", 2, "OG", "OGP"), ("XMC", 2, "OG", "OGP"),
               ("XMB", 1, "OG", "OGD"), ("XML2", 1, "OG", "OGD"),
               ("XMA", 2, "VR", "VRA")],
        extra=["* Probes of the loop bench (all dc 0): gate probe OG -> OGP, output probe OGD -> OG,",
               "* series source VR -> VRA at XMA's gate.",
               "VTP OGP OG dc 0 ac 0", "ITP VSS OGP dc 0 ac 0",
               "VTO OG OGD dc 0 ac 0", "ITO VSS OG dc 0 ac 0",
               "VTA VRA VR dc 0 ac 0"],
        header=["Probed copy of the design's netlist, made by benches/loop.py for the loop bench",
                f"from {netlist}; it is a bench copy, not the design. The only changes, all in nb_vtoi:",
                "  XMP's and XMC's gates moved from OG to the new net OGP, with a Tian probe between",
                "    (VTP, voltage source OG -> OGP; ITP, current source into OGP);",
                "  XMB's and XML2's drains moved from OG to the new net OGD, with a Tian probe between",
                "    (VTO, voltage source OGD -> OG; ITO, current source into OG);",
                "  XMA's gate moved from VR to the new net VRA, with a voltage source VTA VR -> VRA.",
                "Every added source is dc 0, so the operating point is the design's. CC, RZ and the",
                "wire load stay on OG.", ""]))

    deck = sdir / "loop.sp"
    pre = "v.xdut.xvi."
    runs = [("loop_gate_v.raw", {pre + "vtp": 1}), ("loop_gate_i.raw", {"i.xdut.xvi.itp": 1}),
            ("loop_out_v.raw", {pre + "vto": 1}), ("loop_out_i.raw", {"i.xdut.xvi.ito": 1}),
            ("loop_ota.raw", {pre + "vta": 1})]
    lets = [("og", "v(XDUT.XVI.OG)"), ("ogp", "v(XDUT.XVI.OGP)"), ("ogd", "v(XDUT.XVI.OGD)"),
            ("vra", "v(XDUT.XVI.VRA)"), ("vref", "v(XDUT.VREF)"), ("vr", "v(XDUT.XVI.VR)"),
            ("vddi", "v(XDUT.VDDI)"), ("vbp", "v(XDUT.VBP)"),
            ("ivtp", "i(v.xdut.xvi.vtp)"), ("ivto", "i(v.xdut.xvi.vto)")]
    op_echo = [("rel_op", "v(XDUT.REL)"), ("ia_op", "i(Vma)"), ("og_op", "v(XDUT.XVI.OG)"),
               ("ota_margin_hi_v", "v(XDUT.XVI.TAIL) - v(XDUT.XVI.OG)"),
               ("vref_op", "v(XDUT.VREF)"), ("vr_op", "v(XDUT.XVI.VR)"), ("vddi_op", "v(XDUT.VDDI)")]
    write_deck(deck, "loop: V-to-I loop gain, Tian probes (deck written by benches/loop.py)",
               [header, probed, ROOT / "ip" / "narrowbias.spice", ROOT / "benches" / "nb_harness.inc"],
               "150u",
               new_nets=[("v(XDUT.XVI.OGP)", "v(XDUT.XVI.OG)"), ("v(XDUT.XVI.OGD)", "v(XDUT.XVI.OG)"),
                         ("v(XDUT.XVI.VRA)", "v(XDUT.XVI.VR)")],
               op_echo=op_echo, ac_runs=[(sdir / r, m) for r, m in runs], lets=lets,
               marker="loop_deck_done")

    vals = run_ngspice(deck, sdir / "loop.log", "loop_deck_done")
    need(vals, ["rel_tran", "ia_tran", "vdd_tran"] + [n for n, _ in op_echo])
    vdd = vals["vdd_tran"]
    loopdev = 100 * abs(vals["ia_op"] - vals["ia_tran"]) / abs(vals["ia_op"])
    print(f"rel_tran = {vals['rel_tran']:.4g}")
    print(f"rel_op = {vals['rel_op']:.4g}")
    print(f"iout_a_op_ua = {1e6 * vals['ia_op']:.5g}")
    print(f"loop_vs_tran_pct = {loopdev:.3g}")
    print(f"ota_margin_lo_v = {vals['og_op']:.4g}")
    print(f"ota_margin_hi_v = {vals['ota_margin_hi_v']:.4g}")
    if not vals["rel_tran"] > 0.9 * vdd:
        raise BenchError("latch not released at the end of the transient")
    if not vals["rel_op"] > 0.9 * vdd:
        raise BenchError("latch not released in the .op")
    if not loopdev < 2.0:
        raise BenchError(f".op current differs from the transient's by {loopdev:.3g}% (limit 2%)")
    check_op_repeat(vals, ["rel_op", "ia_op", "og_op"])

    names = [n for n, _ in lets]
    acs = {}
    for raw, _ in runs:
        f, acs[raw] = read_ac(sdir / raw, names)
        if "f" in acs and (len(f) != len(acs["f"]) or np.any(f != acs["f"])):
            raise BenchError("the .ac runs have different frequency points")
        acs["f"] = f
    f = acs["f"]
    gv, gi = acs["loop_gate_v.raw"], acs["loop_gate_i.raw"]
    ov, oi = acs["loop_out_v.raw"], acs["loop_out_i.raw"]
    av = acs["loop_ota.raw"]
    t_gate = middlebrook(gv["og"], gv["ogp"], gi["ivtp"])
    t_out = middlebrook(ov["ogd"], ov["og"], oi["ivto"])
    mg, mo = margins(f, t_gate), margins(f, t_out)

    # OTA gain: VTA's run plus k times the gate probe's voltage run, with k such that the gate line
    # OGP stays still; at the lowest frequency.
    k = -av["ogp"][0] / gv["ogp"][0]
    og_s = av["og"][0] + k * gv["og"][0]
    vid_s = (av["vra"][0] - av["vref"][0]) + k * (gv["vra"][0] - gv["vref"][0])
    a_ota = og_s / vid_s
    if not (np.real(a_ota) > 0 and abs(np.angle(a_ota, deg=True)) < DC_PHASE_TOL_DEG):
        raise BenchError(f"OTA gain {a_ota:.4g} is not positive real (VR up must lift OG)")

    write_curve(sdir / "loop_gain.csv", f, {"gate": t_gate, "otaout": t_out})
    print(f"a0_db = {mg['a0_db']:.4g}")
    print(f"a0_otaout_db = {mo['a0_db']:.4g}")
    print(f"ota_a0_db = {20 * np.log10(abs(a_ota)):.4g}")
    print(f"ugf_hz = {mg['ugf_hz']:.4g}")
    print(f"ugf_otaout_hz = {mo['ugf_hz']:.4g}")
    for tag, m in (("", mg), ("_otaout", mo)):
        if m["gm_db"] is not None:
            print(f"gm{tag}_db = {m['gm_db']:.4g}")
        else:
            print(f"note: probe{tag or '_gate'}: the phase stays above -180 deg over the band, "
                  "no gain-margin point")
    print(f"unity_crossings = {mg['n_crossings']}")
    print(f"unity_crossings_otaout = {mo['n_crossings']}")
    print(f"pm_gate_deg = {mg['pm_deg']:.4g}")
    print(f"pm_otaout_deg = {mo['pm_deg']:.4g}")
    print(f"pm_deg = {min(mg['pm_deg'], mo['pm_deg']):.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as exc:
        print(f"bench check failed: {exc}")
        sys.exit(1)
