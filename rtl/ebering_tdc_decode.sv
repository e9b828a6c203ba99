`timescale 1ns/1ps

// TDC decoder

module ebering_tdc_decode (
    input  logic [3:0]  coarse,
    input  logic [19:0] fine,
    input  logic [15:0] norm,
    output logic [15:0] theta,
    output logic        bubble,
    output logic        saturated
);

    logic [2:0]  tap;
    logic [2:0]  last_tap;
    logic [4:0]  steps;
    logic [20:0] position;
    logic        parity_fixed;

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

    assign saturated = steps == 5'd20;

    // Scale to tap intervals, Q5.16
    assign position = 21'(steps) * 21'(norm);

    // Align coarse to fine by parity
    // A mismatch means E and the coarse samplers straddle one transition: early
    // in the interval E has seen the next tap, late in it E still shows the one before.
    assign parity_fixed = fine[0] != ^coarse;

    always_comb begin
        if (!parity_fixed)
            last_tap = tap;
        else if (position < 21'h08000)
            last_tap = tap + 3'd1;
        else
            last_tap = tap - 3'd1;
    end

    // Form the cycle fraction
    assign theta = 16'(({last_tap, 16'd0} + 19'(position)) >> 3);

endmodule
