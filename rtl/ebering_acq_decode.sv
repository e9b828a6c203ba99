`timescale 1ns/1ps

// Acquisition code decoder

module ebering_acq_decode (
    input  logic [5:0] code,
    output logic [6:0] segments,
    output logic [2:0] binary
);

    // Turn on the lower segments as a thermometer
    for (genvar i = 0; i < 7; i++) begin : segment
        assign segments[i] = code[5:3] > 3'(i);
    end

    assign binary = code[2:0];

endmodule
