`timescale 1ns/1ps

// Drift tracking while locked. When vctrl stays outside the comparator window for a run of cycles the
// band moves one code toward the middle of the window (vc_high asks for a faster band, a lower code),
// and no further step is taken until a hold-off has passed, so vctrl can settle after each step. A band
// already at 0 or 15 cannot follow, and a long stay outside the window there asks for a new search.
module pll_drift_tracker #(
    parameter int PERSIST_CYCLES = 16,
    parameter int HOLD_OFF_CYCLES = 128,
    parameter int SATURATED_CYCLES = 256
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       run,
    input  logic       vc_low,
    input  logic       vc_high,
    input  logic [3:0] band,
    output logic       step_faster,
    output logic       step_slower,
    output logic       saturated
);

    logic [4:0] high_run;
    logic [4:0] low_run;
    logic [7:0] hold_off;
    logic [8:0] stuck;
    logic       too_high;
    logic       too_low;
    logic       at_limit;

    // Both comparators high at once is not a valid reading and counts as neither.
    assign too_high = vc_high && !vc_low;
    assign too_low = vc_low && !vc_high;
    assign at_limit = (too_high && band == 4'd0) || (too_low && band == 4'd15);

    assign step_faster = run && hold_off == '0 && too_high && band != 4'd0
                         && high_run == 5'(PERSIST_CYCLES - 1);
    assign step_slower = run && hold_off == '0 && too_low && band != 4'd15
                         && low_run == 5'(PERSIST_CYCLES - 1);
    assign saturated = run && at_limit && stuck == 9'(SATURATED_CYCLES - 1);

    // Persistence and hold-off
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            high_run <= '0;
            low_run <= '0;
            hold_off <= '0;
        end else if (!run) begin
            high_run <= '0;
            low_run <= '0;
            hold_off <= '0;
        end else if (step_faster || step_slower) begin
            high_run <= '0;
            low_run <= '0;
            hold_off <= 8'(HOLD_OFF_CYCLES - 1);
        end else if (hold_off != '0) begin
            hold_off <= hold_off - 8'd1;
        end else begin
            if (!too_high) high_run <= '0;
            else if (high_run != '1) high_run <= high_run + 5'd1;

            if (!too_low) low_run <= '0;
            else if (low_run != '1) low_run <= low_run + 5'd1;
        end
    end

    // Time outside the window with the band at its limit
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) stuck <= '0;
        else if (!run || !at_limit || saturated) stuck <= '0;
        else stuck <= stuck + 9'd1;
    end

endmodule
