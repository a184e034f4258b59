`timescale 1ns / 1ps

// REF and FB rising edges within one delay window
module kirlock_phase #(
    parameter int STAGES = 2
) (
    input  logic clk,
    input  logic rst_n,
    input  logic fb_clk,
    output logic phase_ok
);
    logic fb_delayed, clk_delayed;
    logic early_raw, late_raw, early_meta, late_meta, early, late_ok;

    kirlock_delay #(.STAGES(STAGES)) fb_delay (.a(fb_clk), .y(fb_delayed));
    kirlock_delay #(.STAGES(STAGES)) clk_delay (.a(clk), .y(clk_delayed));

    // FB must still be low one window before REF, and high one window after
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) early_raw <= 1'b0;
        else early_raw <= fb_delayed;

    always_ff @(posedge clk_delayed or negedge rst_n)
        if (!rst_n) late_raw <= 1'b0;
        else late_raw <= fb_clk;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            early_meta <= 1'b0;
            late_meta <= 1'b0;
            early <= 1'b0;
            late_ok <= 1'b0;
        end else begin
            early_meta <= early_raw;
            late_meta <= late_raw;
            early <= early_meta;
            late_ok <= late_meta;
        end

    assign phase_ok = late_ok && !early;
endmodule
