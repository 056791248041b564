"""Known-answer tests of the narrowbias Verilog-A model, compiled with openvaf, in ngspice."""

import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from meas.rawfile import read_raw

SOURCE = Path(__file__).resolve().parent.parent / "model" / "narrowbias.va"

# every coefficient non-zero, A and B ratios unequal, away from the defaults
PARAMS = {
    "tnom_c": 30.0, "vdd_fit": 1.75, "units_default": 10.0,
    "vref_nom": 0.52, "vref_tc1": 2.5e-4, "vref_tc2": 3e-7, "vref_tc3": 5e-9,
    "slope_n": 1.35, "slope_n_tc": 1e-3, "vref_line": 0.004,
    "res_nom": 5e5, "res_tc1": 5.14e-4, "res_tc2": 1.22e-6,
    "vos_nom": 2e-3, "vos_tc": -2e-5,
    "ratio_a_nom": 1.02, "ratio_a_tc": 1e-4, "ratio_b_nom": 0.97, "ratio_b_tc": -1.5e-4,
    "conv_line": 0.01, "vout_ref": 0.8, "gout_rel": 0.01, "vout_knee": 0.12,
    "vdd_on": 1.3, "iq_ratio": 2.8, "iq_ratio_tc": 2e-3,
    "ipd_nom": 3e-9, "ipd_tc1": 0.03, "ipd_tc2": 1e-4,
    "q_kick": 1e-10, "t_delay": 5e-6, "tau_start": 3e-6, "tau_off": 0.7e-6, "v_logic": 0.05,
}

VDD = 1.85
VOUT_A = 0.9
VOUT_B = 0.7
BOLTZMANN_OVER_Q = 1.380649e-23 / 1.602176634e-19


# ---- closed form ------------------------------------------------------------

def logic(v, vdd, p):
    return 0.5 * (1 + math.tanh((v - vdd / 2) / p["v_logic"]))


def softplus(z):
    return z + math.log1p(math.exp(-z)) if z > 0 else math.log1p(math.exp(z))


def levels(code, vdd):
    """TRIM0..TRIM3 voltages of a code."""
    return [vdd if (code >> k) & 1 else 0.0 for k in range(4)]


def closed_form(p, temp_c, vdd, v_en, trims, v_a, v_b):
    """Settled output A, output B and supply currents of the model's equations."""
    d_t = temp_c - p["tnom_c"]
    en = logic(v_en, vdd, p)
    bits = [logic(v, vdd, p) for v in trims]
    units_on = 1 + bits[0] + 2 * bits[1] + 4 * bits[2] + 8 * bits[3]
    n = p["slope_n"] * (1 + p["slope_n_tc"] * d_t)
    vt = BOLTZMANN_OVER_Q * (temp_c + 273.15)
    vref = (p["vref_nom"] + p["vref_tc1"] * d_t + p["vref_tc2"] * d_t**2 + p["vref_tc3"] * d_t**3
            - n * vt * math.log(units_on / p["units_default"])
            + p["vref_line"] * (vdd - p["vdd_fit"]))
    res = p["res_nom"] * (1 + p["res_tc1"] * d_t + p["res_tc2"] * d_t**2)
    vos = p["vos_nom"] + p["vos_tc"] * d_t
    conv = 1 + p["conv_line"] * (vdd - p["vdd_fit"])
    i_a = p["ratio_a_nom"] * (1 + p["ratio_a_tc"] * d_t) * (vref + vos) / res * conv
    i_b = p["ratio_b_nom"] * (1 + p["ratio_b_tc"] * d_t) * (vref + vos) / res * conv

    sup = 0.5 * (1 + math.tanh((vdd - p["vdd_on"]) / 0.05))
    x = en * sup
    x_d = 1 - math.exp(-p["t_delay"] / p["tau_start"])
    w = 1e-3 * (1 - x_d)
    g = ((softplus((x - x_d) / w) - softplus(-x_d / w))
         / (softplus((1 - x_d) / w) - softplus(-x_d / w)))

    def output(i, v):
        compliance = (1 + p["gout_rel"] * (v - p["vout_ref"])) * math.tanh(v / p["vout_knee"])
        return sup * g * i * compliance

    ipd = p["ipd_nom"] * math.exp(p["ipd_tc1"] * d_t + p["ipd_tc2"] * d_t**2)
    iq = p["iq_ratio"] * (1 + p["iq_ratio_tc"] * d_t)
    rise = 1e-6 * softplus((sup - x) / 1e-6)
    supply = sup * (ipd + g * iq * i_a + en * rise * p["q_kick"] / p["tau_start"])
    return output(i_a, v_a), output(i_b, v_b), supply


# ---- ngspice ------------------------------------------------------------------

def model_card(p):
    return ".model nbmodel narrowbias " + " ".join(f"{k}={v:.10g}" for k, v in p.items())


def instance(name, vdd, enable, trims, v_a, v_b):
    """One model instance with its own supply, enable (through 1 kOhm), trim and output sources."""
    trims = "\n".join(f"VT{k}_{name} t{k}_{name} 0 {v}" for k, v in enumerate(trims))
    return f"""VDD_{name} vdd_{name} 0 {vdd}
VEN_{name} drive_{name} 0 {enable}
REN_{name} drive_{name} en_{name} 1k
{trims}
VOA_{name} oa_{name} 0 {v_a}
VOB_{name} ob_{name} 0 {v_b}
N{name} vdd_{name} 0 en_{name} t0_{name} t1_{name} t2_{name} t3_{name} oa_{name} ob_{name} nbmodel
"""


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    assert shutil.which("openvaf"), "openvaf is missing"
    assert shutil.which("ngspice"), "ngspice is missing"
    out = tmp_path_factory.mktemp("osdi") / "narrowbias.osdi"
    run = subprocess.run(["openvaf", "--target_cpu", "generic", "-o", str(out), str(SOURCE)],
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0 and out.is_file(), run.stdout + run.stderr
    return out


def simulate(osdi, workdir, title, netlist, control, params=PARAMS):
    """Run one deck in ngspice batch mode; return the plots of its raw file out.raw.

    The settled decks tighten reltol: ngspice accepts a Newton iterate whose device currents
    moved less than reltol, so at the default 1e-3 a sweep point can keep an error larger than
    the 1e-4 these tests ask for.
    """
    deck = workdir / "deck.cir"
    deck.write_text(f"""* {title}
{netlist}
{model_card(params)}
.control
pre_osdi {osdi}
set num_threads=1
{control}
.endc
.end
""")
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir,
                         capture_output=True, text=True, timeout=120)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log
    assert not re.search(r"\berror\b", log, re.IGNORECASE), log
    return read_raw(workdir / "out.raw")


# ---- settled currents ---------------------------------------------------------

CODES = [0, 1, 2, 4, 8, 15]
TEMPS = [0.0, 70.0]
VDD_LOW = PARAMS["vdd_on"] + 0.06
# half a v_logic above the threshold at VDD/2
V_MID = VDD / 2 + 0.5 * PARAMS["v_logic"]
# run at each code, power-down, run just above vdd_on where the supply gate is partly open, and
# TRIM3 and EN each held inside its logic threshold
CASES = {f"c{c}": (VDD, VDD, levels(c, VDD)) for c in CODES}
CASES["pd"] = (VDD, 0.0, levels(8, VDD))
CASES["low"] = (VDD_LOW, VDD_LOW, levels(8, VDD_LOW))
CASES["trim3mid"] = (VDD, VDD, levels(0, VDD)[:3] + [V_MID])
CASES["enmid"] = (VDD, V_MID + 0.05, levels(8, VDD))


@pytest.fixture(scope="module")
def settled(osdi, tmp_path_factory):
    netlist = "".join(instance(name, vdd, v_en, trims, VOUT_A, VOUT_B)
                      for name, (vdd, v_en, trims) in CASES.items())
    control = "option reltol=1e-7\nset appendwrite\n" + "\n".join(
        f"option temp={t}\nop\nwrite out.raw" for t in TEMPS)
    plots = simulate(osdi, tmp_path_factory.mktemp("op"), "model settled currents",
                     netlist, control)
    assert [p.plotname for p in plots] == ["Operating Point"] * len(TEMPS)
    result = {}
    for temp, plot in zip(TEMPS, plots):
        for name in CASES:
            result[temp, name] = (-plot[f"i(voa_{name})"][0], -plot[f"i(vob_{name})"][0],
                                  -plot[f"i(vdd_{name})"][0])
        result[temp, "logic pins"] = max(
            abs(plot[f"i({source}_{name})"][0])
            for name in CASES for source in ("ven", "vt0", "vt1", "vt2", "vt3"))
    return result


@pytest.mark.parametrize("temp", TEMPS)
@pytest.mark.parametrize("code", [0, 8, 15])
def test_settled_outputs_match_closed_form(settled, temp, code):
    i_a, i_b, _ = settled[temp, f"c{code}"]
    want_a, want_b, _ = closed_form(PARAMS, temp, VDD, VDD, levels(code, VDD), VOUT_A, VOUT_B)
    assert 0.5e-6 < want_a < 2e-6
    assert i_a == pytest.approx(want_a, rel=1e-4)
    assert i_b == pytest.approx(want_b, rel=1e-4)
    assert i_a / i_b != pytest.approx(1.0, abs=0.02)


@pytest.mark.parametrize("temp", TEMPS)
def test_every_trim_bit_has_its_weight(settled, temp):
    for code in CODES:
        want_a, want_b, _ = closed_form(PARAMS, temp, VDD, VDD, levels(code, VDD), VOUT_A, VOUT_B)
        assert settled[temp, f"c{code}"][0] == pytest.approx(want_a, rel=1e-4), code
        assert settled[temp, f"c{code}"][1] == pytest.approx(want_b, rel=1e-4), code


@pytest.mark.parametrize("temp", TEMPS)
def test_trim3_is_the_most_significant_bit(settled, temp):
    code1 = settled[temp, "c1"][0]
    code8 = settled[temp, "c8"][0]
    # more M1 units lower VREF, so code 1 (2 units) gives more current than code 8 (9 units)
    assert code1 > 1.05 * code8
    for code, value in ((1, code1), (8, code8)):
        want = closed_form(PARAMS, temp, VDD, VDD, levels(code, VDD), VOUT_A, VOUT_B)[0]
        assert value == pytest.approx(want, rel=1e-4), code


@pytest.mark.parametrize("temp", TEMPS)
def test_supply_current_in_run_and_power_down(settled, temp):
    d_t = temp - PARAMS["tnom_c"]
    ipd = PARAMS["ipd_nom"] * math.exp(PARAMS["ipd_tc1"] * d_t + PARAMS["ipd_tc2"] * d_t**2)
    iq = PARAMS["iq_ratio"] * (1 + PARAMS["iq_ratio_tc"] * d_t)
    i_a_run, i_b_run, supply_run = settled[temp, "c8"]
    i_a_settled = i_a_run / (1 + PARAMS["gout_rel"] * (VOUT_A - PARAMS["vout_ref"]))
    assert supply_run == pytest.approx(ipd + iq * i_a_settled, rel=1e-4)

    i_a_pd, i_b_pd, supply_pd = settled[temp, "pd"]
    assert abs(i_a_pd) < 1e-3 * i_a_run
    assert abs(i_b_pd) < 1e-3 * i_b_run
    assert supply_pd == pytest.approx(ipd, rel=1e-4)


@pytest.mark.parametrize("temp", TEMPS)
@pytest.mark.parametrize("name", ["low", "trim3mid", "enmid"])
def test_partial_levels_match_closed_form(settled, temp, name):
    vdd, v_en, trims = CASES[name]
    i_a, i_b, supply = settled[temp, name]
    want = closed_form(PARAMS, temp, vdd, v_en, trims, VOUT_A, VOUT_B)
    assert (i_a, i_b, supply) == pytest.approx(want, rel=1e-4)


@pytest.mark.parametrize("temp", TEMPS)
def test_enable_and_trim_pins_draw_nothing(settled, temp):
    assert settled[temp, "logic pins"] < 1e-15


@pytest.mark.parametrize("temp", TEMPS)
def test_supply_gate_near_vdd_on(settled, temp):
    # partly gated: between a tenth and nine tenths of the run current
    assert 0.1 < settled[temp, "low"][0] / settled[temp, "c8"][0] < 0.9


# ---- output compliance -------------------------------------------------------

TEMP_DC = 45.0


@pytest.fixture(scope="module")
def compliance(osdi, tmp_path_factory):
    netlist = instance("s", VDD, VDD, levels(8, VDD), 0.8, VOUT_B)
    control = f"option reltol=1e-7 temp={TEMP_DC}\ndc VOA_s 0 1.4 0.01\nwrite out.raw"
    plot = simulate(osdi, tmp_path_factory.mktemp("dc"), "model output current against voltage",
                    netlist, control)[0]
    return plot.scale, -plot["i(voa_s)"]


def test_output_current_matches_closed_form_over_voltage(compliance):
    v, i = compliance
    assert v[0] == 0 and v[-1] == pytest.approx(1.4)
    trims = levels(8, VDD)
    want = np.array([closed_form(PARAMS, TEMP_DC, VDD, VDD, trims, x, VOUT_B)[0] for x in v])
    np.testing.assert_allclose(i, want, rtol=1e-4, atol=1e-4 * want.max())


def test_output_slope_is_gout_rel(compliance):
    v, i = compliance
    flat = v >= 0.9        # tanh(V / vout_knee) is 1 within 1e-6 here
    slope, offset = np.polyfit(v[flat], i[flat], 1)
    i_ref = slope * PARAMS["vout_ref"] + offset
    assert slope / i_ref == pytest.approx(PARAMS["gout_rel"], rel=1e-3)


def test_output_knee_is_tanh(compliance):
    v, i = compliance
    flat = v >= 0.9
    slope, offset = np.polyfit(v[flat], i[flat], 1)
    knee = PARAMS["vout_knee"]
    for v_point in (knee / 2, knee, 2 * knee):
        share = np.interp(v_point, v, i) / (slope * v_point + offset)
        assert share == pytest.approx(math.tanh(v_point / knee), rel=1e-2), v_point


# ---- start-up and turn-off -----------------------------------------------------

EDGE_ON = 5e-6
EDGE_OFF = 45e-6
STOP = 55e-6


@pytest.fixture(scope="module")
def startup(osdi, tmp_path_factory):
    # 10 ns edges, rising at EDGE_ON and falling at EDGE_OFF
    enable = f"PWL(0 0 {EDGE_ON} 0 {EDGE_ON + 10e-9} {VDD} {EDGE_OFF} {VDD} {EDGE_OFF + 10e-9} 0)"
    # a second instance, EN tied to its supply, whose supply falls to 1 V in 1 us at EDGE_OFF
    collapse = f"PWL(0 {VDD} {EDGE_OFF} {VDD} {EDGE_OFF + 1e-6} 1.0)"
    netlist = (instance("t", VDD, enable, levels(8, VDD), VOUT_A, VOUT_B)
               + instance("c", collapse, collapse, levels(8, VDD), VOUT_A, VOUT_B))
    control = (f"option temp=27\ntran 10n {STOP} 0 20n\n"
               "write out.raw v(en_t) i(vdd_t) i(voa_t) i(vob_t) i(vdd_c)")
    plot = simulate(osdi, tmp_path_factory.mktemp("tran"), "model start-up from EN",
                    netlist, control)[0]
    return (plot["time"], plot["v(en_t)"], -plot["i(vdd_t)"], -plot["i(voa_t)"], -plot["i(vob_t)"],
            -plot["i(vdd_c)"])


def first_crossing(t, y, level, start, rising=True):
    """Time at which y first passes level after start, linearly interpolated."""
    after = t >= start
    side = (y >= level) if rising else (y <= level)
    k = np.flatnonzero(after & side)
    assert k.size, f"never reaches {level}"
    k = k[0]
    assert k > 0 and t[k - 1] >= start, "already past the level at the start"
    return t[k - 1] + (level - y[k - 1]) * (t[k] - t[k - 1]) / (y[k] - y[k - 1])


def test_startup_delay_and_time_constant(startup):
    t, v_en, _, i_a, i_b, _ = startup
    edge = first_crossing(t, v_en, VDD / 2, 0.0)
    assert edge == pytest.approx(EDGE_ON + 5e-9, abs=2e-9)
    final_a = np.interp(EDGE_OFF, t, i_a)
    want = closed_form(PARAMS, 27.0, VDD, VDD, levels(8, VDD), VOUT_A, VOUT_B)
    assert final_a == pytest.approx(want[0], rel=1e-4)
    assert np.interp(EDGE_OFF, t, i_b) == pytest.approx(want[1], rel=1e-4)
    assert np.all(np.abs(i_a[t < edge]) < 1e-3 * final_a)

    t_delay, tau = PARAMS["t_delay"], PARAMS["tau_start"]
    half = first_crossing(t, i_a, 0.5 * final_a, edge) - edge
    settled = first_crossing(t, i_a, 0.99 * final_a, edge) - edge
    assert half == pytest.approx(t_delay + tau * math.log(2), rel=0.02)
    assert settled == pytest.approx(t_delay + tau * math.log(100), rel=0.02)


def test_kick_charge_is_q_kick(startup):
    t, v_en, supply, i_a, _, _ = startup
    edge = first_crossing(t, v_en, VDD / 2, 0.0)
    ipd = np.interp(edge - 1e-6, t, supply)
    run = np.interp(EDGE_OFF, t, supply)
    final_a = np.interp(EDGE_OFF, t, i_a)
    # the run current rises with the outputs; the rest is the kick
    kick = supply - ipd - (run - ipd) * i_a / final_a
    window = (t >= edge - 1e-6) & (t <= EDGE_OFF)
    charge = np.trapezoid(kick[window], t[window])
    assert charge == pytest.approx(PARAMS["q_kick"], rel=0.05)


def test_turn_off_follows_tau_off(startup):
    t, v_en, supply, i_a, _, _ = startup
    edge = first_crossing(t, v_en, VDD / 2, EDGE_OFF - 1e-6, rising=False)
    final_a = np.interp(EDGE_OFF, t, i_a)
    # the state falls as exp(-t / tau_off); the output is half way when x = (1 + x_d) / 2
    x_d = 1 - math.exp(-PARAMS["t_delay"] / PARAMS["tau_start"])
    half = first_crossing(t, i_a, 0.5 * final_a, edge, rising=False) - edge
    assert half == pytest.approx(-PARAMS["tau_off"] * math.log((1 + x_d) / 2), rel=0.02)
    assert abs(i_a[-1]) < 1e-3 * final_a
    ipd = np.interp(EDGE_ON - 1e-6, t, supply)
    assert supply[-1] == pytest.approx(ipd, rel=1e-3)



def test_supply_collapse_returns_no_charge(startup):
    t, _, _, _, _, supply = startup
    run = closed_form(PARAMS, 27.0, VDD, VDD, levels(8, VDD), VOUT_A, VOUT_B)[2]
    assert np.interp(EDGE_OFF, t, supply) == pytest.approx(run, rel=1e-4)
    assert supply.min() > -1e-12
    assert abs(supply[-1]) < 1e-12


# ---- source ------------------------------------------------------------------

def test_model_is_continuous_time_only():
    text = SOURCE.read_text()
    forbidden = re.compile(
        r"\b(cross|above|timer|transition|slew|idtmod|absdelay|last_crossing)\s*\(|\$abstime|@")
    assert not forbidden.findall(text)


@pytest.mark.parametrize("ratio", [0.0, 20.0])
def test_output_gate_is_shut_in_power_down_and_open_in_run(osdi, tmp_path, ratio):
    # t_delay = 0 and t_delay = 20 tau_start, the two ends of the gate's shape
    params = dict(PARAMS, t_delay=ratio * PARAMS["tau_start"])
    netlist = (instance("run", VDD, VDD, levels(8, VDD), VOUT_A, VOUT_B)
               + instance("pd", VDD, 0.0, levels(8, VDD), VOUT_A, VOUT_B))
    (plot,) = simulate(osdi, tmp_path, "model output gate", netlist,
                       "option reltol=1e-7\nop\nwrite out.raw", params)
    i_run = -plot["i(voa_run)"][0]
    expected, _, _ = closed_form(params, 27.0, VDD, VDD, levels(8, VDD), VOUT_A, VOUT_B)
    assert i_run == pytest.approx(expected, rel=1e-4)
    assert abs(plot["i(voa_pd)"][0]) < 1e-9 * i_run

