// COEVA gain logic

`timescale 1ns / 1ps

module coeva_gain #(
    parameter int TOP_CODE = 33
) (
`ifdef USE_POWER_PINS
    inout  wire        dvdd,
    inout  wire        dvss,
`endif
    input  wire        clk,
    input  wire        reset_n,
    input  wire        sclk,
    input  wire        sdata,
    input  wire        slatch,
    input  wire        step_up,
    input  wire        step_down,
    output logic [TOP_CODE:0] select,
    output logic [5:0] code
);

    localparam logic [5:0] TOP = 6'(TOP_CODE);

    // serial port, in its own clocking
    logic [5:0] shift;
    logic [5:0] holding;
    logic       latch_toggle;

    always_ff @(posedge sclk or negedge reset_n)
        if (!reset_n) shift <= '0;
        else          shift <= {shift[4:0], sdata};

    // Clamp as the word is loaded, so that no code above the top one
    // ever reaches the clk domain and no later arithmetic can wrap.
    always_ff @(posedge slatch or negedge reset_n)
        if (!reset_n) begin
            holding      <= '0;
            latch_toggle <= 1'b0;
        end else begin
            holding      <= (shift > TOP) ? TOP : shift;
            latch_toggle <= ~latch_toggle;
        end

    // step inputs, one toggle per rising edge
    logic up_toggle;
    logic down_toggle;

    always_ff @(posedge step_up or negedge reset_n)
        if (!reset_n) up_toggle <= 1'b0;
        else          up_toggle <= ~up_toggle;

    always_ff @(posedge step_down or negedge reset_n)
        if (!reset_n) down_toggle <= 1'b0;
        else          down_toggle <= ~down_toggle;

    // reset: asynchronous assert, synchronous release
    logic [1:0] reset_sync;
    wire        rst_n = reset_sync[1];

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) reset_sync <= 2'b00;
        else          reset_sync <= {reset_sync[0], 1'b1};

    // toggles into the clk domain, two stages each, then edge detect
    logic [1:0] latch_sync, up_sync, down_sync;
    logic       latch_seen, up_seen, down_seen;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            latch_sync <= 2'b00;
            up_sync    <= 2'b00;
            down_sync  <= 2'b00;
            latch_seen <= 1'b0;
            up_seen    <= 1'b0;
            down_seen  <= 1'b0;
        end else begin
            latch_sync <= {latch_sync[0], latch_toggle};
            up_sync    <= {up_sync[0], up_toggle};
            down_sync  <= {down_sync[0], down_toggle};
            latch_seen <= latch_sync[1];
            up_seen    <= up_sync[1];
            down_seen  <= down_sync[1];
        end

    wire latch_event = latch_sync[1] ^ latch_seen;
    wire up_event    = up_sync[1] ^ up_seen;
    wire down_event  = down_sync[1] ^ down_seen;

    // next target code
    // A step acts on the code in force; a word seen in the same cycle
    // overrides it, and opposite steps in one cycle cancel.
    logic [5:0] target;
    logic [5:0] stepped;
    logic [5:0] next_target;

    always_comb begin
        stepped = target;
        if (up_event && !down_event) begin
            if (target != TOP) stepped = target + 6'd1;
        end else if (down_event && !up_event) begin
            if (target > 6'd1) stepped = target - 6'd1;
        end
        next_target = latch_event ? holding : stepped;
    end

    // break before make
    // Every select opens on the edge that sees a new target, and the new
    // one closes, with code[] following, exactly one clk period later.
    logic making;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            target <= '0;
            code   <= '0;
            select <= '0;
            making <= 1'b1;
        end else begin
            target <= next_target;
            if (making) begin
                select              <= '0;
                select[next_target] <= 1'b1;
                code                <= next_target;
                making              <= 1'b0;
            end else if (next_target != code) begin
                select <= '0;
                making <= 1'b1;
            end
        end

endmodule
