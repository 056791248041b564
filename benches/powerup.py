"""powerup: the release latch through a supply ramp with EN high [review R5].

VDD (10 Ohm source) ramps from 0 over 1 ms, and in a second run over 10 ms; EN and the TRIM pins
rise with it through their 1 kOhm. nb_kick's supply-rise detector (RAMP) must hold the latch in kick
through the ramp, and the latch must then release on its own conditions. Each ramp is simulated
twice. The first run (coarse step) finds when RAMP falls. The judged run is the same transient with
a guard (nbsim.guard_sources) that bounds the time step to GUARD_S from WINDOW_BEFORE_S before RAMP
falls until WINDOW_AFTER_S after, through the release; it stops there, before VREP's long settling
(the ramp bench's).

Checks on the judged run: at VDD's 90% crossing REL is low and KICK high; RAMP falls inside the
window; at the first point of REL's rise (REL above half VDD) SET, T1 and ISOK are above half VDDI
and the step into that point is within the guard; REL stays high to the end. kick_ok is 1 only when
both ramps pass. Also printed per ramp: the release time from the start of the ramp and from RAMP's
fall, the hold after the ramp's end, and whether T2 rather than the comparator (DONE) released.
A failed simulation prints no figure and exits non-zero.
"""

import numpy as np

import nbsim
from nbsim import SimError, figure

RAMPS = (("1ms", 1e-3), ("10ms", 10e-3))
# RAMP must fall within this time after the ramp's end (detector tail about 1 to 2 ms).
TAIL_MAX_S = 6e-3
GUARD_S = 20e-9
# The window opens WINDOW_BEFORE_S, and at least WINDOW_BEFORE_STEPS coarse steps, before RAMP's fall
# in the coarse run: with 3 us alone, RAMP fell before the window in the judged run of 6 of 60
# mismatch samples of the 10 ms ramp (coarse step 10 us; CI run on commit 0f601a1).
WINDOW_BEFORE_S = 3e-6
WINDOW_BEFORE_STEPS = 4
WINDOW_AFTER_S = 150e-6
# The judged run ends this long after REL's rise, past the start current's stop (KICK low).
AFTER_RELEASE_S = 10e-6
# Coarse step: COARSE_PER_RAMP steps a ramp, at most COARSE_MAX_S.
COARSE_PER_RAMP = 400
COARSE_MAX_S = 10e-6

KICK_NETS = ("v(xdut.rel)", "v(xdut.xkick.kick)", "v(xdut.xkick.ramp)", "v(xdut.xkick.set)",
             "v(xdut.xkick.t1)", "v(xdut.xkick.t2)", "v(xdut.xkick.isok)", "v(xdut.xkick.fdetb)",
             "v(xdut.xkick.fdet2)")
SAVE = ("v(vdd)", "v(xdut.vddi)", "v(xdut.xkick.rampb)") + KICK_NETS


def ramp_harness(t_ramp: float, guard: str = "") -> str:
    """The bench harness with VDD, EN and TRIM ramping from 0 over t_ramp, and the guard if any."""
    text = nbsim.harness_text()
    edits = {"Vsup vsup 0 {vdd}": f"Vsup vsup 0 pwl(0 0 {t_ramp:g} {{vdd}})"}
    for k in range(4):
        edits[f"Vtr{k} tr{k} 0 {{b{k}*vdd}}"] = f"Vtr{k} tr{k} 0 pwl(0 0 {t_ramp:g} {{b{k}*vdd}})"
    lines = text.splitlines()
    for old, new in edits.items():
        hits = [i for i, line in enumerate(lines) if line.strip() == old]
        if len(hits) != 1:
            raise SimError(f"harness line {old!r} found {len(hits)} times, expected once")
        lines[hits[0]] = new
    hits = [i for i, line in enumerate(lines) if line.startswith("Ven enp 0 pwl(")]
    if len(hits) != 1:
        raise SimError("harness EN source not found once")
    lines[hits[0]] = f"Ven enp 0 pwl(0 0 {t_ramp:g} {{vdd}})"
    return "\n".join(lines) + "\n" + guard


def crossing(t, v, level, start=0, rising=True):
    """Index of the first point at or after `start` where v has crossed `level` (None if none)."""
    above = v >= level if rising else v < level
    k = np.nonzero(above[start:] & ~np.roll(above, 1)[start:])[0]
    k = k[k + start > 0]
    return int(k[0] + start) if len(k) else None


def simulate(bench, tag, t_ramp, t_stop, tmax, stops, guard=""):
    """One transient; `stops` are ngspice control lines between the save and the write."""
    circuit = bench.circuit(harness=ramp_harness(t_ramp, guard))
    tran = f"tran {t_ramp / 1000:g} {t_stop:.9g} 0 {tmax:g}"
    control = f"save {' '.join(SAVE)}\n" + stops.format(tran=tran) + "\nwrite $RAW"
    _, plots = bench.run(tag, circuit, control)
    plot = plots[0]
    t = np.real(plot.scale)
    v = {n: np.real(plot[n]) for n in SAVE}
    return t, v


def check_ramp(bench, tag, t_ramp, vdd):
    """Both runs of one ramp; returns (passed, figures, reasons)."""
    tmax = min(t_ramp / COARSE_PER_RAMP, COARSE_MAX_S)
    reasons = []
    fig = {}

    # The coarse run pauses (and ends) where RAMPB rises, that is where RAMP falls.
    stops = f"stop when v(xdut.xkick.rampb) > {0.5 * vdd:g}\n{{tran}}"
    t, v = simulate(bench, f"coarse_{tag}", t_ramp, t_ramp + TAIL_MAX_S, tmax, stops)
    if t[-1] >= t_ramp + TAIL_MAX_S * (1 - 1e-6):
        return False, fig, [f"{tag}: RAMP still high {1e3 * TAIL_MAX_S:g} ms after the ramp"]
    t_fall = float(t[-1])
    if t_fall < t_ramp:
        return False, fig, [f"{tag}: RAMP fell at {1e6 * t_fall:.4g} us, "
                            "before the end of the ramp"]

    before = max(WINDOW_BEFORE_S, WINDOW_BEFORE_STEPS * tmax)
    w0, w1 = max(t_fall - before, t_ramp), t_fall + WINDOW_AFTER_S
    # The judged run pauses at REL's rise and then runs AFTER_RELEASE_S more.
    stops = (f"stop when v(xdut.rel) > {0.9 * vdd:g}\n{{tran}}\n"
             "let last = length(time) - 1\n"
             f"if time[last] < {w1 - GUARD_S:.9g}\n"
             f"  let until = time[last] + {AFTER_RELEASE_S:g}\n"
             "  set until_s = $&until\n"
             "  delete all\n"
             "  stop when time > $until_s\n"
             "  resume\n"
             "end")
    guard = nbsim.guard_sources([(w0, w1)], GUARD_S)
    t, v = simulate(bench, f"judged_{tag}", t_ramp, w1, tmax, stops, guard)
    vd, vi = v["v(vdd)"], v["v(xdut.vddi)"]
    rel, kick, ramp = v["v(xdut.rel)"], v["v(xdut.xkick.kick)"], v["v(xdut.xkick.ramp)"]

    k90 = crossing(t, vd, 0.9 * vdd)
    if k90 is None:
        raise SimError(f"VDD never reached 90% in the {tag} run")
    fig[f"rel_at_vdd90_{tag}"] = rel[k90] / vd[k90]
    fig[f"kick_at_vdd90_{tag}"] = kick[k90] / vi[k90]
    fig[f"ramp_at_vdd90_{tag}"] = ramp[k90] / vd[k90]
    if not (rel[k90] < 0.1 * vd[k90] and kick[k90] > 0.9 * vi[k90]):
        reasons.append(f"{tag}: not in kick when VDD passed 90% "
                       f"(REL {rel[k90]:.3g} V, KICK {kick[k90]:.3g} V)")

    k_end = int(np.searchsorted(t, t_ramp))
    k_fall = crossing(t, ramp - 0.5 * vd, 0.0, start=k_end, rising=False)
    if k_fall is None or not w0 <= t[k_fall] <= w1:
        reasons.append(f"{tag}: RAMP did not fall inside the guarded window in the judged run")
        return False, fig, reasons
    t_fall = float(t[k_fall])
    fig[f"ramp_hold_{tag}_us"] = 1e6 * (t_fall - t_ramp)

    k_rel = crossing(t, rel - 0.5 * vd, 0.0, start=k90)
    if k_rel is None:
        reasons.append(f"{tag}: no release within {1e6 * WINDOW_AFTER_S:g} us of RAMP's fall")
        return False, fig, reasons
    state = {n.split(".")[-1].rstrip(")"): v[n][k_rel] / vi[k_rel] for n in KICK_NETS[3:]}
    step = float(t[k_rel] - t[k_rel - 1])
    done = min(state["fdetb"], state["fdet2"]) > 0.5
    fig[f"t_rel_{tag}_us"] = 1e6 * t[k_rel]
    fig[f"rel_after_ramp_fall_{tag}_us"] = 1e6 * (t[k_rel] - t_fall)
    fig[f"set_at_rel_{tag}"] = state["set"]
    fig[f"t1_at_rel_{tag}"] = state["t1"]
    fig[f"isok_at_rel_{tag}"] = state["isok"]
    fig[f"done_at_rel_{tag}"] = float(done)
    fig[f"rel_by_t2_{tag}"] = float(state["t2"] > 0.5 and not done)
    fig[f"step_at_rel_{tag}_ns"] = 1e9 * step
    if not (w0 <= t[k_rel] <= w1 and step <= 1.001 * GUARD_S):
        reasons.append(f"{tag}: release outside the guarded window "
                       f"or with a step of {1e9 * step:.3g} ns")
    if not all(state[n] > 0.5 for n in ("set", "t1", "isok")):
        reasons.append(f"{tag}: released without SET, T1 and ISOK all high "
                       f"(SET {state['set']:.2f}, T1 {state['t1']:.2f}, "
                       f"ISOK {state['isok']:.2f} of VDDI)")
    fell = crossing(t, rel - 0.5 * vd, 0.0, start=k_rel, rising=False)
    if fell is not None or rel[-1] < 0.9 * vd[-1]:
        reasons.append(f"{tag}: REL fell again after the release")
    return not reasons, fig, reasons


def main():
    bench = nbsim.Bench("powerup")
    results = []
    for tag, t_ramp in RAMPS:
        results.append(check_ramp(bench, tag, t_ramp, bench.vdd))
    for _, fig, reasons in results:
        for name, number in fig.items():
            figure(name, number)
        for reason in reasons:
            print(f"powerup: {reason}", flush=True)
    figure("kick_ok", float(all(ok for ok, _, _ in results)))
    return 0


if __name__ == "__main__":
    try:
        raise SystemExit(main())
    except SimError as exc:
        nbsim.fail(str(exc))
