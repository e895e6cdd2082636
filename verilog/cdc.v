// Converter with its bit sequencing
//
// Wraps the core model with the sequencing of the plan's Timing section. A rising start ends the
// sampling phase once it has lasted 5 us: s1 opens, s2 closes 50 ns later, and each bit from the
// MSB down is tried for 1 us, with the clock high from 0.5 to 0.75 us and the decision kept at
// 0.95 us. s2 then opens, code and done are given, and 50 ns later s1 closes and the return clears
// the MSB first, 50 ns after s1, and the other bits 1 us later. The core's parameters come from
// cdc_params.vh on the include path, which verilog/cdc_params.tcl writes for one corner.

`timescale 1ns / 1ps

// The sequencer is timed by delays, not clocked logic, so its process assigns with '='.
/* verilator lint_off BLKSEQ */

module cdc (
    input wire start,
    input real cx,
    output reg [9:0] code,
    output reg done
);

    // Hold the Timing section's durations, in ns
    localparam real SAMPLING_NS = 5000.0;
    localparam real GAP_NS = 50.0;
    localparam real TRIAL_NS = 500.0;
    localparam real CLOCK_HIGH_NS = 250.0;
    localparam real KEPT_NS = 950.0;
    localparam real CYCLE_NS = 1000.0;

    // Start each state at its declaration, so that the core sees no X at time 0
    /* verilator lint_off PROCASSINIT */
    reg s1 = 1'b1;
    reg s2 = 1'b0;
    reg clk = 1'b0;
    reg [9:0] b = 10'b0;
    reg busy = 1'b0;
    real sampling_from = 0.0;
    integer reports = 0;
    /* verilator lint_on PROCASSINIT */
    wire outp, outn;

    // Leave the core's analog nets undriven, since the model carries no voltage on them
    /* verilator lint_off UNDRIVEN */
    wire vdd, vss, vcm, cxp, cxn;
    /* verilator lint_on UNDRIVEN */

    cdc_core #(
`include "cdc_params.vh"
    ) core (
        .vdd(vdd), .vss(vss), .vref(vdd), .vcm(vcm), .cxp(cxp), .cxn(cxn),
        .s1(s1), .s2(s2),
        .b9(b[9]), .b8(b[8]), .b7(b[7]), .b6(b[6]), .b5(b[5]),
        .b4(b[4]), .b3(b[3]), .b2(b[2]), .b1(b[1]), .b0(b[0]),
        .clk(clk), .outp(outp), .outn(outn), .cx(cx)
    );

    initial begin
        code = 10'b0;
        done = 1'b0;
    end

    // Convert once for each rising start
    always @(posedge start) begin : convert
        integer bit_index;
        if (busy) begin
            reports = reports + 1;
            $error("cdc: start rose during a conversion at %0.3f ns", $realtime);
        end else begin
            busy = 1'b1;
            done = 1'b0;

            // Finish the sampling phase
            // The delay is positive wherever the condition holds.
            /* verilator lint_off ZERODLY */
            if ($realtime < sampling_from + SAMPLING_NS)
                #(sampling_from + SAMPLING_NS - $realtime);
            /* verilator lint_on ZERODLY */
            s1 = 1'b0;
            #(GAP_NS);
            s2 = 1'b1;

            // Try each bit from the MSB down
            for (bit_index = 9; bit_index >= 0; bit_index = bit_index - 1) begin
                b[bit_index] = 1'b1;
                #(TRIAL_NS) clk = 1'b1;
                #(CLOCK_HIGH_NS) clk = 1'b0;
                #(KEPT_NS - TRIAL_NS - CLOCK_HIGH_NS);
                if (outp === outn) begin
                    reports = reports + 1;
                    $error("cdc: the core gave no decision for bit %0d at %0.3f ns", bit_index, $realtime);
                end
                b[bit_index] = outp;
                #(CYCLE_NS - KEPT_NS);
            end

            // Give the code and return to sampling, the MSB first
            s2 = 1'b0;
            code = b;
            done = 1'b1;
            #(GAP_NS) s1 = 1'b1;
            sampling_from = $realtime;
            #(GAP_NS) b[9] = 1'b0;
            #(CYCLE_NS) b[8:0] = 9'b0;
            busy = 1'b0;
        end
    end

endmodule

/* verilator lint_on BLKSEQ */
