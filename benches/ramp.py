"""ramp: start-up from a supply ramp with EN high [second review, case 1; review R5].

VDD (10 Ohm source), EN and the TRIM pins (1 kOhm each) ramp together from 0, as logic on the same
supply would drive them, in 1 us and, in a second transient, in 1 ms. The always-on replica starts from
zero; the kick's supply-rise detector holds the latch in kick and pulls VREP above its settled value
until about 1 to 2 ms after the ramp, then the kick lets go, and VREP and VREF fall to their settled
values with the 2T's own time constant (milliseconds at tt, seconds at the cold corners). Each run is
lengthened up to 3 s until the settling of output A from the start of the ramp is decided, against
nbsim's two-pass .op in run. t_settle_us is the 1 us ramp's; ramp_final_vs_op_pct compares each
transient's last point with the .op and prints the worse of the two ramps.
"""

import nbsim
from nbsim import figure, value

# The first run covers the supply-rise detector's tail (up to 2 ms) and the release after it. Every
# longer run starts again from zero and costs about as much as the first, whatever its length, so the
# lengths go from the settling at tt (tens of ms) straight to the seconds of the cold corners; the
# 1 ms ramp gives only its final current, so it goes straight to 3 s.
RAMPS = {1e-6: (3e-3, 30e-3, 3.0), 1e-3: (4e-3, 3.0)}
CODE = 8


def main():
    bench = nbsim.Bench("ramp")
    vdd = bench.vdd
    bits = nbsim.code_params(CODE)
    finals = {}
    for t_ramp, runs_allowed in RAMPS.items():
        ramp = nbsim.supply_ramp(t_ramp, bits) | {"Ven": f"Ven enp 0 pwl(0 0 {t_ramp:g} {{vdd}})"}
        harness = nbsim.harness_text(ramp)
        label = f"{t_ramp * 1e6:g}us"

        # No bounded-step window at the ramp's start: the supply-rise detector holds the kick for
        # 0.5 to 2 ms, and a release anywhere is rerun with the step bounded around it (nbsim). A
        # longer run takes the first run's step up to the first run's release and a window there:
        # at its own coarser step, RAMP fell up to 150 us earlier (ss_cold), out of the window.
        hints = {"spans": [], "guards": []}

        def transient(run, harness=harness, label=label, hints=hints):
            plot = bench.transient(f"ramp{label}_tran{run * 1e6:g}us", bits, run, [],
                                   t_max=run / 2000, t_step=10e-9, harness=harness,
                                   powerdown=False, **hints)
            if not hints["spans"] and bench.releases:
                hints["spans"] = [nbsim.release_span(ev.time) for ev in bench.releases]
                hints["guards"] = [(0.0, hints["spans"][-1][1], run / 2000)]
            return plot

        result = nbsim.until_decided(bench, runs_allowed, transient, dict(bits, en_dc=1),
                                     lambda p: 0.0)
        tran, op = result[0], result[1]
        ia_op, ia_end = value(op, "i(vma)"), value(tran, "i(vma)")
        finals[label] = 100 * (ia_end - ia_op) / abs(ia_op)
        figure(f"ramp_final_{label}_pct", finals[label])
        figure(f"run_{label}_us", 1e6 * result[2]["i(vma)"].run)
        if not bench.releases or value(tran, "v(xdut.rel)") <= 0.9 * vdd:
            nbsim.fail(f"the latch did not release after the {label} ramp")
        figure(f"t_release_{label}_us", 1e6 * bench.releases[-1].time)
        figure(f"released_by_timer_{label}", int(bench.releases[-1].by_timer))
        if label == "1us":
            first = result
    tran, op, settled, runs = first
    s = settled["i(vma)"]
    rel_tran, rel_op = value(tran, "v(xdut.rel)"), value(op, "v(xdut.rel)")
    va, vb = value(op, "v(iouta)"), value(op, "v(ioutb)")
    ia_op, ia_end = value(op, "i(vma)"), value(tran, "i(vma)")
    figure("rel_tran", rel_tran)
    figure("rel_op", rel_op)
    figure("v_iouta", va)
    figure("v_ioutb", vb)
    figure("iout_op_ua", 1e6 * ia_op)
    figure("run_us", 1e6 * s.run)
    figure("runs", runs)
    if rel_op <= 0.9 * vdd:
        nbsim.fail("the .op in run left the latch in kick")
    if abs(va - 0.8) >= 0.02 or abs(vb - 0.8) >= 0.02:
        nbsim.fail("the next stage did not hold the outputs within 20 mV of 0.8 V")
    figure("iout_final_ua", 1e6 * ia_end)
    figure("ramp_final_vs_op_pct", max(finals.values(), key=abs))
    if not s.entered:
        # at sf_cold output A comes down from above for seconds; the run length bounds it
        print("output A never entered the 1% band: t_settle_us is the run length (a lower bound)")
        figure("t_settle_us", 1e6 * s.run)
        return
    if not s.decided:
        print("output A outside the 1% band at the end of the run, or still moving away: "
              "t_settle_us is the run length (a lower bound)")
    figure("t_settle_us", 1e6 * s.time)


if __name__ == "__main__":
    try:
        main()
    except nbsim.SimError as exc:
        nbsim.fail(str(exc))
