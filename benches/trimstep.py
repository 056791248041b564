"""trimstep: start-up after TRIM moves from code 8 to 3 in power-down [second review, case 4].

The transient starts from the power-down operating point at code 8. The TRIM pins (1 kOhm, 10 ns
edges) move to code 3 at 5 us, and EN rises after the set-up time that the datasheet states
(T_SETUP), by which the always-on replica must have moved VREP to its code-3 value for the kick to
copy into VREF. trimstep_t_settle_us runs from the EN edge to within 1% of the code-3 final current
(nbsim's two-pass .op in run), the run lengthened until decided as in the startup bench. The set-up
time in seconds may be given as the command's argument (trimstep_setup in the configuration), so
that the one the slow corners need can be measured.
"""

import sys

import numpy as np

import nbsim
from nbsim import figure, value

T_TRIM = 5e-6
T_SETUP = 2.0  # the port contract's
RUNS = (300e-6, 1.5e-3, 4e-3)
CODE_FROM, CODE_TO = 8, 3


def setup_time(argv) -> float:
    """The set-up time given as the command's only argument (seconds), else T_SETUP."""
    if not argv:
        return T_SETUP
    try:
        value = float(argv[0])
    except ValueError:
        value = -1.0
    if len(argv) > 1 or not value > 0:
        raise nbsim.SimError(f"expected one set-up time in seconds, got {' '.join(argv)!r}")
    return value


def main():
    bench = nbsim.Bench("trimstep")
    vdd = bench.vdd
    t_setup = setup_time(sys.argv[1:])
    t_on = T_TRIM + t_setup
    start, end = nbsim.code_params(CODE_FROM), nbsim.code_params(CODE_TO)
    moves = {}
    for k in range(4):
        a, b = start[f"b{k}"], end[f"b{k}"]
        if a != b:
            moves[f"Vtr{k}"] = (f"Vtr{k} tr{k} 0 pwl(0 {{{a}*vdd}} {T_TRIM:g} {{{a}*vdd}} "
                                f"{T_TRIM + 10e-9:.9g} {{{b}*vdd}})")
    harness = nbsim.harness_text(moves)
    params = dict(start, t_on=t_on, t_off=100, t_on2=200)

    def transient(run):
        return bench.transient(f"tran{run * 1e6:g}us", params, t_on + run, [t_on],
                               t_max=(t_on + run) / 2000, harness=harness)

    tran, op, settled, runs = nbsim.until_decided(
        bench, RUNS, transient, dict(end, en_dc=1), lambda p: nbsim.last_rise(p, "v(en)", vdd))
    s = settled["i(vma)"]
    t0 = nbsim.last_rise(tran, "v(en)", vdd)
    t = tran.scale.real
    vrep = tran["v(xdut.vrep)"].real
    rel_tran, rel_op = value(tran, "v(xdut.rel)"), value(op, "v(xdut.rel)")
    va, vb = value(op, "v(iouta)"), value(op, "v(ioutb)")
    ia = value(op, "i(vma)")
    figure("rel_tran", rel_tran)
    figure("rel_op", rel_op)
    figure("v_iouta", va)
    figure("v_ioutb", vb)
    figure("iout_final_ua", 1e6 * ia)
    figure("loop_vs_tran_pct", 100 * abs(value(tran, "i(vma)") - ia) / abs(ia))
    figure("vrep_step_mv", 1e3 * (float(np.interp(t0, t, vrep)) - vrep[-1]))
    figure("run_after_edge_us", 1e6 * s.run)
    figure("runs", runs)
    figure("t_su_us", 1e6 * t_setup)
    last = [ev for ev in bench.releases if ev.time > t0]
    if last:
        figure("t_release_us", 1e6 * (last[-1].time - t0))
        figure("released_by_timer", int(last[-1].by_timer))
    if not (last and rel_tran > 0.9 * vdd and rel_op > 0.9 * vdd):
        nbsim.fail("the latch did not release after the EN rise, or is not released in the .op")
    if abs(va - 0.8) >= 0.02 or abs(vb - 0.8) >= 0.02:
        nbsim.fail("the next stage did not hold the outputs within 20 mV of 0.8 V")
    if not s.entered:
        nbsim.fail("output A never entered the 1% band after the edge")
    if not s.decided:
        print("output A outside the 1% band at the end of the run, or still moving away: "
              "trimstep_t_settle_us is the run length (a lower bound)")
    figure("trimstep_t_settle_us", 1e6 * s.time)


if __name__ == "__main__":
    try:
        main()
    except nbsim.SimError as exc:
        nbsim.fail(str(exc))
