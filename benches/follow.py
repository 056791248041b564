#!/usr/bin/env python3
"""follow: stability of the kick's follower loop in nb_kick (command bench).

The follower is a five-transistor buffer (XFA/XFB lvt pair, XFT tail, XFLA/XFLB nfet load) whose
output BO reaches VREF through the switch XSO and whose sense input SB reads VREF through XSS: the
loop is BO -> XSO -> VREF (2 pF MIM, the main 2T, M1's n-well, the V-to-I OTA's input) -> XSS ->
SB -> XFB's gate -> BO. It acts only during the kick, so the bench holds the circuit in kick.

Holding the kick (probed copy only): the latch's SET input (the gates of XLB2 and XLB4) is tied to
VSS in place of the net SET, so release never comes; EN rising still resets the latch into kick, as
it does in the design. The .op then has the follower, its bias, the start current and the timers as
they are during a long kick: the follower drives the real VREF load.

Two single-point breaks, each a valid loop gain of the same closed loop; the figure is the worse:
  sense probe (VTF, ITF): at XFB's gate (SB to the new net SBP). Breaks the follower's loop; XSS's
    channel and junctions stay on SB, on the driver side.
  output probe (VTB, ITB): between the buffer's output devices (XFB, XFX and XFLB drains, new net
    BOD) and BO. XSO and its junctions stay on BO, on the load side.
XFX, the auto-zero's nulling input, sits during the kick with its gate on H, which XSH ties to VREF:
a second sense input in parallel with XFB. The copy moves its gate to SBP and its drain to BOD with
XFB's, so that both probes break every path of the loop (in kick SB and H both sit on VREF).
Neither breaks the V-to-I loop (closed, in kick, with the start current on); it loads VREF through
XMB's gate capacitance and is part of the plant. The comparator copies (XFD1N, XFD2N) read FA and
do not feed back.

Steps (decks and operating point by benches/nbsim.py): the probed copy of $SIGNOFF_NETLIST is
written into $SIGNOFF_DIR (the copy says what changed at its top; all probe sources are dc 0); a
transient on it from power-down (EN rises at 5 us, as in the dc bench) to 100 us; nbsim's two-pass
.op with EN high from the transient's last point, optran off; the latch must hold kick (REL low in
the transient and the .op, KICK high in the .op), VREF must sit within 5 mV of VREP (the follower
in regulation) and the .op's output current must agree with the transient's within 2%; four .ac
runs in the same deck, then the .op again, which must repeat the first.
Prints follow_pm_deg (the smaller of the two probes' margins), follow_pm_sense_deg,
follow_pm_out_deg, follow_ugf_hz (sense probe), follow_ugf_out_hz, follow_a0_db, gain margins.
Any failed simulation or check prints "bench check failed" and no figure, and exits non-zero.
"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import nbsim  # noqa: E402
from loop import (check_op_repeat, loop_gains, margins, print_margins,  # noqa: E402
                  probe_netlist, run_probed, write_curve)
from nbsim import SimError, value  # noqa: E402

# VREF must sit this close to VREP in the .op for the follower to be in regulation.
VREF_VREP_TOL_V = 5e-3


def main():
    bench = nbsim.Bench("follow")
    netlist = pathlib.Path(bench.netlist)
    probed = bench.dir / "follow_probed_cells.spice"
    probed.write_text(probe_netlist(
        netlist.read_text(), "nb_kick",
        edits=[("SET", (2,), "SET", "VSS"),                                 # XLB2, XLB4
               ("SB", (1, 3), "BO", "BOD"), ("SB", (2,), "SB", "SBP"),      # XFB
               ("FA", (1, 3), "BO", "BOD"),                                 # XFLB
               ("H", (1, 3), "BO", "BOD"), ("H", (2,), "H", "SBP")],        # XFX
        extra=["* Probes of the follow bench (all dc 0): sense probe SB -> SBP, output probe BOD -> BO.",
               "VTF SBP SB dc 0 ac 0", "ITF VSS SBP dc 0 ac 0",
               "VTB BO BOD dc 0 ac 0", "ITB VSS BO dc 0 ac 0"],
        header=["Probed copy of the design's netlist, made by benches/follow.py for the follow bench",
                f"from {netlist}; it is a bench copy, not the design. The only changes, all in nb_kick:",
                "  the gates of XLB2 and XLB4 (the latch's SET input) moved from SET to VSS, so the",
                "    latch never releases and the circuit stays in kick (SET is left driving nothing);",
                "  XFB's gate moved from SB to the new net SBP, with a Tian probe between (VTF, voltage",
                "    source SB -> SBP; ITF, current source into SBP);",
                "  XFB's and XFLB's drains moved from BO to the new net BOD, with a Tian probe between",
                "    (VTB, voltage source BOD -> BO; ITB, current source into BO);",
                "  XFX's gate moved from H to SBP and its drain from BO to BOD (in kick H sits on VREF",
                "    through XSH, so XFX is a second sense input beside XFB; both probes then break",
                "    every path of the loop).",
                "Every added source is dc 0.", ""]))

    src = ["v.xdut.xkick.vtf", "i.xdut.xkick.itf", "v.xdut.xkick.vtb", "i.xdut.xkick.itb"]
    runs = [{s: 1} for s in src]
    lets = [("sb", "v(xdut.xkick.sb)"), ("sbp", "v(xdut.xkick.sbp)"), ("bo", "v(xdut.xkick.bo)"),
            ("bod", "v(xdut.xkick.bod)"), ("vref", "v(xdut.vref)"),
            ("ivtf", "i(v.xdut.xkick.vtf)"), ("ivtb", "i(v.xdut.xkick.vtb)")]
    tran, op, acs, op2 = run_probed(bench, probed, runs, src, lets, "100u", release=False)

    vdd = bench.vdd
    rel_tran, ia_tran = value(tran, "v(xdut.rel)"), value(tran, "i(vma)")
    rel_op, ia_op = value(op, "v(xdut.rel)"), value(op, "i(vma)")
    kick_op, vddi = value(op, "v(xdut.xkick.kick)"), value(op, "v(xdut.vddi)")
    vref, vrep = value(op, "v(xdut.vref)"), value(op, "v(xdut.vrep)")
    loopdev = 100 * abs(ia_op - ia_tran) / abs(ia_op)
    print(f"rel_tran = {rel_tran:.4g}")
    print(f"rel_op = {rel_op:.4g}")
    print(f"kick_op = {kick_op:.4g}")
    print(f"vref_minus_vrep_mv = {1e3 * (vref - vrep):.4g}")
    print(f"vref_op_vs_tran_mv = {1e3 * (vref - value(tran, 'v(xdut.vref)')):.4g}")
    print(f"iout_a_op_ua = {1e6 * ia_op:.5g}")
    print(f"loop_vs_tran_pct = {loopdev:.3g}")
    print(f"follower_out_v = {value(op, 'v(xdut.xkick.bo)'):.4g}")
    print(f"follower_tail_vsd_v = {vddi - value(op, 'v(xdut.xkick.ftail)'):.4g}")
    if not rel_tran < 0.1 * vdd:
        raise SimError("latch released in the transient: the kick is not held")
    if not (rel_op < 0.1 * vdd and kick_op > 0.9 * vddi):
        raise SimError("the .op is not in kick (REL low, KICK high)")
    if not abs(vref - vrep) < VREF_VREP_TOL_V:
        raise SimError(f"VREF is {1e3 * (vref - vrep):.3g} mV from VREP in the .op: "
                         "follower not in regulation")
    if not loopdev < 2.0:
        raise SimError(f".op current differs from the transient's by {loopdev:.3g}% (limit 2%)")
    check_op_repeat(op, op2, [("v(xdut.rel)", 0.01), ("i(vma)", 1e-3 * abs(ia_op)),
                              ("v(xdut.vref)", 1e-4), ("v(xdut.xkick.bo)", 1e-3)])

    names = [n for n, _ in lets]
    f, _, ts = loop_gains(acs, names, {"sense": (0, 1, "sb", "sbp", "ivtf"),
                                       "out": (2, 3, "bod", "bo", "ivtb")})
    ms = {tag: margins(f, t) for tag, t in ts.items()}
    write_curve(bench.dir / "follow_gain.csv", f, ts)
    print_margins("follow_", {"sense": "", "out": "_out"}, ms)
    print(f"follow_pm_deg = {min(m['pm_deg'] for m in ms.values()):.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SimError as exc:
        print(f"bench check failed: {exc}")
        sys.exit(1)
