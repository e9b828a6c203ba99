`timescale 1ns/1ps

// EBERING loop logic

module ebering_ctrl #(
    parameter logic [5:0]  RESET_ACQ          = 6'd32,
    parameter logic [7:0]  RESET_TRK          = 8'd128,
    // Equal intervals of 8.875 fine steps, Q5.3, to match the reset NORM
    parameter logic [15:0] RESET_NORM         = 16'd7340,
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
    output logic        lock
);

    localparam logic [2:0] STATE_IDLE  = 3'd0;
    localparam logic [2:0] STATE_TRACK = 3'd1;

    logic [1:0]         reset_sync;
    logic               reset_n;

    logic [3:0]         coarse_q;
    logic [19:0]        fine_q;
    logic [5:0]         count_q;
    logic [5:0]         count_prev;

    logic               enable;
    logic               manual;
    logic               open_loop;
    logic               restart;
    logic [3:0]         fcw_int;
    logic [15:0]        fcw_frac;
    logic [15:0]        alpha;
    logic [15:0]        beta;
    logic [13:0]        lock_cfg;
    logic [5:0]         code_acq;
    logic [7:0]         code_trk;
    logic [15:0]        trk_offset;
    logic [15:0]        gain;
    logic [15:0]        norm;
    logic [15:0]        phase_offset;
    logic [63:0]        widths;

    logic [15:0]        theta;
    logic               bubble;
    logic               saturated;
    logic signed [15:0] phi;
    logic signed [15:0] phase_error;
    // Read by name from the transistor bench's log
    /* verilator lint_off UNUSEDSIGNAL */
    logic [27:0]        integrator;
    /* verilator lint_on UNUSEDSIGNAL */
    logic [7:0]         trk_next;
    logic               rail;

    logic               tracking;
    logic               closed;
    logic               fcw_change;
    logic               start;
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
    logic [2:0]         state;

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

    // Hold the registers
    ebering_registers #(
        .RESET_ACQ          (RESET_ACQ),
        .RESET_TRK          (RESET_TRK),
        .RESET_NORM         (RESET_NORM),
        .RESET_WIDTHS       (RESET_WIDTHS),
        .RESET_GAIN         (RESET_GAIN),
        .RESET_PHASE_OFFSET (RESET_PHASE_OFFSET)
    ) registers (
        .clk             (clk_sys),
        .rst_n           (reset_n),
        .reg_addr        (reg_addr),
        .reg_wdata       (reg_wdata),
        .reg_we          (reg_we),
        .reg_rdata       (reg_rdata),
        .live_acq        (acq_code),
        .live_trk        (trk_code),
        .phase_error     (phase_error),
        .state           (state),
        .lock            (lock),
        .rail_event      (tracking && rail),
        .bubble_event    (enable && bubble),
        .saturated_event (enable && saturated),
        .enable          (enable),
        .manual          (manual),
        .open_loop       (open_loop),
        .restart         (restart),
        .fcw_int         (fcw_int),
        .fcw_frac        (fcw_frac),
        .alpha           (alpha),
        .beta            (beta),
        .lock_cfg        (lock_cfg),
        .code_acq        (code_acq),
        .code_trk        (code_trk),
        .trk_offset      (trk_offset),
        .gain            (gain),
        .norm            (norm),
        .phase_offset    (phase_offset),
        .widths          (widths),
        .fcw_change      (fcw_change)
    );

    // Select the mode
    // The sequencer, band search, calibration and recentring take over the
    // start and the acquisition code here.
    assign start    = enable && restart;
    assign tracking = enable && !manual;
    assign closed   = tracking && !open_loop;
    assign state    = enable ? STATE_TRACK : STATE_IDLE;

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
        .bubble       (bubble),
        .saturated    (saturated)
    );

    // Detect the phase
    ebering_phase_detector phase_detector (
        .clk          (clk_sys),
        .rst_n        (reset_n),
        .run          (enable),
        .restart      (start),
        .theta        (theta),
        .fcw_frac     (fcw_frac),
        .phase_offset (phase_offset),
        .phi          (phi)
    );

    always_ff @(posedge clk_sys or negedge reset_n) begin
        if (!reset_n)
            phase_error <= 16'sd0;
        else if (enable)
            phase_error <= phi;
    end

    // Filter the error
    ebering_loop_filter loop_filter (
        .clk          (clk_sys),
        .rst_n        (reset_n),
        .alpha        (alpha),
        .beta         (beta),
        .gain         (gain),
        .trk_offset   (trk_offset),
        .hold         (!closed),
        .open_loop    (open_loop),
        .preload      (start),
        .preload_code (code_trk),
        .phi          (phi),
        .trk_next     (trk_next),
        .rail         (rail),
        .integrator   (integrator)
    );

    // Detect lock
    // Lock and its window clear whenever the loop stops tracking, at a restart
    // and when FCW changes, since the last window no longer applies.
    ebering_lock_detect lock_detect (
        .clk       (clk_sys),
        .rst_n     (reset_n),
        .run       (closed),
        .clear     (start || fcw_change || !closed),
        .phi       (phi),
        .increment (count_q - count_prev),
        .fcw_int   (fcw_int),
        .fcw_frac  (fcw_frac),
        .lock_cfg  (lock_cfg),
        .lock      (lock)
    );

    // Choose and decode the codes
    assign acq_next      = (!tracking || start) ? code_acq : acq_code;
    assign trk_code_next = tracking ? trk_next : code_trk;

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
