"""dc: settled output currents at the default code (8), from the power-down state.

1. A transient from power-down (EN rises at 5 us through 1 kOhm with a 10 ns edge) to 150 us, through
   the kick, with each output on its next stage at 0.8 V. The latch must have released (REL high),
   and nbsim's transient fails a release without its causes.
2. The operating point in run (EN held high), by nbsim's two-pass .op with ngspice's op-to-transient
   fallback off, from the transient's last point [design review L4]. The latch must be released in it
   and its output current within 2% of the transient's last value.
3. The same circuit with each output held at 0.5 and at 1.2 V by a bench source (1 Ohm).
Prints rel, the output voltages held, the OTA output's margins to its range [O3], and, only on a good
run, the figures iout_a_ua, iout_b_ua (next stage, 0.8 V), iout_lo_ua and iout_hi_ua (both outputs at
0.5, 0.8 and 1.2 V).
"""

import nbsim
from nbsim import figure, value, last_values

bench = nbsim.Bench("dc")
vdd = bench.vdd
try:
    tran = bench.settle({"t_on": "5u"})
    rel_tran = value(tran, "v(xdut.rel)")
    ia_tran = value(tran, "i(vma)")
    figure("rel_tran", rel_tran)
    smu = ("alterparam r_pair = 1e12\nalterparam r_smu = 1\nalterparam v_smu = 0.5\nreset\nop\n"
           "write $RAW2\nalterparam v_smu = 1.2\nreset\nop\nwrite $RAW3")
    run, lo, hi = bench.op({"en_dc": 1}, last_values(tran), analyses=smu)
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

released = rel_tran > 0.9 * vdd and all(r > 0.9 * vdd for r in rel.values())
if not released:
    nbsim.fail("the release latch is not high in every run (see rel_*)")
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
