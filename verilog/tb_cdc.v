// Converter model test bench
//
// Converts each sensor value of a file, one value in farads a line, through cdc and prints
// "code CX CODE". cdc takes the parameters from cdc_params.vh on the include path, written by
// verilog/cdc_params.tcl. +sensors=FILE names the values and +vcd=FILE dumps the signals. The run
// ends with $fatal on a misuse that the model reported or a line that is not a number.

`timescale 1ns / 1ps

module tb_cdc;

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

    cdc dut (.start(start), .cx(cx), .code(code), .done(done));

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

        // Convert each value, starting once sampling has lasted 5 us
        read = $fscanf(file, "%f\n", value);
        while (read == 1) begin
            cx = value;
            #10 start = 1'b1;
            @(posedge done);
            start = 1'b0;
            $display("code %e %0d", value, code);
            converted = converted + 1;
            wait (!dut.busy);
            read = $fscanf(file, "%f\n", value);
        end
        if (!$feof(file) || converted == 0)
            $fatal(1, "tb_cdc: %0s holds a line that is not a sensor value", sensors);
        $fclose(file);

        if (dut.reports + dut.core.reports != 0)
            $fatal(1, "tb_cdc: the model reported %0d misuses", dut.reports + dut.core.reports);
        $finish;
    end

endmodule
