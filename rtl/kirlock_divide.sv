`timescale 1ns / 1ps

// rounded quotient by restoring division, one bit a cycle
module kirlock_divide #(
    parameter int WIDTH = 16
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             start,
    input  logic [WIDTH-1:0] numerator,
    input  logic [WIDTH-1:0] denominator,
    output logic             done,
    output logic [WIDTH-1:0] quotient
);
    logic [WIDTH-1:0] divisor, dividend;
    logic [WIDTH:0] remainder, trial;
    logic [$clog2(WIDTH+1)-1:0] bits;
    logic busy;

    assign trial = {remainder[WIDTH-1:0], dividend[WIDTH-1]} - {1'b0, divisor};

    // clocked from start until the cycle that clears done
    logic divide_clk;

    kirlock_clock_gate divide_gate (.clk, .enable(start || busy || done), .gated_clk(divide_clk));

    always_ff @(posedge divide_clk or negedge rst_n)
        if (!rst_n) begin
            divisor <= '0;
            dividend <= '0;
            remainder <= '0;
            quotient <= '0;
            bits <= '0;
            busy <= 1'b0;
            done <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                // half the divisor added first rounds to nearest
                divisor <= denominator;
                dividend <= numerator + (denominator >> 1);
                remainder <= '0;
                quotient <= '0;
                bits <= WIDTH[$clog2(WIDTH+1)-1:0];
                busy <= 1'b1;
            end else if (busy) begin
                if (!trial[WIDTH]) begin
                    remainder <= trial;
                    quotient <= {quotient[WIDTH-2:0], 1'b1};
                end else begin
                    remainder <= {remainder[WIDTH-1:0], dividend[WIDTH-1]};
                    quotient <= {quotient[WIDTH-2:0], 1'b0};
                end
                dividend <= dividend << 1;
                bits <= bits - 1'b1;
                if (bits == 1) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end
            end
        end
endmodule
