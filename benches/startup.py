"""startup: start-up time from the EN rise to within 1% of the final current [O1, O2, L3].

EN rises once, at 5 us, from the settled power-down state (EN-low pulses in run are the glitch bench's).
The final currents come from nbsim's two-pass .op in run, and the run is lengthened until the settling
of both outputs is decided (meas.metrics.settle); undecided at the longest run, the run length is
printed as the figure, a lower bound. The trim code is the command's argument
(startup_code in the configuration, default 8), so that other targets run the bench at other codes.
"""

import sys

import nbsim
from nbsim import figure, value

T_ON = 5e-6
# Run lengths after the edge; the long ones serve `make nokick` and a design that misses. The first,
# all of it at the fine step, holds the release and the end of its hold: in the 92 startup runs of a
# whole sign-off run on commit 4d368e2 the hold ended by 30.3 us after the edge, and each run cut to
# 40 us after it still decided its settling, with the same figure as at 60 us.
RUNS = (45e-6, 300e-6, 1.5e-3, 4e-3, 40e-3, 400e-3, 3.0)
OUTPUTS = {"i(vma)": "t_settle_us", "i(vmb)": "t_settle_b_us"}


def main():
    code = nbsim.trim_code(sys.argv[1:])
    bench = nbsim.Bench("startup")
    vdd = bench.vdd
    bits = nbsim.code_params(code)
    params = dict(bits, t_on=T_ON)

    def transient(run):
        return bench.transient(f"tran{run * 1e6:g}us", params, T_ON + run, [T_ON],
                               t_max=run / 1000)

    tran, op, settled, runs = nbsim.until_decided(
        bench, RUNS, transient, dict(bits, en_dc=1), lambda p: nbsim.last_rise(p, "v(en)", vdd),
        outputs=tuple(OUTPUTS))
    t0 = nbsim.last_rise(tran, "v(en)", vdd)
    rel_tran, rel_op = value(tran, "v(xdut.rel)"), value(op, "v(xdut.rel)")
    va, vb = value(op, "v(iouta)"), value(op, "v(ioutb)")
    ia, ib = value(op, "i(vma)"), value(op, "i(vmb)")
    figure("trim_code", code)
    figure("rel_tran", rel_tran)
    figure("rel_op", rel_op)
    figure("v_iouta", va)
    figure("v_ioutb", vb)
    figure("iout_final_ua", 1e6 * ia)
    figure("iout_final_b_ua", 1e6 * ib)
    figure("loop_vs_tran_pct", 100 * abs(value(tran, "i(vma)") - ia) / abs(ia))
    figure("t_en_edge_us", 1e6 * t0)
    figure("run_after_edge_us", 1e6 * settled["i(vma)"].run)
    figure("runs", runs)
    last = [ev for ev in bench.releases if ev.time > t0]
    if last:
        figure("t_release_us", 1e6 * (last[-1].time - t0))
        figure("released_by_timer", int(last[-1].by_timer))

    if not (last and rel_tran > 0.9 * vdd and rel_op > 0.9 * vdd):
        nbsim.fail("the latch did not release after the EN rise, or is not released in the .op")
    if abs(va - 0.8) >= 0.02 or abs(vb - 0.8) >= 0.02:
        nbsim.fail("the next stage did not hold the outputs within 20 mV of 0.8 V")
    never = [name for name, s in settled.items() if not s.entered]
    if never:
        nbsim.fail(f"{', '.join(never)} never entered the 1% band after the edge")
    for output, name in OUTPUTS.items():
        s = settled[output]
        if not s.decided:
            print(f"{output} outside the 1% band at the end of the run, or still moving away: "
                  f"{name} is the run length (a lower bound)")
        figure(name, 1e6 * s.time)


if __name__ == "__main__":
    try:
        main()
    except nbsim.SimError as exc:
        nbsim.fail(str(exc))
