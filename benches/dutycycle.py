"""dutycycle: start-up in every period of the duty cycle, EN high 200 us in every 20 ms [O1].

The always-on replica (VREP) is the only state that one period hands to the next: in power-down VREF
is held at VSS and the kick's timers, hold capacitor and latch are reset. Each kick moves VREP by the
charge that its switches and wiring move, and the replica restores it with its own time constant,
C n UT / I, up to seconds at the cold corners (a hundred periods and more), so a run from the settled
power-down state alone cannot show where VREP ends. The bench takes three steps, each a transient of
the whole circuit with EN (1 kOhm, 10 ns edges) high for ON_TIME from T_ON in every PERIOD:

  1. PERIODS periods from the settled power-down state: VREP before each EN rise, its change a
     period, and each period's start-up. The first period differs from the next (the nodes that float
     in power-down start it from their DC values), so the drain of a kick is taken from the others:
     their change less what the replica restores over a period at their VREP;
  2. what the replica restores: a period in power-down (EN low) from VREP at its settled value and
     PROBE below it (.ic in the first .op) gives the restoring change against VREP, and further such
     periods (at most SEARCH_RUNS) find the VREP at which it cancels the drain: the periodic state,
     where VREP ends (if none is bracketed by then, the lowest VREP run, which VREP passes on its
     way down);
  3. FINAL_PERIODS periods from that VREP, each period's start-up judged as in step 1, and the
     change of VREP over the last of them.

Start-up is output A's settling from the EN rise to within 1% of nbsim's two-pass .op in run at the
same code and load, inside the on-time (meas.metrics.settle on the record up to 1 us before EN falls);
a period not decided in its on-time counts as the on-time, a lower bound. dutycycle_t_settle_us is
the worst over every period of steps 1 and 3. A failed simulation prints no figure and exits non-zero.
"""

import numpy as np

import nbsim
from meas.metrics import settle
from nbsim import SimError, figure

CODE = 8
PERIOD = 20e-3
ON_TIME = 200e-6
T_ON = 5e-6
EDGE = 10e-9
PERIODS = 3
FINAL_PERIODS = 2
# Second power-down period, this far below the settled VREP (the kick's drain pulls VREP down)
PROBE = 5e-3
SEARCH_RUNS = 5
# The periodic state is found where the restoring change is within FIXED_TOL of the drain (2 uV a
# period, on the 4.4 pF of VREP a residual drain of 0.44 fA), or where the bracket is VREP_TOL wide
FIXED_TOL = 2e-6
VREP_TOL = 0.3e-3
# VREP's capacitance, nb_kick's XCREP (4 pF) and the replica's own 0.4 pF: converts the drain
# to charge for the record
CREP = 4.4e-12
# Step: bounded through the kick and hold by nbsim (FINE_STEP), ON_BOUND over the rest of the on-time
# and the turn-off, OFF_STEP in power-down
ON_BOUND = 0.2e-6
OFF_TAIL = 50e-6
OFF_STEP = 10e-6
# Step of a period in power-down (EN low): VREP alone moves, smoothly
RESTORE_STEP = 50e-6
# The settling record of a period ends this long before EN falls
END_MARGIN = 1e-6
VREP = "v(xdut.vrep)"


def enable() -> str:
    return (f"Ven enp 0 pulse(0 {{vdd}} {T_ON:g} {EDGE:g} {EDGE:g} {ON_TIME - EDGE:.12g} "
            f"{PERIOD:g})")


def rises(periods: int) -> list:
    return [T_ON + k * PERIOD for k in range(periods)]


class Duty:
    def __init__(self):
        self.bench = nbsim.Bench("dutycycle")
        self.vdd = self.bench.vdd
        self.bits = nbsim.code_params(CODE)
        self.final = None
        self.runs = 0

    def periods(self, tag: str, periods: int, vrep_start: float | None = None):
        """`periods` periods and the start of the next (VREP just before its rise); the plot."""
        stop = periods * PERIOD + T_ON - 2 * EDGE
        guards = [(e + nbsim.HOLD_WINDOW, e + ON_TIME + OFF_TAIL, ON_BOUND) for e in rises(periods)]
        harness = nbsim.harness_text({"Ven": enable()})
        if vrep_start is not None:
            harness += f".ic {VREP}={vrep_start:.12g}\n"
        self.runs += 1
        plot = self.bench.transient(tag, self.bits, stop, rises(periods), t_max=OFF_STEP,
                                    t_step=EDGE, harness=harness, guards=guards)
        t = np.real(plot.scale)
        rel = np.real(plot["v(xdut.rel)"])
        for k, e in enumerate(rises(periods)):
            if not any(e < ev.time < e + ON_TIME for ev in self.bench.releases):
                raise SimError(f"{tag}: the latch did not release in period {k + 1}")
            if np.interp(e + ON_TIME - END_MARGIN, t, rel) < 0.9 * self.vdd:
                raise SimError(f"{tag}: the latch was not released at the end of period {k + 1}")
        return plot

    def restore(self, vrep_start: float | None):
        """(VREP at the start, its change) over a period in power-down, from VREP held at
        vrep_start in the first .op (the settled power-down state if None)."""
        harness = nbsim.harness_text()
        if vrep_start is not None:
            harness += f".ic {VREP}={vrep_start:.12g}\n"
        self.runs += 1
        tag = "restore_dc" if vrep_start is None else f"restore_{vrep_start * 1e3:.4f}mV"
        plot = self.bench.transient(tag, dict(self.bits, t_on=0.5, t_off=0.6, t_on2=0.7), PERIOD, [],
                                    t_max=RESTORE_STEP, t_step=EDGE, harness=harness,
                                    release=False)
        vrep = np.real(plot[VREP])
        return float(vrep[0]), float(vrep[-1] - vrep[0])

    def final_currents(self, plot) -> float:
        """Output A of the .op in run, seeded from the end of the first period's on-time."""
        if self.final is None:
            state = nbsim.last_values(plot, at=T_ON + ON_TIME - END_MARGIN)
            (op,) = self.bench.op(dict(self.bits, en_dc=1), state, tag="op_run")
            if nbsim.value(op, "v(xdut.rel)") < 0.9 * self.vdd:
                raise SimError("the latch is not released in the .op in run")
            self.final = nbsim.value(op, "i(vma)")
        return self.final

    def judge(self, plot, periods: int):
        """[(VREP before the rise, start-up in s, decided)] of each period, and VREP at the end."""
        t = np.real(plot.scale)
        ia = np.real(plot["i(vma)"])
        vrep = np.real(plot[VREP])
        final = self.final_currents(plot)
        out = []
        for e in rises(periods):
            end = e + ON_TIME - END_MARGIN
            keep = (t >= e - PERIOD / 2) & (t <= end)
            try:
                s = settle(t[keep], ia[keep], e, final)
            except ValueError as exc:
                raise SimError(f"settling: {exc}") from exc
            out.append((float(np.interp(e - 2 * EDGE, t, vrep)), s.time, s.decided))
        return out, float(vrep[-1])


def main():
    duty = Duty()
    first = duty.periods("from_powerdown", PERIODS)
    periods, v_end = duty.judge(first, PERIODS)
    v_dc = periods[0][0]
    levels = [p[0] for p in periods] + [v_end]
    changes = np.diff(levels)
    figure("vrep_settled_mv", 1e3 * v_dc)
    for k, (v, ts, decided) in enumerate(periods, 1):
        figure(f"vrep_before_p{k}_mv", 1e3 * v)
        figure(f"t_settle_p{k}_us", 1e6 * ts)
    figure(f"vrep_after_p{PERIODS}_mv", 1e3 * v_end)
    for k, change in enumerate(changes, 1):
        figure(f"vrep_change_p{k}_uv", 1e6 * change)
    judged = list(periods)

    # the replica's restoring change over a period in power-down, r(V), and the drain of a kick
    restore = [duty.restore(None), duty.restore(v_dc - PROBE)]
    slope = (restore[1][1] - restore[0][1]) / (restore[1][0] - restore[0][0])
    if not slope < 0:
        raise SimError(f"the replica does not restore VREP in power-down (slope {slope:.4g})")
    drains = [d - (restore[0][1] + slope * (v - restore[0][0]))
              for v, d in zip(levels[1:-1], changes[1:])]
    drain = float(np.mean(drains))
    figure("restore_slope", slope)
    figure("kick_drain_uv", 1e6 * drain)
    figure("kick_drain_fc", 1e15 * drain * CREP)
    # r(V*) = -drain: a bracket of f = r + drain, widened by doubling steps, then regula falsi (the
    # Illinois rule), since the power-down periods scatter by a few uV at the cold corners
    f = [(v, r + drain) for v, r in restore]
    lo, hi = min(f), max(f)
    found = abs(lo[1]) <= FIXED_TOL or abs(hi[1]) <= FIXED_TOL
    step = PROBE
    runs = 0
    while not found and lo[1] * hi[1] > 0 and runs < SEARCH_RUNS:
        step *= 2
        # f falls with VREP: both above zero puts the zero above the higher point
        start = hi[0] + step if lo[1] > 0 else lo[0] - step
        v, r = duty.restore(start)
        runs += 1
        point = (v, r + drain)
        f.append(point)
        found = abs(point[1]) <= FIXED_TOL
        lo, hi = (point, hi) if v < lo[0] else (lo, point)
    bracketed = lo[1] * hi[1] <= 0
    side = 0
    while not found and bracketed and runs < SEARCH_RUNS and hi[0] - lo[0] > VREP_TOL:
        v_new = lo[0] - lo[1] * (hi[0] - lo[0]) / (hi[1] - lo[1])
        v, r = duty.restore(v_new)
        runs += 1
        point = (v, r + drain)
        f.append(point)
        found = abs(point[1]) <= FIXED_TOL
        if point[1] * lo[1] > 0:
            lo = point
            hi = (hi[0], hi[1] / 2) if side == -1 else hi
            side = -1
        else:
            hi = point
            lo = (lo[0], lo[1] / 2) if side == 1 else lo
            side = 1
    if found:
        v_fixed = min(f, key=lambda p: abs(p[1]))[0]
    elif bracketed:
        found = True
        v_fixed = lo[0] - lo[1] * (hi[0] - lo[0]) / (hi[1] - lo[1])
    else:
        # The replica's restoring current saturates at its M2 current below the point; a drain
        # above it has no periodic state, and VREP passes the lowest point run on its way down.
        end = hi if lo[1] > 0 else lo
        print(f"no periodic state within {SEARCH_RUNS} power-down periods: at VREP "
              f"{1e3 * end[0]:.4g} mV the replica restores {1e6 * (end[1] - drain):.4g} uV a period "
              f"against a drain of {-1e6 * drain:.4g} uV, so VREP ends "
              f"{'higher' if lo[1] > 0 else 'lower'}; the periods below run from there")
        v_fixed = end[0]
    figure("search_runs", runs)
    figure("periodic_found", int(found))
    figure("vrep_periodic_mv", 1e3 * v_fixed)
    figure("vrep_periodic_shift_mv", 1e3 * (v_fixed - v_dc))

    last = duty.periods("periodic", FINAL_PERIODS, vrep_start=v_fixed)
    periodic, v_last = duty.judge(last, FINAL_PERIODS)
    for k, (v, ts, decided) in enumerate(periodic, 1):
        figure(f"periodic_vrep_before_p{k}_mv", 1e3 * v)
        figure(f"periodic_t_settle_p{k}_us", 1e6 * ts)
    figure(f"periodic_vrep_after_p{FINAL_PERIODS}_mv", 1e3 * v_last)
    figure("periodic_vrep_change_uv", 1e6 * (v_last - periodic[-1][0]))
    judged += periodic
    undecided = [k for k, p in enumerate(judged, 1) if not p[2]]
    if undecided:
        print(f"output A not within 1% by the end of the on-time in {len(undecided)} of "
              f"{len(judged)} periods, which count as their record, the on-time: "
              "dutycycle_t_settle_us is the run length (a lower bound)")
    figure("iout_final_ua", 1e6 * duty.final)
    figure("runs", duty.runs)
    figure("dutycycle_t_settle_us", 1e6 * max(p[1] for p in judged))


if __name__ == "__main__":
    try:
        main()
    except SimError as exc:
        nbsim.fail(str(exc))
