#!/usr/bin/env python3
"""trim: the TC trim search: all 16 codes, each swept over 0 to 70 C (command bench).

Each code gets a transient through the kick at 0 C, nbsim's two-pass .op in run and a .dc temp sweep
from it; the figure is the box-method TC of output A at the best code. .dc temp is checked once
against fixed-temperature runs at code 8, and a bench res_high_po shows that the sweep moves the
resistor's TC too. Outside signoff, set SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD
by hand; --codes runs a subset and prints no figures.
"""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import nbsim  # noqa: E402
from meas.metrics import DEFAULT_CODE, box_tc_ppm, pick_best_code  # noqa: E402

T_MIN, T_MAX, T_STEP = 0.0, 70.0, 1.0
T_MAG = 27.0  # temperature of the reported untrimmed magnitude (a sweep point)
CHECK_CODE = DEFAULT_CODE  # the code whose sweep is also checked at fixed temperatures
T_FIXED = (0.0, 35.0, 70.0)  # fixed-temperature runs compared with the .dc temp sweep
T_ON = 5e-6  # EN rises, as in the dc bench
T_TRAN = 66e-6  # through the kick and its hold (ended by 33 us after EN at ss_cold), and the model bench's 60 us kick window
T_AVG = 20e-6  # the transient's current is its mean over this last stretch
JOBS = 2  # ngspice runs at once (shared machine)
LIMIT_DCTEMP_PCT = 0.1  # .dc temp against fixed-temperature runs
LIMIT_LOOP_PCT = 2.0  # .dc temp's first point against the transient's end [L4]
LIMIT_VOUT_V = 0.02  # next stage holds each output within 20 mV of 0.8 V [L5]

# A bench resistor apart from the circuit: the V-to-I converter's res_high_po unit at 1 V.
BENCH_R = ("* Bench resistor, apart from the circuit: res_high_po 0.35/50 at 1 V.\n"
           "Vrt rt 0 1\nXRT rt 0 0 sky130_fd_pr__res_high_po w=0.35 l=50\n")



def n_sweep():
    return int(round((T_MAX - T_MIN) / T_STEP)) + 1


def sweep_index(t):
    return int(round((t - T_MIN) / T_STEP))


def one_plot(plots, k, kind, where):
    """The k-th raw file's plot, which must be of the given kind ('tran', 'dc', 'op')."""
    names = {"tran": "transient", "dc": "dc transfer", "op": "operating point"}
    if len(plots) <= k:
        raise nbsim.SimError(f"{where}: raw file {k + 1} missing (an analysis failed)")
    p = plots[k]
    if names[kind] not in p.plotname.lower():
        raise nbsim.SimError(f"{where}: raw file {k + 1} holds {p.plotname!r}, not {kind}")
    return p


def temp_sweep(plots, k, where):
    """The k-th raw file's plot, a .dc temp sweep from T_MIN to T_MAX in steps of T_STEP."""
    sweep = one_plot(plots, k, "dc", where)
    temp = sweep.scale.real
    want = T_MIN + T_STEP * np.arange(n_sweep())
    if len(temp) != len(want) or not np.allclose(temp, want, atol=1e-9):
        raise nbsim.SimError(f"{where}: .dc temp gave {len(temp)} points, expected {len(want)} "
                             f"from {T_MIN:g} to {T_MAX:g} C")
    return sweep


def settled_state(bench, params, nodesets, control, tag):
    """Run one deck of the two-pass scheme at T_MIN; return its plots."""
    circuit = bench.circuit(params, harness=nbsim.harness_text() + BENCH_R)
    ctl = f"option temp = {T_MIN:g}\n{nbsim.OP_OPTIONS}\n" + control
    _, plots = bench.run(tag, circuit, ctl, nodesets=nodesets)
    return plots


def run_code(code):
    """All decks of one code; returns its results or raises nbsim.SimError."""
    where = f"code {code}"
    bench = nbsim.Bench(f"trim code {code}")
    vdd = bench.vdd
    params = dict(nbsim.code_params(code), t_on=T_ON)
    harness = nbsim.harness_text() + BENCH_R
    # 1. transient from power-down at T_MIN, its step bounded through the kick (nbsim).
    tran = bench.transient(f"c{code}_tran", params, T_TRAN, [T_ON], harness=harness,
                           before=f"option temp = {T_MIN:g}")
    t = tran.scale.real
    rel_tran = nbsim.value(tran, "v(xdut.rel)")
    if not rel_tran > 0.9 * vdd:
        raise nbsim.SimError(f"{where}: latch not released at the end of the transient "
                         f"(REL = {rel_tran:g} V)")
    last = t >= t[-1] - T_AVG
    tl, il = t[last], tran["i(vma)"].real[last]
    ia_tran = float(np.sum(np.diff(tl) * (il[1:] + il[:-1]) / 2) / (tl[-1] - tl[0]))
    state = nbsim.last_values(tran)
    # 2. two-pass .op in run at T_MIN (nbsim's scheme), then the sweep in the second deck.
    run = dict(params, en_dc=1)
    seeds = {n: state[n] for n in nbsim.STATE_NETS if n in state}
    first = one_plot(settled_state(bench, run, seeds, "op\nwrite $RAW", f"c{code}_op1"),
                     0, "op", where)
    sweep_control = f"op\nwrite $RAW\ndc temp {T_MIN:g} {T_MAX:g} {T_STEP:g}\nwrite $RAW2"
    plots = nbsim.second_pass(
        lambda seeds, tag: settled_state(bench, run, seeds, sweep_control, f"c{code}_{tag}"),
        nbsim.last_values(first), state)
    op = one_plot(plots, 0, "op", where)
    sweep = temp_sweep(plots, 1, where)
    temp = sweep.scale.real
    ia = sweep["i(vma)"].real
    ib = sweep["i(vmb)"].real
    rel = sweep["v(xdut.rel)"].real
    irt = -sweep["i(vrt)"].real
    rel_min = min(float(rel.min()), nbsim.value(op, "v(xdut.rel)"))
    if not rel_min > 0.9 * vdd:
        raise nbsim.SimError(f"{where}: latch not in run in the .op or the sweep "
                         f"(REL down to {rel_min:g} V, at {temp[int(rel.argmin())]:g} C)")
    vout_dev = float(max(np.abs(sweep["v(iouta)"].real - 0.8).max(),
                         np.abs(sweep["v(ioutb)"].real - 0.8).max()))
    if vout_dev > LIMIT_VOUT_V:
        raise nbsim.SimError(f"{where}: an output is {vout_dev * 1e3:.1f} mV off 0.8 V in the sweep")
    if not (np.all(ia > 0) and np.all(irt > 0)):
        raise nbsim.SimError(f"{where}: output A or bench-resistor current not positive in the sweep")
    loop_pct = 100 * abs(ia[0] - ia_tran) / abs(ia[0])
    if loop_pct > LIMIT_LOOP_PCT:
        raise nbsim.SimError(f"{where}: the {T_MIN:g} C operating point is {loop_pct:.2f}% off the "
                         f"transient's end (limit {LIMIT_LOOP_PCT:g}%)")
    # 3. fixed temperatures against the sweep (check code only).
    fixed = {}
    if code == CHECK_CODE:
        for tf in T_FIXED:
            k = sweep_index(tf)
            seeds = {n: float(sweep[n].real[k]) for n in sweep.names[1:]
                     if n.startswith("v(") and "#" not in n and n not in nbsim.DRIVEN_NETS
                     and n != "v(en)"}
            circuit = bench.circuit(run, harness=harness)
            _, plots = bench.run(f"c{code}_fixed{tf:g}", circuit,
                                 f"option temp = {tf:g}\n{nbsim.OP_OPTIONS}\nop\nwrite $RAW",
                                 nodesets=seeds)
            p = one_plot(plots, 0, "op", where)
            r = nbsim.value(p, "v(xdut.rel)")
            if not r > 0.9 * vdd:
                raise nbsim.SimError(f"{where}: latch not in run in the .op at {tf:g} C (REL = {r:g} V)")
            rel_min = min(rel_min, r)
            fixed[tf] = (nbsim.value(p, "i(vma)"), -nbsim.value(p, "i(vrt)"), ia[k], irt[k])
    k27 = sweep_index(T_MAG)
    if abs(temp[k27] - T_MAG) > 1e-9:
        raise nbsim.SimError(f"{where}: {T_MAG:g} C is not a sweep point")
    return {
        "temp": temp, "ia": ia, "ib": ib, "rel_min": rel_min, "loop_pct": loop_pct,
        "tran": tran, "run_state": nbsim.last_values(op),
        "fixed": fixed, "vout_dev": vout_dev, "i27": float(ia[k27]),
        "tc": box_tc_ppm(temp, ia), "tc_b": box_tc_ppm(temp, ib), "r_tc": box_tc_ppm(temp, 1 / irt),
    }


def try_code(code):
    try:
        return code, run_code(code), None
    except Exception as exc:  # any failure of a code voids the bench's figures
        return code, None, f"code {code}: {type(exc).__name__}: {exc}"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--codes", type=int, nargs="*", default=list(range(16)),
                    help="codes to run (the figures need all 16)")
    args = ap.parse_args(argv)
    codes = sorted(set(args.codes))
    if not codes or any(not 0 <= c <= 15 for c in codes):
        print("bench check failed: codes must be 0..15")
        return 1
    try:
        work = nbsim.Bench("trim").dir
    except nbsim.SimError as exc:
        print(f"bench check failed: {exc}")
        return 1
    # The check code has the most decks: it goes first.
    order = sorted(codes, key=lambda c: c != CHECK_CODE)
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        runs = sorted(pool.map(try_code, order))
    results = {c: r for c, r, _ in runs if r is not None}
    failures = [msg for _, _, msg in runs if msg is not None]
    # What was measured, per code, on stderr (the run's log, not judged); failures first.
    for msg in failures:
        print(f"trim: {msg}", file=sys.stderr)
    for code in sorted(results):
        r = results[code]
        print(f"trim: code {code:2d}: TC A {r['tc']:7.1f} B {r['tc_b']:7.1f} ppm/C, "
              f"I(27 C) {r['i27'] * 1e6:.4f} uA, I(0 C) {r['ia'][0] * 1e6:.4f} uA, "
              f"I(70 C) {r['ia'][-1] * 1e6:.4f} uA, loop {r['loop_pct']:.3f}%, "
              f"REL min {r['rel_min']:.4f} V", file=sys.stderr)
        for t, (ia_f, irt_f, ia_s, irt_s) in r["fixed"].items():
            print(f"trim: code {code:2d} at {t:g} C: I(A) .dc temp {ia_s:.7e}, fixed {ia_f:.7e}; "
                  f"bench resistor .dc temp {irt_s:.7e}, fixed {irt_f:.7e}", file=sys.stderr)
    with open(work / "trim_sweep.csv", "w") as f:
        f.write("code,temp_c,iouta_a,ioutb_a\n")
        for code in sorted(results):
            r = results[code]
            for t, a, b in zip(r["temp"], r["ia"], r["ib"]):
                f.write(f"{code},{t:g},{a:.7e},{b:.7e}\n")
    if failures:
        print(f"bench check failed: {len(failures)} of {len(codes)} codes failed "
              f"({failures[0]}); no figures")
        return 1
    if codes != list(range(16)):
        print("bench check failed: not all 16 codes were run; no figures")
        return 1
    chk = results[CHECK_CODE]
    dev = max(max(100 * abs(s - f) / f for f, _, s, _ in chk["fixed"].values()),
              max(100 * abs(s - f) / f for _, f, _, s in chk["fixed"].values()))
    if not dev <= LIMIT_DCTEMP_PCT:
        print(f"bench check failed: .dc temp differs from fixed-temperature runs by {dev:.3g}% "
              f"(limit {LIMIT_DCTEMP_PCT:g}%); no figures")
        return 1
    best, tc_best = pick_best_code({c: r["tc"] for c, r in results.items()})
    print(f"tc_best_ppm = {tc_best:.4g}")
    print(f"best_code = {best}")
    for code in range(16):
        print(f"tc_code_{code}_ppm = {results[code]['tc']:.4g}")
    print(f"iout_best_27c_ua = {results[best]['i27'] * 1e6:.5g}")
    print(f"rel_min = {min(r['rel_min'] for r in results.values()):.4g}")
    print(f"loop_vs_tran_pct = {max(r['loop_pct'] for r in results.values()):.3g}")
    print(f"dc_temp_vs_fixed_pct = {dev:.3g}")
    print(f"r_tc_ppm = {chk['r_tc']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
