// Phase-domain DCO model
`timescale 1ns/1ps

module ebering_dco_model #(
    parameter logic [63:0] SEED = 64'h9e3779b97f4a7c15
) (
    input  logic        fref,
    input  logic [6:0]  acq_seg,
    input  logic [2:0]  acq_bin,
    input  logic [6:0]  trk_seg,
    input  logic [4:0]  trk_bin,
    // phase (cycles) and frequency (GHz) at the last rising fref edge, as $realtobits
    output logic [63:0] phase_bits,
    output logic [63:0] frequency_bits,
    // toggles once the sample of a rising fref edge is out
    output logic        sampled
);

`include "ebering_model_params.svh"

  // Conditions a bench may change
  real         temperature = 27.0;
  real         frequency_scale = 1.0;
  real         frequency_offset_mhz = 0.0;
  logic [63:0] random_state = SEED;

  // Phase state at last_time (ns)
  real         phase = 0.0;
  real         last_time = 0.0;
  real         frequency = 0.0;
  real         slow_offset = 0.0;
  real         last_sample_time = 0.0;
  int          acq_code = 0;
  real         trk_weight = 0.0;
  logic [6:0]  acq_seg_held = '0;
  logic [6:0]  trk_seg_held = '0;
  bit          loaded = 1'b0;

  initial begin
    string path;
    sampled = 1'b0;
    phase_bits = $realtobits(0.0);
    frequency_bits = $realtobits(0.0);
    if (!$value$plusargs("model_parameters=%s", path)) begin
      $display("model parameters: no +model_parameters=FILE given");
      $fatal(1, "model parameters: no file");
    end
    read_parameters(path);
    temperature = table_temperature[1];
    loaded = 1'b1;
    evaluate();
  end

  // Interpolate a table entry in temperature, straight past the outer points
  function automatic real interpolate(input real low_point, input real middle, input real high_point);
    real fraction;
    if (temperature <= table_temperature[1]) begin
      fraction = (temperature - table_temperature[0]) / (table_temperature[1] - table_temperature[0]);
      return low_point + fraction * (middle - low_point);
    end
    fraction = (temperature - table_temperature[1]) / (table_temperature[2] - table_temperature[1]);
    return middle + fraction * (high_point - middle);
  endfunction

  // Give the frequency in GHz of an acquisition code and a tracking weight
  function automatic real code_frequency(input int code, input real weight);
    real low;
    real high;
    real megahertz;
    low  = interpolate(table_low[0][code], table_low[1][code], table_low[2][code]);
    high = interpolate(table_high[0][code], table_high[1][code], table_high[2][code]);
    megahertz = frequency_scale * (low + (high - low) * weight / 255.0) + frequency_offset_mhz;
    return (megahertz > 0.0) ? 1.0e-3 * megahertz : 0.0;
  endfunction

  // Sum the acquisition code and the tracking bank's weight from the bits
  function automatic int acquisition_code(input logic [6:0] segments, input logic [2:0] binary);
    int code = int'(binary);
    for (int k = 0; k < 7; k++) code += segments[k] ? 8 : 0;
    return code;
  endfunction

  function automatic real tracking_weight(input logic [6:0] segments, input logic [4:0] binary);
    real weight = 0.0;
    for (int k = 0; k < 7; k++) if (segments[k]) weight += trk_segment_weight[k];
    for (int k = 0; k < 5; k++) if (binary[k]) weight += trk_binary_weight[k];
    return weight;
  endfunction

  // Move the phase to now: the table frequency plus the slow part decaying over tau
  task automatic advance();
    real elapsed;
    real decay;
    elapsed = $realtime - last_time;
    if (elapsed > 0.0) begin
      decay = $exp(-elapsed / slow_tau_ns);
      phase = phase + frequency * elapsed + slow_offset * slow_tau_ns * (1.0 - decay);
      slow_offset = slow_offset * decay;
      last_time = $realtime;
    end
  endtask

  function automatic real sign(input real value);
    return (value > 0.0) ? 1.0 : (value < 0.0) ? -1.0 : 0.0;
  endfunction

  // Re-evaluate after any change of codes, temperature or parameters
  // A code change kicks the phase once for each bank whose segments moved, signed
  // with that bank's own frequency change, and leaves slow_fraction of the step to
  // arrive with slow_tau_ns.
  task automatic evaluate();
    int  code_now;
    real weight_now;
    real old_frequency;
    real new_frequency;
    if (!loaded) return;
    advance();
    code_now   = acquisition_code(acq_seg, acq_bin);
    weight_now = tracking_weight(trk_seg, trk_bin);
    old_frequency = code_frequency(acq_code, trk_weight);
    new_frequency = code_frequency(code_now, weight_now);
    if (code_now != acq_code || weight_now != trk_weight) begin
      slow_offset = slow_offset - slow_fraction * (new_frequency - old_frequency);
      if (acq_seg != acq_seg_held)
        phase = phase + kick_acq * sign(code_frequency(code_now, trk_weight) - old_frequency);
      if (trk_seg != trk_seg_held)
        phase = phase + kick_track * sign(code_frequency(acq_code, weight_now) - old_frequency);
    end
    acq_code     = code_now;
    trk_weight   = weight_now;
    acq_seg_held = acq_seg;
    trk_seg_held = trk_seg;
    frequency    = new_frequency;
    if (frequency == 0.0) slow_offset = 0.0;
  endtask

  always @(acq_seg or acq_bin or trk_seg or trk_bin) evaluate();

  // Draw a uniform number in (0, 1] from a 64-bit xorshift
  function automatic real uniform();
    random_state = random_state ^ (random_state << 13);
    random_state = random_state ^ (random_state >> 7);
    random_state = random_state ^ (random_state << 17);
    return (real'(random_state >> 11) + 1.0) / 9007199254740992.0;
  endfunction

  // Draw a normal number by Box-Muller
  function automatic real normal();
    real radius;
    radius = $sqrt(-2.0 * $ln(uniform()));
    return radius * $cos(6.283185307179586 * uniform());
  endfunction

  // Sample at each rising reference edge, with the period noise of the DCO
  // periods since the last sample added as one draw
  always @(posedge fref) begin
    real periods;
    advance();
    periods = frequency * ($realtime - last_sample_time);
    if (noise_ps > 0.0 && periods > 0.0)
      phase = phase - frequency * 1.0e-3 * noise_ps * $sqrt(periods) * normal();
    last_sample_time = $realtime;
    phase_bits     = $realtobits(phase);
    frequency_bits = $realtobits(frequency);
    sampled        = !sampled;
  end

  // Re-evaluate on any change of the conditions or parameters
  // A bench that edits the tables or weights bumps table_version, since arrays
  // cannot wake a process by themselves.
  int table_version = 0;

  always @(temperature or frequency_scale or frequency_offset_mhz or table_version
           or kick_track or kick_acq or slow_fraction or slow_tau_ns or noise_ps)
    evaluate();

  // Read the parameter file again and return to the corner's temperature
  int reload = 0;

  always @(reload) begin
    string path;
    void'($value$plusargs("model_parameters=%s", path));
    read_parameters(path);
    temperature = table_temperature[1];
    frequency_scale = 1.0;
    frequency_offset_mhz = 0.0;
    evaluate();
  end

  // Restart from phase zero with no slow part, the codes as they are
  int restart = 0;

  always @(restart) begin
    random_state = SEED;
    last_time = $realtime;
    last_sample_time = $realtime;
    phase = 0.0;
    slow_offset = 0.0;
    acq_code = acquisition_code(acq_seg, acq_bin);
    trk_weight = tracking_weight(trk_seg, trk_bin);
    acq_seg_held = acq_seg;
    trk_seg_held = trk_seg;
    evaluate();
  end

  // Move the phase by phase_step cycles, as a bench's phase step
  real phase_step = 0.0;
  int  shift = 0;

  always @(shift) begin
    advance();
    phase = phase + phase_step;
  end

  // Give the frequency in MHz that a code pair would have now, for a bench's presets
  function automatic real frequency_mhz(input int code, input real weight);
    return 1.0e3 * code_frequency(code, weight);
  endfunction

endmodule
