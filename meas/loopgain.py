"""Loop gain from a Tian (Middlebrook double-injection) probe, and its stability margins."""

import numpy as np


def middlebrook(v_drv, v_load, i_probe):
    """Loop gain from the two injections of a series probe.

    Probe: a V source from the driver side (node a) to the load side (node b) of the break,
    v(b) - v(a) = Vi, and an I source injecting into b.
      voltage run (Vi = 1, Ii = 0): v_drv = v(a), v_load = v(b)      -> Tv = -v(a)/v(b)
      current run (Vi = 0, Ii = 1): i_probe = current through the V source from b to a (ngspice's
        i(V) for "V b a"); the driver's return current is i_r = -i_probe and the current into the
        load is i_f = 1 + i_r                                          -> Ti = -i_r/i_f
    T = (Tv Ti - 1) / (Tv + Ti + 2), positive real at low frequency for negative feedback.
    (Run once against a driver E = -A v(b) behind an RC, into an RC load, whose loop gain is
    A Zb/(Za + Zb) with Za, E taken as the driver's Thevenin equivalent: agreement to 2e-13.)
    """
    tv = -v_drv / v_load
    i_r = -i_probe
    ti = -i_r / (1.0 + i_r)
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def margins(f, t, dc_phase_tol_deg=10.0):
    """Phase margin, unity-gain frequency, gain margin and low-frequency gain of a loop gain T(f).

    The phase is unwrapped from the lowest frequency, where T must be near-real and positive.
    Every 0 dB crossing is found (interpolated in log f); the phase margin is 180 deg plus the
    phase there, the smallest over all crossings, and ugf_hz is that crossing's frequency. The gain
    margin is minus |T| in dB where the phase crosses -180 deg (the smallest over such points), or
    None if it never does in the band. Raises ValueError where a figure cannot be had.
    """
    f = np.asarray(f, float)
    t = np.asarray(t, complex)
    if len(f) < 10 or np.any(np.diff(f) <= 0):
        raise ValueError("the .ac sweep is too short or not increasing")
    mag_db = 20 * np.log10(np.abs(t))
    ph = np.degrees(np.unwrap(np.angle(t)))
    if abs(ph[0]) > dc_phase_tol_deg:
        raise ValueError(f"loop gain at {f[0]:g} Hz has phase {ph[0]:.1f} deg, not near 0: "
                         "not a negative-feedback loop as probed")
    if mag_db[0] <= 0:
        raise ValueError(f"loop gain at {f[0]:g} Hz is {mag_db[0]:.1f} dB: no unity-gain crossing")
    if mag_db[-1] > 0:
        raise ValueError("|T| is above 0 dB at the top of the swept band")
    lf = np.log10(f)
    pms = []
    for k in np.nonzero((mag_db[:-1] > 0) != (mag_db[1:] > 0))[0]:
        x = mag_db[k] / (mag_db[k] - mag_db[k + 1])
        fu = 10 ** (lf[k] + x * (lf[k + 1] - lf[k]))
        pms.append((180.0 + ph[k] + x * (ph[k + 1] - ph[k]), fu))
    pm, fu = min(pms)
    gms = []
    for k in np.nonzero(((ph[:-1] + 180) > 0) != ((ph[1:] + 180) > 0))[0]:
        x = (ph[k] + 180) / (ph[k] - ph[k + 1])
        gms.append(-(mag_db[k] + x * (mag_db[k + 1] - mag_db[k])))
    return {"pm_deg": pm, "ugf_hz": fu, "gm_db": min(gms) if gms else None,
            "a0_db": mag_db[0], "n_crossings": len(pms)}
