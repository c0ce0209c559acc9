`timescale 1ns/1ps

// Register block on the ref_clk register port
module pll_registers (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_write,
    output logic [7:0] reg_rdata,

    // Status
    input  logic       locked,
    input  logic       lock_lost,
    input  logic       cal_fail,
    input  logic       busy,
    input  logic [3:0] band,
    input  logic [2:0] state,
    input  logic [1:0] failures,

    // Settings
    output logic       enable_setting,
    output logic [3:0] div_m,
    output logic       override_on,
    output logic [3:0] override_band,
    output logic       restart,
    output logic       written
);

    localparam logic [3:0] CONTROL = 4'h0;
    localparam logic [3:0] DIVIDE = 4'h1;
    localparam logic [3:0] OVERRIDE = 4'h2;
    localparam logic [3:0] STATUS = 4'h3;
    localparam logic [3:0] BAND = 4'h4;
    localparam logic [3:0] SEQUENCER = 4'h5;

    logic divide_valid;

    // M outside 5 to 10 is refused, and the write then changes nothing but clearing lock_lost.
    assign divide_valid = reg_wdata >= 8'd5 && reg_wdata <= 8'd10;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable_setting <= 1'b1;
            div_m <= 4'd10;
            override_on <= 1'b0;
            override_band <= 4'd0;
            restart <= 1'b0;
            written <= 1'b0;
        end else begin
            restart <= 1'b0;
            written <= reg_write;
            if (reg_write) begin
                case (reg_addr)
                    CONTROL: begin
                        enable_setting <= reg_wdata[0];
                        restart <= 1'b1;
                    end
                    DIVIDE: begin
                        if (divide_valid) begin
                            div_m <= reg_wdata[3:0];
                            restart <= 1'b1;
                        end
                    end
                    OVERRIDE: begin
                        override_on <= reg_wdata[7];
                        override_band <= reg_wdata[3:0];
                        restart <= 1'b1;
                    end
                    default: ;
                endcase
            end
        end
    end

    // Read back
    always_comb begin
        case (reg_addr)
            CONTROL: reg_rdata = {7'd0, enable_setting};
            DIVIDE: reg_rdata = {4'd0, div_m};
            OVERRIDE: reg_rdata = {override_on, 3'd0, override_band};
            STATUS: reg_rdata = {4'd0, busy, cal_fail, lock_lost, locked};
            BAND: reg_rdata = {4'd0, band};
            SEQUENCER: reg_rdata = {2'd0, failures, 1'b0, state};
            default: reg_rdata = 8'd0;
        endcase
    end

endmodule
