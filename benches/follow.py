#!/usr/bin/env python3
"""follow: phase margin of the kick's follower loop (command bench).

The follower drives VREF only during the kick, so a probed copy of the netlist holds the circuit in
kick (the latch's SET input tied to VSS) and breaks the loop at the sense input and at the buffer's
output with Tian probes; the figure is the worse of the two margins. XFX, the auto-zero's nulling
input, sits on VREF during the kick, so it moves with XFB and both probes break every path.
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
