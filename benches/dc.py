"""dc: settled output currents at code 8, and the 2T's current balance (command bench).

A transient from power-down through the kick gives the settled state, nbsim's two-pass .op in run
the currents at 0.8 V on the next stage and at 0.5 and 1.2 V on a bench source. M2 and the M1 units
are found in nb_ref2t by their terminals and model, so that an extracted ref2t is read the same way;
at sf, 0 C M2 carries 34 fA, so the balance and the power-down VREP are refined at a tighter abstol.
"""

from pathlib import Path

import nbsim
from nbsim import figure, value, last_values



def ref2t_devices(netlist: str) -> tuple[list, list]:
    """Instance names of M2 (lvt, between VREF and VDDI) and the M1 units (pfet, VREF to VSS, well on
    VW, the follower's copy of VREF) in the nb_ref2t subcircuit of a netlist."""
    cards = []
    for line in Path(netlist).read_text().splitlines():
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        else:
            cards.append(line)
    inside, m2, m1 = False, [], []
    for card in cards:
        words = card.split()
        if not words:
            continue
        key = words[0].lower()
        if key == ".subckt":
            inside = words[1].lower() == "nb_ref2t"
        elif key == ".ends":
            inside = False
        elif inside and key.startswith("x"):
            model = next((w.lower() for w in words if w.lower().startswith("sky130_fd_pr__")), "")
            nodes = [w.lower() for w in words[1:5]]
            channel = {nodes[0], nodes[2]}
            if model == "sky130_fd_pr__pfet_01v8_lvt" and channel == {"vref", "vddi"}:
                m2.append(key)
            elif model == "sky130_fd_pr__pfet_01v8" and channel == {"vref", "vss"} and nodes[3] == "vw":
                m1.append(key)
    if not m2 or not m1:
        raise nbsim.SimError(f"nb_ref2t in {netlist}: found {len(m2)} M2 and {len(m1)} M1 devices")
    return m2, m1


def drain_current(name: str, model: str) -> str:
    return f"@m.xdut.xref.{name}.m{model}[id]"


# The 2T carries 34 fA at sf, 0 C: at the deck's abstol of 1e-16 A, each of the tens of devices on
# VREF (the drawn array's dummies among them) may leave 0.1 fA of error, a few percent of it. The
# balance and the power-down VREP are refined from converged points at this tolerance; a transient
# does not converge at it.
FINE_ABSTOL = 1e-18
ABSTOL = 1e-16  # the project's, restored for the output sweep
VOUT_STEP = 0.025

bench = nbsim.Bench("dc")
m2_names, m1_names = ref2t_devices(bench.netlist)
probes = ([drain_current(n, "sky130_fd_pr__pfet_01v8_lvt") for n in m2_names]
          + [drain_current(n, "sky130_fd_pr__pfet_01v8") for n in m1_names])
vdd = bench.vdd
try:
    tran = bench.settle({"t_on": "5u"})
    rel_tran = value(tran, "v(xdut.rel)")
    ia_tran = value(tran, "i(vma)")
    figure("rel_tran", rel_tran)
    # alter, not alterparam and reset: each .op starts from the one before (a reset .op at 0.5 V did
    # not converge at ss_cold with the kick extracted)
    smu = ("alter rpa = 1e12\nalter rpb = 1e12\nalter rsma = 1\nalter rsmb = 1\nalter vsmu dc = 0.5\n"
           "op\nwrite $RAW2\nalter vsmu dc = 1.2\nop\nwrite $RAW3\n"
           "alter vsmu dc = 0.8\nalter rsma = 1e12\nalter rsmb = 1e12\nalter rpa = 1\nalter rpb = 1\n"
           f"save all {' '.join(probes)}\noption abstol={FINE_ABSTOL:g}\nop\nwrite $RAW4\n"
           # both outputs on the bench source from 0 to the supply, for the datasheet's curve
           f"option abstol={ABSTOL:g}\nalter rsma = 1\nalter rsmb = 1\nalter rpa = 1e12\nalter rpb = 1e12\n"
           f"dc vsmu 0 {vdd:.4g} {VOUT_STEP:g}\nwrite $RAW5")
    run, lo, hi, balance, vsweep = bench.op({"en_dc": 1}, last_values(tran), analyses=smu)
    pd_control = f"{nbsim.OP_OPTIONS}\noption abstol={FINE_ABSTOL:g}\nop\nwrite $RAW"
    try:
        _, (pd,) = bench.run("op_pd", bench.circuit({"t_on": "5u"}), pd_control,
                             nodesets={n: float(tran[n][0]) for n in nbsim.STATE_NETS})
    except nbsim.SimError:
        # seeded from every net of nbsim's power-down state instead (sf_cold with the replica's
        # well buffer and its bootstrap capacitor)
        down = bench.powerdown_state("op_pd_seed", {"t_on": "5u"}, None, None, "")
        _, (pd,) = bench.run("op_pd_reseeded", bench.circuit({"t_on": "5u"}), pd_control,
                             nodesets=down)
    vrep_kicked = value(pd, "v(xdut.vrep)")
except nbsim.SimError as exc:
    nbsim.fail(str(exc))

rel = {k: value(p, "v(xdut.rel)") for k, p in (("op", run), ("smu_lo", lo), ("smu_hi", hi))}
ia, ib = value(run, "i(vma)"), value(run, "i(vmb)")
va, vb = value(run, "v(iouta)"), value(run, "v(ioutb)")
og, tail = value(run, "v(xdut.xvi.og)"), value(run, "v(xdut.xvi.tail)")
loopdev = 100 * abs(ia - ia_tran) / abs(ia)
figure("rel_op", rel["op"])
figure("rel_smu_lo", rel["smu_lo"])
figure("rel_smu_hi", rel["smu_hi"])
figure("v_iouta", va)
figure("v_ioutb", vb)
figure("v_smu_lo", value(lo, "v(iouta)"))
figure("v_smu_hi", value(hi, "v(iouta)"))
figure("ota_margin_lo_v", og)
figure("ota_margin_hi_v", tail - og)
figure("loop_vs_tran_pct", loopdev)
i_m2 = sum(abs(value(balance, f"i({p.lower()})")) for p in probes[:len(m2_names)])
i_m1 = sum(abs(value(balance, f"i({p.lower()})")) for p in probes[len(m2_names):])
figure("i_m1_vs_m2_pct", 100 * (i_m1 / i_m2 - 1))
figure("i_m2_pa", 1e12 * i_m2)
figure("rel_balance", value(balance, "v(xdut.rel)"))

rel["vout_sweep"] = float(vsweep["v(xdut.rel)"].real.min())
figure("rel_vout_sweep", rel["vout_sweep"])
released = rel_tran > 0.9 * vdd and all(r > 0.9 * vdd for r in rel.values())
if not released:
    nbsim.fail("the release latch is not high in every run (see rel_*)")
if value(balance, "v(xdut.rel)") < 0.9 * vdd or abs(value(balance, "i(vma)") - ia) > 1e-3 * abs(ia):
    nbsim.fail("the .op with the 2T's device currents is not the run .op")
if loopdev >= 2:
    nbsim.fail("the .op's current differs from the transient's by 2% or more")
if abs(va - 0.8) >= 0.02 or abs(vb - 0.8) >= 0.02:
    nbsim.fail("the next stage did not hold the outputs within 20 mV of 0.8 V")
currents = [1e6 * x for x in (ia, ib, value(lo, "i(vma)"), value(lo, "i(vmb)"),
                              value(hi, "i(vma)"), value(hi, "i(vmb)"))]
figure("iout_a_ua", currents[0])
figure("iout_b_ua", currents[1])
figure("iout_lo_ua", min(currents))
figure("iout_hi_ua", max(currents))
figure("leak_share_pct", 100 * abs(1 - i_m1 / i_m2))
figure("vref_vs_vrep_pct", 100 * (value(balance, "v(xdut.vref)") - vrep_kicked) / vrep_kicked)
