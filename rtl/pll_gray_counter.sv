`timescale 1ns/1ps

// Free-running Gray counter in the fb_clk domain
module pll_gray_counter #(
    parameter int WIDTH = 8
) (
    input  logic             clk,
    output logic [WIDTH-1:0] gray
);

    logic [WIDTH-1:0] count;
    logic [WIDTH-1:0] next;

    // There is no reset and no enable, so a dead fb_clk freezes the code and the ref_clk side reads a
    // count of zero. The initial values only give simulation a defined start, since silicon may
    // start anywhere.
    initial begin
        count = '0;
        gray = '0;
    end

    assign next = count + 1'b1;

    always_ff @(posedge clk) begin
        count <= next;
        gray <= next ^ (next >> 1);
    end

endmodule
