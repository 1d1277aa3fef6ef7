// COEVA behavioural model

`include "constants.vams"
`include "disciplines.vams"

module coeva(in_p, in_n, control_p, control_n, out_p, out_n, iref, vdd, vss);
    inout in_p, in_n, control_p, control_n, out_p, out_n, iref, vdd, vss;
    electrical in_p, in_n, control_p, control_n, out_p, out_n, iref, vdd, vss;
    electrical angle_gm, angle_control, load_p, load_n;

    // gm pair, current of each tail and square law I = k Vov^2
    parameter real tail_gm = 600e-6 from (0:inf);
    parameter real k_gm = 30e-3 from (0:inf);
    parameter real r_degeneration = 300 from [0:inf);

    // control interface, one tail, resistance between the sources
    parameter real tail_control = 145e-6 from (0:inf);
    parameter real k_control = 2e-3 from (0:inf);
    parameter real r_control_degeneration = 1800 from [0:inf);
    parameter real r_drive = 2.5e3 from (0:inf);

    // quad and loads
    parameter real v_quad = 0.3 from (0:inf);
    parameter real steering_full = 1.0 from (0:inf);
    parameter real r_load = 700 from (0:inf);
    parameter real c_load = 100e-15 from [0:inf);

    // followers
    parameter real gain_follower = 0.9 from (0:inf);
    parameter real v_follower = 0.6;
    parameter real r_follower = 250 from (0:inf);
    parameter real c_follower = 125e-15 from [0:inf);

    // reference input and supply
    parameter real r_iref = 35e3 from (0:inf);
    parameter real i_quiescent = 0.8e-3 from [0:inf);

    // Input voltage of a degenerated square-law pair against its steering angle.
    // The angle runs from -pi/4 to pi/4 as the tail moves from one side to the other,
    // and the steered current is twice the half tail times sin(2 angle). Past full
    // steering the input keeps rising at its end slope, so the solve stays monotonic.
    analog function real pair_input;
        input angle, half_tail, k, r;
        real angle, half_tail, k, r;
        real limited, overdrive;
        begin
            limited = min(max(angle, -`M_PI / 4), `M_PI / 4);
            overdrive = sqrt(half_tail / k);
            pair_input = 2 * overdrive * sin(limited) + r * half_tail * sin(2 * limited)
                + sqrt(2) * overdrive * (angle - limited);
        end
    endfunction

    analog function real steered;
        input angle;
        real angle;
        begin
            steered = sin(2 * min(max(angle, -`M_PI / 4), `M_PI / 4));
        end
    endfunction

    real signal, drive, drive_full, steering, out_target_p, out_target_n;

    analog begin
        // solve each pair's angle from its input, one siemens per volt of residual
        I(angle_gm) <+ pair_input(V(angle_gm), tail_gm, k_gm, r_degeneration) - V(in_p, in_n);
        I(angle_control) <+ pair_input(V(angle_control), tail_control / 2, k_control, r_control_degeneration)
            - V(control_p, control_n);

        // steered currents and drive
        signal = 2 * tail_gm * steered(V(angle_gm));
        drive_full = r_drive * tail_control;
        drive = drive_full * steered(V(angle_control));

        // quad steering, scaled to its measured value at full-scale drive
        steering = steering_full * tanh(drive / v_quad) / tanh(drive_full / v_quad);

        // fixed loads with their pole
        I(vdd, load_p) <+ V(vdd, load_p) / r_load + c_load * ddt(V(vdd, load_p));
        I(vdd, load_n) <+ V(vdd, load_n) / r_load + c_load * ddt(V(vdd, load_n));
        I(load_p, vss) <+ tail_gm - signal * steering / 2;
        I(load_n, vss) <+ tail_gm + signal * steering / 2;

        // followers into the output load
        out_target_p = gain_follower * (V(load_p, vss) - v_follower);
        out_target_n = gain_follower * (V(load_n, vss) - v_follower);
        I(vdd, out_p) <+ (out_target_p - V(out_p, vss)) / r_follower;
        I(vdd, out_n) <+ (out_target_n - V(out_n, vss)) / r_follower;
        I(out_p, vss) <+ c_follower * ddt(V(out_p, vss));
        I(out_n, vss) <+ c_follower * ddt(V(out_n, vss));

        // reference and quiescent supply
        I(iref, vss) <+ V(iref, vss) / r_iref;
        I(vdd, vss) <+ i_quiescent;
    end
endmodule
