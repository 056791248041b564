"""iq: quiescent supply current in run, outputs excluded, from a transient through the kick.

The outputs draw from the next stage's own supply (VDDL of the harness), so the current from VDD
through its 10 Ohm is the block's alone; iq_ua is its mean over the last 20 us of the run.
"""

import numpy as np

import nbsim
from nbsim import figure, value

T_ON, T_STOP, T_AVERAGE = 5e-6, 150e-6, 20e-6


def mean_after(plot, name, start):
    t, y = np.real(plot.scale), np.real(plot[name])
    keep = t >= start
    if keep.sum() < 2:
        raise nbsim.SimError(f"fewer than 2 points of {name} after {start * 1e6:g} us")
    return float(np.trapezoid(y[keep], t[keep]) / (t[keep][-1] - t[keep][0]))


def main():
    bench = nbsim.Bench("iq")
    vdd = bench.vdd
    tran = bench.transient("tran", {"t_on": T_ON}, T_STOP, [T_ON])
    rel, va, vb = value(tran, "v(xdut.rel)"), value(tran, "v(iouta)"), value(tran, "v(ioutb)")
    figure("rel", rel)
    figure("v_iouta", va)
    figure("v_ioutb", vb)
    figure("iout_a_ua_end", 1e6 * value(tran, "i(vma)"))
    if not (bench.releases and rel > 0.9 * vdd):
        nbsim.fail("the latch did not release")
    if abs(va - 0.8) >= 0.02 or abs(vb - 0.8) >= 0.02:
        nbsim.fail("the next stage did not hold the outputs within 20 mV of 0.8 V")
    figure("iq_ua", -1e6 * mean_after(tran, "i(vsup)", T_STOP - T_AVERAGE))


if __name__ == "__main__":
    try:
        main()
    except nbsim.SimError as exc:
        nbsim.fail(str(exc))
