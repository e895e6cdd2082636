// Converter with its SAR sequence
//
// Wraps the core model with the clocked sequence of the SAR logic, the plan's section "The SAR
// logic", at the 250 ns resolution of a 4 MHz clk. A start sampled on the rising edge at t0, in
// idle, raises s1 for 20 periods, and the MSB is cleared on the falling edge 125 ns after t0 and
// the other bits 1 us later. s2 rises on the falling edge after s1 falls, and ten bit cycles of 4
// periods follow from t0 + 5.25 us: the bit is set as its cycle begins, cclk is high in the third
// period, and the bit takes outp as the cycle ends and the next bit is set. s2 falls and done
// rises on the falling edge after the tenth bit is kept, at t0 + 15.375 us, and b holds the code
// until the next start. A start during a conversion or a return is ignored. A low rst_n stops
// the sequence at once but never touches b, and its release runs one return, a sampling phase
// that clears b. The core's parameters come from cdc_params.vh on the include path, which
// verilog/cdc_params.tcl writes for one corner.

`timescale 1ns / 1ps

module cdc (
    input wire clk,
    input wire rst_n,
    input wire start,
    input real cx,
    output wire [9:0] code,
    output reg done
);

    // Number the clock periods from 0 at t0, each ended by a rising edge and halved by a falling one
    localparam [5:0] MSB_CLEARED = 6'd0;
    localparam [5:0] REST_CLEARED = 6'd4;
    localparam [5:0] LAST_SAMPLING = 6'd19;
    localparam [5:0] FIRST_TRIED = 6'd20;
    localparam [5:0] LAST_KEPT = 6'd60;

    reg s1;
    reg s2;
    reg cclk;
    reg [9:0] b;
    reg [5:0] period;
    reg busy;
    reg returning;
    reg converting;
    reg converted;
    reg [9:0] trying;
    reg clear_msb;
    reg clear_rest;
    wire outp;

    // Wake the bits at zero, since the core reports an X on b while s1 is high
    initial b = 10'b0;

    assign code = b;

    // Leave the analog pins and outn open, since the model carries no voltage and the logic reads outp
    /* verilator lint_off PINCONNECTEMPTY */
    cdc_core #(
`include "cdc_params.vh"
    ) core (
        .vdd(), .vss(), .vref(), .vcm(), .cxp(), .cxn(),
        .s1(s1), .s2(s2),
        .b9(b[9]), .b8(b[8]), .b7(b[7]), .b6(b[6]), .b5(b[5]),
        .b4(b[4]), .b3(b[3]), .b2(b[2]), .b1(b[1]), .b0(b[0]),
        .clk(cclk), .outp(outp), .outn(), .cx(cx)
    );
    /* verilator lint_on PINCONNECTEMPTY */

    // Mark the rising edges that end one bit cycle and begin the next
    // The edge that ends period 20 begins the MSB's cycle, and the one that ends period 60 keeps bit 0.
    wire boundary = converting && period[1:0] == 2'd0;
    wire [9:0] next_trial = (period == FIRST_TRIED) ? 10'b1000000000 : trying >> 1;

    // Step the sequence on each rising edge
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            s1 <= 1'b0;
            cclk <= 1'b0;
            period <= 6'd0;
            busy <= 1'b0;
            returning <= 1'b1;
            converting <= 1'b0;
            converted <= 1'b0;
            trying <= 10'b0;
        end else if (!busy) begin
            // Take a start in idle, or the return that a reset left due
            if (start || returning) begin
                busy <= 1'b1;
                s1 <= 1'b1;
                period <= 6'd0;
                converted <= 1'b0;
            end
        end else begin
            period <= period + 6'd1;

            // End sampling, and convert unless the phase was a return
            if (period == LAST_SAMPLING) begin
                s1 <= 1'b0;
                busy <= !returning;
                converting <= !returning;
                returning <= 1'b0;
            end

            // Move the trial to the next bit
            if (boundary)
                trying <= next_trial;

            // Clock the comparator in each cycle's third period
            cclk <= converting && period[1:0] == 2'd2;

            // End the conversion with the tenth bit kept
            if (period == LAST_KEPT) begin
                busy <= 1'b0;
                converting <= 1'b0;
                converted <= 1'b1;
            end
        end
    end

    // Move s2 and the clears on each falling edge
    always @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            s2 <= 1'b0;
            clear_msb <= 1'b0;
            clear_rest <= 1'b0;
        end else begin
            s2 <= converting;
            clear_msb <= busy && period == MSB_CLEARED;
            clear_rest <= busy && period == REST_CLEARED;
        end
    end

    // Set, keep and clear the bits
    // The clear lines, not rst_n, reset the bit flip-flops, so that a reset leaves the code in place.
    always @(posedge clk or posedge clear_msb or posedge clear_rest) begin
        if (clear_msb || clear_rest) begin
            if (clear_msb)
                b[9] <= 1'b0;
            if (clear_rest)
                b[8:0] <= 9'b0;
        end else if (boundary) begin
            b <= (b & ~trying) | ({10{outp}} & trying) | next_trial;
        end
    end

    // Give done from s2's fall after a conversion until the next start
    always @(*)
        done = converted && !s2;

endmodule
