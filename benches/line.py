"""line: box-method line sensitivity of output A over 1.6 to 1.98 V, outputs on their next stage at 0.8 V.

A transient from power-down at the corner's supply (EN rising at 5 us, 110 us; nbsim bounds its step
through the kick and checks the release) gives the settled state; then nbsim's two-pass .op in run
(op-to-transient fallback off) at the corner's supply from that state, and at each supply in SUPPLIES
from the nearest supply's .op. The latch must be released at every point, the outputs held within
20 mV of 0.8 V, and the .op at the corner's own supply within 2% of the transient's current [design
review L4].
Prints each point's current, the latch's lowest level, and ls_pct_per_v (box method: the span of the
current over its mean and over the supply span, in %/V).
"""

import nbsim
from nbsim import figure, value, last_values
from meas.metrics import box_ls_pct_per_v

SUPPLIES = (1.6, 1.7, 1.8, 1.9, 1.98)

bench = nbsim.Bench("line")
try:
    tran = bench.settle({"t_on": "5u"})
    state = last_values(tran)
    ia_tran = value(tran, "i(vma)")
    (own,) = bench.op({"en_dc": 1}, state, tag="op_corner")
    # Each supply's .op is seeded from the nearest one already found, walking out from the corner's
    # own supply: seeded from the 1.6 V transient, the 1.98 V .op failed at sf, 0 C (kick extracted).
    points, found = {}, {bench.vdd: own}
    for vdd in sorted(SUPPLIES, key=lambda v: abs(v - bench.vdd)):
        near = min(found, key=lambda v: abs(v - vdd))
        (run,) = bench.op({"en_dc": 1, "vdd": vdd}, last_values(found[near]), tag=f"op{vdd:g}")
        points[vdd] = found[vdd] = run
except nbsim.SimError as exc:
    nbsim.fail(str(exc))

ia = [value(points[v], "i(vma)") for v in SUPPLIES]
for vdd, i in zip(SUPPLIES, ia):
    figure(f"iout_a_{int(round(vdd * 100))}_ua", 1e6 * i)
rel_ok = all(value(points[v], "v(xdut.rel)") > 0.9 * v for v in SUPPLIES)
rel_min = min(value(points[v], "v(xdut.rel)") / v for v in SUPPLIES)
figure("rel_min_frac", rel_min)
vout = [value(points[v], p) for v in SUPPLIES for p in ("v(iouta)", "v(ioutb)")]
figure("v_out_min", min(vout))
figure("v_out_max", max(vout))
loopdev = 100 * abs(value(own, "i(vma)") - ia_tran) / abs(ia_tran)
figure("loop_vs_tran_pct", loopdev)
if not rel_ok or value(tran, "v(xdut.rel)") < 0.9 * bench.vdd:
    nbsim.fail("the release latch is not high at every supply")
if max(abs(v - 0.8) for v in vout) >= 0.02:
    nbsim.fail("the next stage did not hold the outputs within 20 mV of 0.8 V")
if loopdev >= 2:
    nbsim.fail("the .op's current differs from the transient's by 2% or more")
figure("ls_pct_per_v", box_ls_pct_per_v(SUPPLIES, ia))
