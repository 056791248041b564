#!/usr/bin/env python3
"""loop: stability of the V-to-I feedback loop of nb_vtoi (command bench).

The loop: OTA output OG -> Mp's gate -> Mp's drain VR (into R) -> OTA input (XMA's gate) -> OG.
It is measured with a Tian probe (Middlebrook's double injection) at Mp's gate, in the settled
run state (EN high, latch released).

What the probe breaks: only the path from OG into Mp's gate. Everything else stays closed and is
part of the loop's plant:
  - Mc's gate stays on OG, so the self-bias loop OG -> Mc -> IIN -> mirror -> VBP -> OTA tail ->
    OG is closed in both injections (it is a local loop seen by the probe, not broken by it);
  - the Miller capacitor CC and RZ (OG to VR) stay in place, so the feedforward OG -> CC -> VR is
    closed too; the probe sits on the load side of OG, after CC's node.
Mp's own gate capacitance (Cgs, Cgd) loads the probe's load side, as it loads OG in the real loop.

Steps (one ngspice deck, run once per corner and sample):
  1. the design's netlist ($SIGNOFF_NETLIST) is copied into $SIGNOFF_DIR with the probe inserted:
     XMP's gate is renamed to a new net OGP, a voltage source (dc 0) runs from OG to OGP and a
     current source (dc 0) injects into OGP; nothing else changes, and the copy says so at its top;
  2. a transient from power-down through the kick (EN rises at 5 us, as in the dc bench) to 150 us;
  3. nodesets from its end, optran off (a failed operating point fails), an .op in run; the latch
     must have released (REL high) in the transient and in the .op, and the .op's output current
     must agree with the transient's end within 2%;
  4. two .ac runs, voltage injection then current injection, written to raw files;
  5. T = (Tv Ti - 1) / (Tv + Ti + 2) (Middlebrook), with Tv = -v(OG)/v(OGP) from the voltage run
     and Ti = -i_return/i_forward from the current run.
Prints pm_deg, ugf_hz, gm_db (gain margin; absent when the phase never reaches -180 deg in the
swept band, which is then printed as gm_note), a0_db (|T| at the lowest frequency) and ota_a0_db
(the OTA's own gain from VR - VREF to OG at the lowest frequency, in place, loop broken).
Any failed simulation or check prints "bench check failed" and no figure, and exits non-zero.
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

# .ac sweep: from well below the loop's dominant pole to far above its unity-gain frequency.
AC_SWEEP = "dec 20 0.01 1e9"
# The loop gain at the lowest frequency must be near-real and positive (negative feedback):
# a phase beyond this at the sweep's start means the probe is in the wrong sense or the op is wrong.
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
    """Return a copy of the netlist with pins of devices in `cell` renamed and cards added.

    edits: list of (device, pin_index, old_net, new_net): token pin_index (1 = first node) of the
    device card named `device` in subckt `cell` must be old_net, and becomes new_net. Each device
    must occur exactly once in the cell. extra: cards added just before the cell's .ends.
    header: comment lines put at the top of the copy.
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


def run_ngspice(deck, log, marker):
    """Run a deck in batch mode; return the echoed `name = value` pairs. Fails on any error."""
    proc = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                          cwd=str(deck.parent))
    log.write_text(proc.stdout + "\n---- stderr ----\n" + proc.stderr)
    text = proc.stdout + proc.stderr
    if proc.returncode != 0:
        raise BenchError(f"ngspice exited with {proc.returncode} (see {log})")
    bad = [ln for ln in text.splitlines()
           if re.search(r"\berror\b|timestep too small|singular matrix|no convergence|"
                        r"gmin stepping failed|source stepping failed", ln, re.I)
           and "simulation(s) aborted" not in ln]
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
    try:
        plots = read_raw(path)
    except RawFileError as exc:
        raise BenchError(str(exc)) from exc
    acs = [p for p in plots if p.flags == "complex"]
    if len(acs) != 1:
        raise BenchError(f"{path}: expected one complex (.ac) plot, found {len(acs)}")
    p = acs[0]
    f = np.real(p.scale)
    vecs = {}
    for n in names:
        # ngspice writes a `let` vector under its type: v(name) or i(name).
        hits = [k for k in (n, f"v({n})", f"i({n})") if k in p.names]
        if len(hits) != 1:
            raise BenchError(f"{path}: vector {n} not found once; has {p.names}")
        vecs[n] = np.asarray(p[hits[0]], dtype=complex)
    for n, v in vecs.items():
        if not np.all(np.isfinite(v)):
            raise BenchError(f"{path}: {n} has NaN or inf")
    return f, vecs


# ---- loop-gain arithmetic ----------------------------------------------------------------------------

def middlebrook(v_drv, v_load, i_probe):
    """Loop gain from the two injections of a series probe.

    Probe: V source from the driver side (node a) to the load side (node b) of the break,
    v(b) - v(a) = Vi; I source injecting 1 into b.
      voltage run (Vi = 1, Ii = 0): v_drv = v(a), v_load = v(b)     -> Tv = -v(a)/v(b)
      current run (Vi = 0, Ii = 1): i_probe = current through the V source from b to a
        (ngspice's i(V) for "V b a"); the return current from the driver is i_r = -i_probe,
        the forward current into the load is i_f = 1 + i_r          -> Ti = -i_r / i_f
    T = (Tv Ti - 1) / (Tv + Ti + 2); positive real at low frequency for negative feedback.
    """
    tv = -v_drv / v_load
    i_r = -i_probe
    ti = -i_r / (1.0 + i_r)
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def margins(f, t):
    """Phase margin, unity-gain frequency, gain margin and low-frequency gain of a loop gain T(f).

    Phase is unwrapped from the lowest frequency, where T must be near-real and positive. Every
    unity-gain crossing is found (log-linear interpolation); the phase margin is the smallest over
    them, and ugf_hz is that crossing's frequency. The gain margin is -|T| in dB at the first
    frequency where the phase reaches -180 deg after the last unity-gain crossing... taken over all
    -180 deg crossings, the smallest margin. Raises BenchError where a figure cannot be had.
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
    lf = np.log10(f)
    pms = []
    for k in np.nonzero((mag_db[:-1] > 0) != (mag_db[1:] > 0))[0]:
        x = mag_db[k] / (mag_db[k] - mag_db[k + 1])
        fu = 10 ** (lf[k] + x * (lf[k + 1] - lf[k]))
        pu = ph[k] + x * (ph[k + 1] - ph[k])
        pms.append((180.0 + pu, fu))
    if not pms:
        raise BenchError("|T| does not cross 0 dB inside the swept band")
    if mag_db[-1] > 0:
        raise BenchError("|T| is above 0 dB at the top of the swept band")
    pm, fu = min(pms)
    gms = []
    for k in np.nonzero(((ph[:-1] + 180) > 0) != ((ph[1:] + 180) > 0))[0]:
        x = (ph[k] + 180) / (ph[k] - ph[k + 1])
        g = mag_db[k] + x * (mag_db[k + 1] - mag_db[k])
        gms.append(-g)
    gm = min(gms) if gms else None
    return {"pm_deg": pm, "ugf_hz": fu, "gm_db": gm, "a0_db": mag_db[0],
            "n_crossings": len(pms)}


# ---- the deck ----------------------------------------------------------------------------------------

# Nodes the harness nodesets (dc bench pattern [L4]); their end-of-transient values become the
# nodesets of the .op. Each is (ngspice vector, harness parameter).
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


def tran_and_nodesets(tstop, extra_nodesets):
    """Control lines: transient from power-down, then nodesets from its end and EN held high.

    extra_nodesets: (vector, parameter) pairs the bench adds for its probe's new nets.
    """
    nodes = NODESET_NODES + extra_nodesets
    vecs = " ".join(v for v, _ in nodes)
    lines = [
        f"save {vecs} i(Vma) i(Vmb) v(vsup)",
        f"tran 0.1u {tstop}",
        "let n = length(time) - 1",
        "let x = v(XDUT.REL)[n]",
        "echo rel_tran = $&x",
        "let x = i(Vma)[n]",
        "echo ia_tran = $&x",
        "set ia_tran = $&x",
        "let x = v(vsup)[n]",
        "echo vdd_tran = $&x",
        "let x = v(XDUT.VREF)[n]",
        "echo vref_tran = $&x",
    ]
    for vec, par in nodes:
        lines += [f"let x = {vec}[n]", f"alterparam {par} = $&x"]
    lines += ["alterparam en_dc = 1"]
    return lines


def ac_pair(dcheck, raw_v, raw_i, lets, vsrc, isrc):
    """Control lines: voltage-injection .ac, then current-injection .ac, each written to a raw file.

    The probe sources take their ac magnitudes from the parameters tian_v and tian_i; each run
    re-reads them (alterparam, reset) and repeats the .op with optran off before its .ac.
    """
    out = []
    for tv, ti, raw in ((1, 0, raw_v), (0, 1, raw_i)):
        out += [f"alterparam tian_v = {tv}", f"alterparam tian_i = {ti}", "reset",
                "optran 1 1 1 0 0 0", f"ac {AC_SWEEP}"]
        out += [f"let {name} = {expr}" for name, expr in lets]
        out += [f"write {raw} {' '.join(name for name, _ in lets)}"]
    return out


def main():
    sdir = pathlib.Path(env("SIGNOFF_DIR"))
    header = env("SIGNOFF_HEADER")
    netlist = pathlib.Path(env("SIGNOFF_NETLIST"))
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    sdir.mkdir(parents=True, exist_ok=True)

    probed = sdir / "loop_probed_cells.spice"
    probed.write_text(probe_netlist(
        netlist.read_text(), "nb_vtoi",
        edits=[("XMP", 2, "OG", "OGP")],
        extra=["* Tian probe (bench loop): series source OG -> OGP (dc 0), injection into OGP (dc 0).",
               "VTP OGP OG dc 0 ac {tian_v}",
               "ITP VSS OGP dc 0 ac {tian_i}"],
        header=["Probed copy of the design's netlist for the loop bench (bench copy, not the design).",
                f"Made from {netlist} by benches/loop.py. The only change: in nb_vtoi, XMP's gate is",
                "renamed from OG to the new net OGP, and a Tian probe is added between them (VTP, a",
                "voltage source from OG to OGP, dc 0; ITP, a current source into OGP, dc 0). Both have",
                "zero dc value, so the operating point is the design's. Mc's gate, CC and the wire load",
                "stay on OG.", ""]))

    deck = sdir / "loop.sp"
    raw_v, raw_i = sdir / "loop_v.raw", sdir / "loop_i.raw"
    lets = [("og", "v(XDUT.XVI.OG)"), ("ogp", "v(XDUT.XVI.OGP)"), ("ip", "i(v.xdut.xvi.vtp)"),
            ("vr", "v(XDUT.XVI.VR)"), ("vref", "v(XDUT.VREF)")]
    ctl = ["set num_threads=1"]
    ctl += tran_and_nodesets("150u", [("v(XDUT.XVI.OG)", "ns_ogp")])
    ctl += [
        "reset",
        "optran 1 1 1 0 0 0",
        "op",
        "let x = v(XDUT.REL)",
        "echo rel_op = $&x",
        "let x = i(Vma)",
        "echo ia_op = $&x",
        "let x = v(XDUT.XVI.OG)",
        "echo og_op = $&x",
        "let x = v(XDUT.XVI.TAIL) - v(XDUT.XVI.OG)",
        "echo ota_margin_hi_v = $&x",
        "let x = v(XDUT.XVI.VR) - v(XDUT.VREF)",
        "echo vr_minus_vref_v = $&x",
        "let x = v(XDUT.VREF)",
        "echo vref_op = $&x",
    ]
    ctl += ac_pair(None, raw_v, raw_i, lets, "VTP", "ITP")
    ctl += ["echo loop_deck_done"]
    deck.write_text("\n".join([
        "* loop: V-to-I loop gain, Tian probe at Mp's gate (deck written by benches/loop.py)",
        f".include {header}",
        f".include {probed}",
        f".include {ROOT / 'ip' / 'narrowbias.spice'}",
        f".include {ROOT / 'benches' / 'nb_harness.inc'}",
        ".param tian_v=0 tian_i=0 ns_ogp=0",
        ".nodeset v(XDUT.XVI.OGP)={ns_ogp}",
        ".control", *ctl, ".endc", ".end", ""]))

    vals = run_ngspice(deck, sdir / "loop.log", "loop_deck_done")
    need = ["rel_tran", "ia_tran", "vdd_tran", "rel_op", "ia_op", "og_op", "ota_margin_hi_v"]
    miss = [k for k in need if k not in vals]
    if miss:
        raise BenchError(f"deck printed no {', '.join(miss)}")
    vdd = vals["vdd_tran"]
    loopdev = 100 * abs(vals["ia_op"] - vals["ia_tran"]) / abs(vals["ia_op"])
    print(f"corner = {corner}" if False else f"rel_tran = {vals['rel_tran']:.4g}")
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

    f, vv = read_ac(raw_v, [n for n, _ in lets])
    f2, vi = read_ac(raw_i, [n for n, _ in lets])
    if len(f) != len(f2) or np.any(f != f2):
        raise BenchError("the two .ac runs have different frequency points")
    t = middlebrook(vv["og"], vv["ogp"], vi["ip"])
    m = margins(f, t)
    # OTA's own gain, in place with the loop broken: OG over (VR - VREF), voltage-injection run.
    a_ota = vv["og"][0] / (vv["vr"][0] - vv["vref"][0])
    print(f"ugf_hz = {m['ugf_hz']:.4g}")
    print(f"a0_db = {m['a0_db']:.4g}")
    print(f"ota_a0_db = {20 * np.log10(abs(a_ota)):.4g}")
    if m["gm_db"] is not None:
        print(f"gm_db = {m['gm_db']:.4g}")
    else:
        print("gm_note: the phase of T stays above -180 deg over the sweep (no gain-margin point)")
    print(f"unity_crossings = {m['n_crossings']}")
    print(f"pm_deg = {m['pm_deg']:.4g}")
    write_curve(sdir / "loop_gain.csv", f, t)
    return 0


def write_curve(path, f, t):
    ph = np.degrees(np.unwrap(np.angle(t)))
    with open(path, "w") as fh:
        fh.write("freq_hz,mag_db,phase_deg\n")
        for a, b, c in zip(f, 20 * np.log10(np.abs(t)), ph):
            fh.write(f"{a:.6g},{b:.6g},{c:.6g}\n")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as exc:
        print(f"bench check failed: {exc}")
        sys.exit(1)
