`timescale 1ns/1ps

// Lock detector. A cycle passes when neither UP nor DN was high at the falling edge of ref_clk and
// exactly one fb_clk edge came in the cycle. Lock is declared after an unbroken run of passing cycles and
// lost when enough of the last few cycles fail. The loss sets the sticky lock_lost flag, which only reset
// or a register write clears, while everything else is cleared whenever the detector is not run.
module pll_lock_detector #(
    parameter int LOCK_CYCLES = 64,
    parameter int LOSS_WINDOW = 8,
    parameter int LOSS_COUNT = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       run,
    input  logic       up,
    input  logic       dn,
    input  logic [7:0] fb_count,
    input  logic       clear_lost,
    output logic       acquired,
    output logic       lost,
    output logic       lock_lost
);

    logic [7:0]             previous;
    logic [6:0]             run_length;
    logic                   locked;
    logic [LOSS_WINDOW-2:0] history;
    logic [LOSS_WINDOW-1:0] next_history;
    logic                   pass;
    logic [3:0]             misses;

    assign pass = !up && !dn && fb_count - previous == 8'd1;
    assign next_history = {history, !pass};

    always_comb begin
        misses = '0;
        for (int i = 0; i < LOSS_WINDOW; i++) misses = misses + 4'(next_history[i]);
    end

    assign acquired = run && !locked && pass && run_length == 7'(LOCK_CYCLES - 1);
    assign lost = run && locked && misses >= 4'(LOSS_COUNT);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) previous <= '0;
        else previous <= fb_count;
    end

    // Lock and loss
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            run_length <= '0;
            locked <= 1'b0;
            history <= '0;
        end else if (!run || lost) begin
            run_length <= '0;
            locked <= 1'b0;
            history <= '0;
        end else if (!locked) begin
            run_length <= pass ? run_length + 7'd1 : '0;
            locked <= acquired;
        end else begin
            history <= next_history[LOSS_WINDOW-2:0];
        end
    end

    // A loss in the same cycle as a write still sets the flag.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) lock_lost <= 1'b0;
        else if (lost) lock_lost <= 1'b1;
        else if (clear_lost) lock_lost <= 1'b0;
    end

endmodule
