`timescale 1ns/1ps

// Phase detector

module ebering_phase_detector (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               run,
    input  logic               restart,
    input  logic [15:0]        theta,
    input  logic [15:0]        fcw_frac,
    input  logic [15:0]        phase_offset,
    output logic signed [15:0] phi
);

    logic [15:0] reference;
    logic [15:0] difference;

    // Compare with the reference phase
    // A restart puts the reference at theta plus the offset, so the first
    // error is the offset itself.
    assign difference = restart ? phase_offset : reference - theta;

    // Wrap into (-1/2, 1/2]
    // Exactly half a cycle cannot be held as +1/2 in 16 bits, so it reads one
    // LSB below, with the sign of a lag.
    assign phi = (difference == 16'h8000) ? 16'sh7fff : $signed(difference);

    // Advance the reference
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reference <= 16'd0;
        else if (run)
            reference <= (restart ? theta + phase_offset : reference) + fcw_frac;
    end

endmodule
