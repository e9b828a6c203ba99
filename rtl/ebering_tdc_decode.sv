`timescale 1ns/1ps

// TDC decoder

module ebering_tdc_decode #(
    parameter logic [15:0] RESET_NORM   = 16'd7340,
    parameter logic [63:0] RESET_WIDTHS = {8{8'd71}}
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  coarse,
    input  logic [19:0] fine,
    input  logic [15:0] norm,
    input  logic [63:0] widths,
    output logic [15:0] theta,
    output logic [2:0]  interval,
    output logic [4:0]  steps,
    output logic [4:0]  span,
    output logic        span_valid,
    output logic        bubble,
    output logic        saturated
);

    logic [2:0]         tap;
    logic [2:0]         last_tap;
    logic [18:0]        changes;
    logic [18:0]        later;
    logic [4:0]         second_index;
    logic [20:0]        position;
    logic               mismatch;

    logic [2:0]         refresh;
    logic [15:0]        start_next;
    logic [15:0]        starts [8];

    // Decode the Johnson state
    // A bubble always has two legal neighbours two taps apart, so it reads as
    // the tap between them. That tap also has the parity of the bubble word.
    always_comb begin
        bubble = 1'b0;
        case (coarse)
            4'b0000: tap = 3'd0;
            4'b0001: tap = 3'd1;
            4'b0011: tap = 3'd2;
            4'b0111: tap = 3'd3;
            4'b1111: tap = 3'd4;
            4'b1110: tap = 3'd5;
            4'b1100: tap = 3'd6;
            4'b1000: tap = 3'd7;
            4'b0010: begin tap = 3'd1; bubble = 1'b1; end
            4'b0101: begin tap = 3'd2; bubble = 1'b1; end
            4'b1011: begin tap = 3'd3; bubble = 1'b1; end
            4'b0110: begin tap = 3'd4; bubble = 1'b1; end
            4'b1101: begin tap = 3'd5; bubble = 1'b1; end
            4'b1010: begin tap = 3'd6; bubble = 1'b1; end
            4'b0100: begin tap = 3'd7; bubble = 1'b1; end
            default: begin tap = 3'd0; bubble = 1'b1; end
        endcase
    end

    // Find the first fine change
    function automatic logic [4:0] first_change(input logic [19:0] word);
        first_change = 5'd20;
        for (int j = 19; j >= 1; j--)
            if (word[j] != word[0])
                first_change = 5'(j);
    endfunction

    assign steps = first_change(fine);

    // Find the width of the interval before, where E changed twice
    // The earlier change closes the interval before the last tap, so its
    // distance from the first change is that interval's width in fine steps.
    assign changes      = fine[19:1] ^ fine[18:0];
    assign later        = changes & (changes - 19'd1);
    assign second_index = first_set(later);
    assign span_valid   = later != 19'd0;
    assign span         = second_index - steps;

    function automatic logic [4:0] first_set(input logic [18:0] word);
        first_set = 5'd20;
        for (int j = 18; j >= 0; j--)
            if (word[j])
                first_set = 5'(j + 1);
    endfunction

    assign saturated = steps == 5'd20;

    // Scale to tap intervals, Q5.16
    assign position = 21'(steps) * 21'(norm);

    // Align coarse to fine by parity
    // The coarse samplers see each transition early by less than the shortest
    // interval, so a mismatch means they are one ahead and E is in the interval
    // before. No half-interval test is made, because a mismatch spans from the
    // lead to the end of the interval, more than half of a short one.
    assign mismatch = fine[0] != ^coarse;
    assign last_tap = tap - 3'(mismatch);

    // Form the cycle fraction
    assign theta    = starts[last_tap] + 16'(position >> 3);
    assign interval = last_tap;

    // Place an interval start
    // Start k is k/8 cycle plus the excess of the widths before it over k mean
    // widths, scaled by NORM, which is the cumulative sum over the sum when NORM
    // is 2^22 over the sum. If the two disagree, NORM wins every distance in fine
    // steps because the loop gains are set against it, and the sum only sets the
    // mean, so the starts still close the cycle with no jump at tap 0. The
    // deviation stays within 4080 and fits 13 bits.
    function automatic logic [15:0] interval_start(input logic [2:0] index, input logic [63:0] table_widths,
                                                   input logic [15:0] scale);
        logic [10:0]        preceding;
        logic [10:0]        total;
        logic signed [12:0] deviation;
        preceding = 11'd0;
        total  = 11'd0;
        for (int k = 0; k < 8; k++) begin
            if (k == int'(index))
                preceding = total;
            total = total + 11'(table_widths[8 * k +: 8]);
        end
        deviation = 13'($signed({1'b0, preceding, 3'd0}) - $signed(15'(index) * 15'(total)));
        return {index, 13'd0} + 16'((32'(deviation) * $signed({16'd0, scale}) + 32'sd256) >>> 9);
    endfunction

    assign start_next = interval_start(refresh, widths, norm);

    // Refresh one start a cycle
    // One multiplier serves all eight starts, off the per-cycle path, so a
    // written table or NORM is in use within eight cycles. Reset loads the
    // starts of the power-up table, so a restart needs no refresh first.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            refresh <= 3'd0;
            for (int k = 0; k < 8; k++)
                starts[k] <= interval_start(3'(k), RESET_WIDTHS, RESET_NORM);
        end else begin
            refresh         <= refresh + 3'd1;
            starts[refresh] <= start_next;
        end
    end

endmodule
