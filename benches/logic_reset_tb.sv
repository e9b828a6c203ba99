// Reset test of the control logic
`timescale 1ns/1ps

module logic_reset_tb;

  localparam int CYCLES = 200;

  logic        clk_sys = 1'b0;
  logic        rst_n = 1'b1;
  logic [3:0]  coarse = 4'b0011;
  logic [19:0] fine = 20'h000ff;
  logic [5:0]  count = 6'd0;
  logic [3:0]  reg_addr = 4'd0;
  logic [15:0] reg_wdata = 16'd0;
  logic        reg_we = 1'b0;
  wire  [15:0] reg_rdata;
  wire  [6:0]  acq_seg;
  wire  [2:0]  acq_bin;
  wire  [6:0]  trk_seg;
  wire  [4:0]  trk_bin;
  wire         lock;
  wire         bias_bypass;

  // Every output bit, and reg_rdata at each address, that was ever unknown
  logic [23:0] outputs_unknown = '0;
  logic [15:0] read_unknown [16];
  int          unknowns;

  ebering_ctrl dut (.*);

  always #10 clk_sys = ~clk_sys;

  // The counter moves as a DCO at ten times the clock would move it
  always @(negedge clk_sys) count <= count + 6'd10;

  // Mark the unknown bits of every output, sampled just before each clk_sys edge
  task automatic sample();
    logic [23:0] outputs;
    outputs = {acq_seg, acq_bin, trk_seg, trk_bin, lock, bias_bypass};
    for (int k = 0; k < 24; k++) if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) outputs_unknown[k] = 1'b1;
    for (int k = 0; k < 16; k++)
      if (reg_rdata[k] !== 1'b0 && reg_rdata[k] !== 1'b1) read_unknown[reg_addr][k] = 1'b1;
  endtask

  initial begin
    for (int a = 0; a < 16; a++) read_unknown[a] = '0;

    // Assert reset asynchronously between clock edges, then release it
    #15 rst_n = 1'b0;
    @(posedge clk_sys);
    repeat (4) begin
      #9 sample();
      @(posedge clk_sys);
    end
    #3 rst_n = 1'b1;

    // Step the read address through the map, one address a cycle
    for (int n = 0; n < CYCLES; n++) begin
      #9 sample();
      @(posedge clk_sys);
      #1 reg_addr = 4'(n);
    end

    unknowns = 0;
    for (int k = 0; k < 24; k++) unknowns += outputs_unknown[k];
    for (int a = 0; a < 16; a++)
      for (int k = 0; k < 16; k++) unknowns += read_unknown[a][k];
    if (outputs_unknown != '0)
      $display("unknown output bits (acq_seg, acq_bin, trk_seg, trk_bin, lock, bias_bypass): %b", outputs_unknown);
    for (int a = 0; a < 16; a++)
      if (read_unknown[a] != '0) $display("unknown reg_rdata bits at address %0d: %b", a, read_unknown[a]);
    $display("reset_unknowns %0d", unknowns);
    $finish;
  end

endmodule
