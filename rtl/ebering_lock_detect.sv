`timescale 1ns/1ps

// Lock detector

module ebering_lock_detect (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               run,
    input  logic               clear,
    input  logic signed [15:0] phi,
    input  logic [5:0]         increment,
    input  logic [3:0]         fcw_int,
    input  logic [15:0]        fcw_frac,
    input  logic [13:0]        lock_cfg,
    output logic               lock,
    output logic               loss
);

    // Loss of lock: 3/8 cycle for 8 cycles, or two edges off over 16 cycles
    localparam logic [15:0]        LOSS_THRESHOLD = 16'h6000;
    localparam logic [3:0]         LOSS_CYCLES    = 4'd8;
    localparam logic signed [31:0] LOSS_EDGES     = 32'sh20000;

    logic [7:0]         window;
    logic [15:0]        threshold;
    logic signed [31:0] tolerance;
    logic [15:0]        magnitude;
    logic               phase_good;
    logic [7:0]         cycles;
    logic signed [31:0] balance;
    logic signed [31:0] drift;
    logic signed [31:0] balance_next;
    logic signed [31:0] drift_next;
    logic               window_done;
    logic               count_good;
    logic [3:0]         slips;
    logic [3:0]         slip_cycles;
    logic [4:0]         window_cycles;
    logic [5:0]         window_slips;
    logic               slipped;
    logic               miscounted;

    // Unpack the settings
    assign window    = (lock_cfg[7:0] == 8'd0) ? 8'd1 : lock_cfg[7:0];
    assign threshold = {2'b00, lock_cfg[11:8], 10'd0};
    assign tolerance = $signed({14'd0, lock_cfg[13:12], 16'h8000});

    // Check the phase
    assign magnitude  = phi[15] ? 16'(-phi) : phi;
    assign phase_good = magnitude < threshold;

    // Balance DCO edges against FCW, LSB 2^-16 edge
    // Each cycle adds its count increment and removes FCW, so a window's sum
    // needs no multiplier. Half an edge is added to the lock tolerance for the
    // rounding of window times FCW.
    assign balance_next = balance + $signed({10'd0, increment, 16'd0})
                                  - $signed({12'd0, fcw_int, fcw_frac});
    assign drift_next   = drift + $signed({10'd0, increment, 16'd0})
                                - $signed({12'd0, fcw_int, fcw_frac});
    assign count_good   = balance_next <= tolerance && balance_next >= -tolerance;
    assign window_done  = cycles + 8'd1 == window;

    // Set lock after a good window
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycles  <= 8'd0;
            balance <= 32'sd0;
            lock    <= 1'b0;
        end else if (clear || loss) begin
            cycles  <= 8'd0;
            balance <= 32'sd0;
            lock    <= 1'b0;
        end else if (run) begin
            if (!phase_good || window_done) begin
                cycles  <= 8'd0;
                balance <= 32'sd0;
            end else begin
                cycles  <= cycles + 8'd1;
                balance <= balance_next;
            end
            if (phase_good && window_done && count_good)
                lock <= 1'b1;
        end
    end

    // Watch for slips and a wrong count
    // Both run whether or not lock is set, so a loop that never locks is
    // caught too. A neighbouring harmonic holds a steady phase but gains or
    // loses one edge every cycle, which only the count shows. A loop that slips
    // over and over, beyond its pull-in, passes 3/8 cycle for a quarter of each
    // slip, so 8 such cycles in a window of 32 count as well as 8 in a row.
    assign slipped    = magnitude > LOSS_THRESHOLD;
    assign miscounted = drift_next > LOSS_EDGES || drift_next < -LOSS_EDGES;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            slips         <= 4'd0;
            slip_cycles   <= 4'd0;
            window_cycles <= 5'd0;
            window_slips  <= 6'd0;
            drift         <= 32'sd0;
            loss          <= 1'b0;
        end else if (clear || loss || !run) begin
            slips         <= 4'd0;
            slip_cycles   <= 4'd0;
            window_cycles <= 5'd0;
            window_slips  <= 6'd0;
            drift         <= 32'sd0;
            loss          <= 1'b0;
        end else begin
            slips         <= slipped ? slips + 4'd1 : 4'd0;
            slip_cycles   <= slip_cycles + 4'd1;
            window_cycles <= window_cycles + 5'd1;
            window_slips  <= (window_cycles == 5'd31) ? 6'd0 : window_slips + 6'(slipped);
            drift         <= (slip_cycles == 4'd15) ? 32'sd0 : drift_next;
            loss          <= (slipped && slips + 4'd1 >= LOSS_CYCLES)
                          || (slipped && window_slips + 6'd1 >= 6'(LOSS_CYCLES))
                          || (slip_cycles == 4'd15 && miscounted);
        end
    end

endmodule
