`timescale 1ns/1ps

// Reset test: every output of pll_ctrl must be 0 or 1 from reset onwards
module reset_tb;

    logic       ref_clk = 1'b0;
    logic       rst_n;
    logic [3:0] reg_addr = 4'h0;
    logic [7:0] reg_wdata = 8'h00;
    logic       reg_write = 1'b0;
    logic       fb_clk;
    logic       up = 1'b0;
    logic       dn = 1'b0;
    logic       vc_low = 1'b0;
    logic       vc_high = 1'b1;

    logic [7:0] reg_rdata;
    logic [3:0] band;
    logic [3:0] div_m;
    logic       preset;
    logic       enable;
    logic       locked;
    logic       lock_lost;
    logic       cal_fail;

    pll_ctrl dut (.*);

    // 50 MHz reference
    always #10 ref_clk = !ref_clk;

    // Feedback: in preset a clock whose rate falls with the band code (50 MHz between codes 7 and 8),
    // otherwise the reference delayed by 3 ns, as in lock. It can also be stopped.
    logic search_clock = 1'b0;
    logic follow_clock;
    logic stopped = 1'b0;

    always #(10.0 / (1.3 - 0.04 * band)) search_clock = !search_clock;
    assign #3 follow_clock = ref_clk;
    assign fb_clk = enable && !stopped && (preset ? search_clock : follow_clock);

    // Outputs that were ever unknown, one bit each
    logic [7:0] unknown = '0;
    logic [6:0] states_seen = '0;

    task automatic check_outputs;
        if ($isunknown(reg_rdata)) unknown[0] = 1'b1;
        if ($isunknown(band)) unknown[1] = 1'b1;
        if ($isunknown(div_m)) unknown[2] = 1'b1;
        if ($isunknown(preset)) unknown[3] = 1'b1;
        if ($isunknown(enable)) unknown[4] = 1'b1;
        if ($isunknown(locked)) unknown[5] = 1'b1;
        if ($isunknown(lock_lost)) unknown[6] = 1'b1;
        if ($isunknown(cal_fail)) unknown[7] = 1'b1;
    endtask

    // Reset must fall from unknown at time zero, since an initial value would give the flops no edge.
    initial rst_n = 1'b0;

    // Checks half a nanosecond after both clock edges, from the first instant of reset
    initial begin
        #0.001;
        check_outputs();
        forever begin
            @(ref_clk);
            #0.5;
            check_outputs();
            if (!$isunknown(dut.state)) states_seen[dut.state] = 1'b1;
        end
    end

    // Register port, driven away from the rising edge
    task automatic write_register(input logic [3:0] address, input logic [7:0] data);
        @(negedge ref_clk);
        reg_addr = address;
        reg_wdata = data;
        reg_write = 1'b1;
        @(negedge ref_clk);
        reg_write = 1'b0;
    endtask

    task automatic run_reading(input int cycles);
        for (int i = 0; i < cycles; i++) begin
            @(negedge ref_clk);
            reg_addr = 4'(i % 16);
        end
    endtask

    // vctrl above the window until 2 us into preset, so that preset waits for it
    initial begin
        wait (dut.state == 3'd2);
        #2000 vc_high = 1'b0;
    end

    // Start-up, a write of M, a disable, a dead fb_clk
    initial begin
        repeat (5) @(posedge ref_clk);
        #3 rst_n = 1'b1;
        run_reading(dut.BIAS_CYCLES + dut.PRESET_CYCLES + 500);

        write_register(4'h1, 8'd7);
        run_reading(dut.PRESET_CYCLES + 500);

        write_register(4'h0, 8'h00);
        run_reading(20);
        write_register(4'h0, 8'h01);
        run_reading(dut.BIAS_CYCLES + dut.PRESET_CYCLES + 500);

        stopped = 1'b1;
        run_reading(dut.PRESET_CYCLES + 400);

        $display("reset_states_missed = %0d", 7 - $countones(states_seen));
        $display("reset_unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
