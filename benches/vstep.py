"""vstep: output A after 100 mV supply steps in run, outputs on their next stage.

From power-down, EN rises at 5 us and the circuit starts through the kick; once it has settled, VDD
(10 Ohm source) falls by 100 mV in 1 us and later rises back the same way. Each step's error is output
A 100 us after the step's start against its value at the start, and vstep_err_pct is the worse of
the two, signed. About a tenth of a supply step reaches VREF, which recovers with the 2T's own time
constant, so the error is still near its peak 100 us on.
"""

import numpy as np

import nbsim
from nbsim import figure, value

T_ON = 5e-6
T_DOWN, T_UP = 150e-6, 300e-6
T_EDGE, DELAY, STEP_V = 1e-6, 100e-6, 0.1


def main():
    bench = nbsim.Bench("vstep")
    vdd = bench.vdd
    low = vdd - STEP_V
    supply = (f"Vsup vsup 0 pwl(0 {vdd:g} {T_DOWN:g} {vdd:g} {T_DOWN + T_EDGE:g} {low:g} "
              f"{T_UP:g} {low:g} {T_UP + T_EDGE:g} {vdd:g})")
    tran = bench.transient("tran", {"t_on": T_ON}, T_UP + DELAY, [T_ON],
                           harness=nbsim.harness_text({"Vsup": supply}))
    t = np.real(tran.scale)
    ia = np.real(tran["i(vma)"])
    rel = np.real(tran["v(xdut.rel)"])
    errors = {}
    for name, start in (("down", T_DOWN), ("up", T_UP)):
        before = float(np.interp(start, t, ia))
        after = float(np.interp(start + DELAY, t, ia))
        errors[name] = 100 * (after - before) / abs(before)
        figure(f"iout_before_{name}_ua", 1e6 * before)
        figure(f"vstep_{name}_err_pct", errors[name])
    rel_min = float(rel[t >= T_DOWN].min())
    va, vb = value(tran, "v(iouta)"), value(tran, "v(ioutb)")
    figure("rel_min_after_start", rel_min)
    figure("v_iouta", va)
    figure("v_ioutb", vb)
    if not (bench.releases and bench.releases[-1].time < T_DOWN and rel_min > 0.5 * low):
        nbsim.fail("the latch was not released before the first step, or fell during the steps")
    if abs(va - 0.8) >= 0.02 or abs(vb - 0.8) >= 0.02:
        nbsim.fail("the next stage did not hold the outputs within 20 mV of 0.8 V")
    worse = max(errors.values(), key=abs)
    figure("vstep_err_pct", worse)


if __name__ == "__main__":
    try:
        main()
    except nbsim.SimError as exc:
        nbsim.fail(str(exc))
