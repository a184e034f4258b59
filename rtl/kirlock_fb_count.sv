`timescale 1ns / 1ps

// FB edge count in REFCLK's domain
module kirlock_fb_count #(
    parameter int WIDTH = 12
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             fb_clk,
    output logic [WIDTH-1:0] count
);
    logic fb_rst_n;
    logic [WIDTH-1:0] binary, gray, gray_sync, decoded;

    // FB domain, counted on the falling edge
    // FB's rising edge lines up with REFCLK in lock, so the count changes half a
    // divided period away from the edge that samples it.
    kirlock_reset_sync fb_reset (.clk(~fb_clk), .rst_n, .rst_n_sync(fb_rst_n));

    always_ff @(negedge fb_clk or negedge fb_rst_n)
        if (!fb_rst_n) begin
            binary <= '0;
            gray <= '0;
        end else begin
            binary <= binary + 1'b1;
            gray <= (binary + 1'b1) ^ ((binary + 1'b1) >> 1);
        end

    // Gray code across, then binary
    kirlock_sync #(.WIDTH(WIDTH)) sync (.clk, .rst_n, .d(gray), .q(gray_sync));

    assign decoded[WIDTH-1] = gray_sync[WIDTH-1];
    for (genvar i = 0; i < WIDTH - 1; i++) begin : bit_decode
        assign decoded[i] = decoded[i+1] ^ gray_sync[i];
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) count <= '0;
        else count <= decoded;
endmodule
