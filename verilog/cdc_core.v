// Converter core model
//
// Behavioural model of cdc_core for the simulation of the chip around it. It samples k Cx on the
// falling edge of s1 (k = 1, the sensor between VREF and ground) and decides on each rising edge
// of clk by charge conservation on the four floating nodes (topx, topy, midx, midy), the
// Operation section of the plan, so outp is high while the DAC capacitance of b9 to b0 is below
// k Cx plus the pin-stray shift. The parameters are the measured capacitances of one corner, in
// farads, which make cdc_params.tcl writes from the sar bench's record. Each misuse is reported
// with $error and counted in reports, since Icarus Verilog exits 0 after $error; a test bench ends
// with $fatal when reports is not zero.

`timescale 1ns / 1ps

// The model is timed by events and delays, not clocked logic, so its processes assign with '='.
/* verilator lint_off BLKSEQ */

module cdc_core #(
    parameter real VREF = 0.0,
    parameter real VCM = 0.0,
    parameter real UNIT = 0.0,
    parameter real X9 = 0.0, parameter real X8 = 0.0, parameter real X7 = 0.0,
    parameter real X6 = 0.0, parameter real X5 = 0.0, parameter real X4 = 0.0,
    parameter real X3 = 0.0, parameter real X2 = 0.0, parameter real X1 = 0.0,
    parameter real X0 = 0.0, parameter real XS = 0.0,
    parameter real Y9 = 0.0, parameter real Y8 = 0.0, parameter real Y7 = 0.0,
    parameter real Y6 = 0.0, parameter real Y5 = 0.0, parameter real Y4 = 0.0,
    parameter real Y3 = 0.0, parameter real Y2 = 0.0, parameter real Y1 = 0.0,
    parameter real Y0 = 0.0, parameter real YS = 0.0,
    parameter real MIDX_PARASITIC = -1.0, parameter real MIDY_PARASITIC = -1.0,
    parameter real MIDX_COUPLING = 0.0, parameter real MIDY_COUPLING = 0.0,
    parameter real TOPX_PARASITIC = -1.0, parameter real TOPY_PARASITIC = -1.0,
    parameter real CPP = 0.0, parameter real CPN = 0.0,
    parameter real OFFSET = 0.0
) (
    // The supplies, vcm and the sensor pins carry no logic in the model, which takes the sensor from cx
    /* verilator lint_off UNUSEDSIGNAL */
    inout wire vdd,
    inout wire vss,
    inout wire vref,
    input wire vcm,
    inout wire cxp,
    inout wire cxn,
    /* verilator lint_on UNUSEDSIGNAL */
    input wire s1,
    input wire s2,
    input wire b9, input wire b8, input wire b7, input wire b6, input wire b5,
    input wire b4, input wire b3, input wire b2, input wire b1, input wire b0,
    input wire clk,
    output reg outp,
    output reg outn,
    input real cx
);

    // Hold the misuse limits, in ns and farads
    localparam real GAP_NS = 50.0;
    localparam real SETTLE_NS = 500.0;
    localparam real SETTLE_TOLERANCE_NS = 1.0;
    localparam real SENSOR_MAX_F = 6e-12;

    // Start each state at its declaration, which comes before any process at time 0
    /* verilator lint_off PROCASSINIT */
    integer reports = 0;
    real sampled_cx = 0.0;
    reg sampled = 1'b0;
    real s1_fell = -1e9;
    real s2_fell = -1e9;
    real b_changed = -1e9;
    /* verilator lint_on PROCASSINIT */

    wire [9:0] b = {b9, b8, b7, b6, b5, b4, b3, b2, b1, b0};

    // Refuse a parameter set that is missing or out of range
    // Each group lies within 10 percent of its units times UNIT, so a garbled record stops here.
    function automatic real nominal(input integer bit_index);
        nominal = (bit_index >= 5) ? UNIT * (2.0 ** (bit_index - 5)) : UNIT * (2.0 ** bit_index);
    endfunction

    function automatic reg wrong_group(input real value, input real expected);
        wrong_group = (value < 0.9 * expected || value > 1.1 * expected) ? 1 : 0;
    endfunction

    initial begin : check_parameters
        integer bit_index;
        real x_groups [0:9];
        real y_groups [0:9];
        x_groups[9] = X9; x_groups[8] = X8; x_groups[7] = X7; x_groups[6] = X6; x_groups[5] = X5;
        x_groups[4] = X4; x_groups[3] = X3; x_groups[2] = X2; x_groups[1] = X1; x_groups[0] = X0;
        y_groups[9] = Y9; y_groups[8] = Y8; y_groups[7] = Y7; y_groups[6] = Y6; y_groups[5] = Y5;
        y_groups[4] = Y4; y_groups[3] = Y3; y_groups[2] = Y2; y_groups[1] = Y1; y_groups[0] = Y0;
        if (!(VREF > 0.5 && VREF < 2.5 && VCM > 0.0 && VCM < VREF))
            $fatal(1, "cdc_core: VREF %g and VCM %g are not a supply and its common mode", VREF, VCM);
        if (!(UNIT > 50e-15 && UNIT < 1e-12))
            $fatal(1, "cdc_core: UNIT %g F is not a unit capacitor", UNIT);
        for (bit_index = 0; bit_index < 10; bit_index = bit_index + 1) begin
            if (wrong_group(x_groups[bit_index], nominal(bit_index)) || wrong_group(y_groups[bit_index], nominal(bit_index)))
                $fatal(1, "cdc_core: the group of bit %0d (%g F and %g F) is not %g F within 10 percent",
                       bit_index, x_groups[bit_index], y_groups[bit_index], nominal(bit_index));
        end
        if (wrong_group(XS, UNIT) || wrong_group(YS, UNIT))
            $fatal(1, "cdc_core: the scaling capacitors %g F and %g F are not one unit", XS, YS);
        if (MIDX_PARASITIC < 0.0 || MIDY_PARASITIC < 0.0 || TOPX_PARASITIC < 0.0 || TOPY_PARASITIC < 0.0)
            $fatal(1, "cdc_core: a mid or top parasitic is missing or negative");
        if (!(CPP > 0.0 && CPN > 0.0))
            $fatal(1, "cdc_core: the pin parasitics %g F and %g F must be positive", CPP, CPN);
    end

    // Solve the differential top-plate voltage of one set of bits
    // midx and midy are eliminated first, which leaves two equations in topx and topy.
    function automatic real difference(input real sensor, input [9:0] bits);
        real upper_x, upper_y, lower_x, lower_y, bridge_x, bridge_y;
        real top_x, top_y, mid_x, mid_y;
        real charge_tx, charge_ty, charge_mx, charge_my;
        real reduced_x, reduced_y, right_x, right_y, determinant;
        upper_x = X9 + X8 + X7 + X6 + X5;
        upper_y = Y9 + Y8 + Y7 + Y6 + Y5;
        lower_x = X4 + X3 + X2 + X1 + X0;
        lower_y = Y4 + Y3 + Y2 + Y1 + Y0;
        bridge_x = XS + MIDX_COUPLING;
        bridge_y = YS + MIDY_COUPLING;

        // Take the node capacitances
        top_x = upper_x + bridge_x + TOPX_PARASITIC + CPP + sensor;
        top_y = upper_y + bridge_y + TOPY_PARASITIC + CPN + sensor;
        mid_x = lower_x + bridge_x + MIDX_PARASITIC;
        mid_y = lower_y + bridge_y + MIDY_PARASITIC;

        // Take the charge of the sample, with cxp at VREF, cxn at ground and mid at VCM
        charge_tx = upper_x * (VCM - VREF) + TOPX_PARASITIC * VCM + CPP * VREF + sensor * VREF;
        charge_ty = upper_y * VCM + TOPY_PARASITIC * VCM - sensor * VREF;
        charge_mx = lower_x * (VCM - VREF) + MIDX_PARASITIC * VCM;
        charge_my = lower_y * VCM + MIDY_PARASITIC * VCM;

        // Add what the bottom plates drive, X to ground and Y to VREF for a bit that is set
        charge_tx = charge_tx + VREF * ((bits[9] ? 0.0 : X9) + (bits[8] ? 0.0 : X8) + (bits[7] ? 0.0 : X7)
                                        + (bits[6] ? 0.0 : X6) + (bits[5] ? 0.0 : X5));
        charge_mx = charge_mx + VREF * ((bits[4] ? 0.0 : X4) + (bits[3] ? 0.0 : X3) + (bits[2] ? 0.0 : X2)
                                        + (bits[1] ? 0.0 : X1) + (bits[0] ? 0.0 : X0));
        charge_ty = charge_ty + VREF * ((bits[9] ? Y9 : 0.0) + (bits[8] ? Y8 : 0.0) + (bits[7] ? Y7 : 0.0)
                                        + (bits[6] ? Y6 : 0.0) + (bits[5] ? Y5 : 0.0));
        charge_my = charge_my + VREF * ((bits[4] ? Y4 : 0.0) + (bits[3] ? Y3 : 0.0) + (bits[2] ? Y2 : 0.0)
                                        + (bits[1] ? Y1 : 0.0) + (bits[0] ? Y0 : 0.0));

        // Eliminate the mid nodes and solve the top plates
        reduced_x = top_x - bridge_x * bridge_x / mid_x;
        reduced_y = top_y - bridge_y * bridge_y / mid_y;
        right_x = charge_tx + bridge_x * charge_mx / mid_x;
        right_y = charge_ty + bridge_y * charge_my / mid_y;
        determinant = reduced_x * reduced_y - sensor * sensor;
        difference = ((reduced_y - sensor) * right_x + (sensor - reduced_x) * right_y) / determinant;
    endfunction

    // Report a misuse
    task automatic misuse(input [8*96-1:0] text);
        begin
            reports = reports + 1;
            $error("cdc_core: %0s at %0.3f ns", text, $realtime);
        end
    endtask

    // Watch the controls while a phase is on
    always @(s1 or s2 or b or clk) begin
        if ((s1 === 1'b1 || s2 === 1'b1) && (^{s1, s2, b, clk} === 1'bx))
            misuse("a control input is X or Z while s1 or s2 is high");
        if (s1 === 1'b1 && s2 === 1'b1)
            misuse("s1 and s2 are high together");
    end

    // Report a change of b with both switches open
    // The top plates then float on the array alone, and a bit that moves steps them by up to VREF.
    wire both_open = (s1 === 1'b0 && s2 === 1'b0);
    always @(b) begin
        if (both_open)
            misuse("b changed while s1 and s2 were both low");
    end

    // Time the non-overlap gaps
    always @(negedge s1) s1_fell = $realtime;
    always @(negedge s2) s2_fell = $realtime;
    always @(posedge s2) begin
        if ($realtime - s1_fell < GAP_NS)
            misuse("s2 rose less than 50 ns after s1 fell");
    end
    always @(posedge s1) begin
        if ($realtime - s2_fell < GAP_NS)
            misuse("s1 rose less than 50 ns after s2 fell");
    end

    // Sample the sensor as s1 opens
    always @(negedge s1) begin
        if (!(cx >= 0.0 && cx <= SENSOR_MAX_F))
            misuse("the sensor lies outside 0 to 6 pF");
        sampled_cx = cx;
        sampled = 1'b1;
    end

    // Decide on the rising clock, 0.5 us after the bits last changed
    always @(b) b_changed = $realtime;
    always @(posedge clk) begin : decide
        reg kept;
        if ($realtime - b_changed < SETTLE_NS - SETTLE_TOLERANCE_NS)
            misuse("clk rose less than 0.5 us after b changed");
        if (!sampled) begin
            outp <= 1'bx;
            outn <= 1'bx;
        end else begin
            kept = (difference(sampled_cx, b) + OFFSET > 0.0);
            outp <= kept;
            outn <= !kept;
        end
    end

endmodule

/* verilator lint_on BLKSEQ */
