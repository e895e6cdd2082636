// Converter model test bench
//
// Converts each sensor value of a file, one value in farads a line, through cdc and prints
// "code CX CODE". cdc takes the parameters from cdc_params.vh on the include path, written by
// verilog/cdc_params.tcl. The bench runs a 4 MHz clock, holds rst_n low for 1 us and waits for the
// return that clears b, then raises start for one period in idle for each value and waits for
// done. It changes its inputs on falling edges, half a period from the edges that sample them.
// +sensors=FILE names the values and +vcd=FILE dumps the signals. The run ends with $fatal on a
// misuse that the model reported, a line that is not a number, or a wait of 20 us for the model.

`timescale 1ns / 1ps

module tb_cdc;

    reg clk;
    reg rst_n = 1'b0;
    reg start = 1'b0;
    real cx = 0.0;
    wire [9:0] code;
    wire done;
    reg [8*256-1:0] sensors;
    reg [8*256-1:0] vcd;
    integer file;
    integer read;
    integer converted = 0;
    real value;
    real waited_from;

    cdc dut (.clk(clk), .rst_n(rst_n), .start(start), .cx(cx), .code(code), .done(done));

    // Run the 4 MHz clock
    initial begin
        clk = 1'b0;
        forever #125 clk = !clk;
    end

    // Stop a run that waits 20 us for the model
    always @(posedge clk) begin
        if ($realtime - waited_from > 20000.0)
            $fatal(1, "tb_cdc: the model gave no answer for 20 us");
    end

    initial begin
        if (!$value$plusargs("sensors=%s", sensors))
            $fatal(1, "tb_cdc: give the sensor values with +sensors=FILE");
        if ($value$plusargs("vcd=%s", vcd)) begin
            $dumpfile(vcd);
            $dumpvars(0, tb_cdc);
        end
        file = $fopen(sensors, "r");
        if (file == 0)
            $fatal(1, "tb_cdc: cannot read %0s", sensors);

        // Release the reset and wait for the return
        waited_from = 0.0;
        #1000;
        @(negedge clk) rst_n = 1'b1;
        @(negedge dut.s1);

        // Convert each value, starting in idle
        read = $fscanf(file, "%f\n", value);
        while (read == 1) begin
            cx = value;
            @(negedge clk) start = 1'b1;
            @(negedge clk) start = 1'b0;
            waited_from = $realtime;
            @(posedge done);
            $display("code %e %0d", value, code);
            converted = converted + 1;
            read = $fscanf(file, "%f\n", value);
        end
        if (!$feof(file) || converted == 0)
            $fatal(1, "tb_cdc: %0s holds a line that is not a sensor value", sensors);
        $fclose(file);

        if (dut.core.reports != 0)
            $fatal(1, "tb_cdc: the model reported %0d misuses", dut.core.reports);
        $finish;
    end

endmodule
