"""ramp: start-up from a 1 us supply ramp with EN high [second review, case 1].

VDD (10 Ohm source), EN and the TRIM pins (1 kOhm each) ramp together from 0 in 1 us, as logic on the
same supply would drive them, and the always-on replica starts from zero. The power-up aid pulls VREP
above its settled value for about 10 us; VREP, and VREF copied from it by the kick, then fall to it
with the 2T's own time constant (milliseconds at tt, about 0.5 s at ss_cold). So the run is lengthened
up to 3 s until the settling of output A from the start of the ramp is decided, against nbsim's
two-pass .op in run; ramp_final_vs_op_pct compares the transient's last point with that .op.
"""

import nbsim
from nbsim import figure, value

T_RAMP = 1e-6
RUNS = (300e-6, 3e-3, 30e-3, 300e-3, 3.0)
CODE = 8


def main():
    bench = nbsim.Bench("ramp")
    vdd = bench.vdd
    bits = nbsim.code_params(CODE)
    ramp = {"Vsup": f"Vsup vsup 0 pwl(0 0 {T_RAMP:g} {{vdd}})",
            "Ven": f"Ven enp 0 pwl(0 0 {T_RAMP:g} {{vdd}})"}
    for k in range(4):
        ramp[f"Vtr{k}"] = f"Vtr{k} tr{k} 0 pwl(0 0 {T_RAMP:g} {{{bits[f'b{k}']}*vdd}})"
    harness = nbsim.harness_text(ramp)

    def transient(run):
        return bench.transient(f"tran{run * 1e6:g}us", bits, run, [0.0], t_max=run / 2000,
                               t_step=10e-9, harness=harness)

    tran, op, settled, runs = nbsim.until_decided(bench, RUNS, transient, dict(bits, en_dc=1),
                                                  lambda p: 0.0)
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
    if bench.releases:
        figure("t_release_us", 1e6 * bench.releases[-1].time)
        figure("released_by_timer", int(bench.releases[-1].by_timer))
    if rel_op <= 0.9 * vdd:
        nbsim.fail("the .op in run left the latch in kick")
    if abs(va - 0.8) >= 0.02 or abs(vb - 0.8) >= 0.02:
        nbsim.fail("the next stage did not hold the outputs within 20 mV of 0.8 V")
    figure("iout_final_ua", 1e6 * ia_end)
    figure("ramp_final_vs_op_pct", 100 * (ia_end - ia_op) / abs(ia_op))
    if not (bench.releases and rel_tran > 0.9 * vdd and s.entered):
        nbsim.fail("no t_settle_us: the latch did not release in the transient, or output A never "
                   "entered the band")
    if not s.decided:
        print("output A outside the 1% band at the end of the run, or still moving away: "
              "t_settle_us is the run length (a lower bound)")
    figure("t_settle_us", 1e6 * s.time)


if __name__ == "__main__":
    try:
        main()
    except nbsim.SimError as exc:
        nbsim.fail(str(exc))
