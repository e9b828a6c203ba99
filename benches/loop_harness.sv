// Closed-loop co-simulation harness
`timescale 1ns/1ps

module ebering_loop_harness #(
    parameter logic [5:0] PRESET_ACQ = 6'd32,
    parameter logic [7:0] PRESET_TRK = 8'd128,
    parameter logic [63:0] PRESET_WIDTHS = {8{8'd71}},
    parameter logic [15:0] PRESET_GAIN = 16'd20000,
    parameter logic [15:0] PRESET_OFFSET = 16'd0,
    parameter int         HELD       = 16
) (
    input  logic [31:0] din,
    output logic [23:0] dout
);

  logic        clk_sys, rst_n;
  logic [5:0]  count;
  logic [3:0]  coarse;
  logic [19:0] fine;
  logic [3:0]  reg_addr;
  logic [15:0] reg_wdata, reg_rdata;
  logic        reg_we;
  logic [6:0]  acq_seg;
  logic [2:0]  acq_bin;
  logic [6:0]  trk_seg;
  logic [4:0]  trk_bin;
  logic        lock;
  logic        done = 1'b0;
  int          held = 0;

  // Unpack the input vector; ngspice lists vector bits from the top down
  assign {clk_sys, rst_n, count, coarse, fine} = din;
  assign dout = {done, lock, acq_seg, acq_bin, trk_seg, trk_bin};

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

  // Preset the loop from the values that the bench script measured
  initial begin
    reg_addr  = '0;
    reg_wdata = '0;
    reg_we    = 1'b0;
    // Wait out the logic's own reset synchroniser; the first write is set up on the
    // next falling edge
    wait (u_ctrl.reset_n === 1'b1);
`include "loop_preset.svh"
    @(negedge clk_sys);
    reg_we <= 1'b0;
  end

  // Count the tracking code from the decoded segments and bits
  function automatic int tracking_code(input logic [6:0] segments, input logic [4:0] binary);
    int code = binary;
    for (int i = 0; i < 7; i++) code += segments[i] ? 32 : 0;
    return code;
  endfunction

  // Decode the live acquisition code for the log
  function automatic int acquisition_code(input logic [6:0] segments, input logic [2:0] binary);
    int code = binary;
    for (int i = 0; i < 7; i++) code += segments[i] ? 8 : 0;
    return code;
  endfunction

  // Log one line per logic cycle once reset is released
  // The line is written 1 ps after the edge, so it holds the registers' new values,
  // and it shows the phase detector's output, which the phase error register takes on
  // the next edge: the error of the reference edge half a period before the row. The
  // counter sample is taken at the edge itself.
  integer      log_file;
  logic [5:0]  count_sample;
  initial log_file = $fopen("loop_logic.csv", "w");
  always @(posedge clk_sys) if (u_ctrl.reset_n === 1'b1) begin
    count_sample = count;
    #0.001;
    $fwrite(log_file, "%0.3f,%0d,%0d,%0d,%0d,%0d,%0d,%0d\n", $realtime,
            u_ctrl.enable ? u_ctrl.phi : 16'sd0, tracking_code(trk_seg, trk_bin), u_ctrl.integrator, acquisition_code(acq_seg, acq_bin), lock, rst_n,
            count_sample);
    $fflush(log_file);
  end

  // Raise done once the lock flag has been held for HELD cycles, which ends the run
  always @(posedge clk_sys) if (u_ctrl.reset_n === 1'b1) begin
    held = (lock === 1'b1) ? held + 1 : 0;
    if (held >= HELD) done <= 1'b1;
  end

endmodule
