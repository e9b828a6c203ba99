`timescale 1ns/1ps

// Sequencer, calibration and recentring

module ebering_sequencer #(
    parameter logic [5:0]  RESET_ACQ   = 6'd32,
    parameter logic [7:0]  RESET_TRK   = 8'd128,
    parameter logic [15:0] RESET_GAIN  = 16'd20000,
    parameter logic [7:0]  RESET_RATIO = 8'd160
) (
    input  logic               clk,
    input  logic               rst_n,

    // settings
    input  logic               enable,
    input  logic               manual,
    input  logic               open_loop,
    input  logic               restart,
    input  logic               recalibrate,
    input  logic [15:0]        bias_wait,
    input  logic [3:0]         fcw_int,
    input  logic [15:0]        fcw_frac,
    input  logic               fcw_change,
    input  logic [19:0]        fcw_previous,
    input  logic [5:0]         code_acq,
    input  logic [7:0]         code_trk,
    input  logic               gain_write,
    input  logic               ratio_write,
    input  logic [3:0]         ratio_index,
    input  logic [15:0]        reg_wdata,

    // loop
    input  logic signed [27:0] meter_error,
    input  logic               meter_no_edges,
    input  logic               meter_done,
    input  logic               table_busy,
    input  logic [7:0]         integrator_code,
    input  logic               lock,
    input  logic               loss,

    output logic [2:0]         state,
    output logic               bias_bypass,
    output logic               meter_start,
    output logic [2:0]         meter_cycles,
    output logic               drive,
    output logic [5:0]         point_acq,
    output logic [7:0]         point_trk,
    output logic               tracking,
    output logic               go,
    output logic [5:0]         start_acq,
    output logic [7:0]         preload_code,
    output logic [5:0]         track_acq,
    output logic signed [8:0]  shift,
    output logic [15:0]        gain,
    output logic               learn,
    output logic               learn_clear,
    output logic               learn_commit,
    output logic [7:0]         ratio_read,
    output logic [15:0]        equivalent_code,
    output logic [15:0]        intercept,
    output logic               fail_event,
    output logic               rail_event,
    output logic               recentre_event,
    output logic               loss_event
);

    localparam logic [2:0] STATE_IDLE    = 3'd0;
    localparam logic [2:0] STATE_BIAS    = 3'd1;
    localparam logic [2:0] STATE_SEARCH  = 3'd2;
    localparam logic [2:0] STATE_CAL     = 3'd3;
    localparam logic [2:0] STATE_ACQUIRE = 3'd4;
    localparam logic [2:0] STATE_TRACK   = 3'd5;
    localparam logic [2:0] STATE_FAIL    = 3'd6;

    // Calibration window of the tracking gain, as the phase advance over 8
    // cycles between tracking 64 and 192 in Q.16: 35 and 250 kHz per LSB
    localparam logic signed [27:0] SPAN_LOW  = 28'sd46976;
    localparam logic signed [27:0] SPAN_HIGH = 28'sd335545;
    // An FCW change up to 2 MHz is acquired without a search
    localparam logic signed [20:0] SMALL_FCW_CHANGE = 21'sd2621;
    // Cycles in track without lock before the search is repeated, and the
    // attempts before calibration fails
    localparam logic [10:0] LOCK_TIMEOUT = 11'd1024;
    localparam logic [2:0]  ATTEMPTS     = 3'd4;
    // Cycles after a recentring before its ratio is read from the integrator
    localparam logic [7:0]  REMEASURE    = 8'd128;
    // Cycles of the sweep that learns the interval table
    localparam logic [15:0] SWEEP        = 16'd96;

    typedef enum logic [4:0] {
        IDLE, BIAS, SEARCH_FIRST, SEARCH_DECIDE, SEARCH_NEXT,
        CAL_LOWER, CAL_UPPER, CAL_PICK, CAL_LOW, CAL_HIGH, CAL_GAIN, CAL_GAIN_WAIT,
        CAL_SWEEP,
        CAL_STEP, CAL_STEP_WAIT,
        CAL_CARRY_BELOW, CAL_CARRY_ABOVE, CAL_CARRY_NEXT, CAL_CARRY_DONE,
        SCALE, ACQUIRE_MEASURE, ACQUIRE_SET, ACQUIRE_GO,
        TRACK, FAIL, MEASURE, MEASURE_WAIT
    } step_t;

    step_t              step;
    step_t              after;
    logic [3:0]         settle;
    logic [15:0]        wait_cycles;
    logic               enable_prev;
    logic               bias_settled;
    logic [2:0]         bit_index;
    logic [5:0]         found;
    logic [5:0]         trial;
    logic [5:0]         chosen;
    logic signed [27:0] point_error;
    logic signed [27:0] error_lower;
    logic signed [27:0] error_upper;
    logic signed [27:0] error_low;
    logic signed [27:0] error_chosen;
    logic signed [27:0] span;
    logic [2:0]         attempts;
    logic [10:0]        unlocked;

    logic [6:0][7:0]    carries;
    logic [2:0]         carry;
    logic [2:0]         carry_dividing_index;
    logic               carry_dividing;
    logic               carry_launch;
    logic signed [27:0] carry_low;
    logic signed [27:0] carry_difference;
    logic [7:0]         binary_ratio;

    logic [11:0]        fcw_q8;
    logic signed [20:0] fcw_delta;
    logic [15:0]        gain_base;
    logic [15:0]        inverse_fcw;
    logic               inverse_pending;
    logic               inverse_running;
    logic signed [13:0] ceq_change;
    logic signed [30:0] gain_change;
    logic signed [30:0] gain_sum;
    logic [31:0]        ceq_now;
    logic signed [12:0] ceq_delta;
    logic [7:0]         trk_base;
    logic [7:0]         code_now;
    logic signed [43:0] correction_product;
    logic signed [9:0]  correction;
    logic signed [9:0]  preload_sum;

    logic [7:0]         moved_ratio;
    logic [7:0]         up_ratio;
    logic [7:0]         down_ratio;
    logic [8:0]         up_limit;
    logic [8:0]         down_limit;
    logic [7:0]         remeasure;
    logic               moved_up;
    logic [5:0]         moved_from;
    logic [7:0]         code_before;
    logic signed [9:0]  measured_ratio;

    logic               divide;
    logic [33:0]        dividend;
    logic [20:0]        divisor;
    logic [4:0]         bits;
    logic [15:0]        quotient;
    logic               divider_busy;
    logic               divider_done;

    // Find the ratio of a transition from code to code + 1
    function automatic logic [7:0] ratio_of(input logic [5:0] code, input logic [6:0][7:0] table_carries,
                                            input logic [7:0] table_binary);
        if (code[2:0] == 3'd7 && code != 6'd63)
            return table_carries[code[5:3]];
        return table_binary;
    endfunction

    assign fcw_q8    = {fcw_int, fcw_frac[15:8]};
    assign fcw_delta = $signed({1'b0, fcw_int, fcw_frac}) - $signed({1'b0, fcw_previous});

    // Divide for the gain, the ratios and 1/FCW
    ebering_divider divider (
        .clk      (clk),
        .rst_n    (rst_n),
        .start    (divide),
        .dividend (dividend),
        .divisor  (divisor),
        .bits     (bits),
        .quotient (quotient),
        .busy     (divider_busy),
        .done     (divider_done)
    );

    // Rescale the gain with the equivalent total code
    // At a fixed frequency the gain per tracking LSB goes inversely with the
    // equivalent code Ceq, so GAIN = 32 Ceq / FCW, and a change of Ceq by a
    // tracking LSB moves GAIN by 32 / FCW. GAIN holds its calibrated or written
    // value until acquire or tracking moves the codes from where it was taken.
    assign code_now    = (state == STATE_TRACK) ? integrator_code : point_trk;
    assign ceq_change  = ceq_delta + $signed({6'd0, code_now}) - $signed({6'd0, trk_base});
    assign gain_change = (ceq_change * $signed({1'b0, inverse_fcw})) >>> 11;
    assign gain_sum    = $signed({15'd0, gain_base}) + ((state == STATE_TRACK || state == STATE_ACQUIRE)
                                                       ? gain_change : 31'sd0);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            gain <= RESET_GAIN;
        else if (gain_write)
            gain <= reg_wdata;
        else if (gain_sum < 0)
            gain <= 16'd0;
        else if (gain_sum > 31'sd65535)
            gain <= 16'hffff;
        else
            gain <= 16'(gain_sum);
    end

    // Read Ceq and the zero-code intercept, in tracking LSBs
    assign ceq_now         = (32'(gain) * 32'(fcw_q8)) >> 13;
    assign equivalent_code = 16'(ceq_now);
    assign intercept       = 16'($signed({1'b0, ceq_now}) - $signed({1'b0, 32'(track_acq) * 32'(binary_ratio)})
                                 - $signed({25'd0, code_now}));

    // Correct the preload from the measured error
    assign correction_product = point_error * $signed({1'b0, gain});
    assign correction = (correction_product >>> 24) > 44'sd511 ? 10'sd511
                      : (correction_product >>> 24) < -44'sd511 ? -10'sd511
                      : 10'(correction_product >>> 24);
    assign preload_sum = $signed({2'd0, point_trk}) - correction;

    // Recentring limits, mid-scale plus or minus half the ratio and 16
    assign up_ratio   = ratio_of(track_acq, carries, binary_ratio);
    assign down_ratio = ratio_of(track_acq - 6'd1, carries, binary_ratio);
    assign up_limit   = 9'd144 + 9'(up_ratio[7:1]);
    assign down_limit = 9'd112 - 9'(down_ratio[7:1]);
    assign measured_ratio = moved_up ? $signed({2'd0, code_before}) - $signed({2'd0, integrator_code})
                                     : $signed({2'd0, integrator_code}) - $signed({2'd0, code_before});

    assign ratio_read = (ratio_index == 4'd7) ? binary_ratio : carries[ratio_index[2:0]];

    // Pick the divider's operands
    always_comb begin
        dividend = 34'd0;
        divisor  = 21'd1;
        bits     = 5'd16;
        case (step)
            CAL_GAIN, CAL_GAIN_WAIT: begin
                dividend = 34'd1 << 31;
                divisor  = 21'(span);
            end
            CAL_STEP_WAIT: begin
                dividend = (error_upper - error_lower) < 0 ? 34'd0 : 34'(error_upper - error_lower) << 7;
                divisor  = 21'(span);
                bits     = 5'd8;
            end
            default: ;
        endcase
        if (carry_launch) begin
            dividend = carry_difference < 0 ? 34'd0 : 34'(carry_difference) << 8;
            divisor  = 21'(span);
            bits     = 5'd8;
        end
        if (inverse_running) begin
            dividend = 34'd1 << 24;
            divisor  = 21'(fcw_q8);
            bits     = 5'd16;
        end
    end

    // Step through the sequence
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step           <= IDLE;
            after          <= IDLE;
            state          <= STATE_IDLE;
            settle         <= 4'd0;
            wait_cycles    <= 16'd0;
            enable_prev    <= 1'b0;
            bias_settled   <= 1'b0;
            meter_start    <= 1'b0;
            meter_cycles   <= 3'd2;
            point_acq      <= RESET_ACQ;
            point_trk      <= RESET_TRK;
            go             <= 1'b0;
            start_acq      <= RESET_ACQ;
            preload_code   <= RESET_TRK;
            track_acq      <= RESET_ACQ;
            shift          <= 9'sd0;
            bit_index      <= 3'd0;
            found          <= 6'd0;
            trial          <= 6'd0;
            chosen         <= 6'd0;
            point_error    <= 28'sd0;
            error_lower    <= 28'sd0;
            error_upper    <= 28'sd0;
            error_low      <= 28'sd0;
            error_chosen   <= 28'sd0;
            span           <= 28'sd0;
            attempts       <= 3'd0;
            unlocked       <= 11'd0;
            carries        <= {7{RESET_RATIO}};
            carry          <= 3'd0;
            carry_dividing_index <= 3'd0;
            carry_dividing <= 1'b0;
            carry_launch   <= 1'b0;
            carry_low      <= 28'sd0;
            carry_difference <= 28'sd0;
            binary_ratio   <= RESET_RATIO;
            gain_base      <= RESET_GAIN;
            inverse_fcw    <= 16'd6554;
            inverse_pending <= 1'b0;
            inverse_running <= 1'b0;
            ceq_delta      <= 13'sd0;
            trk_base       <= RESET_TRK;
            divide         <= 1'b0;
            learn          <= 1'b0;
            learn_clear    <= 1'b0;
            learn_commit   <= 1'b0;
            remeasure      <= 8'd0;
            moved_up       <= 1'b0;
            moved_from     <= 6'd0;
            moved_ratio    <= 8'd0;
            code_before    <= 8'd0;
            fail_event     <= 1'b0;
            rail_event     <= 1'b0;
            recentre_event <= 1'b0;
            loss_event     <= 1'b0;
        end else begin
            enable_prev    <= enable && !manual;
            meter_start    <= 1'b0;
            go             <= 1'b0;
            shift          <= 9'sd0;
            divide         <= 1'b0;
            carry_launch   <= 1'b0;
            learn_clear    <= 1'b0;
            learn_commit   <= 1'b0;
            fail_event     <= 1'b0;
            rail_event     <= 1'b0;
            recentre_event <= 1'b0;
            loss_event     <= 1'b0;

            // Written ratios and GAIN
            if (ratio_write) begin
                if (ratio_index == 4'd7)
                    binary_ratio <= reg_wdata[7:0];
                else
                    carries[ratio_index[2:0]] <= reg_wdata[7:0];
            end
            if (gain_write) begin
                gain_base <= reg_wdata;
                ceq_delta <= 13'sd0;
                trk_base  <= code_now;
            end

            // Keep 1/FCW for the FCW in force, whenever the divider is free
            if (fcw_change)
                inverse_pending <= 1'b1;
            if (inverse_pending && !inverse_running && !divider_busy && !divide
                && !carry_dividing
                && (step == IDLE || step == BIAS || step == SEARCH_FIRST || step == SEARCH_DECIDE
                    || step == SEARCH_NEXT || step == TRACK || step == FAIL || step == SCALE)) begin
                inverse_running <= 1'b1;
                inverse_pending <= 1'b0;
                divide          <= 1'b1;
            end
            if (carry_dividing && divider_done) begin
                carry_dividing <= 1'b0;
                carries[carry_dividing_index] <= quotient[7:0];
            end
            if (inverse_running && divider_done) begin
                inverse_running <= 1'b0;
                inverse_fcw     <= quotient;
            end

            // Leave for idle, a restart, a search or an acquisition
            if (!enable || manual) begin
                step      <= IDLE;
                state     <= STATE_IDLE;
                learn     <= 1'b0;
                point_acq <= code_acq;
                point_trk <= code_trk;
            end else if (restart) begin
                track_acq    <= code_acq;
                gain_base    <= gain;
                ceq_delta    <= 13'sd0;
                trk_base     <= code_trk;
                remeasure    <= 8'd0;
                bias_settled <= 1'b1;
                step         <= TRACK;
                state        <= STATE_TRACK;
                attempts     <= 3'd0;
                unlocked     <= 11'd0;
                learn        <= 1'b0;
            end else if (!enable_prev || recalibrate) begin
                wait_cycles     <= bias_wait;
                inverse_pending <= 1'b1;
                learn       <= 1'b0;
                if (bias_settled) begin
                    step  <= SEARCH_FIRST;
                    state <= STATE_SEARCH;
                end else begin
                    step  <= BIAS;
                    state <= STATE_BIAS;
                end
            end else if (fcw_change && (state == STATE_TRACK || state == STATE_ACQUIRE)
                         && fcw_delta <= SMALL_FCW_CHANGE && fcw_delta >= -SMALL_FCW_CHANGE) begin
                point_acq <= track_acq;
                point_trk <= integrator_code;
                remeasure <= 8'd0;
                step      <= SCALE;
                state     <= STATE_ACQUIRE;
            end else if (fcw_change && (state == STATE_TRACK || state == STATE_ACQUIRE
                                        || state == STATE_SEARCH || state == STATE_CAL)) begin
                remeasure <= 8'd0;
                step      <= SEARCH_FIRST;
                state     <= STATE_SEARCH;
            end else begin
                case (step)
                    IDLE: ;

                    // Hold the bias filter's bypass for BIAS_WAIT cycles
                    BIAS: begin
                        if (wait_cycles <= 16'd1) begin
                            bias_settled <= 1'b1;
                            step         <= SEARCH_FIRST;
                            state        <= STATE_SEARCH;
                        end
                        wait_cycles <= wait_cycles - 16'd1;
                    end

                    // Search the acquisition code at mid tracking, MSB first
                    SEARCH_FIRST: begin
                        learn_clear <= 1'b1;
                        found       <= 6'd0;
                        bit_index   <= 3'd5;
                        trial       <= 6'd32;
                        point_acq   <= 6'd32;
                        point_trk   <= 8'd128;
                        meter_cycles <= 3'd2;
                        settle      <= 4'd2;
                        step        <= MEASURE;
                        after       <= SEARCH_DECIDE;
                    end
                    SEARCH_DECIDE: begin
                        if (meter_no_edges) begin
                            step       <= FAIL;
                            fail_event <= 1'b1;
                        end else begin
                            if (point_error < 0)
                                found <= trial;
                            if (bit_index == 3'd0)
                                step <= CAL_LOWER;
                            else
                                step <= SEARCH_NEXT;
                        end
                    end
                    SEARCH_NEXT: begin
                        bit_index    <= bit_index - 3'd1;
                        trial        <= found | (6'd1 << (bit_index - 3'd1));
                        point_acq    <= found | (6'd1 << (bit_index - 3'd1));
                        point_trk    <= 8'd128;
                        meter_cycles <= 3'd2;
                        settle       <= 4'd2;
                        step         <= MEASURE;
                        after        <= SEARCH_DECIDE;
                    end

                    // Measure the found code and the one above it
                    CAL_LOWER: begin
                        state        <= STATE_CAL;
                        point_acq    <= found;
                        point_trk    <= 8'd128;
                        meter_cycles <= 3'd3;
                        settle       <= 4'd5;
                        step         <= MEASURE;
                        after        <= CAL_UPPER;
                    end
                    CAL_UPPER: begin
                        error_lower <= point_error;
                        error_upper <= point_error;
                        if (found == 6'd63) begin
                            step <= CAL_PICK;
                        end else begin
                            point_acq <= found + 6'd1;
                            settle    <= 4'd5;
                            step      <= MEASURE;
                            after     <= CAL_PICK;
                        end
                    end

                    // Keep the nearer code and sweep the phase there for the table
                    CAL_PICK: begin
                        if (found != 6'd63)
                            error_upper <= point_error;
                        if (found != 6'd63 && (point_error < 0 ? -point_error : point_error)
                                              < (error_lower < 0 ? -error_lower : error_lower)) begin
                            chosen       <= found + 6'd1;
                            point_acq    <= found + 6'd1;
                            error_chosen <= point_error;
                        end else begin
                            chosen       <= found;
                            point_acq    <= found;
                            error_chosen <= error_lower;
                        end
                        learn       <= 1'b1;
                        wait_cycles <= SWEEP;
                        step        <= CAL_SWEEP;
                    end

                    // Sweep the phase one acquisition step above and below
                    // The steps either side give the mean frequency of the chosen code,
                    // so the widths learnt in fine steps hold there, and a ramp of the
                    // tracking code changes the rate so that no gain makes the samples
                    // repeat on a few phases. At a rail the tracking code's end serves.
                    CAL_SWEEP: begin
                        wait_cycles <= wait_cycles - 16'd1;
                        if (wait_cycles > SWEEP / 2) begin
                            point_acq <= (chosen == 6'd63) ? chosen : chosen + 6'd1;
                            point_trk <= (chosen == 6'd63) ? 8'd255 - {2'd0, wait_cycles[4:0], 1'b0}
                                                           : 8'd128 + {2'd0, wait_cycles[4:0], 1'b0};
                        end else begin
                            point_acq <= (chosen == 6'd0) ? chosen : chosen - 6'd1;
                            point_trk <= (chosen == 6'd0) ? {2'd0, wait_cycles[4:0], 1'b0}
                                                          : 8'd128 - {2'd0, wait_cycles[4:0], 1'b0};
                        end
                        if (wait_cycles == 16'd1) begin
                            learn        <= 1'b0;
                            learn_commit <= 1'b1;
                            point_acq    <= chosen;
                            point_trk <= 8'd64;
                            settle    <= 4'd6;
                            step      <= MEASURE;
                            after     <= CAL_LOW;
                        end
                    end

                    // Measure the tracking gain between 64 and 192 while the table is
                    // worked out
                    CAL_LOW: begin
                        error_low <= point_error;
                        point_trk <= 8'd192;
                        settle    <= 4'd5;
                        step      <= MEASURE;
                        after     <= CAL_HIGH;
                    end
                    CAL_HIGH: begin
                        span         <= point_error - error_low;
                        step         <= CAL_GAIN;
                    end

                    // Check the span and the rails, then GAIN = 2^31 / span
                    CAL_GAIN: begin
                        if (span < SPAN_LOW || span > SPAN_HIGH
                            || ((chosen == 6'd0 || chosen == 6'd63)
                                && 4 * (error_chosen < 0 ? -error_chosen : error_chosen) > 3 * span)) begin
                            step       <= FAIL;
                            fail_event <= 1'b1;
                        end else begin
                            divide <= 1'b1;
                            step   <= CAL_GAIN_WAIT;
                        end
                    end
                    CAL_GAIN_WAIT: if (divider_done) begin
                        gain_base <= quotient;
                        step      <= CAL_STEP;
                    end

                    // Ratio of the step between the found code and the next, 16 cycles each
                    CAL_STEP: begin
                        if (found == 6'd63) begin
                            carry <= 3'd0;
                            step  <= CAL_CARRY_BELOW;
                        end else begin
                            divide <= 1'b1;
                            step   <= CAL_STEP_WAIT;
                        end
                    end
                    // Every transition takes this ratio until its own is measured,
                    // since a segment carry and a binary step are one unit each
                    CAL_STEP_WAIT: if (divider_done) begin
                        carries      <= {7{quotient[7:0]}};
                        binary_ratio <= quotient[7:0];
                        carry        <= 3'd0;
                        step         <= CAL_CARRY_BELOW;
                    end

                    // Measure every segment carry, 4 cycles either side
                    // A carry's step can differ from the others by a segment's
                    // mismatch, and a recentring across a carry whose step is not
                    // known moves the frequency by that error. The first point of each
                    // pair follows a jump of up to 56 codes, so it settles longer.
                    CAL_CARRY_BELOW: begin
                        point_acq    <= {carry, 3'd7};
                        point_trk    <= 8'd128;
                        meter_cycles <= 3'd2;
                        settle       <= 4'd5;
                        step         <= MEASURE;
                        after        <= CAL_CARRY_ABOVE;
                    end
                    CAL_CARRY_ABOVE: begin
                        carry_low <= point_error;
                        point_acq <= {carry, 3'd7} + 6'd1;
                        settle    <= 4'd3;
                        step      <= MEASURE;
                        after     <= CAL_CARRY_NEXT;
                    end
                    CAL_CARRY_NEXT: if (!carry_dividing && !divider_busy && !divide) begin
                        carry_difference     <= point_error - carry_low;
                        carry_dividing_index <= carry;
                        carry_dividing       <= 1'b1;
                        carry_launch         <= 1'b1;
                        divide               <= 1'b1;
                        carry                <= carry + 3'd1;
                        if (carry == 3'd6)
                            step <= CAL_CARRY_DONE;
                        else
                            step <= CAL_CARRY_BELOW;
                    end
                    CAL_CARRY_DONE: if (!carry_dividing && !divide)
                        step <= SCALE;

                    // Set the gain's origin at the chosen code, once 1/FCW and the table are ready
                    SCALE: if (!table_busy && !inverse_pending && !inverse_running) begin
                        if (state == STATE_CAL) begin
                            ceq_delta    <= 13'sd0;
                            trk_base     <= 8'd128;
                            point_acq    <= chosen;
                            point_trk    <= 8'd128;
                        end
                        state        <= STATE_ACQUIRE;
                        meter_cycles <= 3'd3;
                        settle       <= 4'd4;
                        step         <= MEASURE;
                        after        <= ACQUIRE_MEASURE;
                    end

                    // Correct the preload, let it reach the DCO, and restart
                    ACQUIRE_MEASURE: begin
                        if (preload_sum < 0) begin
                            point_trk  <= 8'd0;
                            rail_event <= 1'b1;
                        end else if (preload_sum > 10'sd255) begin
                            point_trk  <= 8'd255;
                            rail_event <= 1'b1;
                        end else begin
                            point_trk <= 8'(preload_sum);
                        end
                        wait_cycles <= 16'd2;
                        step        <= ACQUIRE_SET;
                    end
                    ACQUIRE_SET: begin
                        wait_cycles <= wait_cycles - 16'd1;
                        if (wait_cycles == 16'd1)
                            step <= ACQUIRE_GO;
                    end
                    ACQUIRE_GO: begin
                        go           <= 1'b1;
                        start_acq    <= point_acq;
                        preload_code <= point_trk;
                        track_acq    <= point_acq;
                        unlocked     <= 11'd0;
                        remeasure    <= 8'd0;
                        step         <= TRACK;
                        state        <= STATE_TRACK;
                    end

                    // Track, recentre, and search again on loss of lock
                    TRACK: begin
                        if (lock) begin
                            attempts <= 3'd0;
                            unlocked <= 11'd0;
                        end else if (!open_loop) begin
                            unlocked <= unlocked + 11'd1;
                        end
                        if (loss || (!lock && unlocked == LOCK_TIMEOUT)) begin
                            loss_event <= 1'b1;
                            if (attempts + 3'd1 >= ATTEMPTS) begin
                                step       <= FAIL;
                                state      <= STATE_FAIL;
                                fail_event <= 1'b1;
                            end else begin
                                attempts  <= attempts + 3'd1;
                                remeasure <= 8'd0;
                                point_acq <= track_acq;
                                point_trk <= integrator_code;
                                step      <= SEARCH_FIRST;
                                state     <= STATE_SEARCH;
                            end
                        end else if (!open_loop) begin
                            if (remeasure != 8'd0) begin
                                remeasure <= remeasure - 8'd1;
                                if (remeasure == 8'd1) begin
                                    if (measured_ratio > 0 && measured_ratio < 10'sd256) begin
                                        if (moved_from[2:0] == 3'd7 && moved_from != 6'd63)
                                            carries[moved_from[5:3]] <= 8'(measured_ratio);
                                        else
                                            binary_ratio <= 8'(measured_ratio);
                                        ceq_delta <= moved_up ? ceq_delta + 13'(measured_ratio) - 13'(moved_ratio)
                                                              : ceq_delta - 13'(measured_ratio) + 13'(moved_ratio);
                                    end
                                end
                            end else if (9'(integrator_code) > up_limit) begin
                                if (track_acq == 6'd63) begin
                                    rail_event <= 1'b1;
                                end else begin
                                    track_acq      <= track_acq + 6'd1;
                                    shift          <= -$signed({1'b0, up_ratio});
                                    ceq_delta      <= ceq_delta + 13'(up_ratio);
                                    moved_up       <= 1'b1;
                                    moved_from     <= track_acq;
                                    moved_ratio    <= up_ratio;
                                    code_before    <= integrator_code;
                                    remeasure      <= REMEASURE;
                                    recentre_event <= 1'b1;
                                end
                            end else if (9'(integrator_code) < down_limit) begin
                                if (track_acq == 6'd0) begin
                                    rail_event <= 1'b1;
                                end else begin
                                    track_acq      <= track_acq - 6'd1;
                                    shift          <= $signed({1'b0, down_ratio});
                                    ceq_delta      <= ceq_delta - 13'(down_ratio);
                                    moved_up       <= 1'b0;
                                    moved_from     <= track_acq - 6'd1;
                                    moved_ratio    <= down_ratio;
                                    code_before    <= integrator_code;
                                    remeasure      <= REMEASURE;
                                    recentre_event <= 1'b1;
                                end
                            end
                        end
                    end

                    FAIL: state <= STATE_FAIL;

                    // Measure one point: set the codes, let them reach the DCO and
                    // settle, then sum the phase advance
                    MEASURE: begin
                        if (settle <= 4'd1) begin
                            meter_start <= 1'b1;
                            step        <= MEASURE_WAIT;
                        end
                        settle <= settle - 4'd1;
                    end
                    MEASURE_WAIT: if (meter_done) begin
                        point_error <= meter_error;
                        step        <= after;
                    end

                    default: step <= IDLE;
                endcase
            end
        end
    end

    assign drive       = state != STATE_TRACK;
    assign tracking    = state == STATE_TRACK;
    assign bias_bypass = !bias_settled;

endmodule
