`timescale 1ns / 1ps

// lost reference: FB edges that find no new REFCLK edge
module kirlock_watchdog (
    input  logic clk,
    input  logic rst_n,
    input  logic fb_clk,
    input  logic arm,
    output logic lost
);
    logic ref_toggle;
    logic armed;
    logic [1:0] idle;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) ref_toggle <= 1'b0;
        else ref_toggle <= ~ref_toggle;

    // arm clears the idle count asynchronously while low
    kirlock_reset_sync arming (.clk(fb_clk), .rst_n(arm), .rst_n_sync(armed));

    // The first stage samples on FB's falling edge, half a divided period after
    // the reference edge, so the fourth FB edge after a missing reference edge is
    // the second in a row that sees no change. One edge with no change is normal
    // when FB runs a little fast.
    logic meta;
    logic [1:0] seen;

    always_ff @(negedge fb_clk or negedge rst_n)
        if (!rst_n) meta <= 1'b0;
        else meta <= ref_toggle;

    always_ff @(posedge fb_clk or negedge rst_n)
        if (!rst_n) seen <= '0;
        else seen <= {seen[0], meta};

    always_ff @(posedge fb_clk or negedge armed)
        if (!armed) begin
            idle <= '0;
            lost <= 1'b0;
        end else begin
            if (seen[1] != seen[0]) idle <= '0;
            else if (idle != 2'd3) idle <= idle + 1'b1;
            if (seen[1] == seen[0] && idle == 2'd1) lost <= 1'b1;
        end
endmodule
