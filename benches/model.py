#!/usr/bin/env python3
"""model: the Verilog-A model fitted at this corner from block runs, against the transistors (command
bench).

The 2T (nb_ref2t behind the nb_pgate header, with its n-well diode) gives VREF against temperature at
codes 0, 8 and 15 and against supply. The converter (nb_pgate, nb_vtoi and nb_mirror, VREF from a bench
source) gives each output against VREF, temperature, supply and output voltage, and its supply current.
A bench copy of nb_vtoi's resistor string gives R(T), and the whole circuit in power-down gives its
supply current. The trim bench's run of code 8 (a transient through the kick at 0 C, the .op in run and
a .dc temp sweep) gives the start-up and the state that seeds the converter. The fitted model then runs
in the bench harness at all 16 codes. Its best-TC code and the codes beside it run on the transistors
too, until the transistors' own best (the trim bench's chosen code) lies between two codes run. err_pct
is the largest error of either output's settled current over 0 to 70 C at every code run, code 8 and
the chosen code among them. The parameters are left in model_params.json.
"""

import json
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import nbsim  # noqa: E402
import trim  # noqa: E402
from meas import modelfit  # noqa: E402
from meas.metrics import DEFAULT_CODE, box_tc_ppm, pick_best_code  # noqa: E402

OSDI = ROOT / "build" / "model" / "narrowbias.osdi"
TNOM = 27.0
T_MIN, T_MAX, T_STEP = trim.T_MIN, trim.T_MAX, trim.T_STEP
FIT_CODES = (0, DEFAULT_CODE, 15)
VDD_RANGE = (1.6, 1.98)  # the specification's supply range, for the line terms
VOUT_RANGE = (0.5, 1.2)  # the output compliance points, for gout_rel
VOUT_SWEEP = (0.0, 1.2, 0.025)  # the converter's output sweep, for the knee too
# The converter's VREF points this far outside the 2T's span (V). At sf, 1.6 V, 0 C the converter's
# loop has no running state above a VREF of 0.544 V, and the span there reaches 0.537 V (code 0 at
# 70 C; 0.501 V at 0 C).
VREF_MARGIN = 0.003
KICK_WINDOW = 60e-6  # after EN: the kick's charge is counted over this
LIMIT_LINEAR_PCT = 0.2  # converter at the middle VREF against the two-point line
JOBS = 2
PD_TEMPS = (0.0, 17.5, 35.0, 52.5, 70.0)
MODEL_OP_OPTIONS = "optran 1 1 1 0 0 0"
# Set, not fitted: the state's fall after EN falls (the header and clamps cut the loop within about
# 1 us), the logic threshold's width, and the supply below which the model gives no current.
FIXED = {"tau_off": 1e-6, "v_logic": 0.05, "vdd_on": 1.3}


# The well follower's bias in the 2T deck: the loop's VBP leg, a pfet_01v8 1/8 diode on VDDI, carries
# about 0.25 uA in run (nb_mirror's XPB); here a bench current sets it.
WELL_BIAS_A = 0.25e-6
WELL_BIAS = ("XPB VBP VBP VDDI VDDI sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58\n"
             f"Ibp VBP 0 {WELL_BIAS_A:g}\n")


def blocks_text(netlist_cards: str, vdd: float) -> str:
    """Bench surroundings shared by the block decks: supply through 10 Ohm, EN high through 1 kOhm."""
    return (f"Vsup vsup 0 {vdd:.6g}\nRsup vsup VDD 10\nVen en0 0 {vdd:.6g}\nRen en0 EN 1k\n"
            f"XPG VDD 0 EN VDDI ENI ENIB nb_pgate\n{netlist_cards}")


def top_card(name: str) -> str:
    """A card of ip/narrowbias.spice, its VSS on the bench's ground."""
    for line in (ROOT / "ip" / "narrowbias.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].upper() == name.upper():
            return " ".join("0" if w.upper() == "VSS" else w for w in words)
    raise nbsim.SimError(f"ip/narrowbias.spice has no {name}")


def resistor_string() -> str:
    """A bench copy of nb_vtoi's res_high_po string, apart from the circuit, at 1 V."""
    cards = ["* bench copy of nb_vtoi's resistor string at 1 V", "Vrt rt 0 1"]
    for line in (ROOT / "ip" / "nb_vtoi.spice").read_text().splitlines():
        words = line.split()
        if len(words) >= 5 and re.fullmatch(r"XR\d+", words[0]) and "res_high_po" in words[4]:
            nodes = ["rt" if n == "VR" else "0" if n == "VSS" else f"rb_{n}" for n in words[1:4]]
            cards.append(" ".join([f"XB{words[0][1:]}"] + nodes + words[4:]))
    if len(cards) < 3:
        raise nbsim.SimError("no res_high_po string found in ip/nb_vtoi.spice")
    return "\n".join(cards) + "\n"


def deck(bench, body: str) -> str:
    return f"* {bench.name}\n.include {bench.header}\n.include {bench.netlist}\n{body}"


def ref2t_code(code):
    """VREF of the 2T against temperature at one code (and, at code 8, against supply)."""
    bench = nbsim.Bench(f"model: 2T at code {code}")
    vdd = bench.vdd
    trims = "".join(f"Vtr{k} tr{k} 0 {((code >> k) & 1) * vdd:.6g}\nRtr{k} tr{k} TRIM{k} 1k\n"
                    for k in range(4))
    body = blocks_text(top_card("XREF") + "\n" + top_card("XDNW") + "\n" + WELL_BIAS + trims, vdd)
    control = (f"option temp = {T_MIN:g}\n{nbsim.OP_OPTIONS}\nop\nwrite $RAW\n"
               f"dc temp {T_MIN:g} {T_MAX:g} {T_STEP:g}\nwrite $RAW2")
    if code == DEFAULT_CODE:
        control += (f"\noption temp = {bench_temp():g}\n"
                    f"dc vsup {VDD_RANGE[0]:g} {VDD_RANGE[1]:g} 0.02\nwrite $RAW3")
    _, plots = bench.run(f"ref2t_c{code}", deck(bench, body), control, nodesets={"v(vref)": 0.45})
    where = f"2T at code {code}"
    sweep = trim.temp_sweep(plots, 1, where)
    out = {"temp": sweep.scale.real, "vref": sweep["v(vref)"].real,
           "isup": -sweep["i(vsup)"].real - WELL_BIAS_A}
    if code == DEFAULT_CODE:
        line = trim.one_plot(plots, 2, "dc", where)
        out["line"] = (line.scale.real, line["v(vref)"].real)
    return out


def bench_temp() -> float:
    return float(nbsim.env("SIGNOFF_TEMP"))


def powerdown():
    """Supply current of the whole circuit in power-down at PD_TEMPS: .op runs at fixed
    temperatures, since a .dc temp sweep in power-down did not finish in 4 minutes at tt."""
    bench = nbsim.Bench("model: power-down")
    circuit = bench.circuit({"t_on": "5u"})
    control = nbsim.OP_OPTIONS + "\n" + "".join(
        f"option temp = {t:g}\nop\nwrite {'$RAW' if k == 0 else f'$RAW{k + 1}'}\n"
        for k, t in enumerate(PD_TEMPS))
    try:
        _, plots = bench.run("powerdown", circuit, control, nodesets=nbsim.powerdown_seeds(bench.vdd))
    except nbsim.SimError:
        # one temperature at a time, each seeded from nbsim's power-down state there (ff, 1.98 V,
        # 0 and 70 C failed with the replica's well buffer in)
        plots = []
        for t in PD_TEMPS:
            before = f"option temp = {t:g}"
            seeds = bench.powerdown_state(f"pd{t:g}C", {"t_on": "5u"}, None, None, before)
            _, (p,) = bench.run(f"powerdown_{t:g}C", circuit,
                                f"{nbsim.OP_OPTIONS}\n{before}\nop\nwrite $RAW", nodesets=seeds)
            plots.append(p)
    current = []
    for k, t in enumerate(PD_TEMPS):
        p = trim.one_plot(plots, k, "op", f"power-down at {t:g} C")
        rel, vddi = nbsim.value(p, "v(xdut.rel)"), nbsim.value(p, "v(xdut.vddi)")
        if rel > 0.1 * bench.vdd or vddi > 0.1 * bench.vdd:
            raise nbsim.SimError(f"power-down at {t:g} C: not in power-down (REL {rel:.3g} V, "
                                 f"VDDI {vddi:.3g} V)")
        current.append(-nbsim.value(p, "i(vsup)"))
    return np.array(PD_TEMPS), np.array(current)


def resistor():
    bench = nbsim.Bench("model: resistor")
    control = f"option temp = {T_MIN:g}\nop\ndc temp {T_MIN:g} {T_MAX:g} {T_STEP:g}\nwrite $RAW"
    _, plots = bench.run("resistor", deck(bench, resistor_string()), control)
    sweep = trim.temp_sweep(plots, 0, "resistor")
    return sweep.scale.real, 1 / -sweep["i(vrt)"].real


def converter(state: dict, v_lo: float, v_mid: float, v_hi: float):
    """Each output and the supply current against temperature at three VREF points, then against
    supply and output voltage at the corner's temperature, VREF at v_mid. Seeded from the whole
    circuit's .op in run (state)."""
    bench = nbsim.Bench("model: converter")
    vdd = bench.vdd
    body = blocks_text(
        f"Vvref vrs 0 {v_mid:.6g}\nRvref vrs VREF 1k\n"
        "XVI VDDI 0 VREF VBP IIN nb_vtoi\nXMIR VDDI 0 IIN IOUTA IOUTB VBP ISNS ENIB nb_mirror\n"
        "* ISNS: the kick's sense node draws nothing in run\nRisns ISNS 0 1g\n"
        f"Vsmu smu 0 0.8\nRsma smu OA 1\nRsmb smu OB 1\nVma OA IOUTA 0\nVmb OB IOUTB 0\n", vdd)
    seeds = {}
    for net, v in state.items():
        name = net[2:-1]
        if name.startswith("xdut.") and name not in ("xdut.vref", "xdut.iouta", "xdut.ioutb"):
            inner = name[5:]
            if inner.startswith(("xvi.", "xmir.", "xpg.")) or inner in ("vddi", "vbp", "iin", "isns",
                                                                        "eni", "enib"):
                seeds[f"v({inner})"] = v
    sweep = f"dc temp {T_MIN:g} {T_MAX:g} {T_STEP:g}"
    # One deck a VREF point, each from the run state's seeds at v_mid, walked to its point by a
    # VREF sweep at 0 C before the temperature sweep: a sweep that followed another from its 70 C
    # end, or an .op at the point straight from the seeds, fell into the loop's zero-current state
    # (sf_cold, VREF 0.55 V: 0.3 pA at 0 C).
    out = {}
    for key, v in (("lo", v_lo), ("hi", v_hi), ("mid", v_mid)):
        extra = ("" if key != "mid" else
                 f"\noption temp = {bench_temp():g}\n"
                 f"dc vsup {VDD_RANGE[0]:g} {VDD_RANGE[1]:g} 0.02\nwrite $RAW3\n"
                 f"dc vsmu {VOUT_SWEEP[0]:g} {VOUT_SWEEP[1]:g} {VOUT_SWEEP[2]:g}\nwrite $RAW4")
        walk = ("" if key == "mid" else
                f"dc vvref {v_mid:.6g} {v:.6g} {0.002 if v > v_mid else -0.002:g}\n"
                f"alter vvref dc = {v:.6g}\n")
        control = (f"option temp = {T_MIN:g}\n{nbsim.OP_OPTIONS}\nop\n{walk}op\nwrite $RAW\n"
                   f"{sweep}\nwrite $RAW2" + extra)
        _, plots = bench.run(f"converter_{key}", deck(bench, body), control, nodesets=seeds)
        op = trim.one_plot(plots, 0, "op", f"converter at VREF {v:.4g} V")
        if not nbsim.value(op, "i(vma)") > 0.1e-6:
            raise nbsim.SimError(f"converter at VREF {v:.4g} V: the loop did not start (output A "
                                 f"{nbsim.value(op, 'i(vma)'):g} A)")
        p = trim.temp_sweep(plots, 1, "converter")
        if not np.all(p["i(vma)"].real > 0.1e-6):
            raise nbsim.SimError(f"converter at VREF {v:.4g} V: the loop stopped in the sweep")
        out[key] = {"ia": p["i(vma)"].real, "ib": p["i(vmb)"].real, "isup": -p["i(vsup)"].real}
    out["temp"] = p.scale.real
    line = trim.one_plot(plots, 2, "dc", "converter")
    out["line"] = (line.scale.real, line["i(vma)"].real)
    vout = trim.one_plot(plots, 3, "dc", "converter")
    out["vout"] = (vout.scale.real, vout["i(vma)"].real)
    return out


def fit(transistors8, ref2t, pd, res, conv, v_lo, v_hi):
    """Every parameter of the model at this corner; notes on stderr."""
    vdd = float(nbsim.env("SIGNOFF_VDD"))
    temp = ref2t[DEFAULT_CODE]["temp"]
    params = {"tnom_c": TNOM, "vdd_fit": vdd, "units_default": modelfit.units(DEFAULT_CODE)}
    vref, residual = modelfit.vref_fit(temp, {c: r["vref"] for c, r in ref2t.items()}, TNOM)
    params |= vref
    params["vref_line"] = modelfit.slope(*ref2t[DEFAULT_CODE]["line"], "VDD", "VREF")
    params |= modelfit.res_fit(*res, TNOM)
    r_t = res[1]
    conv_a = modelfit.converter_fit(temp, v_lo, conv["lo"]["ia"], v_hi, conv["hi"]["ia"], r_t,
                                    TNOM, "a")
    conv_b = modelfit.converter_fit(temp, v_lo, conv["lo"]["ib"], v_hi, conv["hi"]["ib"], r_t,
                                    TNOM, "b")
    params |= conv_b | conv_a  # the offset is output A's
    params["conv_line"] = modelfit.relative_slope(*conv["line"], vdd, "VDD", "output A")
    vout, iout = conv["vout"]
    span = (vout >= VOUT_RANGE[0] - 1e-9) & (vout <= VOUT_RANGE[1] + 1e-9)
    params["vout_ref"] = 0.8
    params["gout_rel"] = modelfit.relative_slope(vout[span], iout[span], 0.8, "VOUT", "output A")
    params["vout_knee"] = modelfit.knee_fit(vout, iout, 0.8, params["gout_rel"])
    # the run's supply current: the converter's and mirror's, and the 2T's with its well follower
    # (its deck's supply current less the bench's bias current)
    isup = (conv["mid"]["isup"] + ref2t[DEFAULT_CODE]["isup"]) / conv["mid"]["ia"]
    q0, q1 = modelfit.poly(temp, isup, 1, TNOM)
    params |= {"iq_ratio": float(q0), "iq_ratio_tc": float(q1 / q0)}
    params |= modelfit.ipd_fit(*pd, TNOM)
    tran = transistors8["tran"]
    t = tran.scale.real
    params |= modelfit.startup_fit(t, tran["i(vma)"].real, trim.T_ON, float(transistors8["ia"][0]))
    i_sup = -tran["i(vsup)"].real
    base = float(np.mean(i_sup[t >= t[-1] - trim.T_AVG]))
    # The model draws its run current only as its output gate opens, so its kick term also carries
    # the run current that the gate holds back over t_delay + tau_start.
    held = base - modelfit.ipd_at(params, T_MIN)
    params["q_kick"] = (modelfit.charge(t, i_sup, trim.T_ON, trim.T_ON + KICK_WINDOW, base)
                        + held * (params["t_delay"] + params["tau_start"]))
    params |= FIXED
    # the two-point line against the middle VREF
    dt = temp - TNOM
    ratio = params["ratio_a_nom"] * (1 + params["ratio_a_tc"] * dt)
    vos = params["vos_nom"] + params["vos_tc"] * dt
    v_mid = conv["v_mid"]
    line_pct = float(100 * np.abs(ratio * (v_mid + vos) / r_t / conv["mid"]["ia"] - 1).max())
    print(f"model: fit: VREF residual {residual * 1e3:.3f} mV over codes {FIT_CODES}; converter at "
          f"{v_mid:.4f} V against the line through {v_lo:.4f} and {v_hi:.4f} V: {line_pct:.3f}%",
          file=sys.stderr)
    if line_pct > LIMIT_LINEAR_PCT:
        raise nbsim.SimError(f"fit: the converter is {line_pct:.2f}% off its two-point line at the "
                             f"middle VREF (limit {LIMIT_LINEAR_PCT:g}%)")
    return params, residual, line_pct


def model_sweeps(params: dict, codes) -> dict:
    """The model in the bench harness: output A and B against temperature at each code."""
    bench = nbsim.Bench("model: Verilog-A")
    harness = nbsim.harness_text({"XDUT": nbsim.MODEL_INSTANCE}) + nbsim.model_card(params)
    circuit = bench.circuit({"en_dc": 1}, harness=harness)
    out = {}
    codes = list(codes)
    for part in range(0, len(codes), 8):
        chunk = codes[part:part + 8]
        # ngspice's own iteration limits: with the project's (OP_OPTIONS) the model's .op failed at
        # sf, 1.6 V, 0 C, code 0, and converged with these; a failed .op still fails the deck
        control = f"option temp = {T_MIN:g}\n{MODEL_OP_OPTIONS}\n"
        for k, code in enumerate(chunk):
            raw = "$RAW" if k == 0 else f"$RAW{k + 1}"
            bits = "".join(f"alter vtr{b} dc = {((code >> b) & 1) * bench.vdd:.6g}\n" for b in range(4))
            control += f"{bits}dc temp {T_MIN:g} {T_MAX:g} {T_STEP:g}\nwrite {raw}\n"
        _, plots = bench.run(f"model_codes{chunk[0]}", circuit, control)
        for k, code in enumerate(chunk):
            p = trim.temp_sweep(plots, k, f"model at code {code}")
            out[code] = {"temp": p.scale.real, "ia": p["i(vma)"].real, "ib": p["i(vmb)"].real}
    return out


def chosen_code(best: int, whole: dict) -> int:
    """The transistors' chosen code (the trim bench's pick), found from the model's best code: its
    neighbours run on the transistors, and the search walks on while the TC falls at the edge. The
    TC against code has a single minimum, so this finds the trim's pick in two or three runs. whole
    ({code: trim.run_code()}) gains every code run."""
    def run(codes):
        codes = [c for c in codes if 0 <= c <= 15 and c not in whole]
        with ThreadPoolExecutor(max_workers=JOBS) as pool:
            for code, result in zip(codes, pool.map(trim.run_code, codes)):
                whole[code] = result

    run([best - 1, best, best + 1])
    while True:
        pick, _ = pick_best_code({c: w["tc"] for c, w in whole.items()})
        edge = [pick + d for d in (-1, 1) if 0 <= pick + d <= 15 and pick + d not in whole]
        if not edge:
            return pick
        run(edge)


def main() -> int:
    try:
        work = nbsim.Bench("model").dir
        if not OSDI.exists():
            raise nbsim.SimError(f"{OSDI.relative_to(ROOT)} is missing: run `make model`")
        with ThreadPoolExecutor(max_workers=JOBS) as pool:
            whole8 = pool.submit(trim.run_code, DEFAULT_CODE)
            ref2t = {c: pool.submit(ref2t_code, c) for c in FIT_CODES}
            pd = pool.submit(powerdown)
            res = pool.submit(resistor)
            ref2t = {c: f.result() for c, f in ref2t.items()}
            whole8, pd, res = whole8.result(), pd.result(), res.result()
        spans = np.concatenate([r["vref"] for r in ref2t.values()])
        v_lo, v_hi = float(spans.min()) - VREF_MARGIN, float(spans.max()) + VREF_MARGIN
        v_mid = float(ref2t[DEFAULT_CODE]["vref"][0])
        conv = converter(whole8["run_state"], v_lo, v_mid, v_hi)
        conv["v_mid"] = v_mid
        params, residual, line_pct = fit(whole8, ref2t, pd, res, conv, v_lo, v_hi)
        (work / "model_params.json").write_text(json.dumps({
            "corner": nbsim.env("SIGNOFF_CORNER"), "process": nbsim.env("SIGNOFF_PROCESS"),
            "vdd": float(nbsim.env("SIGNOFF_VDD")),
            "temp": bench_temp(), "params": params}, indent=1) + "\n")
        model = model_sweeps(params, range(16))
        tcs = {c: box_tc_ppm(m["temp"], m["ia"]) for c, m in model.items()}
        best, tc_best = pick_best_code(tcs)
        whole = {DEFAULT_CODE: whole8}
        chosen = chosen_code(best, whole)
    except (nbsim.SimError, ValueError) as exc:
        print(f"bench check failed: {type(exc).__name__}: {exc}")
        return 1
    errors = {}
    for code, w in whole.items():
        for out in ("ia", "ib"):
            errors[(code, out)] = modelfit.error_pct(model[code][out], w[out])
    for (code, out), e in errors.items():
        print(f"model: code {code:2d} output {out[1].upper()}: largest error {e:.3f}% over "
              f"{T_MIN:g} to {T_MAX:g} C", file=sys.stderr)
    with open(work / "model_sweep.csv", "w") as f:
        f.write("code,temp_c,model_iouta_a,model_ioutb_a,transistor_iouta_a,transistor_ioutb_a\n")
        for code, w in whole.items():
            for k, t in enumerate(w["temp"]):
                f.write(f"{code},{t:g},{model[code]['ia'][k]:.7e},{model[code]['ib'][k]:.7e},"
                        f"{w['ia'][k]:.7e},{w['ib'][k]:.7e}\n")
    nbsim.figure("err_pct", max(errors.values()))
    nbsim.figure("err_default_pct", max(errors[(DEFAULT_CODE, o)] for o in ("ia", "ib")))
    nbsim.figure("err_best_pct", max(errors[(best, o)] for o in ("ia", "ib")))
    nbsim.figure("err_chosen_pct", max(errors[(chosen, o)] for o in ("ia", "ib")))
    nbsim.figure("best_code", best)
    nbsim.figure("chosen_code", chosen)
    nbsim.figure("tc_best_ppm", tc_best)
    nbsim.figure("tc_best_transistors_ppm", whole[best]["tc"])
    nbsim.figure("tc_chosen_transistors_ppm", whole[chosen]["tc"])
    nbsim.figure("codes_run", len(whole))
    nbsim.figure("vref_fit_residual_mv", residual * 1e3)
    nbsim.figure("converter_line_pct", line_pct)
    for key in ("vref_nom", "slope_n", "res_nom", "ratio_a_nom", "ipd_nom", "t_delay", "tau_start",
                "q_kick", "iq_ratio"):
        nbsim.figure(f"param_{key}", params[key])
    return 0


if __name__ == "__main__":
    sys.exit(main())
