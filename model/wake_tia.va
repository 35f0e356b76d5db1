`include "constants.vams"
`include "disciplines.vams"

module wake_tia(IN, VCM, OUT, IREF, EN, HOLD, DRIVE, VDD, VSS);
    inout IN, VCM, OUT, IREF, EN, HOLD, DRIVE, VDD, VSS;
    electrical IN, VCM, OUT, IREF, EN, HOLD, DRIVE, VDD, VSS;

    // X, the gain node, is inside; the other nodes are first-order states in volts
    electrical X, bias, vcm_level, y_current, x_current, z_level;

    // defaults come from the tt run of the model bench (python3 -m model.bench), Y terminal at 12.5 uA

    // gain resistor, the kit's own value at the corner
    parameter real r_g = 1.999e+04 from (0:inf);

    // current buffer: Y impedance, beta and its pole
    // r_y holds below the local loop's crossover f_y; above it Y rises towards r_cg, the common-gate device alone
    parameter real r_y = 17.27 from (0:inf);
    parameter real f_y = 1.197e+04 from (0:inf);
    parameter real r_cg = 2693 from (0:inf);
    parameter real c_y = 0 from [0:inf);
    parameter real beta = 1.001 from (0:2);
    parameter real beta_2 = 691.7 from (-inf:inf);
    parameter real beta_3 = -2.792e+07 from (-inf:inf);
    parameter real f_beta = 5.462e+06 from (0:inf);
    parameter real f_beta_1 = -2.058e+04 from (-inf:inf);
    parameter real f_beta_2 = 6.583e+08 from (-inf:inf);

    // X node: mirror output resistance and capacitance
    parameter real r_x = 1.878e+06 from (0:inf);
    parameter real c_x = 1.94e-13 from [0:inf);

    // follower: alpha, its pole, offset, output impedance and clipping
    parameter real alpha = 1.003 from (0:2);
    parameter real alpha_2 = -0.01266 from (-inf:inf);
    parameter real alpha_3 = 0.01429 from (-inf:inf);
    parameter real f_alpha = 3.79e+06 from (0:inf);
    parameter real f_alpha_1 = 1.43 from (-inf:inf);
    parameter real f_alpha_2 = -1.104 from (-inf:inf);
    parameter real v_offset = 0.006057 from (-inf:inf);
    parameter real r_z = 0.2155 from (0:inf);
    parameter real c_z = 0.2e-12 from [0:inf);
    parameter real z_low = 0.1446 from [0:inf);
    parameter real z_high = 0.05121 from [0:inf);
    parameter real z_knee = 0.02 from (0:inf);

    // mid-rail driver and wake
    parameter real mid_ratio = 0.5003 from (0:1);
    parameter real r_vcm = 11.41 from (0:inf);
    parameter real vcm_slew = 2.184e+08 from (0:inf);
    parameter real tau_vcm = 1.488e-07 from (0:inf);
    parameter real tau_bias = 3.162e-11 from (0:inf);

    // switches, clamps and supply
    parameter real r_hold = 200 from (0:inf);
    parameter real r_clamp = 2e3 from (0:inf);
    parameter real g_off = 1e-12 from [0:inf);
    parameter real v_logic = 0.05 from (0:inf);
    parameter real i_active = 135e-6 from [0:inf);
    parameter real i_sleep = 5e-9 from [0:inf);

    real vdd, enable, held, driven, level, target;
    real y_in, x_in, z_in, z_target, low, high, pole;

    // poles move with the signal as ln(f) = ln(f0) + k1 x + k2 x^2, held within e^-3 to e^3 of f0
    analog function real moved;
        input f0, k1, k2, x;
        real f0, k1, k2, x;
        moved = f0 * exp(3 * tanh((k1 * x + k2 * x * x) / 3));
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
        I(VCM, VSS) <+ (V(VCM, VSS) - V(vcm_level)) / r_vcm;

        // Y terminal: resistive up to f_y, rising above; the current leaves through the buffer's rails
        y_in = level * V(IN, VCM) / r_y;
        I(y_current) <+ V(y_current) - y_in * 1e6;
        I(y_current) <+ ddt(V(y_current)) / (`M_TWO_PI * f_y);
        I(IN, VSS) <+ V(y_current) * 1e-6 + level * V(IN, VCM) / r_cg;
        I(IN, VSS) <+ (1 - level) * V(IN, VSS) / r_clamp;
        I(IN, VSS) <+ ddt(c_y * V(IN, VSS));

        // beta: the copy into X, with its own pole and a curvature in the current
        // The pole is set by the conductance, not the capacitance, so that a moving pole leaves the DC copy alone.
        x_in = V(y_current) * 1e-6 + level * V(IN, VCM) / r_cg;
        pole = moved(f_beta, f_beta_1, f_beta_2, x_in);
        x_in = beta * x_in * (1 + beta_2 * x_in + beta_3 * x_in * x_in);
        I(x_current) <+ (V(x_current) - x_in * 1e6) * pole / 1e7;
        I(x_current) <+ ddt(V(x_current)) / (`M_TWO_PI * 1e7);
        I(VDD, X) <+ V(x_current) * 1e-6;

        // X node: gain resistor to VCM, mirror output resistance, hold switch
        I(X, VCM) <+ V(X, VCM) / r_g;
        I(X, VCM) <+ level * V(X, VCM) / r_x;
        I(X, VCM) <+ held * V(X, VCM) / r_hold;
        I(X, VSS) <+ (1 - level) * V(X, VSS) / r_clamp;
        I(X, VSS) <+ ddt(c_x * V(X, VSS));

        // alpha: Z follows X with its own pole and a curvature in the swing
        z_in = V(X, VCM);
        pole = moved(f_alpha, f_alpha_1, f_alpha_2, z_in);
        z_in = alpha * z_in * (1 + alpha_2 * z_in + alpha_3 * z_in * z_in);
        I(z_level) <+ (V(z_level) - z_in) * pole / 1e7;
        I(z_level) <+ ddt(V(z_level)) / (`M_TWO_PI * 1e7);

        // clipping at the rails, smooth over z_knee
        low = z_low;
        high = vdd - z_high;
        z_target = V(VCM, VSS) + V(z_level) + v_offset;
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
