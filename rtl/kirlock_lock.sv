`timescale 1ns / 1ps

// lock and out-of-window detection on 16-cycle windows
module kirlock_lock #(
    parameter int WIDTH = 12
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             enable,
    input  logic             freeze,
    input  logic [WIDTH-1:0] fb_count,
    input  logic             phase_ok,
    input  logic             cmp_hi,
    input  logic             cmp_lo,
    output logic             lock,
    output logic             oow
);
    localparam int WINDOW = 16;
    localparam int WARMUP = 4;

    logic [2:0] warmup;
    logic [3:0] cycle;
    logic [WIDTH-1:0] start;
    logic [WIDTH-1:0] counted;
    logic window_held, outside_last, good;
    logic outside;

    assign outside = cmp_hi || cmp_lo;
    assign counted = fb_count - start;

    // The synchronised checks reach the first closed-loop edges WARMUP cycles
    // after closure, so the first window starts then.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            warmup <= '0;
            cycle <= '0;
            start <= '0;
            window_held <= 1'b1;
            outside_last <= 1'b0;
            good <= 1'b0;
            lock <= 1'b0;
            oow <= 1'b0;
        end else if (!enable) begin
            warmup <= '0;
            cycle <= '0;
            start <= fb_count;
            window_held <= 1'b1;
            outside_last <= 1'b0;
            good <= 1'b0;
            lock <= 1'b0;
            oow <= 1'b0;
        end else if (!freeze) begin
            oow <= outside;
            outside_last <= outside;

            if (warmup != WARMUP[2:0]) begin
                warmup <= warmup + 1'b1;
                start <= fb_count;

            // A phase miss restarts the window on this edge, so the next window
            // starts at the first edge back inside the phase window rather than
            // waiting for a fixed boundary.
            end else if (!phase_ok) begin
                cycle <= '0;
                start <= fb_count;
                window_held <= 1'b1;
                good <= 1'b0;
                lock <= 1'b0;
            end else begin
                cycle <= cycle + 1'b1;
                window_held <= window_held && !outside;

                // window end
                if (cycle == 4'(WINDOW - 1)) begin
                    start <= fb_count;
                    window_held <= 1'b1;
                    if (window_held && !outside
                        && counted >= WIDTH'(WINDOW - 1) && counted <= WIDTH'(WINDOW + 1)) begin
                        good <= 1'b1;
                        if (good) lock <= 1'b1;
                    end else begin
                        good <= 1'b0;
                        lock <= 1'b0;
                    end
                end
            end

            // two out-of-window samples in a row
            if (warmup == WARMUP[2:0] && outside && outside_last) begin
                good <= 1'b0;
                lock <= 1'b0;
            end
        end
endmodule
