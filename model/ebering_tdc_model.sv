// TDC model
`timescale 1ns/1ps

module ebering_tdc_model (
    input  logic        sampled,
    input  logic [63:0] phase_bits,
    input  logic [63:0] frequency_bits,
    output logic [3:0]  coarse,
    output logic [19:0] fine
);

`include "ebering_model_params.svh"

  // E's transitions within a DCO cycle, as fractions of it
  real edge_fraction [8];

  initial begin
    string path;
    coarse = '0;
    fine   = '0;
    if (!$value$plusargs("model_parameters=%s", path)) begin
      $display("model parameters: no +model_parameters=FILE given");
      $fatal(1, "model parameters: no file");
    end
    read_parameters(path);
    place_edges();
  end

  // Place E's transitions from the interval widths, transition 0 at tap 0's rise
  task automatic place_edges();
    real total = 0.0;
    real sum = 0.0;
    for (int k = 0; k < 8; k++) total += interval_ps[k];
    for (int k = 0; k < 8; k++) begin
      edge_fraction[k] = sum / total;
      sum += interval_ps[k];
    end
  endtask

  // Count E's transitions from the start of the cycle that holds a phase
  function automatic int transitions(input real phase);
    real fraction;
    int  seen = 0;
    fraction = phase - $floor(phase);
    for (int k = 0; k < 8; k++) if (edge_fraction[k] <= fraction) seen++;
    return seen;
  endfunction

  // Give the Johnson state of a tap, coarse[0] first
  function automatic logic [3:0] johnson(input int tap);
    case (tap)
      0: return 4'b0000;
      1: return 4'b0001;
      2: return 4'b0011;
      3: return 4'b0111;
      4: return 4'b1111;
      5: return 4'b1110;
      6: return 4'b1100;
      default: return 4'b1000;
    endcase
  endfunction

  // Sample at the rising reference edge
  // fine[j] sees E j vernier steps earlier. The coarse samplers see each tap
  // transition coarse_lead_tap of a mean tap before E does.
  always @(sampled) begin
    real phase;
    real frequency;
    phase     = $bitstoreal(phase_bits);
    frequency = $bitstoreal(frequency_bits);
    coarse <= johnson(transitions(phase + coarse_lead_tap / 8.0) - 1);
    for (int j = 0; j < 20; j++)
      fine[j] <= 1'((transitions(phase - frequency * 1.0e-3 * fine_step_ps * j) - 1) % 2);
  end

  // Place the transitions again after a bench edits the intervals
  int table_version = 0;

  always @(table_version) place_edges();

  // Read the parameter file again
  int reload = 0;

  always @(reload) begin
    string path;
    void'($value$plusargs("model_parameters=%s", path));
    read_parameters(path);
    place_edges();
  end

endmodule
