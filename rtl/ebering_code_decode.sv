`timescale 1ns/1ps

// Bank code decoder

module ebering_code_decode #(
    parameter int BINARY_BITS = 3
) (
    input  logic [BINARY_BITS+2:0] code,
    output logic [6:0]             segments,
    output logic [BINARY_BITS-1:0] binary
);

    // Turn on the lower segments as a thermometer
    for (genvar i = 0; i < 7; i++) begin : segment
        assign segments[i] = code[BINARY_BITS+2:BINARY_BITS] > 3'(i);
    end

    assign binary = code[BINARY_BITS-1:0];

endmodule
