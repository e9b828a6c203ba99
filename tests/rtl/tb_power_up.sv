`timescale 1ns/1ps

// Power-up register testbench

module tb_power_up;

    logic        clk_sys = 1'b0;
    logic        rst_n = 1'b0;
    logic [3:0]  reg_addr = 4'd0;
    logic [15:0] reg_wdata = 16'd0;
    logic        reg_we = 1'b0;
    logic [15:0] rdata_default, rdata_set;
    logic [6:0]  acq_seg_default, acq_seg_set;
    logic [2:0]  acq_bin_default, acq_bin_set;
    logic [6:0]  trk_seg_default, trk_seg_set;
    logic [4:0]  trk_bin_default, trk_bin_set;
    logic        lock_default, lock_set;
    logic        bypass_default, bypass_set;

    localparam logic [3:0]  GAIN         = 4'd10;
    localparam logic [3:0]  CAL_INDEX    = 4'd11;
    localparam logic [3:0]  CAL_DATA     = 4'd12;
    localparam logic [3:0]  PHASE_OFFSET = 4'd14;
    localparam logic [63:0] WIDTHS       = 64'h4748494a4b4c4d4e;

    int errors = 0;

    always #10 clk_sys = ~clk_sys;

    // One instance with the defaults, one with unequal power-up widths
    ebering_ctrl u_default (
        .clk_sys, .rst_n, .coarse(4'b0000), .fine(20'd0), .count(6'd0),
        .reg_addr, .reg_wdata, .reg_we, .reg_rdata(rdata_default),
        .acq_seg(acq_seg_default), .acq_bin(acq_bin_default),
        .trk_seg(trk_seg_default), .trk_bin(trk_bin_default), .lock(lock_default),
        .bias_bypass(bypass_default)
    );

    ebering_ctrl #(
        .RESET_WIDTHS       (WIDTHS),
        .RESET_GAIN         (16'd13700),
        .RESET_PHASE_OFFSET (16'hc000)
    ) u_set (
        .clk_sys, .rst_n, .coarse(4'b0000), .fine(20'd0), .count(6'd0),
        .reg_addr, .reg_wdata, .reg_we, .reg_rdata(rdata_set),
        .acq_seg(acq_seg_set), .acq_bin(acq_bin_set),
        .trk_seg(trk_seg_set), .trk_bin(trk_bin_set), .lock(lock_set),
        .bias_bypass(bypass_set)
    );

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            $display("  mismatch: %s", what);
            errors++;
        end
    endtask

    // Select a calibration entry in both instances
    task automatic write_cal_index(input logic [4:0] index);
        reg_addr  = CAL_INDEX;
        reg_wdata = {11'd0, index};
        reg_we    = 1'b1;
        @(negedge clk_sys);
        reg_we    = 1'b0;
    endtask

    initial begin
        $display("CASE power_up_table");
        repeat (3) @(negedge clk_sys);
        rst_n = 1'b1;
        repeat (4) @(negedge clk_sys);

        // NORM follows the power-up table: 2^22 over 568 and over 596
        write_cal_index(5'd16);
        reg_addr = CAL_DATA;
        #1;
        check(rdata_default == 16'd7384, $sformatf("default NORM %0d", rdata_default));
        check(rdata_set == 16'd7037, $sformatf("set NORM %0d", rdata_set));

        write_cal_index(5'd0);
        reg_addr = CAL_DATA;
        #1;
        check(rdata_default == 16'h0047, $sformatf("default entry 0 %h", rdata_default));
        // Entry 0 sits in the lowest byte, so a reversed table reads 0x47 here
        check(rdata_set == 16'h004e, $sformatf("set entry 0 %h", rdata_set));
        write_cal_index(5'd7);
        reg_addr = CAL_DATA;
        #1;
        check(rdata_set == 16'h0047, $sformatf("set entry 7 %h", rdata_set));

        // The bias filter's bypass is held from reset until BIAS_WAIT ends
        check(bypass_default === 1'b1 && bypass_set === 1'b1,
              $sformatf("bias bypass %b and %b after reset", bypass_default, bypass_set));

        if (errors == 0) $display("PASS power_up_table");
        else $display("FAIL power_up_table (%0d mismatches)", errors);

        $display("CASE power_up_gain_offset");
        errors = 0;
        reg_addr = GAIN;
        #1;
        check(rdata_default == 16'd20000, $sformatf("default GAIN %0d", rdata_default));
        check(rdata_set == 16'd13700, $sformatf("set GAIN %0d", rdata_set));

        reg_addr = PHASE_OFFSET;
        #1;
        check(rdata_default == 16'd0, $sformatf("default PHASE_OFFSET %h", rdata_default));
        check(rdata_set == 16'hc000, $sformatf("set PHASE_OFFSET %h", rdata_set));

        if (errors == 0) $display("PASS power_up_gain_offset");
        else $display("FAIL power_up_gain_offset (%0d mismatches)", errors);
        $display("END");
        $finish;
    end

endmodule
