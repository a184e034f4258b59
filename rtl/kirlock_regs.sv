`timescale 1ns / 1ps

// register block on REFCLK
module kirlock_regs (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [2:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,

    output logic [1:0] nsel,
    output logic       heat_faster,
    output logic       band_override,
    output logic [2:0] band_forced,
    output logic       icp_override,
    output logic [4:0] icp_forced,
    output logic [7:0] icp_gain,
    output logic       recalibrate,

    input  logic       lock,
    input  logic       oow,
    input  logic       cal_fail,
    input  logic       ref_lost_seen,
    input  logic [3:0] state,
    input  logic [2:0] band,
    input  logic [4:0] icp,
    input  logic [5:0] stored_code
);
    localparam logic [2:0] CONTROL = 3'd0;
    localparam logic [2:0] BAND_SET = 3'd1;
    localparam logic [2:0] PUMP_SET = 3'd2;
    localparam logic [2:0] PUMP_GAIN = 3'd3;
    localparam logic [2:0] STATUS = 3'd4;
    localparam logic [2:0] BAND_USED = 3'd5;
    localparam logic [2:0] PUMP_USED = 3'd6;
    localparam logic [2:0] CODE = 3'd7;

    // 81 quarter units sets 12 at typical for N = 10
    localparam logic [7:0] GAIN_RESET = 8'd81;

    logic [1:0] nsel_written;

    assign nsel_written = (reg_wdata[1:0] == 2'd3) ? 2'd2 : reg_wdata[1:0];

    // clocked for a write and for the cycle that clears its recalibrate pulse
    logic write_clk;

    kirlock_clock_gate write_gate (.clk, .enable(reg_we || recalibrate), .gated_clk(write_clk));

    always_ff @(posedge write_clk or negedge rst_n)
        if (!rst_n) begin
            nsel <= 2'd2;
            heat_faster <= 1'b1;
            band_override <= 1'b0;
            band_forced <= '0;
            icp_override <= 1'b0;
            icp_forced <= '0;
            icp_gain <= GAIN_RESET;
            recalibrate <= 1'b0;
        end else begin
            recalibrate <= 1'b0;
            if (reg_we)
                case (reg_addr)
                    CONTROL: begin
                        nsel <= nsel_written;
                        heat_faster <= reg_wdata[2];
                        recalibrate <= reg_wdata[3] || (nsel_written != nsel);
                    end
                    BAND_SET: begin
                        band_override <= reg_wdata[7];
                        band_forced <= reg_wdata[2:0];
                    end
                    PUMP_SET: begin
                        icp_override <= reg_wdata[7];
                        icp_forced <= reg_wdata[4:0];
                    end
                    PUMP_GAIN: icp_gain <= reg_wdata;
                    default: ;
                endcase
        end

    always_comb
        case (reg_addr)
            CONTROL: reg_rdata = {5'd0, heat_faster, nsel};
            BAND_SET: reg_rdata = {band_override, 4'd0, band_forced};
            PUMP_SET: reg_rdata = {icp_override, 2'd0, icp_forced};
            PUMP_GAIN: reg_rdata = icp_gain;
            STATUS: reg_rdata = {state, ref_lost_seen, cal_fail, oow, lock};
            BAND_USED: reg_rdata = {5'd0, band};
            PUMP_USED: reg_rdata = {3'd0, icp};
            default: reg_rdata = {2'd0, stored_code};
        endcase
endmodule
