`timescale 1ns/1ps

// Band search, run while preset holds vctrl at VDD/2. Each trial sets a band code, waits for the divider
// to follow and counts fb_clk edges over a window of reference cycles, less the window's length, to give
// the count error. A binary search finds the slowest band that is not slow, measuring its slower
// neighbour on the way, and keeps the nearer of the two. For an M with a band kept from an earlier
// search, that band and its neighbour are tried first.
module pll_band_search #(
    parameter int WINDOW = 32,
    parameter int GAP = 4,
    parameter int TOLERANCE = 5
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       run,
    input  logic [2:0] slot,
    input  logic [7:0] fb_count,
    input  logic       store,
    input  logic [3:0] store_band,
    output logic [3:0] code,
    output logic       done,
    output logic       found,
    output logic [3:0] result
);

    typedef enum logic [1:0] {
        IDLE,
        SETTLE,
        COUNT,
        FINISHED
    } step_t;

    typedef enum logic [1:0] {
        KEPT,
        NEIGHBOUR,
        BINARY,
        ZERO
    } phase_t;

    step_t             step;
    phase_t            phase;
    logic [7:0]        timer;
    logic [7:0]        start_count;
    logic [1:0]        bit_index;
    logic              passed;
    logic [3:0]        best;
    logic signed [9:0] best_error;
    logic signed [9:0] next_error;
    logic [3:0]        first_code;
    logic signed [9:0] first_error;

    // Bands kept for each M
    logic [3:0] kept [6];
    logic [5:0] kept_valid;

    // Count error of the window now ending. The difference wraps above 255 edges, eight a cycle, which
    // no band reaches at VDD/2.
    logic [7:0]        edges;
    logic signed [9:0] error;
    logic              fast;

    assign edges = fb_count - start_count;
    assign error = $signed({2'b00, edges}) - 10'(WINDOW);
    assign fast = error >= 0;

    // Binary search state after this trial
    logic [3:0]        lower;
    logic signed [9:0] lower_error;
    logic signed [9:0] upper_error;

    assign lower = fast ? code : best;
    assign lower_error = fast ? error : best_error;
    assign upper_error = fast ? next_error : error;

    // Candidate pair at the end of a phase
    logic [3:0]        code_a;
    logic [3:0]        code_b;
    logic signed [9:0] error_a;
    logic signed [9:0] error_b;
    logic [9:0]        size_a;
    logic [9:0]        size_b;
    logic              take_b;
    logic [3:0]        chosen;
    logic              chosen_fits;

    always_comb begin
        code_a = code;
        error_a = error;
        code_b = code;
        error_b = error;
        case (phase)
            NEIGHBOUR: begin
                code_a = first_code;
                error_a = first_error;
            end
            BINARY: begin
                // A pass at code 15 has no slower neighbour.
                if (!(fast && code == 4'd15)) begin
                    code_a = lower;
                    error_a = lower_error;
                    code_b = lower + 4'd1;
                    error_b = upper_error;
                end
            end
            ZERO: begin
                if (fast) begin
                    code_b = 4'd1;
                    error_b = next_error;
                end
            end
            default: ;
        endcase
    end

    assign size_a = error_a < 0 ? 10'(-error_a) : 10'(error_a);
    assign size_b = error_b < 0 ? 10'(-error_b) : 10'(error_b);

    // On a tie the faster band wins.
    assign take_b = size_b < size_a || (size_b == size_a && error_b >= 0 && error_a < 0);
    assign chosen = take_b ? code_b : code_a;
    assign chosen_fits = (take_b ? size_b : size_a) <= 10'(TOLERANCE);

    // Kept bands
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            kept_valid <= '0;
            for (int i = 0; i < 6; i++) kept[i] <= 4'd0;
        end else if (store && slot < 3'd6) begin
            kept[slot] <= store_band;
            kept_valid[slot] <= 1'b1;
        end
    end

    // End of a window
    logic window_end;
    logic finishing;
    logic zero_next;

    assign window_end = step == COUNT && timer == 8'(WINDOW);
    assign zero_next = phase == BINARY && bit_index == 2'd0 && !fast && !passed;

    always_comb begin
        case (phase)
            KEPT: finishing = fast ? code == 4'd15 : code == 4'd0;
            NEIGHBOUR: finishing = first_error >= 0 ? error <= 0 : fast;
            BINARY: finishing = bit_index == 2'd0 && !zero_next;
            default: finishing = 1'b1;
        endcase
    end

    // Trials
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step <= IDLE;
            phase <= BINARY;
            timer <= '0;
            start_count <= '0;
            bit_index <= 2'd3;
            passed <= 1'b0;
            best <= 4'd0;
            best_error <= '0;
            next_error <= '0;
            first_code <= 4'd0;
            first_error <= '0;
            code <= 4'd0;
            done <= 1'b0;
            found <= 1'b0;
            result <= 4'd0;
        end else begin
            done <= 1'b0;

            if (!run) begin
                step <= IDLE;
            end else begin
                case (step)
                    IDLE: begin
                        step <= SETTLE;
                        timer <= '0;
                        found <= 1'b0;
                        if (slot < 3'd6 && kept_valid[slot]) begin
                            phase <= KEPT;
                            code <= kept[slot];
                        end else begin
                            phase <= BINARY;
                            bit_index <= 2'd3;
                            passed <= 1'b0;
                            best <= 4'd0;
                            code <= 4'd8;
                        end
                    end

                    SETTLE: begin
                        timer <= timer + 8'd1;
                        if (timer == 8'(GAP - 1)) begin
                            step <= COUNT;
                            start_count <= fb_count;
                            timer <= 8'd1;
                        end
                    end

                    COUNT: begin
                        timer <= timer + 8'd1;
                    end

                    default: ;
                endcase

                if (window_end) begin
                    timer <= '0;
                    if (finishing) begin
                        step <= FINISHED;
                        done <= 1'b1;
                        found <= chosen_fits;
                        result <= chosen;
                        code <= chosen;
                    end else begin
                        step <= SETTLE;
                        case (phase)
                            KEPT: begin
                                phase <= NEIGHBOUR;
                                first_code <= code;
                                first_error <= error;
                                code <= fast ? code + 4'd1 : code - 4'd1;
                            end

                            NEIGHBOUR: begin
                                phase <= BINARY;
                                bit_index <= 2'd3;
                                passed <= 1'b0;
                                best <= 4'd0;
                                code <= 4'd8;
                            end

                            BINARY: begin
                                if (fast) begin
                                    passed <= 1'b1;
                                    best <= code;
                                    best_error <= error;
                                end else begin
                                    next_error <= error;
                                end
                                if (zero_next) begin
                                    phase <= ZERO;
                                    code <= 4'd0;
                                end else begin
                                    bit_index <= bit_index - 2'd1;
                                    code <= lower | (4'd1 << (bit_index - 2'd1));
                                end
                            end

                            default: ;
                        endcase
                    end
                end
            end
        end
    end

endmodule
