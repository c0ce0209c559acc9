`timescale 1ns/1ps

// Controller of the tile PLL, clocked by the 50 MHz reference. After reset it enables the bias, holds
// the loop in preset and searches for the band whose frequency at VDD/2 is nearest the target, then
// releases preset and watches the loop lock. While locked it steps the band if vctrl drifts toward a
// rail, and it returns to preset and searches again when lock is lost.
module pll_ctrl #(
    // Bias wait after reset or an enable, in reference cycles. It covers the settling of ring_vco's
    // filtered nbias node, whose low-pass has no bypass switch (96 us to 0.1 % at ss).
    parameter int BIAS_CYCLES = 6144,
    // Preset wait after vctrl first reads inside the window. The search needs vctrl within 5 mV of the
    // preset voltage, an eighth of a search count (41 mV at ss), so that the count's margin is not spent
    // here. In the bias bench, with pump_filter's C1 and C2 behind both preset gates and the ladder at
    // 2.8 kOhm a half, vctrl took 2.84 us (142 cycles) from VDD/3 to within 5 mV at ss and -40 C, and
    // 2.08 us at ss, 1.55 us at tt and 1.08 us at ff. From 2VDD/3 at ss and -40 C both preset gates are
    // near threshold, and the 150 cycles leave vctrl more than a search count above the preset voltage,
    // so a write of M there searches with vctrl high.
    parameter int PRESET_CYCLES = 150,
    // Preset ends at this count in any case, leaving 208 cycles for vctrl to reach the window
    parameter int PRESET_LIMIT = 358
) (
    input  logic       ref_clk,
    input  logic       rst_n,

    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_write,
    output logic [7:0] reg_rdata,

    input  logic       fb_clk,
    input  logic       up,
    input  logic       dn,
    input  logic       vc_low,
    input  logic       vc_high,

    output logic [3:0] band,
    output logic [3:0] div_m,
    output logic       preset,
    output logic       enable,
    output logic       locked,
    output logic       lock_lost,
    output logic       cal_fail
);

    // Reset, asserted at once and released on a clock edge
    logic [1:0] reset_pipe;
    logic       reset_n;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) reset_pipe <= '0;
        else reset_pipe <= {reset_pipe[0], 1'b1};
    end

    assign reset_n = reset_pipe[1];

    // Feedback count
    logic [7:0] fb_gray;
    logic [7:0] fb_gray_sync;
    logic [7:0] fb_count;

    pll_gray_counter #(.WIDTH(8)) feedback_counter (
        .clk(fb_clk),
        .gray(fb_gray)
    );

    pll_synchroniser #(.WIDTH(8)) feedback_sync (
        .clk(ref_clk),
        .rst_n(reset_n),
        .d(fb_gray),
        .q(fb_gray_sync)
    );

    always_comb begin
        for (int i = 0; i < 8; i++) fb_count[i] = ^(fb_gray_sync >> i);
    end

    // Detector and comparator inputs
    logic up_sync;
    logic dn_sync;
    logic vc_low_sync;
    logic vc_high_sync;

    pll_synchroniser #(.WIDTH(4)) input_sync (
        .clk(ref_clk),
        .rst_n(reset_n),
        .d({up, dn, vc_low, vc_high}),
        .q({up_sync, dn_sync, vc_low_sync, vc_high_sync})
    );

    // Registers
    logic       enable_setting;
    logic       override_on;
    logic [3:0] override_band;
    logic       restart;
    logic       written;
    logic       busy;
    logic [2:0] state;
    logic [1:0] failures;

    pll_registers registers (
        .clk(ref_clk),
        .rst_n(reset_n),
        .reg_addr(reg_addr),
        .reg_wdata(reg_wdata),
        .reg_write(reg_write),
        .reg_rdata(reg_rdata),
        .locked(locked),
        .lock_lost(lock_lost),
        .cal_fail(cal_fail),
        .busy(busy),
        .band(band),
        .state(state),
        .failures(failures),
        .enable_setting(enable_setting),
        .div_m(div_m),
        .override_on(override_on),
        .override_band(override_band),
        .restart(restart),
        .written(written)
    );

    // Sequencer
    logic [3:0] search_code;
    logic       search_done;
    logic       search_found;
    logic [3:0] search_result;
    logic       acquired;
    logic       lost;
    logic       step_faster;
    logic       step_slower;
    logic       saturated;
    logic       searching;
    logic       detecting;
    logic       tracking;
    logic       store;

    pll_sequencer #(.BIAS_CYCLES(BIAS_CYCLES), .PRESET_CYCLES(PRESET_CYCLES), .PRESET_LIMIT(PRESET_LIMIT)) sequencer (
        .clk(ref_clk),
        .rst_n(reset_n),
        .enable_setting(enable_setting),
        .restart(restart),
        .override_on(override_on),
        .override_band(override_band),
        .vc_low(vc_low_sync),
        .vc_high(vc_high_sync),
        .search_code(search_code),
        .search_done(search_done),
        .search_found(search_found),
        .search_result(search_result),
        .acquired(acquired),
        .lost(lost),
        .step_faster(step_faster),
        .step_slower(step_slower),
        .saturated(saturated),
        .state(state),
        .failures(failures),
        .band(band),
        .bias_enable(enable),
        .preset(preset),
        .searching(searching),
        .detecting(detecting),
        .tracking(tracking),
        .locked(locked),
        .cal_fail(cal_fail),
        .busy(busy),
        .store(store)
    );

    // Band search
    logic [2:0] slot;

    assign slot = 3'(div_m - 4'd5);

    pll_band_search band_search (
        .clk(ref_clk),
        .rst_n(reset_n),
        .run(searching),
        .slot(slot),
        .fb_count(fb_count),
        .store(store),
        .store_band(band),
        .code(search_code),
        .done(search_done),
        .found(search_found),
        .result(search_result)
    );

    // Lock detector
    pll_lock_detector lock_detector (
        .clk(ref_clk),
        .rst_n(reset_n),
        .run(detecting),
        .up(up_sync),
        .dn(dn_sync),
        .fb_count(fb_count),
        .clear_lost(written),
        .acquired(acquired),
        .lost(lost),
        .lock_lost(lock_lost)
    );

    // Drift tracking
    pll_drift_tracker drift_tracker (
        .clk(ref_clk),
        .rst_n(reset_n),
        .run(tracking),
        .vc_low(vc_low_sync),
        .vc_high(vc_high_sync),
        .band(band),
        .step_faster(step_faster),
        .step_slower(step_slower),
        .saturated(saturated)
    );

endmodule
