`timescale 1ns/1ps

module amp_ctrl_reset_tb;

    localparam real PERIOD = 31.25;

    // clocked controller
    logic clk;
    logic en;
    logic reg_pin;
    logic hi;
    logic [2:0] band;
    logic dec;
    wire [2:0] code;
    wire [1:0] sel;
    wire ready;

    amp_ctrl clocked (
        .clk(clk),
        .en(en),
        .\reg (reg_pin),
        .hi(hi),
        .band(band),
        .dec(dec),
        .code(code),
        .sel(sel),
        .ready(ready)
    );

    // controller whose clock never runs
    logic stopped_clk;
    logic stopped_en;
    logic stopped_reg;
    logic stopped_hi;
    logic [2:0] stopped_band;
    logic stopped_dec;
    wire [2:0] stopped_code;
    wire [1:0] stopped_sel;
    wire stopped_ready;

    amp_ctrl stopped (
        .clk(stopped_clk),
        .en(stopped_en),
        .\reg (stopped_reg),
        .hi(stopped_hi),
        .band(stopped_band),
        .dec(stopped_dec),
        .code(stopped_code),
        .sel(stopped_sel),
        .ready(stopped_ready)
    );

    integer unknown_outputs = 0;
    integer checks = 0;

    task automatic check(input string phase);
        checks = checks + 6;
        if ($isunknown(code)) begin unknown_outputs++; $display("unknown code, %s, %0.2f ns", phase, $realtime); end
        if ($isunknown(sel)) begin unknown_outputs++; $display("unknown sel, %s, %0.2f ns", phase, $realtime); end
        if ($isunknown(ready)) begin unknown_outputs++; $display("unknown ready, %s, %0.2f ns", phase, $realtime); end
        if ($isunknown(stopped_code)) begin unknown_outputs++; $display("unknown code, clock stopped, %s, %0.2f ns", phase, $realtime); end
        if ($isunknown(stopped_sel)) begin unknown_outputs++; $display("unknown sel, clock stopped, %s, %0.2f ns", phase, $realtime); end
        if ($isunknown(stopped_ready)) begin unknown_outputs++; $display("unknown ready, clock stopped, %s, %0.2f ns", phase, $realtime); end
    endtask

    task automatic half_periods(input int count, input string phase);
        repeat (count) begin
            #(PERIOD / 2);
            clk = clk === 1'b1 ? 1'b0 : 1'b1;
            #1;
            check(phase);
        end
    endtask

    initial begin
        // every input unknown, then reset with the clocks unknown or stopped
        stopped_clk = 1'b0;
        #1;
        en = 1'b0;
        stopped_en = 1'b0;
        #1;
        check("before any clock");
        #20;
        check("before any clock");

        // clock running, inputs still unknown
        half_periods(10, "during reset");

        // release with known inputs
        reg_pin = 1'b1;
        hi = 1'b0;
        band = 3'd3;
        dec = 1'b0;
        stopped_reg = 1'b1;
        stopped_hi = 1'b1;
        stopped_band = 3'd5;
        stopped_dec = 1'b1;
        half_periods(3, "during reset");
        en = 1'b1;
        stopped_en = 1'b1;
        #1;
        check("at release");
        half_periods(8, "after release");
        dec = 1'b1;
        half_periods(20, "after release");
        dec = 1'b0;
        half_periods(20, "after release");

        // en pulse
        en = 1'b0;
        stopped_en = 1'b0;
        #1;
        check("en pulse");
        #10;
        en = 1'b1;
        stopped_en = 1'b1;
        half_periods(20, "after en pulse");

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
