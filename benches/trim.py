#!/usr/bin/env python3
"""trim: the TC trim search. All 16 codes of TRIM3..TRIM0, each swept over 0 to 70 C, whole circuit.

Command bench (signoff runs it from the project root once per corner, with SIGNOFF_DIR,
SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD set). For each code one ngspice deck:
  1. a transient from power-down through the kick (EN rising at 5 us, as the dc bench) to 150 us at
     0 C, the first temperature of the sweep; the latch must have released (REL high);
  2. nodesets from the end of that transient [L4], EN held high (en_dc = 1), optran off so that a
     failed operating point fails, then .dc temp 0 70 5: REL must be high at every point, both
     outputs held within 20 mV of 0.8 V by their next stage, and the 0 C point within 2% of the
     transient's current (averaged over its last 20 us);
  3. operating points at fixed temperatures (0, 35 and 70 C through the temp option; 27 C for the
     untrimmed magnitude), to check that .dc temp updates the temperature of every device,
     res_high_po's TC among them, against runs at fixed temperature.
A bench resistor (res_high_po at 1 V, apart from the circuit) is swept the same way, so the check
also shows the resistor's own TC directly.

Figures (stdout, name = number): tc_best_ppm, best_code, tc_code_0_ppm .. tc_code_15_ppm,
iout_best_27c_ua, rel_min, loop_vs_tran_pct, dc_temp_vs_fixed_pct, r_tc_ppm.
The trim corrects TC only: iout_best_27c_ua is the untrimmed magnitude at the chosen code.
Any failed analysis or check: "bench check failed", no figures, exit 1.

Usage outside signoff: python3 benches/trim.py --header H --netlist N --vdd V --dir D [--codes ...]
"""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas.metrics import box_tc_ppm, pick_best_code  # noqa: E402
from meas.rawfile import RawFileError, read_raw  # noqa: E402

T_MIN, T_MAX, T_STEP = 0.0, 70.0, 5.0
T_FIXED = (0.0, 35.0, 70.0)  # fixed-temperature runs compared with the .dc temp sweep
T_MAG = 27.0  # temperature of the reported untrimmed magnitude
T_TRAN_US = 150  # transient through the kick, as the dc bench
ITL = 1000  # Newton iteration budget of each operating point and sweep point
JOBS = 2  # ngspice processes at once (shared machine)
LIMIT_DCTEMP_PCT = 0.1  # .dc temp against fixed-temperature runs
LIMIT_LOOP_PCT = 2.0  # .dc temp's first point against the transient's end [L4]
LIMIT_VOUT_V = 0.02  # next stage holds each output within 20 mV of 0.8 V [L5]

# Nodeset parameters of benches/nb_harness.inc and the nodes they set (the loop and kick nodes).
NODESETS = {
    "ns_vref": "XDUT.VREF", "ns_vrep": "XDUT.XKICK.VREP", "ns_vddi": "XDUT.VDDI",
    "ns_vbp": "XDUT.VBP", "ns_iin": "XDUT.IIN", "ns_isns": "XDUT.ISNS", "ns_rel": "XDUT.REL",
    "ns_relb": "XDUT.XKICK.RELB", "ns_kick": "XDUT.XKICK.KICK", "ns_kickb": "XDUT.XKICK.KICKB",
    "ns_vr": "XDUT.XVI.VR", "ns_og": "XDUT.XVI.OG", "ns_tail": "XDUT.XVI.TAIL",
    "ns_na": "XDUT.XVI.NA", "ns_vcas": "XDUT.XMIR.VCAS", "ns_ni": "XDUT.XMIR.NI",
    "ns_sb": "XDUT.XKICK.SB", "ns_bo": "XDUT.XKICK.BO", "ns_ftail": "XDUT.XKICK.FTAIL",
    "ns_fa": "XDUT.XKICK.FA", "ns_ta": "TA", "ns_tb": "TB",
}
# Vectors kept from the sweep and the fixed-temperature runs.
SWEEP_VECS = ["i(Vma)", "i(Vmb)", "v(XDUT.REL)", "v(IOUTA)", "v(IOUTB)", "v(XDUT.VREF)",
              "v(XDUT.XKICK.VREP)", "i(Vrt)"]


class BenchError(Exception):
    """A simulation failed or a check did not pass: no figures."""


def code_bits(code):
    return [(code >> k) & 1 for k in range(4)]  # b0..b3 = TRIM0..TRIM3


def write_deck(path, code, header, netlist, sweep_raw, fixed_raws):
    bits = code_bits(code)
    lines = [
        f"* trim search: code {code} (TRIM3..TRIM0 = {bits[3]}{bits[2]}{bits[1]}{bits[0]}), "
        f"transient at {T_MIN:g} C, then .dc temp and fixed temperatures",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'ip' / 'narrowbias.spice'}",
        f".include {ROOT / 'benches' / 'nb_harness.inc'}",
        "* Bench thermometer, apart from the circuit: res_high_po at 1 V (the V-to-I converter's unit).",
        "Vrt rt 0 1",
        "XRT rt 0 0 sky130_fd_pr__res_high_po w=0.35 l=50",
        ".control",
        "set num_threads=1",
        f"alterparam b0 = {bits[0]}",
        f"alterparam b1 = {bits[1]}",
        f"alterparam b2 = {bits[2]}",
        f"alterparam b3 = {bits[3]}",
        "reset",
        # reset restores the header's .temp: set the temperature after every reset.
        f"option temp = {T_MIN:g}",
        "save " + " ".join(f"v({n})" for n in NODESETS.values()) + " " + " ".join(SWEEP_VECS)
        + " v(vsup)",
        f"tran 0.1u {T_TRAN_US}u",
        "echo @plot_tran $curplot",
        "let n = length(time) - 1",
        "let x = v(XDUT.REL)[n]",
        "echo @rel_tran $&x",
        # The output current is averaged over the last 20 us: with trapezoidal integration, the
        # ammeter's current (through the output node's capacitance) alternates from one time
        # point to the next by several percent while every node voltage is steady.
        f"meas tran ia_avg avg i(Vma) from={T_TRAN_US - 20}u to={T_TRAN_US}u",
        "echo @ia_tran $&ia_avg",
        "let x = v(vsup)[n]",
        "echo @vsup $&x",
        "let x = time[n]",
        "echo @t_end $&x",
    ]
    for par, node in NODESETS.items():
        lines += [f"let x = v({node})[n]", f"alterparam {par} = $&x"]
    lines += [
        "alterparam en_dc = 1",
        "reset",
        "optran 1 1 1 0 0 0",
        # Iteration budgets for the operating points (itl1) and the sweep's points (itl2). At the
        # default itl2 = 50, Newton from the previous point ran out at ss, 0 C (picoampere nodes
        # VREF and VREP), ngspice restarted from scratch by gmin and source stepping, and the
        # release latch came out metastable (REL near 0.66 V) or no point was found.
        f"option itl1 = {ITL} itl2 = {ITL}",
        f"dc temp {T_MIN:g} {T_MAX:g} {T_STEP:g}",
        "echo @plot_sweep $curplot",
        f"write {sweep_raw} " + " ".join(SWEEP_VECS),
    ]
    # Fixed temperatures; the nodesets stay from the transient. The temp option is set before
    # each op, since .dc temp leaves the circuit at its last point.
    for k, (t, raw) in enumerate(fixed_raws.items()):
        lines += [f"option temp = {t:g}", "op", f"echo @plot_fixed{k} $curplot",
                  f"write {raw} " + " ".join(SWEEP_VECS)]
    lines += ["echo @deck_done 1", ".endc", ".end", ""]
    path.write_text("\n".join(lines))


def run_code(code, args, work):
    deck = work / f"trim_code{code}.sp"
    log = work / f"trim_code{code}.log"
    sweep_raw = work / f"trim_code{code}_sweep.raw"
    fixed_raws = {t: work / f"trim_code{code}_t{t:g}.raw" for t in (*T_FIXED, T_MAG)}
    for f in (log, sweep_raw, *fixed_raws.values()):
        f.unlink(missing_ok=True)
    write_deck(deck, code, args.header, args.netlist, sweep_raw, fixed_raws)
    with open(log, "w") as out:
        proc = subprocess.run(["ngspice", "-b", str(deck)], stdout=out, stderr=subprocess.STDOUT,
                              cwd=work)
    return code, proc.returncode, deck, log, sweep_raw, fixed_raws


# ngspice messages that void a run: a failed operating point (source stepping, its last resort,
# failed), a failed analysis. "Dynamic gmin stepping failed" alone is not one: ngspice goes on to
# true gmin stepping and source stepping, and a failed analysis then shows here as well.
FAIL_PATTERNS = re.compile(
    r"(error|timestep too small|iteration limit|no convergence|doanalyses|aborted|"
    r"source stepping failed|op failed|simulation interrupted)", re.I)
# Each analysis must make a new plot, or a write would save the previous one.
PLOTS = {"plot_tran": "tran", "plot_sweep": "dc"}


def check_code(code, rc, deck, log, sweep_raw, fixed_raws, vdd):
    """Parse one code's run; raise BenchError on anything undecided. Returns a dict of results."""
    text = log.read_text(errors="replace")
    where = f"code {code} ({deck.name}, log {log.name})"
    if rc != 0:
        raise BenchError(f"{where}: ngspice exited with {rc}")
    bad = [ln for ln in text.splitlines() if FAIL_PATTERNS.search(ln)
           and not ln.lstrip().startswith("*")]
    if bad:
        raise BenchError(f"{where}: ngspice reported: {bad[0].strip()}")
    tags = dict(re.findall(r"^@(\w+)\s+(\S+)\s*$", text, re.M))
    if tags.get("deck_done") != "1":
        raise BenchError(f"{where}: the deck did not run to its end")
    plots_made = [v for k, v in tags.items() if k.startswith("plot_")]
    nfixed = len(fixed_raws)
    if (len(plots_made) != 2 + nfixed or len(set(plots_made)) != len(plots_made)
            or not all(tags.get(k, "").startswith(v) for k, v in PLOTS.items())
            or not all(tags.get(f"plot_fixed{k}", "").startswith("op") for k in range(nfixed))):
        raise BenchError(f"{where}: an analysis made no plot of its own: {plots_made}")
    try:
        rel_tran = float(tags["rel_tran"])
        ia_tran = float(tags["ia_tran"])
        vsup = float(tags["vsup"])
        t_end = float(tags["t_end"])
    except (KeyError, ValueError) as exc:
        raise BenchError(f"{where}: missing transient value: {exc}") from exc
    if abs(t_end - T_TRAN_US * 1e-6) > 1e-9:
        raise BenchError(f"{where}: transient ended at {t_end:g} s, not {T_TRAN_US} us")
    if not rel_tran > 0.9 * vsup:
        raise BenchError(f"{where}: latch not released at the end of the transient "
                         f"(REL = {rel_tran:g} V, supply {vsup:g} V)")
    try:
        plots = read_raw(sweep_raw)
    except RawFileError as exc:
        raise BenchError(f"{where}: {exc}") from exc
    sweep = plots[-1]
    if "dc" not in sweep.plotname.lower():
        raise BenchError(f"{where}: sweep raw holds {sweep.plotname!r}, not a DC sweep")
    temp = sweep.scale
    want = np.arange(T_MIN, T_MAX + T_STEP / 2, T_STEP)
    if len(temp) != len(want) or not np.allclose(temp, want, atol=1e-9):
        raise BenchError(f"{where}: .dc temp gave {len(temp)} points, expected {len(want)} "
                         f"from {T_MIN:g} to {T_MAX:g} C")
    ia = sweep["i(vma)"].real
    ib = sweep["i(vmb)"].real
    rel = sweep["v(xdut.rel)"].real
    va = sweep["v(iouta)"].real
    vb = sweep["v(ioutb)"].real
    irt = -sweep["i(vrt)"].real
    rel_min = float(rel.min())
    if not rel_min > 0.9 * vsup:
        k = int(rel.argmin())
        raise BenchError(f"{where}: latch not in run at {temp[k]:g} C in .dc temp "
                         f"(REL = {rel_min:g} V)")
    vout_dev = float(max(np.abs(va - 0.8).max(), np.abs(vb - 0.8).max()))
    if vout_dev > LIMIT_VOUT_V:
        raise BenchError(f"{where}: an output is {vout_dev * 1e3:.1f} mV off 0.8 V in the sweep")
    if not np.all(ia > 0):
        raise BenchError(f"{where}: output A current not positive over the sweep")
    loop_pct = 100 * abs(ia[0] - ia_tran) / abs(ia[0])
    if loop_pct > LIMIT_LOOP_PCT:
        raise BenchError(f"{where}: the {T_MIN:g} C operating point is {loop_pct:.2f}% off the "
                         f"transient's end (limit {LIMIT_LOOP_PCT:g}%)")
    fixed = {}
    for t, raw in fixed_raws.items():
        try:
            p = read_raw(raw)[-1]
        except RawFileError as exc:
            raise BenchError(f"{where}: {exc}") from exc
        if "operating point" not in p.plotname.lower() or p.npoints != 1:
            raise BenchError(f"{where}: {raw.name} holds {p.plotname!r}, not an operating point")
        r = float(p["v(xdut.rel)"].real[0])
        if not r > 0.9 * vsup:
            raise BenchError(f"{where}: latch not in run in the op at {t:g} C (REL = {r:g} V)")
        rel_min = min(rel_min, r)
        fixed[t] = (float(p["i(vma)"].real[0]), float(-p["i(vrt)"].real[0]))
    # .dc temp against fixed temperatures, on the circuit's current and on the bench resistor.
    dev = 0.0
    for t in T_FIXED:
        k = int(np.argmin(np.abs(temp - t)))
        if abs(temp[k] - t) > 1e-9:
            raise BenchError(f"{where}: {t:g} C is not a sweep point")
        dev = max(dev, 100 * abs(ia[k] - fixed[t][0]) / fixed[t][0],
                  100 * abs(irt[k] - fixed[t][1]) / fixed[t][1])
    return {
        "temp": temp, "ia": ia, "ib": ib, "rel_min": rel_min, "loop_pct": loop_pct,
        "dev_pct": dev, "vout_dev": vout_dev, "i27": fixed[T_MAG][0],
        "tc": box_tc_ppm(temp, ia), "tc_b": box_tc_ppm(temp, ib),
        "r_tc": box_tc_ppm(temp, 1.0 / irt),
        "fixed": fixed,
    }


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    ap.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    ap.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    ap.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    ap.add_argument("--codes", type=int, nargs="*", default=list(range(16)),
                    help="codes to run (the figures need all 16)")
    ap.add_argument("--table", help="also write every code's sweep to this CSV file")
    args = ap.parse_args(argv)
    for name in ("header", "netlist", "vdd", "dir"):
        if getattr(args, name) in (None, ""):
            print(f"bench check failed: --{name} (or SIGNOFF_{name.upper()}) not given")
            return 1
    work = Path(args.dir).resolve()
    work.mkdir(parents=True, exist_ok=True)
    args.header = str(Path(args.header).resolve())
    args.netlist = str(Path(args.netlist).resolve())
    codes = sorted(set(args.codes))
    if not codes or any(not 0 <= c <= 15 for c in codes):
        print("bench check failed: codes must be 0..15")
        return 1

    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        runs = list(pool.map(lambda c: run_code(c, args, work), codes))
    results, failures = {}, []
    for code, rc, deck, log, sweep_raw, fixed_raws in runs:
        try:
            results[code] = check_code(code, rc, deck, log, sweep_raw, fixed_raws, args.vdd)
        except BenchError as exc:
            failures.append(str(exc))
    # What was measured is shown per code on stderr (not judged), failures first.
    for msg in failures:
        print(f"trim: {msg}", file=sys.stderr)
    for code in codes:
        if code in results:
            r = results[code]
            print(f"trim: code {code:2d}: TC A {r['tc']:7.1f} B {r['tc_b']:7.1f} ppm/C, "
                  f"I(27 C) {r['i27'] * 1e6:.4f} uA, I(0..70 C) {r['ia'][0] * 1e6:.4f}.."
                  f"{r['ia'][-1] * 1e6:.4f} uA, loop {r['loop_pct']:.3f}%, "
                  f"dc-temp/fixed {r['dev_pct']:.2e}%", file=sys.stderr)
    if args.table and results:
        with open(args.table, "w") as f:
            f.write("code,temp_c,iouta_a,ioutb_a\n")
            for code in sorted(results):
                r = results[code]
                for t, a, b in zip(r["temp"], r["ia"], r["ib"]):
                    f.write(f"{code},{t:g},{a:.6e},{b:.6e}\n")
    if failures:
        print(f"bench check failed: {len(failures)} of {len(codes)} codes failed; no figures")
        return 1
    if codes != list(range(16)):
        print("bench check failed: not all 16 codes were run; no figures")
        return 1
    dev = max(r["dev_pct"] for r in results.values())
    if dev > LIMIT_DCTEMP_PCT:
        print(f"bench check failed: .dc temp differs from fixed-temperature runs by {dev:.3f}% "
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
    print(f"r_tc_ppm = {results[best]['r_tc']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
