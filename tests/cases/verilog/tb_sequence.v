// Sequence test bench of the converter model
//
// Drives cdc through the return after the first reset and one conversion of 5.3 pF, with one
// event that +case names: reset_idle pulls rst_n low for 1 us once done has risen, reset_bit5
// pulls it low for 1 us while cclk is high in bit 5's cycle, and start_busy raises start for one
// period during the return and again during the conversion. After a reset the bench waits for
// the return to end. +vcd=FILE dumps the signals. It ends with $fatal when the model reported any
// misuse or the run outlasts 100 us.

`timescale 1ns / 1ps

module tb_sequence;

    reg clk;
    reg rst_n = 1'b0;
    reg start = 1'b0;
    real cx = 5.3e-12;
    wire [9:0] code;
    wire done;
    reg [8*32-1:0] name;
    reg [8*256-1:0] vcd;

    cdc dut (.clk(clk), .rst_n(rst_n), .start(start), .cx(cx), .code(code), .done(done));

    // Run the 4 MHz clock
    initial begin
        clk = 1'b0;
        forever #125 clk = !clk;
    end

    // Stop a run that outlasts 100 us
    initial begin
        #100000;
        $fatal(1, "tb_sequence: the run outlasted 100 us");
    end

    // Raise start for one period from a falling edge
    task pulse_start;
        begin
            @(negedge clk) start = 1'b1;
            @(negedge clk) start = 1'b0;
        end
    endtask

    // Pull rst_n low between edges and release it on a falling edge
    task pulse_reset;
        begin
            rst_n = 1'b0;
            #1000;
            @(negedge clk) rst_n = 1'b1;
            @(negedge dut.s1);
        end
    endtask

    initial begin
        if (!$value$plusargs("case=%s", name))
            $fatal(1, "tb_sequence: give +case=NAME");
        if (name != "reset_idle" && name != "reset_bit5" && name != "start_busy")
            $fatal(1, "tb_sequence: no case %0s", name);
        if ($value$plusargs("vcd=%s", vcd)) begin
            $dumpfile(vcd);
            $dumpvars(0, tb_sequence);
        end

        // Release the first reset, with a start during the return if named
        #1000;
        @(negedge clk) rst_n = 1'b1;
        if (name == "start_busy") begin
            repeat (8) @(negedge clk);
            pulse_start;
        end
        @(negedge dut.s1);

        // Convert once, with a start or a reset on the way if named
        pulse_start;
        if (name == "start_busy") begin
            repeat (30) @(negedge clk);
            pulse_start;
        end
        if (name == "reset_bit5") begin
            repeat (5) @(posedge dut.cclk);
            #100 pulse_reset;
        end else begin
            @(posedge done);
            $display("code %0d", code);
        end

        // Reset in idle if named
        if (name == "reset_idle") begin
            repeat (4) @(negedge clk);
            #60 pulse_reset;
        end

        repeat (8) @(negedge clk);
        if (dut.core.reports != 0)
            $fatal(1, "tb_sequence: the model reported %0d misuses", dut.core.reports);
        $finish;
    end

endmodule
