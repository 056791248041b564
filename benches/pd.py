"""pd: power-down supply current, from a transient through a run and back into power-down.

EN rises at 5 us and falls at 100 us, as a duty cycle goes. In power-down the header cuts VDDI, and
only the always-on replica, the latch and the gates' leakage stay on VDD; ipd_na is the mean current
from VDD over the last 20 us of the run.
"""

import numpy as np

import nbsim
from iq import mean_after
from nbsim import figure, value

T_ON, T_OFF, T_STOP, T_AVERAGE = 5e-6, 100e-6, 200e-6, 20e-6


def main():
    bench = nbsim.Bench("pd")
    vdd = bench.vdd
    tran = bench.transient("tran", {"t_on": T_ON, "t_off": T_OFF}, T_STOP, [T_ON])
    t = np.real(tran.scale)
    rel_run = float(np.interp(T_OFF - 1e-6, t, np.real(tran["v(xdut.rel)"])))
    rel_pd = value(tran, "v(xdut.rel)")
    figure("rel_run", rel_run)
    figure("rel_pd", rel_pd)
    figure("vddi_pd", value(tran, "v(xdut.vddi)"))
    figure("iout_a_pd_na", 1e9 * value(tran, "i(vma)"))
    figure("iout_b_pd_na", 1e9 * value(tran, "i(vmb)"))
    if not (bench.releases and rel_run > 0.9 * vdd and rel_pd < 0.1 * vdd):
        nbsim.fail("the latch was not released in run and reset in power-down (rel_run, rel_pd)")
    figure("ipd_na", -1e9 * mean_after(tran, "i(vsup)", T_STOP - T_AVERAGE))


if __name__ == "__main__":
    try:
        main()
    except nbsim.SimError as exc:
        nbsim.fail(str(exc))
