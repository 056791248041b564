"""firstedge: start-up from the first EN rise after a power-up with EN low [O1].

VDD (10 Ohm source) and the TRIM pins (code 8, 1 kOhm each) ramp from 0 in 1 us, as logic on the
same supply would drive them, with EN held low. EN then rises once (1 kOhm, 10 ns edge) a delay after
the ramp's end, and output A's settling to within 1% of nbsim's two-pass .op in run is measured over
RECORD after the edge (meas.metrics.settle); undecided, the figure is RECORD, a lower bound. Each
delay is its own transient from the start of the ramp. The delays of DELAYS are judged
(firstedge_t_settle_us, the worse); while the last of them still misses 100 us, the LATER delays run in
turn until one meets it, and firstedge_met_after_s names the first delay that does (the longest run,
a lower bound, if none).
"""

import numpy as np

import nbsim
from meas.metrics import settle
from nbsim import SimError, figure, value

CODE = 8
T_RAMP = 1e-6
DELAYS = (5e-3, 20e-3)
LATER = (0.1, 0.2, 0.5, 1.0, 2.0, 4.0, 8.0)
LIMIT = 100e-6
RECORD = 300e-6
# Step: at most the delay over STEPS_PER_DELAY before the edge, ON_BOUND after the hold window
STEPS_PER_DELAY = 1000
MAX_STEP = 100e-6
ON_BOUND = 0.2e-6
SAVE = ("v(xdut.xkick.ramp)",)


def label(delay: float) -> str:
    return f"{delay * 1e3:g}ms" if delay < 1 else f"{delay:g}s"


def harness(bits: dict, t_edge: float) -> str:
    enable = {"Ven": f"Ven enp 0 pwl(0 0 {t_edge:.12g} 0 {t_edge + 10e-9:.12g} {{vdd}})"}
    return nbsim.harness_text(nbsim.supply_ramp(T_RAMP, bits) | enable)


def main():
    bench = nbsim.Bench("firstedge")
    vdd = bench.vdd
    bits = nbsim.code_params(CODE)
    final = {}

    def first_edge(delay):
        t_edge = T_RAMP + delay
        stop = t_edge + RECORD
        tran = bench.transient(f"edge_{label(delay)}", bits, stop, [t_edge],
                               t_max=min(MAX_STEP, delay / STEPS_PER_DELAY), t_step=10e-9,
                               harness=harness(bits, t_edge), powerdown=False, saves=SAVE,
                               guards=[(t_edge + nbsim.HOLD_WINDOW, stop, ON_BOUND)])
        t = np.real(tran.scale)
        edge = nbsim.last_rise(tran, "v(en)", vdd)
        if not [ev for ev in bench.releases if ev.time > edge] or value(tran, "v(xdut.rel)") < 0.9 * vdd:
            raise SimError(f"the latch did not release after the EN rise {label(delay)} after the ramp")
        if "i" not in final:
            (op,) = bench.op(dict(bits, en_dc=1), nbsim.last_values(tran), tag="op_run")
            if value(op, "v(xdut.rel)") < 0.9 * vdd:
                raise SimError("the latch is not released in the .op in run")
            final["i"] = value(op, "i(vma)")
            final["vrep"] = value(op, "v(xdut.vrep)")
        ia = np.real(tran["i(vma)"])
        try:
            s = settle(t, ia, edge, final["i"])
        except ValueError as exc:
            raise SimError(f"settling: {exc}") from exc
        name = label(delay)
        figure(f"vrep_at_edge_{name}_mv", 1e3 * float(np.interp(edge, t, np.real(tran["v(xdut.vrep)"]))))
        figure(f"iout_end_{name}_pct", 100 * (ia[-1] - final["i"]) / abs(final["i"]))
        figure(f"t_settle_{name}_us", 1e6 * s.time)
        if not s.decided:
            print(f"output A not within 1% and settled {RECORD * 1e6:g} us after the edge "
                  f"{name} after the ramp: {RECORD * 1e6:g} us is a lower bound")
        return s.time if s.decided else -s.time

    # an undecided settling comes back negative
    results = [first_edge(d) for d in DELAYS]
    judged = [abs(x) for x in results]
    figure("vrep_run_op_mv", 1e3 * final["vrep"])
    figure("iout_final_ua", 1e6 * final["i"])
    met = [d for k, d in enumerate(DELAYS) if all(0 < x <= LIMIT for x in results[k:])]
    met_after = met[0] if met else None
    if met_after is None:
        for delay in LATER:
            if 0 < first_edge(delay) <= LIMIT:
                met_after = delay
                break
    if met_after is None:
        print(f"no delay up to {label(LATER[-1])} met {LIMIT * 1e6:g} us, the longest: "
              "firstedge_met_after_s is the run length (a lower bound)")
    figure("firstedge_met_after_s", met_after if met_after is not None else LATER[-1])
    if any(x < 0 for x in results):
        print("a judged delay was not decided in its record: firstedge_t_settle_us is the run "
              "length (a lower bound)")
    figure("firstedge_t_settle_us", 1e6 * max(judged))


if __name__ == "__main__":
    try:
        main()
    except SimError as exc:
        nbsim.fail(str(exc))
