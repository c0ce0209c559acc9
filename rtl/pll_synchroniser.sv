`timescale 1ns/1ps

// Two-flop synchroniser into the ref_clk domain
module pll_synchroniser #(
    parameter int WIDTH = 1
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] d,
    output logic [WIDTH-1:0] q
);

    logic [WIDTH-1:0] first;

    // The first flop samples on the falling edge. In lock the fb_clk, UP and DN edges sit next to the
    // rising edge, so this keeps the sampling instant half a period away from them. The second flop
    // still gets half a period to resolve.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) first <= '0;
        else first <= d;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) q <= '0;
        else q <= first;
    end

endmodule
