`include "constants.vams"
`include "disciplines.vams"

module wake_tia(IN, VCM, OUT, IREF, EN, HOLD, DRIVE, VDD, VSS);
    inout IN, VCM, OUT, IREF, EN, HOLD, DRIVE, VDD, VSS;
    electrical IN, VCM, OUT, IREF, EN, HOLD, DRIVE, VDD, VSS;

    // X, the gain node, is inside; the other nodes are states of the equations below
    electrical X, bias, vcm_level, vcm_current, vcm_total, y_reference, y_current, y_total, y_level;
    electrical beta_lag, beta_state, beta_rate, alpha_lag, alpha_state, alpha_rate, x_level;

    // defaults are the tt run of the model bench, written in by make model-defaults (model/defaults.py)

    // gain resistor, the kit's own value at the corner
    parameter real r_g = 19992 from (0:inf);

    // Y terminal: r_y below the local loop's crossover f_y, rising above it towards r_cg, the
    // common-gate device alone, whose own current falls off above f_cg; c_y shunts it. r_y, r_cg,
    // f_cg and c_y move with the input level, which follows the Y current below f_level. The loop's
    // reference follows VCM up to f_reference.
    parameter real r_y = 19.646 from (0:inf);
    parameter real r_y_1 = -7978.2 from (-inf:inf);
    parameter real r_y_2 = -1.9221e+08 from (-inf:inf);
    parameter real f_y = 11427 from (0:inf);
    parameter real r_cg = 2182.3 from (0:inf);
    parameter real r_cg_1 = -7063.4 from (-inf:inf);
    parameter real r_cg_2 = -1.2625e+08 from (-inf:inf);
    parameter real f_cg = 2.0529e+07 from (0:inf);
    parameter real f_cg_1 = -30887 from (-inf:inf);
    parameter real f_cg_2 = 2.7891e+08 from (-inf:inf);
    parameter real c_y = 1.7824e-12 from [0:inf);
    parameter real c_y_1 = -1484.2 from (-inf:inf);
    parameter real c_y_2 = 4.5268e+08 from (-inf:inf);
    parameter real f_reference = 1.862e+07 from (0:inf);
    parameter real f_level = 1e4 from (0:inf);

    // beta(s) = beta (1 + s t_beta) / ((1 + s / w_beta_pole) (1 + s / (q_beta w_beta) + s^2 / w_beta^2)),
    // with w = 2 pi f
    parameter real beta = 1.0006 from (0:2);
    parameter real beta_2 = 691.72 from (-inf:inf);
    parameter real beta_3 = -2.7922e+07 from (-inf:inf);
    parameter real f_beta = 3.0458e+07 from (0:inf);
    parameter real f_beta_1 = 165360 from (-inf:inf);
    parameter real f_beta_2 = -8.0396e+09 from (-inf:inf);
    parameter real f_beta_pole = 4.1402e+06 from (0:inf);
    parameter real f_beta_pole_1 = 109570 from (-inf:inf);
    parameter real f_beta_pole_2 = -3.509e+09 from (-inf:inf);
    parameter real q_beta = 2.9245 from (0:inf);
    parameter real q_beta_1 = -454510 from (-inf:inf);
    parameter real q_beta_2 = 1.6209e+10 from (-inf:inf);
    parameter real t_beta = 7.1095e-09 from (-inf:inf);
    parameter real t_beta_1 = -0.0002753 from (-inf:inf);
    parameter real t_beta_2 = 13.651 from (-inf:inf);

    // X node: mirror output resistance and capacitance
    parameter real r_x = 1.8775e+06 from (0:inf);
    parameter real c_x = 1.9401e-13 from [0:inf);

    // alpha(s), the same form as beta(s), then offset, output resistance and clipping; the swing
    // that moves its coefficients follows X - VCM below f_level
    parameter real alpha = 1.0033 from (0:2);
    parameter real alpha_2 = -0.012659 from (-inf:inf);
    parameter real alpha_3 = 0.014288 from (-inf:inf);
    parameter real f_alpha = 3.9596e+08 from (0:inf);
    parameter real f_alpha_1 = -18.145 from (-inf:inf);
    parameter real f_alpha_2 = 24.802 from (-inf:inf);
    parameter real f_alpha_pole = 6.6897e+06 from (0:inf);
    parameter real f_alpha_pole_1 = -2.3887 from (-inf:inf);
    parameter real f_alpha_pole_2 = 2.5238 from (-inf:inf);
    parameter real q_alpha = 0.036913 from (0:inf);
    parameter real q_alpha_1 = 20.222 from (-inf:inf);
    parameter real q_alpha_2 = -26.195 from (-inf:inf);
    parameter real t_alpha = -2.958e-09 from (-inf:inf);
    parameter real t_alpha_1 = 7.3796e-08 from (-inf:inf);
    parameter real t_alpha_2 = -7.2295e-08 from (-inf:inf);
    parameter real v_offset = 0.0060571 from (-inf:inf);
    parameter real r_z = 0.21553 from (0:inf);
    parameter real c_z = 0 from [0:inf);
    parameter real z_low = 0.14462 from [0:inf);
    parameter real z_high = 0.051215 from [0:inf);
    parameter real z_knee = 0.02 from (0:inf);

    // mid-rail driver, the same form as the Y terminal; slewing at wake
    parameter real mid_ratio = 0.50029 from (0:1);
    parameter real r_vcm = 11.563 from (0:inf);
    parameter real f_vcm = 50221 from (0:inf);
    parameter real r_vcm_high = 868.15 from (0:inf);
    parameter real f_vcm_high = 1.3289e+07 from (0:inf);
    parameter real c_vcm = 3.0238e-13 from [0:inf);
    parameter real vcm_slew = 2.1844e+08 from (0:inf);
    parameter real tau_vcm = 1.4882e-07 from (0:inf);
    parameter real tau_bias = 3.1621e-11 from (0:inf);

    // switches, clamps and supply
    parameter real r_hold = 200 from (0:inf);
    parameter real r_clamp = 2e3 from (0:inf);
    parameter real g_off = 1e-12 from [0:inf);
    parameter real v_logic = 0.05 from (0:inf);
    parameter real i_active = 135e-6 from [0:inf);
    parameter real i_sleep = 5e-9 from [0:inf);

    // every state runs on this time scale, so that its equation is of order one
    localparam real w_scale = `M_TWO_PI * 1e7;

    real vdd, enable, held, driven, level, target, drive;
    real y_in, x_in, input_level, output_level, copy, d, z_target, low, high, w0, wp, q, tz, lagged;

    // a coefficient that moves with the signal x as ln(c) = ln(c0) + k1 x + k2 x^2, within e^-3 to e^3 of c0
    analog function real moved;
        input c0, k1, k2, x;
        real c0, k1, k2, x;
        moved = c0 * exp(3 * tanh((k1 * x + k2 * x * x) / 3));
    endfunction

    analog function real softplus;
        input x, width;
        real x, width;
        softplus = (x > 40 * width) ? x : width * ln(1 + exp(x / width));
    endfunction

    analog begin
        vdd = V(VDD, VSS);

        // logic inputs, smooth steps at half supply
        enable = 0.5 * (1 + tanh((V(EN, VSS) - 0.5 * vdd) / v_logic));
        held = 0.5 * (1 + tanh((V(HOLD, VSS) - 0.5 * vdd) / v_logic));
        driven = 0.5 * (1 + tanh((V(DRIVE, VSS) - 0.5 * vdd) / v_logic));

        // bias comes up with a lag after enable
        I(bias) <+ V(bias) - enable;
        I(bias) <+ ddt(tau_bias * V(bias));
        level = min(max(V(bias), 0), 1);

        // mid-rail: linear settling for small steps, slewing for large ones
        target = level * mid_ratio * vdd;
        I(vcm_level) <+ tau_vcm * ddt(V(vcm_level));
        I(vcm_level) <+ -vcm_slew * tau_vcm * tanh((target - V(vcm_level)) / (vcm_slew * tau_vcm));

        // driver impedance r_vcm (1 + s / w_vcm) in parallel with r_vcm_high, whose current falls off
        // above f_vcm_high, and c_vcm; currents in mA
        drive = V(VCM, VSS) - V(vcm_level);
        I(vcm_current) <+ V(vcm_current) - 1e3 * drive / r_vcm;
        I(vcm_current) <+ ddt(V(vcm_current)) / (`M_TWO_PI * f_vcm);
        I(vcm_total) <+ V(vcm_total) - V(vcm_current) - 1e3 * drive / r_vcm_high;
        I(vcm_total) <+ ddt(V(vcm_total)) / (`M_TWO_PI * f_vcm_high);
        I(VCM, VSS) <+ 1e-3 * V(vcm_total) + ddt(c_vcm * V(VCM, VSS));

        // Y terminal against its reference, VCM seen through the loop's bandwidth; currents in uA
        I(y_reference) <+ V(y_reference) - V(VCM, VSS);
        I(y_reference) <+ ddt(V(y_reference)) / (`M_TWO_PI * f_reference);
        input_level = V(y_level) * 1e-6;
        y_in = level * (V(IN, VSS) - V(y_reference));
        I(y_current) <+ V(y_current) - 1e6 * y_in / moved(r_y, r_y_1, r_y_2, input_level);
        I(y_current) <+ ddt(V(y_current)) / (`M_TWO_PI * f_y);
        I(y_total) <+ V(y_total) - V(y_current) - 1e6 * y_in / moved(r_cg, r_cg_1, r_cg_2, input_level);
        I(y_total) <+ ddt(V(y_total)) / (`M_TWO_PI * moved(f_cg, f_cg_1, f_cg_2, input_level));
        I(y_level) <+ V(y_level) - V(y_total);
        I(y_level) <+ ddt(V(y_level)) / (`M_TWO_PI * f_level);
        x_in = V(y_total) * 1e-6;
        I(IN, VSS) <+ x_in;
        I(IN, VSS) <+ (1 - level) * V(IN, VSS) / r_clamp;
        I(IN, VSS) <+ ddt(moved(c_y, c_y_1, c_y_2, input_level) * V(IN, VSS));

        // beta: the copy into X, in uA, a lag with a zero and a second-order section, moving with the level
        wp = `M_TWO_PI * moved(f_beta_pole, f_beta_pole_1, f_beta_pole_2, input_level);
        w0 = `M_TWO_PI * moved(f_beta, f_beta_1, f_beta_2, input_level);
        q = moved(q_beta, q_beta_1, q_beta_2, input_level);
        tz = t_beta + t_beta_1 * input_level + t_beta_2 * input_level * input_level;
        x_in = 1e6 * beta * x_in * (1 + beta_2 * x_in + beta_3 * x_in * x_in);
        I(beta_lag) <+ ddt(V(beta_lag)) / w_scale - wp / w_scale * (x_in - V(beta_lag));
        lagged = V(beta_lag) + tz * wp * (x_in - V(beta_lag));
        I(beta_state) <+ ddt(V(beta_state)) / w_scale - w0 / w_scale * V(beta_rate);
        I(beta_rate) <+ ddt(V(beta_rate)) / w_scale - w0 / w_scale * (lagged - V(beta_state) - V(beta_rate) / q);
        copy = V(beta_state);
        I(VDD, X) <+ copy * 1e-6;

        // X node: gain resistor to VCM, mirror output resistance, hold switch
        I(X, VCM) <+ V(X, VCM) / r_g;
        I(X, VCM) <+ level * V(X, VCM) / r_x;
        I(X, VCM) <+ held * V(X, VCM) / r_hold;
        I(X, VSS) <+ (1 - level) * V(X, VSS) / r_clamp;
        I(X, VSS) <+ ddt(c_x * V(X, VSS));

        // alpha: Z follows X through the same form, moving with the swing, then a curvature
        I(x_level) <+ V(x_level) - V(X, VCM);
        I(x_level) <+ ddt(V(x_level)) / (`M_TWO_PI * f_level);
        output_level = V(x_level);
        wp = `M_TWO_PI * moved(f_alpha_pole, f_alpha_pole_1, f_alpha_pole_2, output_level);
        w0 = `M_TWO_PI * moved(f_alpha, f_alpha_1, f_alpha_2, output_level);
        q = moved(q_alpha, q_alpha_1, q_alpha_2, output_level);
        tz = t_alpha + t_alpha_1 * output_level + t_alpha_2 * output_level * output_level;
        I(alpha_lag) <+ ddt(V(alpha_lag)) / w_scale - wp / w_scale * (V(X, VSS) - V(alpha_lag));
        lagged = V(alpha_lag) + tz * wp * (V(X, VSS) - V(alpha_lag));
        I(alpha_state) <+ ddt(V(alpha_state)) / w_scale - w0 / w_scale * V(alpha_rate);
        I(alpha_rate) <+ ddt(V(alpha_rate)) / w_scale - w0 / w_scale * (lagged - V(alpha_state) - V(alpha_rate) / q);
        d = V(alpha_state) - V(VCM, VSS);
        z_target = V(VCM, VSS) + alpha * d * (1 + alpha_2 * d + alpha_3 * d * d) + v_offset;

        // clipping at the rails, smooth over z_knee
        low = z_low;
        high = vdd - z_high;
        z_target = low + softplus(z_target - low, z_knee) - softplus(z_target - high, z_knee);

        // output stage, high impedance while DRIVE is low or in power-down
        I(OUT, VSS) <+ level * driven * (V(OUT, VSS) - z_target) / r_z;
        I(OUT, VSS) <+ g_off * V(OUT, VSS);
        I(OUT, VSS) <+ ddt(c_z * V(OUT, VSS));

        // supply current, and the reference input as a plain load
        I(VDD, VSS) <+ i_sleep + level * i_active;
        I(IREF, VSS) <+ V(IREF, VSS) / 10e3;
    end
endmodule
