`timescale 1ns/1ps

// pll_ctrl for ngspice's d_cosim: a reset, then M and the band override written as start-up software would
module pll_ctrl_cosim #(
    parameter int BAND = 0,
    parameter int M = 10
) (
    input  logic [5:0]  sensed,
    output logic [14:0] driven
);

    logic ref_clk;
    logic fb_clk;
    logic up;
    logic dn;
    logic vc_low;
    logic vc_high;

    assign {ref_clk, fb_clk, up, dn, vc_low, vc_high} = sensed;

    logic       rst_n;
    logic [3:0] reg_addr;
    logic [7:0] reg_wdata;
    logic       reg_write;
    logic [7:0] reg_rdata;
    logic [3:0] band;
    logic [3:0] div_m;
    logic       preset;
    logic       enable;
    logic       locked;
    logic       lock_lost;
    logic       cal_fail;

    // The run starts with the bias settled and vctrl and C1 at the preset voltage, so the bias wait is one
    // cycle and the preset wait 48.
    pll_ctrl #(.BIAS_CYCLES(1), .PRESET_CYCLES(48), .PRESET_LIMIT(256)) controller (.*);

    // Analog controls and recorded outputs
    logic detect;

    assign detect = enable && !preset;
    assign driven = {preset, !preset, enable, detect, band, div_m, locked, lock_lost, cal_fail};

    // Register writes are set up on the falling edge, so they are stable at the rising edge that takes them.
    task automatic write_register(input logic [3:0] address, input logic [7:0] data);
        reg_addr = address;
        reg_wdata = data;
        reg_write = 1'b1;
        @(negedge ref_clk);
        reg_write = 1'b0;
    endtask

    // Reset and start-up writes
    initial begin
        rst_n = 1'b1;
        reg_addr = 4'h0;
        reg_wdata = 8'h00;
        reg_write = 1'b0;

        // rst_n starts high and falls, since the flops' asynchronous reset needs an edge.
        #1 rst_n = 1'b0;
        #10 rst_n = 1'b1;

        // The reset synchroniser drops writes on the first two rising edges.
        repeat (2) @(posedge ref_clk);
        @(negedge ref_clk);
        write_register(4'h1, 8'(M));
        write_register(4'h2, 8'h80 | 8'(BAND));
    end

endmodule
