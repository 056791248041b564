// narrowbias: behavioural model of the 1 uA two-output current reference with enable kick

`include "constants.vams"
`include "disciplines.vams"

module narrowbias(VDD, VSS, EN, TRIM0, TRIM1, TRIM2, TRIM3, IOUTA, IOUTB);
    inout VDD, VSS, IOUTA, IOUTB;
    input EN, TRIM0, TRIM1, TRIM2, TRIM3;
    electrical VDD, VSS, EN, TRIM0, TRIM1, TRIM2, TRIM3, IOUTA, IOUTB;
    electrical x;

    // fit conditions
    (* desc="temperature of every nominal value", units="C" *)
    parameter real tnom_c = 27;
    (* desc="supply at which the nominal values hold", units="V" *)
    parameter real vdd_fit = 1.8 from (0:inf);
    (* desc="M1 units on at the default code 8", units="" *)
    parameter real units_default = 9 from [1:16];

    // 2T reference
    (* desc="VREF at tnom_c, default code, vdd_fit", units="V" *)
    parameter real vref_nom = 0.53;
    (* desc="first-order TC of VREF", units="V/K" *)
    parameter real vref_tc1 = 2.7e-4;
    (* desc="second-order TC of VREF", units="V/K^2" *)
    parameter real vref_tc2 = 0;
    (* desc="third-order TC of VREF", units="V/K^3" *)
    parameter real vref_tc3 = 0;
    (* desc="subthreshold slope factor of the M1 array at tnom_c", units="" *)
    parameter real slope_n = 1.4 from (0:inf);
    (* desc="relative TC of the slope factor", units="1/K" *)
    parameter real slope_n_tc = 0;
    (* desc="dVREF/dVDD", units="V/V" *)
    parameter real vref_line = 0.003;

    // V-to-I converter
    (* desc="res_high_po string at tnom_c", units="Ohm" *)
    parameter real res_nom = 526e3 from (0:inf);
    (* desc="first-order TC of the string", units="1/K" *)
    parameter real res_tc1 = 5.14e-4;
    (* desc="second-order TC of the string", units="1/K^2" *)
    parameter real res_tc2 = 1.22e-6;
    (* desc="offset referred to VREF at tnom_c", units="V" *)
    parameter real vos_nom = 0;
    (* desc="offset drift", units="V/K" *)
    parameter real vos_tc = 0;
    (* desc="relative current change per volt of supply at fixed VREF", units="1/V" *)
    parameter real conv_line = 0;

    // mirror and outputs
    (* desc="output A current per current in R at tnom_c", units="" *)
    parameter real ratio_a_nom = 1;
    (* desc="relative TC of ratio A", units="1/K" *)
    parameter real ratio_a_tc = 0;
    (* desc="output B current per current in R at tnom_c", units="" *)
    parameter real ratio_b_nom = 1;
    (* desc="relative TC of ratio B", units="1/K" *)
    parameter real ratio_b_tc = 0;
    (* desc="output voltage at which the output currents hold", units="V" *)
    parameter real vout_ref = 0.8;
    (* desc="relative output current change per volt of output", units="1/V" *)
    parameter real gout_rel = 0.001;
    (* desc="compliance knee of the outputs", units="V" *)
    parameter real vout_knee = 0.1 from (0:inf);

    // supply
    (* desc="supply below which the model gives no current", units="V" *)
    parameter real vdd_on = 1.3;
    (* desc="run supply current per ampere of settled output A, at tnom_c", units="A/A" *)
    parameter real iq_ratio = 2.8;
    (* desc="relative TC of iq_ratio", units="1/K" *)
    parameter real iq_ratio_tc = 0;
    (* desc="power-down supply current at tnom_c, also drawn in run", units="A" *)
    parameter real ipd_nom = 3e-9;
    (* desc="first-order exponent TC of the power-down current", units="1/K" *)
    parameter real ipd_tc1 = 0.03;
    (* desc="second-order exponent TC of the power-down current", units="1/K^2" *)
    parameter real ipd_tc2 = 0;

    // start-up
    (* desc="supply charge of the kick beyond the run current", units="C" *)
    parameter real q_kick = 1e-10;
    (* desc="EN rising to the start of the output rise", units="s" *)
    parameter real t_delay = 8e-6 from [0:inf);
    (* desc="time constant of the output rise", units="s" *)
    parameter real tau_start = 4e-6 from (0:inf);
    (* desc="time constant of the state's fall when EN falls", units="s" *)
    parameter real tau_off = 1e-6 from (0:inf);
    (* desc="width of the logic threshold of EN and TRIM at VDD/2", units="V" *)
    parameter real v_logic = 0.05 from (0:inf);

    // Written in two branches so that exp never overflows.
    analog function real softplus;
        input z;
        real z;
        begin
            if (z > 0)
                softplus = z + ln(1 + exp(-z));
            else
                softplus = ln(1 + exp(z));
        end
    endfunction

    real dT, vdd, en, b0, b1, b2, b3, units_on;
    real n, vref, res, vos, ratio_a, ratio_b, conv, i_a, i_b;
    real sup, tau, w, x_d, g, rise, ipd, iq;

    analog begin
        dT = $temperature - (tnom_c + `P_CELSIUS0);
        vdd = V(VDD, VSS);

        // logic levels
        en = 0.5 * (1 + tanh((V(EN, VSS) - vdd / 2) / v_logic));
        b0 = 0.5 * (1 + tanh((V(TRIM0, VSS) - vdd / 2) / v_logic));
        b1 = 0.5 * (1 + tanh((V(TRIM1, VSS) - vdd / 2) / v_logic));
        b2 = 0.5 * (1 + tanh((V(TRIM2, VSS) - vdd / 2) / v_logic));
        b3 = 0.5 * (1 + tanh((V(TRIM3, VSS) - vdd / 2) / v_logic));
        units_on = 1 + b0 + 2 * b1 + 4 * b2 + 8 * b3;

        // settled VREF of the 2T
        n = slope_n * (1 + slope_n_tc * dT);
        vref = vref_nom + vref_tc1 * dT + vref_tc2 * dT * dT + vref_tc3 * dT * dT * dT
               - n * $vt * ln(units_on / units_default)
               + vref_line * (vdd - vdd_fit);

        // V-to-I converter and mirror
        res = res_nom * (1 + res_tc1 * dT + res_tc2 * dT * dT);
        vos = vos_nom + vos_tc * dT;
        ratio_a = ratio_a_nom * (1 + ratio_a_tc * dT);
        ratio_b = ratio_b_nom * (1 + ratio_b_tc * dT);
        conv = 1 + conv_line * (vdd - vdd_fit);
        i_a = ratio_a * (vref + vos) / res * conv;
        i_b = ratio_b * (vref + vos) / res * conv;

        // supply gate
        sup = 0.5 * (1 + tanh((vdd - vdd_on) / 0.05));

        // start-up state
        // x is tied to the simulator's ground, never to VSS, so that its unit-conductance
        // current stays out of the VSS pin.
        tau = en * tau_start + (1 - en) * tau_off;
        I(x) <+ V(x) - en * sup;
        I(x) <+ tau * ddt(V(x));

        // output gate
        // The softplus corner is a thousandth of the rise's span, and g is taken relative to its
        // value at x = 0, so that g is 0 in power-down and 1 in run for any t_delay / tau_start.
        x_d = 1 - exp(-t_delay / tau_start);
        w = 1e-3 * (1 - x_d);
        g = (softplus((V(x) - x_d) / w) - softplus(-x_d / w))
            / (softplus((1 - x_d) / w) - softplus(-x_d / w));

        // outputs
        I(IOUTA, VSS) <+ sup * g * i_a * (1 + gout_rel * (V(IOUTA, VSS) - vout_ref))
                         * tanh(V(IOUTA, VSS) / vout_knee);
        I(IOUTB, VSS) <+ sup * g * i_b * (1 + gout_rel * (V(IOUTB, VSS) - vout_ref))
                         * tanh(V(IOUTB, VSS) / vout_knee);

        // supply
        // The kick draws while x is below sup, its target in run, rather than below 1, so that a
        // supply held near vdd_on draws no steady kick current. The positive part (width 1e-6)
        // keeps a supply collapse from returning charge.
        ipd = ipd_nom * exp(ipd_tc1 * dT + ipd_tc2 * dT * dT);
        iq = iq_ratio * (1 + iq_ratio_tc * dT);
        rise = 1e-6 * softplus((sup - V(x)) / 1e-6);
        I(VDD, VSS) <+ sup * (ipd + g * iq * i_a + en * rise * q_kick / tau_start);
    end
endmodule
