`timescale 1ns / 1ps

// two-flop synchroniser
module kirlock_sync #(
    parameter int WIDTH = 1,
    parameter logic [WIDTH-1:0] RESET_VALUE = '0
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] d,
    output logic [WIDTH-1:0] q
);
    logic [WIDTH-1:0] meta;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            meta <= RESET_VALUE;
            q <= RESET_VALUE;
        end else begin
            meta <= d;
            q <= meta;
        end
endmodule

// reset asserted asynchronously, released on the second clock edge
module kirlock_reset_sync (
    input  logic clk,
    input  logic rst_n,
    output logic rst_n_sync
);
    logic meta;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            meta <= 1'b0;
            rst_n_sync <= 1'b0;
        end else begin
            meta <= 1'b1;
            rst_n_sync <= meta;
        end
endmodule
