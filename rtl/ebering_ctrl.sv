`timescale 1ns/1ps

// EBERING loop logic

module ebering_ctrl #(
    parameter logic [5:0]  RESET_ACQ          = 6'd32,
    parameter logic [7:0]  RESET_TRK          = 8'd128,
    // Equal intervals of 8.875 fine steps, Q5.3, a 28 ps step at 500 MHz
    parameter logic [63:0] RESET_WIDTHS       = {8{8'd71}},
    parameter logic [15:0] RESET_GAIN         = 16'd20000,
    parameter logic [15:0] RESET_PHASE_OFFSET = 16'd0
) (
    input  logic        clk_sys,
    input  logic        rst_n,
    input  logic [3:0]  coarse,
    input  logic [19:0] fine,
    input  logic [5:0]  count,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,
    output logic [6:0]  acq_seg,
    output logic [2:0]  acq_bin,
    output logic [6:0]  trk_seg,
    output logic [4:0]  trk_bin,
    output logic        lock,
    output logic        bias_bypass
);

    // NORM of the power-up table, 2^22 over the sum of its widths
    function automatic logic [15:0] table_norm(input logic [63:0] table_widths);
        int total = 0;
        for (int k = 0; k < 8; k++)
            total += int'(table_widths[8 * k +: 8]);
        return 16'((32'd1 << 22) / total);
    endfunction

    localparam logic [15:0] RESET_NORM = table_norm(RESET_WIDTHS);

    logic [1:0]         reset_sync;
    logic               reset_n;

    logic [3:0]         coarse_q;
    logic [19:0]        fine_q;
    logic [5:0]         count_q;
    logic [5:0]         count_prev;
    logic [5:0]         increment;

    logic               enable;
    logic               manual;
    logic               open_loop;
    logic               restart;
    logic               recalibrate;
    logic [3:0]         fcw_int;
    logic [15:0]        fcw_frac;
    logic [19:0]        fcw_previous;
    logic               fcw_change;
    logic [15:0]        alpha;
    logic [15:0]        beta;
    logic [15:0]        bias_wait;
    logic [13:0]        lock_cfg;
    logic [5:0]         code_acq;
    logic [7:0]         code_trk;
    logic [15:0]        trk_offset;
    logic               gain_write;
    logic [4:0]         table_index;
    logic               table_write;
    logic [15:0]        table_data;
    // the entry takes the low byte
    /* verilator lint_off UNUSEDSIGNAL */
    logic [63:0]        width_read;
    /* verilator lint_on UNUSEDSIGNAL */
    logic [15:0]        phase_offset;

    logic [63:0]        widths;
    logic [15:0]        norm;
    logic               table_busy;
    logic [15:0]        theta;
    logic [2:0]         interval;
    logic [4:0]         steps;
    logic [4:0]         span;
    logic               span_valid;
    logic               bubble;
    logic               saturated;

    logic signed [27:0] meter_error;
    logic               meter_no_edges;
    logic               meter_done;
    logic               meter_start;
    logic [2:0]         meter_cycles;

    logic [2:0]         state;
    logic               drive;
    logic [5:0]         point_acq;
    logic [7:0]         point_trk;
    logic               sequencer_tracking;
    logic               go;
    logic [5:0]         start_acq;
    logic [7:0]         preload_code;
    logic [5:0]         track_acq;
    logic signed [8:0]  shift;
    logic [15:0]        gain;
    logic               learn;
    logic               learn_clear;
    logic               learn_commit;
    logic [7:0]         ratio_read;
    logic [15:0]        equivalent_code;
    logic [15:0]        intercept;
    logic               fail_event;
    logic               rail_event;
    logic               recentre_event;
    logic               loss_event;
    logic               loss;

    logic signed [15:0] phi;
    logic signed [15:0] phase_error;
    // Read by name from the transistor bench's log
    /* verilator lint_off UNUSEDSIGNAL */
    logic [27:0]        integrator;
    /* verilator lint_on UNUSEDSIGNAL */
    logic [7:0]         trk_next;
    logic               rail;

    logic               running;
    logic               start;
    logic               tracking;
    logic               closed;
    logic [5:0]         acq_code;
    logic [5:0]         acq_next;
    logic [6:0]         seg_next;
    logic [2:0]         bin_next;
    logic [6:0]         reset_seg;
    logic [2:0]         reset_bin;
    logic [7:0]         trk_code;
    logic [7:0]         trk_code_next;
    logic [6:0]         trk_seg_next;
    logic [4:0]         trk_bin_next;
    logic [6:0]         trk_reset_seg;
    logic [4:0]         trk_reset_bin;

    // Release reset on the clock
    always_ff @(posedge clk_sys or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // Register the TDC words and count
    always_ff @(posedge clk_sys or negedge reset_n) begin
        if (!reset_n) begin
            coarse_q   <= 4'd0;
            fine_q     <= 20'd0;
            count_q    <= 6'd0;
            count_prev <= 6'd0;
        end else begin
            coarse_q   <= coarse;
            fine_q     <= fine;
            count_q    <= count;
            count_prev <= count_q;
        end
    end

    assign increment = count_q - count_prev;

    // Hold the registers
    ebering_registers #(
        .RESET_ACQ          (RESET_ACQ),
        .RESET_TRK          (RESET_TRK),
        .RESET_PHASE_OFFSET (RESET_PHASE_OFFSET)
    ) registers (
        .clk            (clk_sys),
        .rst_n          (reset_n),
        .reg_addr       (reg_addr),
        .reg_wdata      (reg_wdata),
        .reg_we         (reg_we),
        .reg_rdata      (reg_rdata),
        .live_acq       (acq_code),
        .live_trk       (trk_code),
        .live_gain      (gain),
        .phase_error    (phase_error),
        .table_data     (table_data),
        .state          (state),
        .lock           (lock),
        .loss_event     (loss_event),
        .rail_event     (rail_event || (closed && rail)),
        .fail_event     (fail_event),
        .tdc_event      (running && (bubble || saturated)),
        .recentre_event (recentre_event),
        .enable         (enable),
        .manual         (manual),
        .open_loop      (open_loop),
        .restart        (restart),
        .recalibrate    (recalibrate),
        .fcw_int        (fcw_int),
        .fcw_frac       (fcw_frac),
        .alpha          (alpha),
        .beta           (beta),
        .bias_wait      (bias_wait),
        .lock_cfg       (lock_cfg),
        .code_acq       (code_acq),
        .code_trk       (code_trk),
        .trk_offset     (trk_offset),
        .gain_write     (gain_write),
        .table_index    (table_index),
        .table_write    (table_write),
        .phase_offset   (phase_offset),
        .fcw_change     (fcw_change),
        .fcw_previous   (fcw_previous)
    );

    // Read the calibration entries
    assign width_read = widths >> {table_index[2:0], 3'd0};
    assign table_data = (table_index < 5'd8)   ? {8'd0, width_read[7:0]}
                      : (table_index < 5'd16)  ? {8'd0, ratio_read}
                      : (table_index == 5'd16) ? norm
                      : (table_index == 5'd17) ? intercept
                      : (table_index == 5'd18) ? equivalent_code
                      : 16'd0;

    // Learn and hold the interval table
    ebering_interval_table #(
        .RESET_WIDTHS (RESET_WIDTHS),
        .RESET_NORM   (RESET_NORM),
        .RESET_FCW    (12'ha00)
    ) interval_table (
        .clk          (clk_sys),
        .rst_n        (reset_n),
        .learn        (learn),
        .learn_clear  (learn_clear),
        .learn_commit (learn_commit),
        .interval     (interval),
        .valid        (!bubble && !saturated && steps != 5'd0),
        .drift        (lock),
        .span         (span),
        .span_valid   (span_valid),
        .write        (table_write && table_index < 5'd8),
        .write_index  (table_index[2:0]),
        .write_width  (reg_wdata[7:0]),
        .fcw          ({fcw_int, fcw_frac[15:8]}),
        .fcw_change   (fcw_change),
        .widths       (widths),
        .norm         (norm),
        .busy         (table_busy)
    );

    // Decode the TDC
    ebering_tdc_decode #(
        .RESET_NORM   (RESET_NORM),
        .RESET_WIDTHS (RESET_WIDTHS)
    ) tdc_decode (
        .clk          (clk_sys),
        .rst_n        (reset_n),
        .coarse       (coarse_q),
        .fine         (fine_q),
        .norm         (norm),
        .widths       (widths),
        .theta        (theta),
        .interval     (interval),
        .steps        (steps),
        .span         (span),
        .span_valid   (span_valid),
        .bubble       (bubble),
        .saturated    (saturated)
    );

    // Measure frequency for the search and calibration
    ebering_meter meter (
        .clk        (clk_sys),
        .rst_n      (reset_n),
        .start      (meter_start),
        .log_cycles (meter_cycles),
        .theta      (theta),
        .increment  (increment),
        .fcw_int    (fcw_int),
        .fcw_frac   (fcw_frac),
        .error      (meter_error),
        .no_edges   (meter_no_edges),
        .done       (meter_done)
    );

    // Sequence, calibrate and recentre
    ebering_sequencer #(
        .RESET_ACQ  (RESET_ACQ),
        .RESET_TRK  (RESET_TRK),
        .RESET_GAIN (RESET_GAIN)
    ) sequencer (
        .clk             (clk_sys),
        .rst_n           (reset_n),
        .enable          (enable),
        .manual          (manual),
        .open_loop       (open_loop),
        .restart         (restart),
        .recalibrate     (recalibrate),
        .bias_wait       (bias_wait),
        .fcw_int         (fcw_int),
        .fcw_frac        (fcw_frac),
        .fcw_change      (fcw_change),
        .fcw_previous    (fcw_previous),
        .code_acq        (code_acq),
        .code_trk        (code_trk),
        .gain_write      (gain_write),
        .ratio_write     (table_write && table_index[4:3] == 2'b01),
        .ratio_index     (table_index[3:0] - 4'd8),
        .reg_wdata       (reg_wdata),
        .meter_error     (meter_error),
        .meter_no_edges  (meter_no_edges),
        .meter_done      (meter_done),
        .table_busy      (table_busy),
        .integrator_code (integrator[27:20]),
        .lock            (lock),
        .loss            (loss),
        .state           (state),
        .bias_bypass     (bias_bypass),
        .meter_start     (meter_start),
        .meter_cycles    (meter_cycles),
        .drive           (drive),
        .point_acq       (point_acq),
        .point_trk       (point_trk),
        .tracking        (sequencer_tracking),
        .go              (go),
        .start_acq       (start_acq),
        .preload_code    (preload_code),
        .track_acq       (track_acq),
        .shift           (shift),
        .gain            (gain),
        .learn           (learn),
        .learn_clear     (learn_clear),
        .learn_commit    (learn_commit),
        .ratio_read      (ratio_read),
        .equivalent_code (equivalent_code),
        .intercept       (intercept),
        .fail_event      (fail_event),
        .rail_event      (rail_event),
        .recentre_event  (recentre_event),
        .loss_event      (loss_event)
    );

    // Select the mode
    // A restart written to CTRL starts tracking in the same cycle from CODES;
    // the sequencer's own restart comes at the end of acquire.
    assign running  = enable && !manual;
    assign start    = running && (restart || go);
    assign tracking = running && (sequencer_tracking || start);
    assign closed   = tracking && !open_loop;

    // Detect the phase
    ebering_phase_detector phase_detector (
        .clk          (clk_sys),
        .rst_n        (reset_n),
        .run          (tracking),
        .restart      (start),
        .theta        (theta),
        .fcw_frac     (fcw_frac),
        .phase_offset (phase_offset),
        .phi          (phi)
    );

    always_ff @(posedge clk_sys or negedge reset_n) begin
        if (!reset_n)
            phase_error <= 16'sd0;
        else if (tracking)
            phase_error <= phi;
    end

    // Filter the error
    ebering_loop_filter #(
        .RESET_TRK    (RESET_TRK)
    ) loop_filter (
        .clk          (clk_sys),
        .rst_n        (reset_n),
        .alpha        (alpha),
        .beta         (beta),
        .gain         (gain),
        .trk_offset   (trk_offset),
        .hold         (!closed),
        .open_loop    (open_loop),
        .preload      (start),
        .preload_code (restart ? code_trk : preload_code),
        .shift        (shift),
        .phi          (phi),
        .trk_next     (trk_next),
        .rail         (rail),
        .integrator   (integrator)
    );

    // Detect lock and its loss
    // Lock and its window clear whenever the loop stops tracking, at a restart
    // and when FCW changes, since the last window no longer applies.
    ebering_lock_detect lock_detect (
        .clk       (clk_sys),
        .rst_n     (reset_n),
        .run       (closed),
        .clear     (start || fcw_change || !closed),
        .phi       (phi),
        .increment (increment),
        .fcw_int   (fcw_int),
        .fcw_frac  (fcw_frac),
        .lock_cfg  (lock_cfg),
        .lock      (lock),
        .loss      (loss)
    );

    // Choose and decode the codes
    always_comb begin
        if (!running) begin
            acq_next      = code_acq;
            trk_code_next = code_trk;
        end else if (start) begin
            acq_next      = restart ? code_acq : start_acq;
            trk_code_next = trk_next;
        end else if (tracking) begin
            acq_next      = track_acq;
            trk_code_next = trk_next;
        end else if (drive) begin
            acq_next      = point_acq;
            trk_code_next = point_trk;
        end else begin
            acq_next      = acq_code;
            trk_code_next = trk_code;
        end
    end

    ebering_code_decode #(.BINARY_BITS(3)) acq_decode (
        .code     (acq_next),
        .segments (seg_next),
        .binary   (bin_next)
    );

    ebering_code_decode #(.BINARY_BITS(5)) trk_decode (
        .code     (trk_code_next),
        .segments (trk_seg_next),
        .binary   (trk_bin_next)
    );

    // Decode the power-up codes
    ebering_code_decode #(.BINARY_BITS(3)) acq_reset_decode (
        .code     (RESET_ACQ),
        .segments (reset_seg),
        .binary   (reset_bin)
    );

    ebering_code_decode #(.BINARY_BITS(5)) trk_reset_decode (
        .code     (RESET_TRK),
        .segments (trk_reset_seg),
        .binary   (trk_reset_bin)
    );

    // Register the codes
    // Reset holds the power-up codes, so the DCO starts in its chosen band
    // and makes no jump when CODES is written with the same value.
    always_ff @(posedge clk_sys or negedge reset_n) begin
        if (!reset_n) begin
            acq_code <= RESET_ACQ;
            acq_seg  <= reset_seg;
            acq_bin  <= reset_bin;
            trk_code <= RESET_TRK;
            trk_seg  <= trk_reset_seg;
            trk_bin  <= trk_reset_bin;
        end else begin
            acq_code <= acq_next;
            acq_seg  <= seg_next;
            acq_bin  <= bin_next;
            trk_code <= trk_code_next;
            trk_seg  <= trk_seg_next;
            trk_bin  <= trk_bin_next;
        end
    end

endmodule
