`timescale 1ns/1ps

// Frequency meter

module ebering_meter (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               start,
    // cycles measured: 4, 8 or 16 for 2, 3 or 4
    input  logic [2:0]         log_cycles,
    input  logic [15:0]        theta,
    input  logic [5:0]         increment,
    input  logic [3:0]         fcw_int,
    input  logic [15:0]        fcw_frac,
    // phase advance over the cycles less FCW each, Q.16 cycles
    output logic signed [27:0] error,
    output logic               no_edges,
    output logic               done
);

    localparam logic [15:0] QUARTER = 16'h4000;

    logic [15:0]        theta_prev;
    logic [15:0]        advance;
    logic [15:0]        magnitude;
    logic [4:0]         cycles;
    logic               busy;
    logic signed [21:0] sum_signed;
    logic [21:0]        sum_unsigned;
    logic               all_small;
    logic               all_large;
    logic [10:0]        edges;
    logic [4:0]         length;

    logic signed [27:0] sum;
    logic signed [27:0] expected;
    logic signed [27:0] whole;
    logic signed [27:0] wraps;

    // Wrap each cycle's advance less FCW
    assign advance   = theta - theta_prev - fcw_frac;
    assign magnitude = advance[15] ? 16'(-advance) : advance;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            theta_prev <= 16'd0;
        else
            theta_prev <= theta;
    end

    // Sum the advances both ways and the counts
    // A steady frequency gives advances that all sit within a quarter cycle of
    // one value. Summed in (-1/2, 1/2] or in [0, 1), whichever keeps them
    // together, every cycle carries the same whole number of cycles, so the
    // count settles that number even where it is one edge off.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycles       <= 5'd0;
            busy         <= 1'b0;
            done         <= 1'b0;
            sum_signed   <= 22'sd0;
            sum_unsigned <= 22'd0;
            all_small    <= 1'b1;
            all_large    <= 1'b1;
            edges        <= 11'd0;
            length       <= 5'd0;
        end else begin
            done <= 1'b0;
            if (start) begin
                cycles       <= 5'd1 << log_cycles;
                length       <= 5'd16 + 5'(log_cycles);
                busy         <= 1'b1;
                sum_signed   <= 22'sd0;
                sum_unsigned <= 22'd0;
                all_small    <= 1'b1;
                all_large    <= 1'b1;
                edges        <= 11'd0;
            end else if (busy) begin
                sum_signed   <= sum_signed + 22'($signed(advance));
                sum_unsigned <= sum_unsigned + 22'(advance);
                all_small    <= all_small && magnitude < QUARTER;
                all_large    <= all_large && magnitude >= QUARTER;
                edges        <= edges + 11'(increment);
                cycles       <= cycles - 5'd1;
                if (cycles == 5'd1) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end
            end
        end
    end

    // Add the whole cycles that the count gives
    assign sum      = (all_large && !all_small) ? $signed({6'd0, sum_unsigned}) : 28'(sum_signed);
    assign expected = $signed(28'({fcw_int, fcw_frac}) << (length - 5'd16));
    assign whole    = $signed({1'b0, edges, 16'd0}) - expected - sum;
    assign wraps    = (whole + $signed(28'd1 << (length - 5'd1))) >>> length;
    assign error    = sum + (wraps <<< length);
    assign no_edges = edges == 11'd0;

endmodule
