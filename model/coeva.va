// COEVA behavioural model

`include "constants.vams"
`include "disciplines.vams"

module coeva(in_p, in_n, control_p, control_n, out_p, out_n, iref, vdd, vss);
    inout in_p, in_n, control_p, control_n, out_p, out_n, iref, vdd, vss;
    electrical in_p, in_n, control_p, control_n, out_p, out_n, iref, vdd, vss;
    electrical share_gm, share_control, common, load_p, load_n;

    // gm pair, current of each tail, EKV device law and degeneration
    parameter real tail_gm = 600e-6 from (0:inf);
    parameter real i_specific_gm = 600e-6 from (0:inf);
    parameter real v_slope_gm = 0.04 from (0:inf);
    parameter real r_degeneration = 450 from [0:inf);

    // control interface, one tail, resistance between the sources
    parameter real tail_control = 145e-6 from (0:inf);
    parameter real i_specific_control = 1 from (0:inf);
    parameter real v_slope_control = 0.045 from (0:inf);
    parameter real r_control_degeneration = 3000 from [0:inf);
    parameter real r_drive = 1900 from (0:inf);

    // quad and loads
    parameter real v_quad = 0.25 from (0:inf);
    parameter real v_cubic = 0.25 from (0:inf);
    parameter real steering_top = 1.0 from (0:inf);
    parameter real quad_exponent = 0;
    parameter real quad_curvature = 0 from (-1:inf);
    parameter real tau_common = 0;
    parameter real r_load = 700 from (0:inf);
    parameter real c_load = 100e-15 from [0:inf);

    // followers, their output level and sink current at rest, and the sink's knee
    parameter real gain_follower = 0.96 from (0:1);
    parameter real v_follower = 0.75;
    parameter real v_output = 0.5 from (0:inf);
    parameter real r_follower = 290 from (0:inf);
    parameter real c_follower = 175e-15 from [0:inf);
    parameter real i_follower = 250e-6 from (0:inf);
    parameter real v_knee = 0.06 from (0:inf);

    // reference input and supply outside the core and followers
    parameter real r_iref = 39e3 from (0:inf);
    parameter real i_quiescent = 250e-6 from [0:inf);

    // exp(x) - 1, by its series where the difference would lose its digits
    analog function real exp_minus_one;
        input x;
        real x;
        begin
            if (x < 1e-5)
                exp_minus_one = x * (1 + x / 2);
            else
                exp_minus_one = exp(min(x, 700)) - 1;
        end
    endfunction

    // Input voltage of a degenerated pair whose steered share of the tail is tanh(share).
    // Each device follows the EKV law, overdrive 2 v_slope ln(exp(sqrt(I / i_specific)) - 1).
    // Past the share limit the input keeps rising at its end slope, so the solve stays monotonic.
    analog function real pair_input;
        input share, half_tail, i_specific, v_slope, r;
        real share, half_tail, i_specific, v_slope, r;
        real limited, high, low;
        begin
            limited = min(max(share, -40), 40);
            high = 2 * half_tail / (1 + exp(-2 * limited));
            low = 2 * half_tail / (1 + exp(2 * limited));
            pair_input = 2 * v_slope * (ln(exp_minus_one(sqrt(high / i_specific)))
                - ln(exp_minus_one(sqrt(low / i_specific))))
                + r * half_tail * tanh(limited) + 2 * v_slope * (share - limited);
        end
    endfunction

    // small-signal steering of one quad pair at a drive, its tail at ratio times tail_gm
    analog function real steering;
        input drive, ratio, v_quad, v_cubic, steering_top, quad_exponent, quad_curvature;
        real drive, ratio, v_quad, v_cubic, steering_top, quad_exponent, quad_curvature;
        real limited, argument;
        begin
            limited = max(ratio, 1e-6);
            argument = (drive / v_quad + pow(drive / v_cubic, 3)) * pow(limited, -quad_exponent)
                * (1 + quad_curvature * (limited - 1) * (limited - 1));
            steering = steering_top * tanh(min(max(argument, -20), 20));
        end
    endfunction

    // sink current at an output level, leaving saturation below its knee
    analog function real sink;
        input level, i_follower, v_output, v_knee, early;
        real level, i_follower, v_output, v_knee, early;
        begin
            sink = i_follower * (1 + (level - v_output) * early)
                * (1 - exp(-level / v_knee)) / (1 - exp(-v_output / v_knee));
        end
    endfunction

    // square-law follower current at an overdrive, with a smooth floor at cut-off
    analog function real follower;
        input overdrive, v_overdrive, i_follower;
        real overdrive, v_overdrive, i_follower;
        real floored;
        begin
            floored = (overdrive + sqrt(overdrive * overdrive + 1e-6 * v_overdrive * v_overdrive)) / 2;
            follower = i_follower * pow(floored / v_overdrive, 2);
        end
    endfunction

    real share, drive, ratio_p, ratio_n, middle, half, quad, v_overdrive, early;

    analog begin
        // solve each pair's share from its input, one siemens per volt of residual
        I(share_gm) <+ pair_input(V(share_gm), tail_gm, i_specific_gm, v_slope_gm, r_degeneration)
            - V(in_p, in_n);
        I(share_control) <+ pair_input(V(share_control), tail_control / 2, i_specific_control,
            v_slope_control, r_control_degeneration) - V(control_p, control_n);

        // gm pair's share and quad drive
        share = tanh(V(share_gm));
        drive = r_drive * tail_control * tanh(V(share_control));

        // The core's capacitances and bias lines move both quad tails with the slope of the
        // share's square. Below full gain, where a pair's steering depends on its tail, that
        // adds IM3 with the tones' frequency, so one fitted time constant stands in for them.
        I(common) <+ V(common) + tau_common * ddt(share * share);
        ratio_p = 1 + share + V(common);
        ratio_n = 1 - share + V(common);

        // A pair steers a larger part of a smaller tail, so the output is the small-signal
        // steering integrated from one tail to the other, by Simpson's rule on five points.
        middle = (ratio_p + ratio_n) / 2;
        half = (ratio_p - ratio_n) / 2;
        quad = tail_gm * (ratio_p - ratio_n) / 12
            * (steering(drive, ratio_p, v_quad, v_cubic, steering_top, quad_exponent, quad_curvature)
            + 4 * steering(drive, middle + half / 2, v_quad, v_cubic, steering_top, quad_exponent, quad_curvature)
            + 2 * steering(drive, middle, v_quad, v_cubic, steering_top, quad_exponent, quad_curvature)
            + 4 * steering(drive, middle - half / 2, v_quad, v_cubic, steering_top, quad_exponent, quad_curvature)
            + steering(drive, ratio_n, v_quad, v_cubic, steering_top, quad_exponent, quad_curvature));

        // fixed loads with their pole
        I(vdd, load_p) <+ V(vdd, load_p) / r_load + c_load * ddt(V(vdd, load_p));
        I(vdd, load_n) <+ V(vdd, load_n) / r_load + c_load * ddt(V(vdd, load_n));
        I(load_p, vss) <+ tail_gm * middle - quad / 2;
        I(load_n, vss) <+ tail_gm * middle + quad / 2;

        // Square-law followers above their sinks. Each carries its sink's current plus the
        // output capacitors' current, so its gate-source voltage moves with the output slope.
        // Its transconductance is gain_follower / r_follower and the sink takes the rest of
        // the output conductance, so the overdrive at rest follows from the fitted gain.
        v_overdrive = 2 * i_follower * r_follower / gain_follower;
        early = (1 - gain_follower) / (r_follower * i_follower)
            - 1 / (v_knee * (exp(v_output / v_knee) - 1));
        I(vdd, out_p) <+ follower(v_overdrive + V(load_p, vss) - v_follower - V(out_p, vss), v_overdrive,
            i_follower);
        I(vdd, out_n) <+ follower(v_overdrive + V(load_n, vss) - v_follower - V(out_n, vss), v_overdrive,
            i_follower);
        I(out_p, vss) <+ sink(V(out_p, vss), i_follower, v_output, v_knee, early) + c_follower * ddt(V(out_p, vss));
        I(out_n, vss) <+ sink(V(out_n, vss), i_follower, v_output, v_knee, early) + c_follower * ddt(V(out_n, vss));

        // reference and quiescent supply
        I(iref, vss) <+ V(iref, vss) / r_iref;
        I(vdd, vss) <+ i_quiescent;
    end
endmodule
