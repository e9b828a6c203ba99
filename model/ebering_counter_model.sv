// DCO edge counter model
`timescale 1ns/1ps

module ebering_counter_model (
    input  logic        sampled,
    input  logic [63:0] phase_bits,
    output logic [5:0]  count
);

  initial count = '0;

  // Count the rising DCO edges up to the retimed reference
  // The reference is retimed by two flops on falling DCO edges, so the sample
  // follows the first falling edge after the reference by one more DCO cycle.
  always @(sampled) begin
    real phase;
    phase = $bitstoreal(phase_bits);
    count <= 6'(longint'($floor(phase - 0.5)) + 2);
  end

endmodule
