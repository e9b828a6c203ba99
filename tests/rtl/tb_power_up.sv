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

    localparam logic [3:0]  GAIN         = 4'd10;
    localparam logic [3:0]  NORM         = 4'd12;
    localparam logic [3:0]  PHASE_OFFSET = 4'd14;
    localparam logic [3:0]  TDC_TABLE    = 4'd15;
    localparam logic [63:0] WIDTHS    = 64'h4748494a4b4c4d4e;

    int errors = 0;

    always #10 clk_sys = ~clk_sys;

    // One instance with the defaults, one with unequal power-up widths
    ebering_ctrl u_default (
        .clk_sys, .rst_n, .coarse(4'b0000), .fine(20'd0), .count(6'd0),
        .reg_addr, .reg_wdata, .reg_we, .reg_rdata(rdata_default),
        .acq_seg(acq_seg_default), .acq_bin(acq_bin_default),
        .trk_seg(trk_seg_default), .trk_bin(trk_bin_default), .lock(lock_default)
    );

    ebering_ctrl #(
        .RESET_NORM         (16'd7628),
        .RESET_WIDTHS       (WIDTHS),
        .RESET_GAIN         (16'd13700),
        .RESET_PHASE_OFFSET (16'hc000)
    ) u_set (
        .clk_sys, .rst_n, .coarse(4'b0000), .fine(20'd0), .count(6'd0),
        .reg_addr, .reg_wdata, .reg_we, .reg_rdata(rdata_set),
        .acq_seg(acq_seg_set), .acq_bin(acq_bin_set),
        .trk_seg(trk_seg_set), .trk_bin(trk_bin_set), .lock(lock_set)
    );

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            $display("  mismatch: %s", what);
            errors++;
        end
    endtask

    initial begin
        $display("CASE power_up_table");
        repeat (3) @(negedge clk_sys);
        rst_n = 1'b1;
        repeat (4) @(negedge clk_sys);

        reg_addr = NORM;
        #1;
        check(rdata_default == 16'd7340, $sformatf("default NORM %0d", rdata_default));
        check(rdata_set == 16'd7628, $sformatf("set NORM %0d", rdata_set));

        reg_addr = TDC_TABLE;
        #1;
        check(rdata_default == 16'h0047, $sformatf("default entry 0 %h", rdata_default));
        // Entry 0 sits in the lowest byte, so a reversed table reads 0x47 here
        check(rdata_set == 16'h004e, $sformatf("set entry 0 %h", rdata_set));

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
