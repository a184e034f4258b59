`timescale 1ns / 1ps

// REF and FB rising edges within a window of line taps counted against REFCLK
module kirlock_phase #(
    parameter int TAPS = 16,
    parameter int RING_CYCLES = 35,
    parameter int RING_SHIFT = 5
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       fb_clk,
    input  logic       calibrate,
    output logic       ready,
    output logic [3:0] taps,
    output logic       phase_ok
);
    logic ref_root, fb_root;
    logic [TAPS:0] ref_line, fb_line;

    // heads and lines
    // REF and FB each pass one head buffer, which drives its own line and clocks
    // the flops that sample the other line, so the two heads cancel.
    kirlock_head ref_head (.a(clk), .y(ref_root));
    kirlock_head fb_head (.a(fb_clk), .y(fb_root));

    assign ref_line[0] = ref_root;
    assign fb_line[0] = fb_root;

    for (genvar i = 0; i < TAPS; i++) begin : line
        kirlock_inverter ref_stage (.a(ref_line[i]), .y(ref_line[i+1]));
        kirlock_inverter fb_stage (.a(fb_line[i]), .y(fb_line[i+1]));
    end

    // taps sampled on the other clock
    // Odd taps are inverted, which the selection below undoes.
    logic [TAPS:1] early_bank, late_bank;

    always_ff @(posedge ref_root or negedge rst_n)
        if (!rst_n) early_bank <= '0;
        else early_bank <= fb_line[TAPS:1];

    always_ff @(posedge fb_root or negedge rst_n)
        if (!rst_n) late_bank <= '0;
        else late_bank <= ref_line[TAPS:1];

    logic [TAPS:1] polarity, tap_select, tap_decoded;

    for (genvar i = 1; i <= TAPS; i++) begin : tap_polarity
        assign polarity[i] = i % 2;
    end

    // calibration and tap select, clocked only while either can change
    typedef enum logic [1:0] {IDLE, CLEAR, RUN, STOP} step_t;
    step_t step;
    logic calibrate_clk;

    assign tap_decoded = TAPS'(1) << (taps - 1'b1);

    kirlock_clock_gate calibrate_gate (
        .clk, .enable(calibrate || step != IDLE || tap_select != tap_decoded),
        .gated_clk(calibrate_clk)
    );

    // one-hot tap select, registered, so each pick is one and-or level in either domain
    always_ff @(posedge calibrate_clk or negedge rst_n)
        if (!rst_n) tap_select <= '0;
        else tap_select <= tap_decoded;

    // FB early: FB delayed by the window already high at REF
    logic early_meta, early;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            early_meta <= 1'b0;
            early <= 1'b0;
        end else begin
            early_meta <= |((early_bank ^ polarity) & tap_select);
            early <= early_meta;
        end

    // FB late: REF delayed by the window already high at FB
    logic late_pick;

    always_ff @(posedge fb_root or negedge rst_n)
        if (!rst_n) late_pick <= 1'b0;
        else late_pick <= |((late_bank ^ polarity) & tap_select);

    logic late;

    kirlock_sync late_sync (.clk, .rst_n, .d(late_pick), .q(late));

    assign phase_ok = !early && !late;

    // ring of the same inverters and one nand, counted over RING_CYCLES
    logic ring_run, ring_clear_n;
    logic [TAPS:0] ring;

    kirlock_nand ring_gate (.a(ring_run), .b(ring[TAPS]), .y(ring[0]));

    for (genvar i = 0; i < TAPS; i++) begin : ring_stage
        kirlock_inverter #(.PREFIX("ring"), .RISE(0.046), .FALL(0.038)) stage (.a(ring[i]), .y(ring[i+1]));
    end

    // ripple counter, read only once the ring has stopped
    localparam int COUNT_BITS = 10;
    logic [COUNT_BITS-1:0] ring_count;
    logic [COUNT_BITS:0] ripple;

    assign ripple[0] = ~ring[TAPS];

    for (genvar i = 0; i < COUNT_BITS; i++) begin : ripple_bit
        always_ff @(negedge ripple[i] or negedge ring_clear_n)
            if (!ring_clear_n) ring_count[i] <= 1'b0;
            else ring_count[i] <= ~ring_count[i];
        assign ripple[i+1] = ring_count[i];
    end

    // taps from the count, rounded
    // Half a ring period is 16 inverters and the nand, and a line tap is slower
    // than a ring stage because it also drives a sampling flop. RING_CYCLES and
    // RING_SHIFT put the window between 0.38 and 0.45 ns at the library corners.
    logic [5:0] timer;
    logic [COUNT_BITS-1:0] rounded;

    assign rounded = ring_count + COUNT_BITS'(1 << (RING_SHIFT - 1));

    always_ff @(posedge calibrate_clk or negedge rst_n)
        if (!rst_n) begin
            step <= IDLE;
            timer <= '0;
            ring_run <= 1'b0;
            ring_clear_n <= 1'b0;
            ready <= 1'b0;
            taps <= 4'd6;
        end else if (calibrate) begin
            step <= CLEAR;
            ring_run <= 1'b0;
            ring_clear_n <= 1'b0;
            ready <= 1'b0;
        end else
            case (step)
                CLEAR: begin
                    step <= RUN;
                    ring_clear_n <= 1'b1;
                    ring_run <= 1'b1;
                    timer <= 6'(RING_CYCLES - 1);
                end
                RUN:
                    if (timer != 0) timer <= timer - 1'b1;
                    else begin
                        step <= STOP;
                        ring_run <= 1'b0;
                        timer <= 6'd2;
                    end
                STOP:
                    if (timer != 0) timer <= timer - 1'b1;
                    else begin
                        step <= IDLE;
                        ready <= 1'b1;
                        if (rounded[COUNT_BITS-1:RING_SHIFT] > 15) taps <= 4'd15;
                        else if (rounded[COUNT_BITS-1:RING_SHIFT] < 2) taps <= 4'd2;
                        else taps <= 4'(rounded[COUNT_BITS-1:RING_SHIFT]);
                    end
                default: ;
            endcase
endmodule
