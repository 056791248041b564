"""glitch: output A after short EN-low pulses in run, outputs on their next stage.

From power-down, EN rises at 5 us and the circuit starts through the kick. From 150 us, once the
kick and its hold are over, EN (1 kOhm, 10 ns edges) pulses low for 5 us, 1 us, 200 ns, 50 ns and
20 ns in turn, all in one transient. Each pulse's error is output A 100 us after the pulse ends (EN's
rise through half the supply) against its value just before the pulse (one edge before EN's fall
through half the supply); the next pulse starts 1 us after that. glitch_err_pct is the worst of the
five, signed.

The longest pulses come first. A long pulse powers the circuit down and kicks it again from the
replica, whatever came before, while a short one may reset it only in part and leave a slow error
behind. Such an error also moves the next pulse's starting value, so we put the pulses most likely
to leave one at the end of the run.
"""

import numpy as np

import nbsim
from meas.metrics import change_pct, worst_signed
from meas.sequence import low_pulses
from nbsim import figure, value

T_ON = 5e-6
T_FIRST = 150e-6
WIDTHS = (5e-6, 1e-6, 200e-9, 50e-9, 20e-9)
EDGE, DELAY = 10e-9, 100e-6
# From one pulse's measurement to the next pulse's fall, and to the end of the run
GAP = 1e-6


def label(width: float) -> str:
    return f"{width * 1e6:g}us" if width >= 1e-6 else f"{width * 1e9:g}ns"


def schedule() -> list[tuple[float, float]]:
    """(start of the fall, start of the rise) of each pulse at the source."""
    pulses, fall = [], T_FIRST
    for width in WIDTHS:
        pulses.append((fall, fall + width))
        fall += width + EDGE + DELAY + GAP
    return pulses


def main():
    bench = nbsim.Bench("glitch")
    vdd = bench.vdd
    pulses = schedule()
    points = [f"0 0 {T_ON:.12g} 0 {T_ON + EDGE:.12g} {vdd:g}"]
    for fall, rise in pulses:
        points.append(f"{fall:.12g} {vdd:g} {fall + EDGE:.12g} 0 "
                      f"{rise:.12g} 0 {rise + EDGE:.12g} {vdd:g}")
    enable = f"Ven enp 0 pwl({' '.join(points)})"
    t_stop = pulses[-1][1] + EDGE + DELAY + GAP
    tran = bench.transient("tran", {}, t_stop, [T_ON] + [rise for _, rise in pulses],
                           harness=nbsim.harness_text({"Ven": enable}))

    t = np.real(tran.scale)
    ia = np.real(tran["i(vma)"])
    rel = np.real(tran["v(xdut.rel)"])
    try:
        found = low_pulses(t, np.real(tran["v(en)"]), vdd / 2, name="EN")
    except ValueError as exc:
        raise nbsim.SimError(f"EN pulses: {exc}") from exc
    if len(found) != len(WIDTHS):
        raise nbsim.SimError(f"EN pulsed low {len(found)} times, not {len(WIDTHS)}")
    errors, shown = {}, {}
    for width, (fall, rise) in zip(WIDTHS, found):
        name = label(width)
        if abs((rise - fall) - width) > EDGE:
            raise nbsim.SimError(f"the {name} pulse measured {(rise - fall) * 1e9:.4g} ns on EN")
        before, after = fall - EDGE, rise + DELAY
        released = [ev for ev in bench.releases if rise < ev.time < after]
        if not (np.interp(before, t, rel) > 0.9 * vdd and np.interp(after, t, rel) > 0.9 * vdd
                and released):
            raise nbsim.SimError(f"the latch was not released before the {name} pulse, did not "
                                 "release after it, or was not released 100 us after it")
        try:
            errors[name] = change_pct(t, ia, before, after)
        except ValueError as exc:
            raise nbsim.SimError(f"output A around the {name} pulse: {exc}") from exc
        shown[f"iout_before_{name}_ua"] = 1e6 * float(np.interp(before, t, ia))
        shown[f"t_release_{name}_us"] = 1e6 * (released[0].time - rise)

    va, vb = value(tran, "v(iouta)"), value(tran, "v(ioutb)")
    if abs(va - 0.8) >= 0.02 or abs(vb - 0.8) >= 0.02:
        raise nbsim.SimError(f"the next stage did not hold the outputs within 20 mV of 0.8 V "
                             f"(IOUTA {va:.4g} V, IOUTB {vb:.4g} V)")
    for name, number in shown.items():
        figure(name, number)
    figure("v_iouta", va)
    figure("v_ioutb", vb)
    for name, error in errors.items():
        figure(f"glitch_{name}_pct", error)
    figure("glitch_err_pct", worst_signed(errors)[1])


if __name__ == "__main__":
    try:
        main()
    except nbsim.SimError as exc:
        nbsim.fail(str(exc))
