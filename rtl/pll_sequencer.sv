`timescale 1ns/1ps

// Start-up and recovery sequencer. It turns on the bias and waits for it to settle, holds the loop in
// preset until the window comparators read vctrl inside the window and for a fixed settling wait after
// that, runs the band search, then releases preset and waits for lock. A lost lock, an acquisition that
// times out or a band stuck at its end sends it back to preset for another try, and the third failed try
// in a row ends in the failed state with the loop held in preset. A register write of a setting restarts
// it from preset, and only the way out of the disabled state passes through the bias wait.
module pll_sequencer #(
    parameter int BIAS_CYCLES,
    parameter int PRESET_CYCLES,
    parameter int PRESET_LIMIT,
    parameter int SEARCH_TIMEOUT = 512,
    parameter int ACQUIRE_TIMEOUT = 1024,
    parameter int HELD_CYCLES = 2048,
    parameter int TRIES = 3
) (
    input  logic       clk,
    input  logic       rst_n,

    // Settings
    input  logic       enable_setting,
    input  logic       restart,
    input  logic       override_on,
    input  logic [3:0] override_band,

    // Window comparators, synchronised
    input  logic       vc_low,
    input  logic       vc_high,

    // Band search
    input  logic [3:0] search_code,
    input  logic       search_done,
    input  logic       search_found,
    input  logic [3:0] search_result,

    // Lock detector and drift tracking
    input  logic       acquired,
    input  logic       lost,
    input  logic       step_faster,
    input  logic       step_slower,
    input  logic       saturated,

    output logic [2:0] state,
    output logic [1:0] failures,
    output logic [3:0] band,
    output logic       bias_enable,
    output logic       preset,
    output logic       searching,
    output logic       detecting,
    output logic       tracking,
    output logic       locked,
    output logic       cal_fail,
    output logic       busy,
    output logic       store
);

    localparam logic [2:0] DISABLED = 3'd0;
    localparam logic [2:0] BIAS = 3'd1;
    localparam logic [2:0] PRESET = 3'd2;
    localparam logic [2:0] SEARCH = 3'd3;
    localparam logic [2:0] ACQUIRE = 3'd4;
    localparam logic [2:0] LOCKED = 3'd5;
    localparam logic [2:0] FAILED = 3'd6;

    // The timer holds a bias wait of up to 16383 cycles (about 0.33 ms), so the wait can be raised
    // without widening it.
    localparam int TIMER_WIDTH = 14;

    if (BIAS_CYCLES < 1 || BIAS_CYCLES > 2 ** TIMER_WIDTH - 1) begin : bias_wait_check
        $error("BIAS_CYCLES does not fit the sequencer's timer");
    end

    if (PRESET_CYCLES < 1 || PRESET_LIMIT <= PRESET_CYCLES || PRESET_LIMIT > 2 ** TIMER_WIDTH - 1) begin : preset_wait_check
        $error("PRESET_CYCLES and PRESET_LIMIT do not fit the sequencer's timer");
    end

    logic [TIMER_WIDTH-1:0] timer;
    logic [2:0]  next_state;
    logic [1:0]  next_failures;
    logic [3:0]  next_band;
    logic        retry;
    logic [1:0]  retry_failures;
    logic        waiting;
    logic        wait_over;

    // A loss after a long lock starts a new count of tries.
    assign retry_failures = (state == LOCKED && timer >= TIMER_WIDTH'(HELD_CYCLES)) ? 2'd1 : failures + 2'd1;

    // Window wait in preset
    // With the bias off, the open ladder leaves vctrl at VDD. The bias wait normally brings it back inside
    // the window, but the settling count still starts only at the first reading inside. The limit keeps
    // stuck comparators from holding the start for ever, and it is counted from the entry to preset,
    // settling included. The synchronised flags read 0 (inside) in reset, but every way into preset from
    // reset passes through the bias state, and they carry real decisions by the time it ends.
    assign wait_over = (!vc_low && !vc_high) || timer >= TIMER_WIDTH'(PRESET_LIMIT - PRESET_CYCLES);

    // Next state
    always_comb begin
        next_state = state;
        next_failures = failures;
        next_band = band;
        retry = 1'b0;

        // A restart leaves the disabled and bias states alone, so the bias wait always runs to its end.
        // Software writes M straight after reset, while the filtered nbias is still settling.
        if (!enable_setting) begin
            next_state = DISABLED;
            next_failures = 2'd0;
        end else if (restart && state != DISABLED && state != BIAS) begin
            next_state = PRESET;
            next_failures = 2'd0;
        end else begin
            case (state)
                DISABLED: next_state = BIAS;

                BIAS: if (timer >= TIMER_WIDTH'(BIAS_CYCLES - 1)) next_state = PRESET;

                PRESET: begin
                    if (override_on) next_band = override_band;
                    if (!waiting && timer >= TIMER_WIDTH'(PRESET_CYCLES - 1)) next_state = override_on ? ACQUIRE : SEARCH;
                end

                SEARCH: begin
                    next_band = search_code;
                    if (search_done) begin
                        next_band = search_result;
                        next_state = search_found ? ACQUIRE : FAILED;
                    end else if (timer >= TIMER_WIDTH'(SEARCH_TIMEOUT - 1)) begin
                        next_state = FAILED;
                    end
                end

                ACQUIRE: begin
                    if (acquired) next_state = LOCKED;
                    else if (timer >= TIMER_WIDTH'(ACQUIRE_TIMEOUT - 1)) retry = 1'b1;
                end

                LOCKED: begin
                    if (lost || saturated) retry = 1'b1;
                    else if (step_faster) next_band = band - 4'd1;
                    else if (step_slower) next_band = band + 4'd1;
                    if (timer >= TIMER_WIDTH'(HELD_CYCLES)) next_failures = 2'd0;
                end

                FAILED: ;

                default: next_state = DISABLED;
            endcase

            if (retry) begin
                next_failures = retry_failures;
                next_state = {30'd0, retry_failures} >= TRIES ? FAILED : PRESET;
            end
        end
    end

    // State and registered outputs
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= DISABLED;
            timer <= '0;
            waiting <= 1'b0;
            failures <= 2'd0;
            band <= 4'd0;
            bias_enable <= 1'b0;
            preset <= 1'b1;
            searching <= 1'b0;
            detecting <= 1'b0;
            tracking <= 1'b0;
            locked <= 1'b0;
            cal_fail <= 1'b0;
            busy <= 1'b0;
            store <= 1'b0;
        end else begin
            state <= next_state;
            failures <= next_failures;
            band <= next_band;

            // The cycle that ends the wait is the first of the settling count.
            if (next_state != state) timer <= '0;
            else if (waiting && wait_over) timer <= TIMER_WIDTH'(1);
            else if (timer != '1) timer <= timer + TIMER_WIDTH'(1);
            waiting <= next_state == PRESET && (state != PRESET || (waiting && !wait_over));

            bias_enable <= next_state != DISABLED;
            preset <= next_state != ACQUIRE && next_state != LOCKED;
            searching <= next_state == SEARCH;
            detecting <= next_state == ACQUIRE || next_state == LOCKED;
            tracking <= next_state == LOCKED && !override_on;
            locked <= next_state == LOCKED;
            cal_fail <= next_state == FAILED;
            busy <= next_state == BIAS || next_state == PRESET || next_state == SEARCH || next_state == ACQUIRE;

            // Keep the band that locked, and every drift step after it
            store <= !override_on && next_state == LOCKED && (state != LOCKED || next_band != band);
        end
    end

endmodule
