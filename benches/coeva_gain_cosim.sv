// COEVA gain logic for d_cosim

`timescale 1ns / 1ps

// The deck lists every output in one bracket, {select, code} from the top bit
// down. Icarus's shim for d_cosim carries at most 32 bits per port, so those
// 40 bits leave in two 20-bit ports, upper first, and ngspice joins them in
// port order.
module coeva_gain_cosim (
    input  wire [6:0]  inputs,
    output wire [19:0] upper,
    output wire [19:0] lower
);

    wire        clk       = inputs[6];
    wire        reset_n   = inputs[5];
    wire        sclk      = inputs[4];
    wire        sdata     = inputs[3];
    wire        slatch    = inputs[2];
    wire        step_up   = inputs[1];
    wire        step_down = inputs[0];
    wire [33:0] select;
    wire [5:0]  code;

    coeva_gain logic_core (
        .clk       (clk),
        .reset_n   (reset_n),
        .sclk      (sclk),
        .sdata     (sdata),
        .slatch    (slatch),
        .step_up   (step_up),
        .step_down (step_down),
        .select    (select),
        .code      (code)
    );

    assign {upper, lower} = {select, code};

endmodule
