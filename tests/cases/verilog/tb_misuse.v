// Misuse test bench of the core model
//
// Drives cdc_core through one sampling phase and one bit cycle, with one misuse that +case names:
// clean, control_x, both_high, or the timing and the sensor from +gap_ns, +settle_ns and
// +sensor_f. +bit_ns moves the MSB back to 0 that long after s2 falls, before it when negative. It
// ends with $fatal when the model reported any misuse.

`timescale 1ns / 1ps

module tb_misuse;

    reg s1 = 1'b1;
    reg s2 = 1'b0;
    reg clk = 1'b0;
    reg [9:0] b = 10'b0;
    real cx = 3e-12;
    real gap_ns = 50.0;
    real settle_ns = 500.0;
    real bit_ns = 0.0;
    reg bit_moves = 1'b0;
    reg [8*32-1:0] name;
    wire outp, outn;

    cdc_core #(
`include "cdc_params.vh"
    ) core (
        .vdd(), .vss(), .vref(), .vcm(1'b1), .cxp(), .cxn(), .s1(s1), .s2(s2),
        .b9(b[9]), .b8(b[8]), .b7(b[7]), .b6(b[6]), .b5(b[5]),
        .b4(b[4]), .b3(b[3]), .b2(b[2]), .b1(b[1]), .b0(b[0]),
        .clk(clk), .outp(outp), .outn(outn), .cx(cx)
    );

    initial begin
        if (!$value$plusargs("case=%s", name))
            $fatal(1, "tb_misuse: give +case=NAME");
        if ($value$plusargs("gap_ns=%f", gap_ns)) $display("gap %g ns", gap_ns);
        if ($value$plusargs("settle_ns=%f", settle_ns)) $display("settle %g ns", settle_ns);
        if ($value$plusargs("sensor_f=%f", cx)) $display("sensor %g F", cx);
        if ($value$plusargs("bit_ns=%f", bit_ns)) bit_moves = 1'b1;

        // Sample, with a misuse of the controls if named
        #2000;
        if (name == "control_x") b[3] = 1'bx;
        if (name == "both_high") s2 = 1'b1;
        #10 b[3] = 1'b0;
        s2 = 1'b0;
        #2990;

        // Convert one bit
        s1 = 1'b0;
        #(gap_ns) s2 = 1'b1;
        b[9] = 1'b1;
        #(settle_ns) clk = 1'b1;
        #250 clk = 1'b0;

        // Return to sampling, moving the MSB around the fall of s2 if named
        fork
            begin
                #200 $display("decision %b %b", outp, outn);
                s2 = 1'b0;
            end
            if (bit_moves) #(200.0 + bit_ns) b[9] = 1'b0;
        join
        #(gap_ns) s1 = 1'b1;

        if (core.reports != 0)
            $fatal(1, "tb_misuse: the model reported %0d misuses", core.reports);
        $display("tb_misuse: no misuse reported");
        $finish;
    end

endmodule
