// Closed loop with a behavioural oscillator, TDC and counter
`timescale 1ns/1ps

module ebering_settle_harness #(
    parameter logic [5:0] PRESET_ACQ = 6'd32,
    parameter logic [7:0] PRESET_TRK = 8'd128,
    parameter logic [63:0] PRESET_WIDTHS = {8{8'd71}},
    parameter logic [15:0] PRESET_GAIN = 16'd20000,
    parameter logic [15:0] PRESET_OFFSET = 16'd0,
    // frequency at the preset codes and per tracking LSB, in GHz
    parameter real        F_PRESET   = 0.5,
    parameter real        TRK_GAIN   = 80.0e-6,
    // vernier step, ns
    parameter real        FINE_STEP  = 0.023,
    // first rising reference edge, ns
    parameter real        REF_DELAY  = 1.0,
    // most logic cycles, and the cycles of a held lock flag that end the run
    parameter int         CYCLES     = 51,
    parameter int         HELD       = 16
);

  localparam real REF_PERIOD = 20.0;

  logic        fref = 1'b0;
  logic        clk_sys;
  logic        rst_n;
  logic [5:0]  count = '0;
  logic [3:0]  coarse = '0;
  logic [19:0] fine = '0;
  logic [3:0]  reg_addr;
  logic [15:0] reg_wdata, reg_rdata;
  logic        reg_we;
  logic [6:0]  acq_seg;
  logic [2:0]  acq_bin;
  logic [6:0]  trk_seg;
  logic [4:0]  trk_bin;
  logic        lock;

  // oscillator phase in cycles at last_time (ns)
  real dco_phase = 0.0;
  real last_time = 0.0;
  real frequency = F_PRESET;

  assign clk_sys = ~fref;

  ebering_ctrl #(
      .RESET_ACQ          (PRESET_ACQ),
      .RESET_TRK          (PRESET_TRK),
      .RESET_WIDTHS       (PRESET_WIDTHS),
      .RESET_GAIN         (PRESET_GAIN),
      .RESET_PHASE_OFFSET (PRESET_OFFSET)
  ) u_ctrl (
      .clk_sys, .rst_n, .coarse, .fine, .count,
      .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
      .acq_seg, .acq_bin, .trk_seg, .trk_bin, .lock, .bias_bypass()
  );

  // Reference as the transistor bench gives it
  initial begin
    #(REF_DELAY);
    forever begin
      fref = 1'b1;
      #(REF_PERIOD / 2.0);
      fref = 1'b0;
      #(REF_PERIOD / 2.0);
    end
  end

  // Assert reset from time zero and release it at 2 ns, as the transistor bench does
  initial begin
    rst_n = 1'b0;
    #2.0 rst_n = 1'b1;
  end

  // Count the tracking code from the decoded segments and bits
  function automatic int tracking_code(input logic [6:0] segments, input logic [4:0] binary);
    int code = binary;
    for (int i = 0; i < 7; i++) code += segments[i] ? 32 : 0;
    return code;
  endfunction

  // Move the oscillator with the tracking code; the acquisition code stays at the preset
  task automatic advance_phase();
    dco_phase = dco_phase + frequency * ($realtime - last_time);
    last_time = $realtime;
  endtask

  always @(trk_seg or trk_bin) begin
    advance_phase();
    frequency = F_PRESET + TRK_GAIN * (real'(tracking_code(trk_seg, trk_bin)) - real'(PRESET_TRK));
  end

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

  // E's transitions within a DCO cycle, as fractions of it, from the measured intervals
`include "settle_intervals.svh"

  // Count the E transitions from the start of the cycle that holds a phase
  function automatic int transitions(input real phase);
    real fraction;
    int  seen = 0;
    fraction = phase - $floor(phase);
    for (int k = 0; k < 8; k++) if (e_edge(k) <= fraction) seen++;
    return seen;
  endfunction

  // Log the oscillator's phase at every reference edge in place of the waveform
  integer wave_file;
  initial wave_file = $fopen("settle_wave.csv", "w");

  // Sample the TDC and counter on the rising reference edge
  // fine[j] sees E j vernier steps earlier. The coarse samplers see each tap transition
  // half a tap before E does, so coarse is one tap ahead where the two disagree.
  always @(posedge fref) begin
    advance_phase();
    coarse <= #1 johnson(transitions(dco_phase + 1.0 / 16.0) - 1);
    for (int j = 0; j < 20; j++)
      fine[j] <= #1 1'((transitions(dco_phase - frequency * FINE_STEP * j) - 1) % 2);
    count <= #1 6'($rtoi($floor(dco_phase - 64.0 * $floor(dco_phase / 64.0))));
    $fwrite(wave_file, "%0.3f,%0.9f\n", $realtime, dco_phase);
  end

  // Write one register a cycle, set up on the falling clk_sys edge
  task automatic write_register(input logic [3:0] address, input logic [15:0] data);
    @(negedge clk_sys);
    reg_addr  <= address;
    reg_wdata <= data;
    reg_we    <= 1'b1;
  endtask

  // Hold the register port idle for some cycles
  task automatic idle(input int cycles);
    @(negedge clk_sys);
    reg_we <= 1'b0;
    repeat (cycles - 1) @(negedge clk_sys);
  endtask

  // Preset the loop with the writes of the transistor run
  initial begin
    reg_addr  = '0;
    reg_wdata = '0;
    reg_we    = 1'b0;
    wait (u_ctrl.reset_n === 1'b1);
`include "loop_preset.svh"
    @(negedge clk_sys);
    reg_we <= 1'b0;
  end

  // Decode the live acquisition code for the log
  function automatic int acquisition_code(input logic [6:0] segments, input logic [2:0] binary);
    int code = binary;
    for (int i = 0; i < 7; i++) code += segments[i] ? 8 : 0;
    return code;
  endfunction

  // Log as the transistor harness does, and stop once the lock flag is held or after CYCLES
  integer     log_file;
  logic [5:0] count_sample;
  int         cycles = 0;
  int         held = 0;
  initial log_file = $fopen("settle_logic.csv", "w");
  always @(posedge clk_sys) if (u_ctrl.reset_n === 1'b1) begin
    count_sample = count;
    #0.001;
    $fwrite(log_file, "%0.3f,%0d,%0d,%0d,%0d,%0d,%0d,%0d\n", $realtime,
            u_ctrl.enable ? u_ctrl.phi : 16'sd0, tracking_code(trk_seg, trk_bin), u_ctrl.integrator, acquisition_code(acq_seg, acq_bin), lock, rst_n,
            count_sample);
    cycles++;
    held = (lock === 1'b1) ? held + 1 : 0;
    if (cycles >= CYCLES || held >= HELD) begin
      $fclose(log_file);
      $fclose(wave_file);
      $finish;
    end
  end

endmodule
