`timescale 1ns / 1ps

module kirlock_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       fb_clk,
    input  logic       cmp_hi,
    input  logic       cmp_lo,
    input  logic       standby,
    input  logic       wake,

    input  logic [2:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,

    output logic [2:0] band,
    output logic [1:0] nsel,
    output logic [4:0] icp,
    output logic [5:0] dac_code,

    output logic       rx_en,
    output logic       vco_en,
    output logic       cp_en,
    output logic       mon_en,
    output logic       dac_drive,
    output logic       sar_sel,
    output logic       div_rst_n,

    output logic       lock,
    output logic       oow,
    output logic       cal_fail
);
    localparam int COUNT_WIDTH = 12;

    // sequence lengths in REFCLK cycles
    localparam int CLEAN_CYCLES = 16;
    localparam int PRECHARGE_CYCLES = 30;
    localparam int SEARCH_SETTLE = 16;
    localparam int SEARCH_LENGTH = 64;
    localparam int POINT_SETTLE = 32;
    localparam int POINT_LENGTH = 256;
    localparam int SAR_CYCLES = 6;
    localparam int RELOCK_HOLD = 4;
    localparam int BOOST_CYCLES = 32;
    localparam int LOOPBACK_LIMIT = 8;

    // dac codes of VWL, mid-window and VWH
    localparam logic [5:0] CODE_LOW = 6'd0;
    localparam logic [5:0] CODE_MID = 6'd32;
    localparam logic [5:0] CODE_HIGH = 6'd63;

    typedef enum logic [3:0] {
        START     = 4'd0,
        POWER     = 4'd1,
        SEARCH    = 4'd2,
        POINTS    = 4'd3,
        SOLVE     = 4'd4,
        PRECHARGE = 4'd5,
        CLOSE     = 4'd6,
        RUN       = 4'd7,
        FAIL      = 4'd8,
        CONVERT   = 4'd9,
        OFF       = 4'd10,
        SLEEP     = 4'd11,
        WAKE      = 4'd12,
        RELOCK    = 4'd13,
        CHECK     = 4'd14,
        LOOPBACK  = 4'd15
    } state_t;

    state_t state;
    logic rst_n_sync;

    // register block
    logic [1:0] nsel_reg;
    logic heat_faster, band_override, icp_override, recalibrate;
    logic [2:0] band_forced;
    logic [4:0] icp_forced;
    logic [7:0] icp_gain;

    // loop codes and enables
    logic [2:0] band_q, band_kept;
    logic [4:0] icp_q, icp_drive, icp_boosted;
    logic [5:0] boost_left;
    logic [5:0] dac_q, code_q, sar_kept, converted;
    logic rx_en_q, vco_en_q, cp_en_q, mon_en_q, dac_drive_q, sar_sel_q, div_run_q;
    logic cal_fail_q, ref_lost_seen;
    logic codes_valid, calibrating, recal_pending;

    // sequencing
    logic [5:0] timer;
    logic [1:0] step;
    logic [2:0] sar_bit;
    logic neighbour_tried;
    logic [COUNT_WIDTH-1:0] point_count [3];

    // inputs across
    logic hi_sync, lo_sync, standby_sync, standby_last, standby_armed;
    logic wake_latch, wake_sync, ref_lost, ref_lost_sync;
    logic lock_status;
    logic [COUNT_WIDTH-1:0] fb_count;
    logic phase_ok, window_go, window_ready;
    logic [3:0] window_taps;

    // lock detector
    logic lock_q, oow_q;

    // measurement
    logic measure_go, measure_long, measure_busy, measure_counting, measure_done;
    logic [8:0] measure_timer;
    logic [COUNT_WIDTH-1:0] measure_start, measure_result;

    // division
    logic divide_go, divide_done;
    logic [15:0] divide_numerator, divide_denominator, divide_quotient;
    logic [COUNT_WIDTH-1:0] pick_low, pick_high;
    logic pick_upper;
    logic [COUNT_WIDTH-1:0] segment_low, segment_high, segment_offset, segment_spread;
    logic segment_upper;
    logic [5:0] segment_base, segment_span;

    kirlock_reset_sync reset_sync (.clk, .rst_n, .rst_n_sync);

    kirlock_regs regs (
        .clk, .rst_n(rst_n_sync), .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
        .nsel(nsel_reg), .heat_faster, .band_override, .band_forced,
        .icp_override, .icp_forced, .icp_gain, .recalibrate,
        .lock(lock_status), .oow, .cal_fail, .ref_lost_seen, .state(state), .band(band_q),
        .icp, .stored_code(code_q)
    );

    kirlock_sync #(.WIDTH(3)) input_sync (
        .clk, .rst_n(rst_n_sync), .d({cmp_hi, cmp_lo, standby}),
        .q({hi_sync, lo_sync, standby_sync})
    );

    kirlock_fb_count #(.WIDTH(COUNT_WIDTH)) fb_counter (.clk, .rst_n(rst_n_sync), .fb_clk, .count(fb_count));

    kirlock_phase phase (
        .clk, .rst_n(rst_n_sync), .fb_clk, .calibrate(window_go), .ready(window_ready),
        .taps(window_taps), .phase_ok
    );

    kirlock_watchdog watchdog (.clk, .rst_n(rst_n_sync), .fb_clk, .arm(cp_en_q), .lost(ref_lost));

    kirlock_sync #(.WIDTH(2)) status_sync (
        .clk, .rst_n(rst_n_sync), .d({wake_latch, ref_lost}), .q({wake_sync, ref_lost_sync})
    );

    kirlock_lock #(.WIDTH(COUNT_WIDTH)) lock_detect (
        .clk, .rst_n(rst_n_sync),
        .enable(((state == RUN && !ref_lost_sync) || state == CONVERT) && !recal_pending && window_ready),
        .freeze(state == CONVERT),
        .fb_count, .phase_ok, .cmp_hi(hi_sync), .cmp_lo(lo_sync),
        .lock(lock_q), .oow(oow_q)
    );

    kirlock_divide #(.WIDTH(16)) divide (
        .clk, .rst_n(rst_n_sync), .start(divide_go),
        .numerator(divide_numerator), .denominator(divide_denominator),
        .done(divide_done), .quotient(divide_quotient)
    );

    // wake latch
    // WAKE sets it with no clock, because REFCLK is stopped in standby. Only a
    // completed wake, or a wake seen outside standby, clears it.
    logic wake_clear;

    assign wake_clear = wake_sync && (state == CLOSE || !(state == CONVERT || state == LOOPBACK
        || state == OFF || state == SLEEP || state == WAKE || state == PRECHARGE));

    kirlock_set_reset_flop wake_flop (
        .clk, .set(wake), .rst_n, .d(wake_latch && !wake_clear), .q(wake_latch)
    );

    // outputs
    assign band = band_q;
    assign nsel = nsel_reg;
    assign icp = icp_override ? icp_forced : icp_drive;
    assign dac_code = dac_q;
    assign rx_en = rx_en_q || wake_latch;
    assign vco_en = vco_en_q || wake_latch;
    assign mon_en = mon_en_q || wake_latch;
    // lost reference clears lock and the pump with no REFCLK edge
    assign cp_en = cp_en_q && !ref_lost;
    assign lock = lock_q && !ref_lost;

    // status reads the synchronised copy
    assign lock_status = lock_q && !ref_lost_sync;
    assign oow = oow_q;
    assign cal_fail = cal_fail_q;
    assign dac_drive = dac_drive_q;
    assign sar_sel = sar_sel_q;
    assign div_rst_n = div_run_q;

    // standby request, kept from its rising edge until taken
    always_ff @(posedge clk or negedge rst_n_sync)
        if (!rst_n_sync) begin
            standby_last <= 1'b0;
            standby_armed <= 1'b0;
        end else begin
            standby_last <= standby_sync;
            if (state == CONVERT || state == OFF) standby_armed <= 1'b0;
            else if (standby_sync && !standby_last) standby_armed <= 1'b1;
        end

    // FB count over a settled window, clocked until the cycle that clears done
    logic measure_clk;

    kirlock_clock_gate measure_gate (
        .clk, .enable(measure_go || measure_busy || measure_done), .gated_clk(measure_clk)
    );

    always_ff @(posedge measure_clk or negedge rst_n_sync)
        if (!rst_n_sync) begin
            measure_busy <= 1'b0;
            measure_counting <= 1'b0;
            measure_done <= 1'b0;
            measure_timer <= '0;
            measure_start <= '0;
            measure_result <= '0;
        end else begin
            measure_done <= 1'b0;
            if (measure_go) begin
                measure_busy <= 1'b1;
                measure_counting <= 1'b0;
                measure_timer <= measure_long ? 9'(POINT_SETTLE - 1) : 9'(SEARCH_SETTLE - 1);
            end else if (measure_busy) begin
                if (measure_timer != 0) begin
                    measure_timer <= measure_timer - 1'b1;
                end else if (!measure_counting) begin
                    measure_counting <= 1'b1;
                    measure_start <= fb_count;
                    measure_timer <= measure_long ? 9'(POINT_LENGTH - 1) : 9'(SEARCH_LENGTH - 1);
                end else begin
                    measure_busy <= 1'b0;
                    measure_done <= 1'b1;
                    measure_result <= fb_count - measure_start;
                end
            end
        end

    // lock code and pump code from the segment that holds the target
    localparam logic [COUNT_WIDTH-1:0] POINT_TARGET = COUNT_WIDTH'(POINT_LENGTH);

    // The segments span 32 and 31 codes, so their products are a shift and a
    // shift less the operand, and each step of the solution takes its own cycle.
    localparam logic [5:0] SPAN_LOWER = CODE_MID - CODE_LOW;
    localparam logic [5:0] SPAN_UPPER = CODE_HIGH - CODE_MID;

    function automatic logic [15:0] times_span(input logic [15:0] value, input logic upper);
        return (value << 5) - (upper ? value : 16'd0);
    endfunction

    assign pick_upper = POINT_TARGET > point_count[1];
    assign pick_low = pick_upper ? point_count[1] : point_count[0];
    assign pick_high = pick_upper ? point_count[2] : point_count[1];
    assign segment_base = segment_upper ? CODE_MID : CODE_LOW;
    assign segment_span = segment_upper ? SPAN_UPPER : SPAN_LOWER;

    // calibration starts here, and a request that arrives in standby waits
    logic begin_calibration, can_calibrate;

    assign can_calibrate = !(state == CONVERT || state == LOOPBACK || state == OFF || state == SLEEP
        || state == WAKE) || (state == WAKE && timer == 0);
    assign begin_calibration = can_calibrate && (recalibrate || recal_pending
        || (state == START && timer == 0) || (state == WAKE && timer == 0 && !codes_valid));

    // closure trim
    // The divider's first FB edge comes about 3.3 ring periods after its release, so
    // the pump's first cycles after closure raise VINT by up to 3.3 / (Kvco R C1), which
    // with R C1 = 0.72 us is 375 / (spread N) DAC steps. The wake's precharge starts that
    // many steps low, rounded, and the thresholds below are that rounding at each N.
    logic [1:0] closure_trim;
    logic [5:0] trimmed_code;
    logic [COUNT_WIDTH-1:0] trim_one, trim_two;

    always_comb
        case (nsel_reg)
            2'd0: {trim_one, trim_two} = {COUNT_WIDTH'(125), COUNT_WIDTH'(42)};
            2'd1: {trim_one, trim_two} = {COUNT_WIDTH'(94), COUNT_WIDTH'(31)};
            default: {trim_one, trim_two} = {COUNT_WIDTH'(75), COUNT_WIDTH'(25)};
        endcase

    assign closure_trim = (segment_spread < trim_two) ? 2'd2 : (segment_spread < trim_one) ? 2'd1 : 2'd0;
    assign trimmed_code = (code_q > 6'(closure_trim)) ? code_q - 6'(closure_trim) : 6'd0;

    // search and conversion decisions
    logic [2:0] search_kept;
    logic [5:0] sar_next;

    assign search_kept = (measure_result >= COUNT_WIDTH'(SEARCH_LENGTH)) ? band_q : band_kept;
    assign sar_next = lo_sync ? sar_kept : dac_q;

    // stored code less the loop-back's shift
    // The second conversion reads the first code back through the DAC buffer, its
    // release and the SAR comparator, the path that the wake's precharge takes, so
    // subtracting the shift cancels their offsets. The shift is clamped to
    // LOOPBACK_LIMIT steps so that a failed loop-back cannot move the precharge far.
    logic [6:0] loopback_shift, loopback_sum;
    logic [5:0] loopback_code;
    logic loopback_high, loopback_low;

    assign loopback_shift = {1'b0, sar_next} - {1'b0, converted};
    assign loopback_high = !loopback_shift[6] && loopback_shift > 7'(LOOPBACK_LIMIT);
    assign loopback_low = loopback_shift[6] && loopback_shift < -7'(LOOPBACK_LIMIT);
    assign loopback_sum = loopback_high ? {1'b0, converted} - 7'(LOOPBACK_LIMIT)
                        : loopback_low ? {1'b0, converted} + 7'(LOOPBACK_LIMIT)
                        : {1'b0, converted} - loopback_shift;
    assign loopback_code = loopback_sum[6] ? (converted[5] ? 6'd63 : 6'd0) : loopback_sum[5:0];

    // sequencer
    // In RUN with no request pending the sequencer holds every register, so its
    // clock stops there. Each term below is an event that RUN acts on, or a pulse
    // that RUN must clear.
    logic sequencer_clk, sequencer_enable;

    assign sequencer_enable = state != RUN || recalibrate || recal_pending || ref_lost_sync
        || standby_armed || measure_go || divide_go || window_go || boost_left != 0;

    kirlock_clock_gate sequencer_gate (.clk, .enable(sequencer_enable), .gated_clk(sequencer_clk));

    // pump code raised by half after closure
    // The driven code is a flop, so the pump sees no mux glitch while the PFD is
    // active. BOOST_CYCLES ends before the earliest lock (warm-up and two windows),
    // so lock never rises on the raised code.
    logic [5:0] icp_sum;

    assign icp_sum = {1'b0, icp_q} + {2'b0, icp_q[4:1]};
    assign icp_boosted = icp_sum[5] ? 5'd31 : icp_sum[4:0];

    always_ff @(posedge sequencer_clk or negedge rst_n_sync)
        if (!rst_n_sync) begin
            boost_left <= '0;
            icp_drive <= 5'd12;
        end else if (state == CLOSE && !begin_calibration) begin
            boost_left <= 6'(BOOST_CYCLES);
            icp_drive <= icp_boosted;
        end else if (state == RUN && boost_left > 6'd1 && !begin_calibration) begin
            boost_left <= boost_left - 1'b1;
        end else begin
            boost_left <= '0;
            icp_drive <= icp_q;
        end

    always_ff @(posedge sequencer_clk or negedge rst_n_sync)
        if (!rst_n_sync) begin
            state <= START;
            timer <= 6'(CLEAN_CYCLES - 1);
            step <= '0;
            sar_bit <= '0;
            neighbour_tried <= 1'b0;
            point_count[0] <= '0;
            point_count[1] <= '0;
            point_count[2] <= '0;
            band_q <= '0;
            band_kept <= '0;
            icp_q <= 5'd12;
            dac_q <= CODE_MID;
            code_q <= CODE_MID;
            sar_kept <= '0;
            converted <= '0;
            rx_en_q <= 1'b1;
            vco_en_q <= 1'b0;
            cp_en_q <= 1'b0;
            mon_en_q <= 1'b0;
            dac_drive_q <= 1'b0;
            sar_sel_q <= 1'b0;
            div_run_q <= 1'b0;
            cal_fail_q <= 1'b0;
            ref_lost_seen <= 1'b0;
            codes_valid <= 1'b0;
            calibrating <= 1'b0;
            recal_pending <= 1'b0;
            window_go <= 1'b0;
            measure_go <= 1'b0;
            measure_long <= 1'b0;
            divide_go <= 1'b0;
            divide_numerator <= '0;
            divide_denominator <= '0;
            segment_low <= '0;
            segment_high <= '0;
            segment_offset <= '0;
            segment_spread <= '0;
            segment_upper <= 1'b0;
        end else begin
            measure_go <= 1'b0;
            divide_go <= 1'b0;
            window_go <= 1'b0;

            // a write of N or of the recalibrate bit invalidates the kept codes
            if (recalibrate) begin
                codes_valid <= 1'b0;
                recal_pending <= 1'b1;
            end

            if (begin_calibration) begin
                state <= POWER;
                timer <= 6'(PRECHARGE_CYCLES - 1);
                calibrating <= 1'b1;
                codes_valid <= 1'b0;
                recal_pending <= 1'b0;
                window_go <= 1'b1;
                cp_en_q <= 1'b0;
                cal_fail_q <= 1'b0;
                ref_lost_seen <= 1'b0;
                vco_en_q <= 1'b1;
                mon_en_q <= 1'b1;
                div_run_q <= 1'b1;
                dac_q <= CODE_MID;
                dac_drive_q <= 1'b1;
                sar_sel_q <= 1'b0;
                band_q <= band_override ? band_forced : 3'b100;
                band_kept <= '0;
            end else begin
                case (state)
                    // clean REFCLK cycles after reset
                    START:
                        if (timer != 0) timer <= timer - 1'b1;

                    // VINT to mid-window, ring and divider running
                    POWER:
                        if (timer != 0) timer <= timer - 1'b1;
                        else begin
                            neighbour_tried <= 1'b0;
                            step <= '0;
                            measure_go <= 1'b1;
                            if (band_override) begin
                                state <= POINTS;
                                dac_q <= CODE_LOW;
                                measure_long <= 1'b1;
                            end else begin
                                state <= SEARCH;
                                measure_long <= 1'b0;
                            end
                        end

                    // binary search for the slowest band at or above the target
                    SEARCH:
                        if (measure_done) begin
                            band_kept <= search_kept;
                            if (step != 2'd2) begin
                                step <= step + 1'b1;
                                band_q <= search_kept | (3'b010 >> step);
                                measure_go <= 1'b1;
                            end else begin
                                // heating moves the lock point toward mid-window
                                band_q <= (heat_faster && search_kept != 3'd7) ? search_kept + 1'b1 : search_kept;
                                state <= POINTS;
                                step <= '0;
                                dac_q <= CODE_LOW;
                                measure_long <= 1'b1;
                                measure_go <= 1'b1;
                            end
                        end

                    // counts at VWL, mid-window and VWH
                    POINTS:
                        if (measure_done) begin
                            point_count[step] <= measure_result;
                            if (step != 2'd2) begin
                                step <= step + 1'b1;
                                dac_q <= (step == 2'd0) ? CODE_MID : CODE_HIGH;
                                measure_go <= 1'b1;
                            end else begin
                                step <= '0;
                                state <= CHECK;
                            end
                        end

                    // target inside the band's counts, else the neighbour on the short side
                    CHECK:
                        if (point_count[2] < POINT_TARGET) begin
                            if (band_override || neighbour_tried || band_q == 3'd0) begin
                                state <= FAIL;
                            end else begin
                                state <= POINTS;
                                neighbour_tried <= 1'b1;
                                band_q <= band_q - 1'b1;
                                dac_q <= CODE_LOW;
                                measure_go <= 1'b1;
                            end
                        end else if (point_count[0] > POINT_TARGET) begin
                            if (band_override || neighbour_tried || band_q == 3'd7) begin
                                state <= FAIL;
                            end else begin
                                state <= POINTS;
                                neighbour_tried <= 1'b1;
                                band_q <= band_q + 1'b1;
                                dac_q <= CODE_LOW;
                                measure_go <= 1'b1;
                            end
                        end else if (pick_high <= pick_low) begin
                            state <= FAIL;
                        end else begin
                            state <= SOLVE;
                            step <= '0;
                            segment_low <= pick_low;
                            segment_high <= pick_high;
                            segment_upper <= pick_upper;
                        end

                    // lock code, then pump code from the slope there
                    SOLVE:
                        case (step)
                            2'd0: begin
                                segment_offset <= POINT_TARGET - segment_low;
                                segment_spread <= segment_high - segment_low;
                                step <= 2'd1;
                            end
                            2'd1: begin
                                divide_numerator <= times_span(16'(segment_offset), segment_upper);
                                divide_denominator <= 16'(segment_spread);
                                divide_go <= 1'b1;
                                step <= 2'd2;
                            end
                            2'd2:
                                if (divide_done) begin
                                    code_q <= (divide_quotient > 16'(segment_span)) ? 6'(segment_base + segment_span)
                                                                                    : 6'(segment_base + divide_quotient[5:0]);
                                    divide_numerator <= times_span(16'(icp_gain), segment_upper);
                                    divide_denominator <= 16'(segment_spread) << 2;
                                    divide_go <= 1'b1;
                                    step <= 2'd3;
                                end
                            default:
                                if (divide_done) begin
                                    icp_q <= (divide_quotient > 16'd31) ? 5'd31 :
                                             (divide_quotient == 16'd0) ? 5'd1 : divide_quotient[4:0];
                                    state <= PRECHARGE;
                                    step <= '0;
                                    timer <= 6'(PRECHARGE_CYCLES - 1);
                                    dac_q <= code_q;
                                    dac_drive_q <= 1'b1;
                                    div_run_q <= 1'b0;
                                end
                        endcase

                    // VINT to the stored code with the divider held
                    PRECHARGE: begin
                        if (timer != 0) timer <= timer - 1'b1;
                        else state <= CLOSE;
                    end

                    // loop closes on this reference edge, and a calibration is complete
                    CLOSE: begin
                        dac_drive_q <= 1'b0;
                        div_run_q <= 1'b1;
                        cp_en_q <= 1'b1;
                        state <= RUN;
                        if (calibrating) codes_valid <= 1'b1;
                        calibrating <= 1'b0;
                    end

                    RUN:
                        if (ref_lost_sync) begin
                            state <= RELOCK;
                            timer <= 6'(RELOCK_HOLD - 1);
                            cp_en_q <= 1'b0;
                            div_run_q <= 1'b0;
                            ref_lost_seen <= 1'b1;
                        end else if (standby_armed) begin
                            state <= CONVERT;
                            sar_sel_q <= 1'b1;
                            sar_bit <= 3'd5;
                            sar_kept <= '0;
                            dac_q <= 6'b100000;
                            timer <= 6'(SAR_CYCLES - 1);
                        end

                    // divider held after a lost reference, VCTRL held on C1
                    RELOCK:
                        if (timer != 0) timer <= timer - 1'b1;
                        else state <= CLOSE;

                    // VCTRL by successive approximation against the low comparator, then
                    // the same conversion of the first code driven back onto VINT
                    CONVERT, LOOPBACK:
                        if (timer != 0) timer <= timer - 1'b1;
                        else if (state == LOOPBACK && dac_drive_q) begin
                            dac_drive_q <= 1'b0;
                        end else if (state == LOOPBACK && !sar_sel_q) begin
                            sar_sel_q <= 1'b1;
                            sar_bit <= 3'd5;
                            sar_kept <= '0;
                            dac_q <= 6'b100000;
                            timer <= 6'(SAR_CYCLES - 1);
                        end else begin
                            sar_kept <= sar_next;
                            timer <= 6'(SAR_CYCLES - 1);
                            if (sar_bit != 0) begin
                                sar_bit <= sar_bit - 1'b1;
                                dac_q <= sar_next | (6'b000001 << (sar_bit - 1'b1));
                            end else if (state == CONVERT) begin
                                // loop opened, VINT driven to the code as the precharge will
                                state <= LOOPBACK;
                                converted <= sar_next;
                                cp_en_q <= 1'b0;
                                sar_sel_q <= 1'b0;
                                dac_q <= sar_next;
                                dac_drive_q <= 1'b1;
                                timer <= 6'(PRECHARGE_CYCLES - 1);
                            end else begin
                                code_q <= loopback_code;
                                dac_q <= loopback_code;
                                sar_sel_q <= 1'b0;
                                if (wake_sync) begin
                                    state <= WAKE;
                                    timer <= 6'(CLEAN_CYCLES - 1);
                                    window_go <= 1'b1;
                                end else begin
                                    state <= OFF;
                                    div_run_q <= 1'b0;
                                    vco_en_q <= 1'b0;
                                    mon_en_q <= 1'b0;
                                end
                            end
                        end

                    // receiver last, which stops REFCLK
                    OFF:
                        if (wake_sync) begin
                            state <= WAKE;
                            timer <= 6'(CLEAN_CYCLES - 1);
                            window_go <= 1'b1;
                        end else begin
                            state <= SLEEP;
                            rx_en_q <= 1'b0;
                        end

                    SLEEP:
                        if (wake_sync) begin
                            state <= WAKE;
                            timer <= 6'(CLEAN_CYCLES - 1);
                            window_go <= 1'b1;
                        end

                    // clean cycles, then codes restored and VINT precharged
                    // Codes that are not valid send the wake to calibration instead.
                    WAKE: begin
                        rx_en_q <= 1'b1;
                        vco_en_q <= 1'b1;
                        mon_en_q <= 1'b1;
                        cp_en_q <= 1'b0;
                        div_run_q <= 1'b0;
                        if (timer != 0) timer <= timer - 1'b1;
                        else begin
                            state <= PRECHARGE;
                            timer <= 6'(PRECHARGE_CYCLES - 1);
                            dac_q <= trimmed_code;
                            dac_drive_q <= 1'b1;
                        end
                    end

                    // loop open, and a standby request still powers the blocks down
                    FAIL: begin
                        cal_fail_q <= 1'b1;
                        calibrating <= 1'b0;
                        codes_valid <= 1'b0;
                        cp_en_q <= 1'b0;
                        if (standby_armed) begin
                            state <= OFF;
                            div_run_q <= 1'b0;
                            vco_en_q <= 1'b0;
                            mon_en_q <= 1'b0;
                            dac_drive_q <= 1'b0;
                        end else begin
                            dac_q <= CODE_MID;
                            dac_drive_q <= 1'b1;
                        end
                    end

                    default: state <= START;
                endcase
            end
        end
endmodule
