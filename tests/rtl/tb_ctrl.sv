`timescale 1ns/1ps

// Loop logic testbench

module tb_ctrl;

    logic        fref = 1'b0;
    logic        clk_sys;
    logic        rst_n = 1'b0;
    logic [3:0]  coarse = 4'bx;
    logic [19:0] fine = 20'bx;
    logic [5:0]  count = 6'bx;
    logic [3:0]  reg_addr = 4'd0;
    logic [15:0] reg_wdata = 16'd0;
    logic        reg_we = 1'b0;
    logic [15:0] reg_rdata;
    logic [6:0]  acq_seg;
    logic [2:0]  acq_bin;
    logic [6:0]  trk_seg;
    logic [4:0]  trk_bin;
    logic [7:0]  trk;
    logic        lock;
    logic        bias_bypass;

    // TDC source: a fixed phase and a count that advances each reference edge
    logic        source_on = 1'b0;
    logic [3:0]  source_coarse = 4'b0011;
    logic [19:0] source_fine = 20'hffff8;
    logic [5:0]  source_increment = 6'd10;
    logic [5:0]  source_count = 6'd0;

    string case_name;
    int    case_errors;
    int    total_unknowns = 0;

    localparam logic [3:0] CTRL         = 4'd0;
    localparam logic [3:0] FCW_INT      = 4'd1;
    localparam logic [3:0] FCW_FRAC     = 4'd2;
    localparam logic [3:0] ALPHA        = 4'd3;
    localparam logic [3:0] BETA         = 4'd4;
    localparam logic [3:0] BIAS_WAIT    = 4'd5;
    localparam logic [3:0] LOCK_CFG     = 4'd6;
    localparam logic [3:0] CODES        = 4'd7;
    localparam logic [3:0] TRK_OFFSET   = 4'd8;
    localparam logic [3:0] STATUS       = 4'd9;
    localparam logic [3:0] GAIN         = 4'd10;
    localparam logic [3:0] CAL_INDEX    = 4'd11;
    localparam logic [3:0] CAL_DATA     = 4'd12;
    localparam logic [3:0] PHASE_ERROR  = 4'd13;
    localparam logic [3:0] PHASE_OFFSET = 4'd14;

    // Calibration entries
    localparam logic [4:0] ENTRY_BINARY    = 5'd15;
    localparam logic [4:0] ENTRY_NORM      = 5'd16;
    localparam logic [4:0] ENTRY_INTERCEPT = 5'd17;

    // Sequencer states
    localparam logic [2:0] IDLE     = 3'd0;
    localparam logic [2:0] BIAS     = 3'd1;
    localparam logic [2:0] SEARCH   = 3'd2;
    localparam logic [2:0] ACQUIRE  = 3'd4;
    localparam logic [2:0] TRACK    = 3'd5;
    localparam logic [2:0] FAILED   = 3'd6;

    // Unequal widths of 6 to 12 fine steps in Q5.3, interval k in bits 8k+7:8k
    localparam logic [63:0] TABLE_WIDTHS = {8'd48, 8'd48, 8'd72, 8'd64, 8'd96, 8'd56, 8'd80, 8'd48};

    assign clk_sys = ~fref;

    ebering_ctrl dut (
        .clk_sys   (clk_sys),
        .rst_n     (rst_n),
        .coarse    (coarse),
        .fine      (fine),
        .count     (count),
        .reg_addr  (reg_addr),
        .reg_wdata (reg_wdata),
        .reg_we    (reg_we),
        .reg_rdata (reg_rdata),
        .acq_seg   (acq_seg),
        .acq_bin   (acq_bin),
        .trk_seg   (trk_seg),
        .trk_bin   (trk_bin),
        .lock      (lock),
        .bias_bypass (bias_bypass)
    );

    // Second instance with power-up codes away from the defaults
    logic [15:0] preset_rdata;
    logic [6:0]  preset_seg;
    logic [2:0]  preset_bin;
    logic [6:0]  preset_trk_seg;
    logic [4:0]  preset_trk_bin;
    logic [7:0]  preset_trk;
    logic        preset_lock;
    logic        preset_bypass;

    ebering_ctrl #(
        .RESET_ACQ (6'd17),
        .RESET_TRK (8'd189)
    ) dut_preset (
        .clk_sys   (clk_sys),
        .rst_n     (rst_n),
        .coarse    (coarse),
        .fine      (fine),
        .count     (count),
        .reg_addr  (reg_addr),
        .reg_wdata (reg_wdata),
        .reg_we    (reg_we),
        .reg_rdata (preset_rdata),
        .acq_seg   (preset_seg),
        .acq_bin   (preset_bin),
        .trk_seg   (preset_trk_seg),
        .trk_bin   (preset_trk_bin),
        .lock      (preset_lock),
        .bias_bypass (preset_bypass)
    );

    always #10 fref = ~fref;

    // Count the tracking code from the decoded outputs
    function automatic logic [7:0] tracking_code(input logic [6:0] segments, input logic [4:0] binary);
        logic [7:0] code;
        code = 8'(binary);
        for (int i = 0; i < 7; i++) code += segments[i] ? 8'd32 : 8'd0;
        return code;
    endfunction

    assign trk        = tracking_code(trk_seg, trk_bin);
    assign preset_trk = tracking_code(preset_trk_seg, preset_trk_bin);

    // Sample the source on the rising reference edge
    always @(posedge fref) begin
        if (source_on) begin
            source_count <= source_count + source_increment;
            coarse       <= #1 source_coarse;
            fine         <= #1 source_fine;
            count        <= #1 source_count + source_increment;
        end
    end

    task automatic begin_case(input string name);
        case_name   = name;
        case_errors = 0;
        $display("CASE %s", name);
    endtask

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            case_errors++;
            $display("  mismatch: %s", what);
        end
    endtask

    task automatic end_case();
        if (case_errors == 0)
            $display("PASS %s", case_name);
        else
            $display("FAIL %s (%0d mismatches)", case_name, case_errors);
    endtask

    // Access the registers just after a clk_sys edge
    task automatic write_register(input logic [3:0] address, input logic [15:0] data);
        reg_addr  = address;
        reg_wdata = data;
        reg_we    = 1'b1;
        @(posedge clk_sys);
        #1 reg_we = 1'b0;
    endtask

    task automatic read_register(input logic [3:0] address, output logic [15:0] data);
        reg_addr = address;
        #1 data = reg_rdata;
    endtask

    task automatic expect_register(input logic [3:0] address, input logic [15:0] expected,
                                   input string name);
        logic [15:0] data;
        read_register(address, data);
        check(data === expected, $sformatf("%s reads 0x%04h, expected 0x%04h", name, data, expected));
    endtask

    // Count unknown output bits, register port included
    function automatic int unknown_bits();
        int bits;
        bits = 0;
        for (int i = 0; i < 7; i++) bits += $isunknown(acq_seg[i]);
        for (int i = 0; i < 3; i++) bits += $isunknown(acq_bin[i]);
        for (int i = 0; i < 7; i++) bits += $isunknown(trk_seg[i]);
        for (int i = 0; i < 5; i++) bits += $isunknown(trk_bin[i]);
        bits += $isunknown(lock);
        bits += $isunknown(bias_bypass);
        for (int i = 0; i < 16; i++) bits += $isunknown(reg_rdata[i]);
        return bits;
    endfunction

    task automatic check_known(input string when);
        int bits;
        for (int address = 0; address < 16; address++) begin
            reg_addr = 4'(address);
            #0.1;
            bits = unknown_bits();
            total_unknowns += bits;
            check(bits == 0, $sformatf("%0d unknown output bits %s, address %0d", bits, when, address));
        end
        reg_addr = 4'd0;
    endtask

    task automatic start_tracking(input logic [15:0] offset);
        write_register(PHASE_OFFSET, offset);
        write_register(CTRL, 16'h0009);
    endtask

    // Start tracking on the source and wait for lock
    task automatic lock_up();
        write_register(CTRL, 16'h0000);
        start_tracking(16'h0000);
        repeat (34) @(posedge clk_sys);
        #1 check(lock, "no lock 34 edges after the restart");
    endtask

    // Count the edges after a change until lock comes back, up to a limit
    task automatic edges_to_lock(input int limit, output int edges);
        edges = 0;
        while (!lock && edges < limit) begin
            @(posedge clk_sys);
            #1 edges++;
        end
    endtask

    // Commit an FCW pair, integer first, and check the refusal flag
    task automatic write_fcw(input logic [3:0] integer_part, input logic [15:0] fraction,
                             input bit accepted);
        logic [19:0] previous;
        logic [15:0] status;
        previous = {dut.fcw_int, dut.fcw_frac};
        write_register(FCW_INT, {12'd0, integer_part});
        write_register(FCW_FRAC, fraction);
        read_register(STATUS, status);
        if (accepted)
            check({dut.fcw_int, dut.fcw_frac} == {integer_part, fraction} && !status[5],
                  $sformatf("FCW %0d + 0x%04h refused: FCW 0x%05h, flag %b",
                            integer_part, fraction, {dut.fcw_int, dut.fcw_frac}, status[5]));
        else
            check({dut.fcw_int, dut.fcw_frac} == previous && status[5],
                  $sformatf("FCW %0d + 0x%04h accepted: FCW 0x%05h, flag %b",
                            integer_part, fraction, {dut.fcw_int, dut.fcw_frac}, status[5]));
        write_register(STATUS, 16'h0020);
    endtask

    // Reach a calibration entry through CAL_INDEX and CAL_DATA
    task automatic write_entry(input logic [4:0] index, input logic [15:0] data);
        write_register(CAL_INDEX, {11'd0, index});
        write_register(CAL_DATA, data);
    endtask

    task automatic read_entry(input logic [4:0] index, output logic [15:0] data);
        write_register(CAL_INDEX, {11'd0, index});
        read_register(CAL_DATA, data);
    endtask

    task automatic expect_entry(input logic [4:0] index, input logic [15:0] expected, input string name);
        logic [15:0] data;
        read_entry(index, data);
        check(data === expected, $sformatf("%s (entry %0d) reads 0x%04h, expected 0x%04h",
                                           name, index, data, expected));
    endtask

    // Wait for the sequencer to reach a state, up to a limit of edges
    task automatic wait_state(input logic [2:0] wanted, input int limit, output int edges);
        logic [15:0] status;
        edges = 0;
        read_register(STATUS, status);
        while (status[2:0] != wanted && edges < limit) begin
            @(posedge clk_sys);
            #1 edges++;
            read_register(STATUS, status);
        end
    endtask

    task automatic reset_dut();
        #1 rst_n = 1'b0;
        #5 rst_n = 1'b1;
        repeat (3) @(posedge clk_sys);
        #1;
    endtask

    // Count the acquisition code from the decoded outputs
    function automatic int acquisition_code();
        int segments;
        segments = 0;
        for (int i = 0; i < 7; i++) segments += acq_seg[i];
        return 8 * segments + acq_bin;
    endfunction

    // Check that the phase error moves one edge after the capture
    function automatic bit phase_before_change();
        return dut.phase_error == 16'sd0;
    endfunction

    initial begin
        logic [15:0] data;

        // Check the outputs after reset with unknown TDC inputs
        begin_case("reset_outputs_known");
        repeat (3) @(posedge clk_sys);
        #1 check_known("in reset");
        rst_n = 1'b1;
        repeat (6) @(posedge clk_sys);
        #1 check_known("after reset release");
        check(trk == 8'd128 && acq_seg == 7'b0001111 && acq_bin == 3'd0 && !lock,
              $sformatf("reset codes seg %b bin %0d trk %0d lock %b", acq_seg, acq_bin, trk, lock));
        check(trk_seg == 7'b0001111 && trk_bin == 5'd0,
              $sformatf("reset tracking seg %b bin %0d", trk_seg, trk_bin));
        check(bias_bypass && preset_bypass, "bias bypass released without an enable");
        end_case();

        // Check power-up codes set by parameter, in reset and after release
        begin_case("power_up_codes");
        rst_n = 1'b0;
        #1;
        check(preset_trk == 8'd189 && preset_seg == 7'b0000011 && preset_bin == 3'd1,
              $sformatf("in reset: seg %b bin %0d trk %0d", preset_seg, preset_bin, preset_trk));
        check(preset_trk_seg == 7'b0011111 && preset_trk_bin == 5'd29,
              $sformatf("in reset: tracking seg %b bin %0d", preset_trk_seg, preset_trk_bin));
        reset_dut();
        reg_addr = CODES;
        #1;
        check(preset_rdata === 16'h11bd, $sformatf("CODES reads 0x%04h, expected 0x11bd", preset_rdata));
        check(preset_trk == 8'd189 && preset_seg == 7'b0000011 && preset_bin == 3'd1 && !preset_lock,
              $sformatf("after release: seg %b bin %0d trk %0d", preset_seg, preset_bin, preset_trk));
        check(dut_preset.integrator == 28'(189 << 20),
              $sformatf("integrator %0d after reset, expected the power-up code 189",
                        dut_preset.integrator >> 20));
        check(trk == 8'd128 && acq_seg == 7'b0001111, "default instance left its own reset codes");
        end_case();

        // Read the reset values
        begin_case("register_reset_values");
        expect_register(CTRL,         16'h0000, "CTRL");
        expect_register(FCW_INT,      16'd10,   "FCW_INT");
        expect_register(FCW_FRAC,     16'h0000, "FCW_FRAC");
        expect_register(ALPHA,        16'd9830, "ALPHA");
        expect_register(BETA,         16'd197,  "BETA");
        expect_register(BIAS_WAIT,    16'd64,   "BIAS_WAIT");
        expect_register(LOCK_CFG,     16'h1420, "LOCK_CFG");
        expect_register(CODES,        16'h2080, "CODES");
        expect_register(TRK_OFFSET,   16'h0000, "TRK_OFFSET");
        expect_register(STATUS,       16'h0000, "STATUS");
        expect_register(CAL_INDEX,    16'h0000, "CAL_INDEX");
        expect_register(CAL_DATA,     16'h0047, "CAL_DATA");
        expect_register(PHASE_ERROR,  16'h0000, "PHASE_ERROR");
        expect_register(PHASE_OFFSET, 16'h0000, "PHASE_OFFSET");
        expect_register(4'd15,        16'h0000, "address 15");
        for (int k = 0; k < 8; k++)
            expect_entry(5'(k), 16'h0047, $sformatf("width %0d", k));
        expect_entry(ENTRY_NORM, 16'd7384, "NORM, 2^22 over 568");
        check(dut.widths === {8{8'd71}}, $sformatf("interval widths 0x%016h after reset", dut.widths));
        write_register(CAL_INDEX, 16'd0);
        end_case();

        // Read GAIN back as written while the loop is idle
        begin_case("gain_reads_as_written");
        repeat (4) @(posedge clk_sys);
        #1 expect_register(GAIN, 16'd20000, "GAIN at power-up");
        write_register(GAIN, 16'd40000);
        repeat (4) @(posedge clk_sys);
        #1 expect_register(GAIN, 16'd40000, "GAIN written with 40000 at FCW 10");
        write_fcw(4'd8, 16'h0000, 1'b1);
        write_register(GAIN, 16'd12345);
        repeat (4) @(posedge clk_sys);
        #1 expect_register(GAIN, 16'd12345, "GAIN written with 12345 at FCW 8");
        write_fcw(4'd10, 16'h0000, 1'b1);
        write_register(GAIN, 16'd20000);
        end_case();

        // Write and read back
        begin_case("register_write_read");
        @(posedge clk_sys);
        #1 write_register(FCW_FRAC, 16'ha5c3);
        expect_register(FCW_FRAC, 16'ha5c3, "FCW_FRAC");
        write_register(ALPHA, 16'h1234);
        expect_register(ALPHA, 16'h1234, "ALPHA");
        write_register(BETA, 16'h0042);
        expect_register(BETA, 16'h0042, "BETA");
        write_register(BIAS_WAIT, 16'd100);
        expect_register(BIAS_WAIT, 16'd100, "BIAS_WAIT");
        write_register(LOCK_CFG, 16'hf318);
        expect_register(LOCK_CFG, 16'h3318, "LOCK_CFG");
        write_register(TRK_OFFSET, 16'hfff0);
        expect_register(TRK_OFFSET, 16'hfff0, "TRK_OFFSET");
        write_register(CAL_INDEX, 16'hffec);
        expect_register(CAL_INDEX, 16'h000c, "CAL_INDEX");
        write_register(PHASE_OFFSET, 16'hc000);
        expect_register(PHASE_OFFSET, 16'hc000, "PHASE_OFFSET");
        write_register(STATUS, 16'hffff);
        expect_register(STATUS, 16'h0000, "STATUS after a write of ones");
        write_register(CODES, 16'h3a5c);
        @(posedge clk_sys);
        #1 expect_register(CODES, 16'h3a5c, "CODES live");
        write_register(CTRL, 16'h0008);
        expect_register(CTRL, 16'h0008, "CTRL just after a restart");
        @(posedge clk_sys);
        #1 expect_register(CTRL, 16'h0000, "CTRL one cycle after a restart");
        check(trk == 8'h5c, $sformatf("restart while disabled moved trk to %0d", trk));
        write_register(CTRL, 16'h0010);
        expect_register(CTRL, 16'h0010, "CTRL just after a recalibration");
        @(posedge clk_sys);
        #1 expect_register(CTRL, 16'h0000, "CTRL one cycle after a recalibration");
        expect_register(STATUS, 16'h0000, "STATUS after a recalibration while disabled");
        reset_dut();
        expect_register(FCW_FRAC, 16'h0000, "FCW_FRAC after reset");
        end_case();

        // Write each calibration entry and read it back with its index
        // Bits 15 to 8 are set in every width and ratio write and must read as zero.
        begin_case("cal_table_write_read");
        for (int k = 0; k < 8; k++) begin
            write_entry(5'(k), {8'hff, TABLE_WIDTHS[8 * k +: 8]});
            expect_register(CAL_DATA, {8'd0, TABLE_WIDTHS[8 * k +: 8]}, $sformatf("width %0d", k));
        end
        check(dut.widths === TABLE_WIDTHS,
              $sformatf("interval widths 0x%016h after eight writes", dut.widths));
        write_entry(5'd2, 16'h00ff);
        expect_register(CAL_DATA, 16'h00ff, "width 2 rewritten");
        check(dut.widths[23:16] == 8'hff && dut.widths[15:8] == TABLE_WIDTHS[15:8]
              && dut.widths[31:24] == TABLE_WIDTHS[31:24], "rewriting entry 2 moved its neighbours");
        for (int k = 8; k < 16; k++)
            write_entry(5'(k), 16'hff00 | 16'(100 + 7 * k));
        for (int k = 8; k < 16; k++)
            expect_entry(5'(k), 16'(100 + 7 * k), $sformatf("ratio %0d", k));
        for (int k = 0; k < 8; k++)
            if (k != 2)
                expect_entry(5'(k), {8'd0, TABLE_WIDTHS[8 * k +: 8]}, $sformatf("width %0d after the ratios", k));
        repeat (40) @(posedge clk_sys);
        read_entry(ENTRY_NORM, data);
        write_entry(ENTRY_NORM, 16'd1234);
        repeat (40) @(posedge clk_sys);
        #1 expect_entry(ENTRY_NORM, data, "NORM after a write to it");
        read_entry(ENTRY_INTERCEPT, data);
        write_entry(ENTRY_INTERCEPT, ~data);
        expect_entry(ENTRY_INTERCEPT, data, "intercept after a write to it");
        check(dut.widths[23:16] == 8'hff, "a write to a read-only entry moved a width");
        reset_dut();
        expect_entry(5'd0, 16'h0047, "width 0 after reset");
        check(dut.widths === {8{8'd71}}, $sformatf("interval widths 0x%016h after reset", dut.widths));
        end_case();

        // Follow the table and FCW with NORM
        // NORM is 2^22 over the sum of the widths at the FCW of the write, and
        // scales with FCW after it.
        begin_case("cal_norm_follows_table_and_fcw");
        for (int k = 0; k < 8; k++) begin
            write_entry(5'(k), {8'd0, TABLE_WIDTHS[8 * k +: 8]});
            repeat (30) @(posedge clk_sys);
        end
        repeat (10) @(posedge clk_sys);
        #1 expect_entry(ENTRY_NORM, 16'd8192, "NORM for widths summing to 512 at FCW 10");
        write_fcw(4'd8, 16'h0000, 1'b1);
        repeat (40) @(posedge clk_sys);
        #1 expect_entry(ENTRY_NORM, 16'd6553, "NORM of the same table at FCW 8");
        write_fcw(4'd12, 16'h0000, 1'b1);
        repeat (40) @(posedge clk_sys);
        #1 expect_entry(ENTRY_NORM, 16'd9830, "NORM of the same table at FCW 12");
        write_entry(5'd0, 16'd80);
        repeat (40) @(posedge clk_sys);
        #1 expect_entry(ENTRY_NORM, 16'd7710, "NORM for widths summing to 544, written at FCW 12");
        write_fcw(4'd10, 16'h0000, 1'b1);
        repeat (40) @(posedge clk_sys);
        #1 expect_entry(ENTRY_NORM, 16'd6425, "NORM back at FCW 10");
        reset_dut();
        write_fcw(4'd8, 16'h0000, 1'b1);
        repeat (40) @(posedge clk_sys);
        #1 expect_entry(ENTRY_NORM, 16'd5907, "power-up NORM at FCW 8");
        write_fcw(4'd12, 16'h0000, 1'b1);
        repeat (40) @(posedge clk_sys);
        #1 expect_entry(ENTRY_NORM, 16'd8860, "power-up NORM at FCW 12");
        reset_dut();
        end_case();

        // Write the table at the register port's full rate, one entry every
        // second edge, while NORM is being worked out from the first
        begin_case("cal_table_written_back_to_back");
        for (int k = 0; k < 8; k++)
            write_entry(5'(k), {8'd0, TABLE_WIDTHS[8 * k +: 8]});
        repeat (60) @(posedge clk_sys);
        #1 expect_entry(ENTRY_NORM, 16'd8192, "NORM after eight widths written back to back");
        reset_dut();
        end_case();

        // Decode through the top with the written table
        // The source sits 3 steps into interval 2: with NORM 8192 and widths
        // summing to 64 steps that is (16 + 3) 1024, against 16384 + 3 x 923
        // with the reset table and NORM.
        begin_case("cal_table_decode_through_top");
        source_on = 1'b1;
        repeat (10) @(posedge clk_sys);
        #1 check(dut.theta == 16'd19153, $sformatf("reset table: theta %0d, expected 19153", dut.theta));
        for (int k = 0; k < 8; k++) begin
            write_entry(5'(k), {8'd0, TABLE_WIDTHS[8 * k +: 8]});
            repeat (30) @(posedge clk_sys);
        end
        repeat (30) @(posedge clk_sys);
        #1 check(dut.theta == 16'd19456, $sformatf("written table: theta %0d, expected 19456", dut.theta));
        write_entry(5'd1, 16'd96);
        repeat (30) @(posedge clk_sys);
        write_entry(5'd3, 16'd80);
        repeat (30) @(posedge clk_sys);
        #1 check(dut.theta == 16'd21504, $sformatf("intervals 1 and 3 swapped: theta %0d, expected 21504",
                                                   dut.theta));
        source_on = 1'b0;
        reset_dut();
        end_case();

        // Refuse any FCW outside 8 to 12 at the fraction's write
        begin_case("register_fcw_refused");
        for (int value = 0; value < 16; value++) begin
            logic [19:0] previous;
            previous = {dut.fcw_int, dut.fcw_frac};
            write_register(FCW_INT, 16'(value));
            read_register(FCW_INT, data);
            check(data == 16'(value), $sformatf("FCW_INT shadow reads %0d after a write of %0d", data, value));
            read_register(STATUS, data);
            check(!data[5], $sformatf("integer %0d alone flagged as refused", value));
            write_register(FCW_FRAC, 16'h0000);
            read_register(STATUS, data);
            if (value >= 8 && value <= 12)
                check({dut.fcw_int, dut.fcw_frac} == {4'(value), 16'h0000} && !data[5],
                      $sformatf("FCW %0d refused, flag %b", value, data[5]));
            else
                check({dut.fcw_int, dut.fcw_frac} == previous && data[5],
                      $sformatf("FCW %0d gives FCW 0x%05h, flag %b", value, {dut.fcw_int, dut.fcw_frac}, data[5]));
            write_register(STATUS, 16'h0020);
            read_register(STATUS, data);
            check(!data[5], "refusal flag not cleared by a write of one");
        end
        write_register(FCW_INT, 16'h100a);
        read_register(STATUS, data);
        check(data[5], "FCW_INT 0x100a not flagged");
        write_register(FCW_FRAC, 16'h0000);
        write_register(STATUS, 16'h0020);
        write_fcw(4'd10, 16'h0000, 1'b1);
        write_register(STATUS, 16'hffff);
        end_case();

        // Change nothing with the integer alone, and commit both with the fraction
        begin_case("fcw_integer_alone_changes_nothing");
        begin
            int changes;
            changes = 0;
            fork
                begin
                    repeat (12) begin
                        @(posedge clk_sys);
                        #0.5 if (dut.fcw_change) changes++;
                    end
                end
                begin
                    write_register(FCW_INT, 16'd11);
                    repeat (3) @(posedge clk_sys);
                    #1 check({dut.fcw_int, dut.fcw_frac} == 20'ha0000,
                             $sformatf("FCW 0x%05h after the integer alone", {dut.fcw_int, dut.fcw_frac}));
                    check(changes == 0, "the integer alone gave an FCW change");
                    write_register(FCW_FRAC, 16'h1000);
                    check({dut.fcw_int, dut.fcw_frac} == 20'hb1000,
                          $sformatf("FCW 0x%05h after the fraction, expected 11.0625", {dut.fcw_int, dut.fcw_frac}));
                end
            join
            check(changes == 1, $sformatf("%0d FCW changes for one commit", changes));
            write_fcw(4'd10, 16'h0000, 1'b1);
        end
        end_case();

        // Go from 10.9 to 11.1 in both write orders: one change each, never 11.9
        // Integer first commits 11.1 at the fraction. Fraction first commits the
        // fraction with the integer in the shadow (10.1), the integer then waits
        // in the shadow, and the next fraction write commits 11.1.
        begin_case("fcw_write_orders");
        for (int order = 0; order < 2; order++) begin
            int          changes;
            bit          passed_high;
            logic [19:0] seen;
            write_fcw(4'd10, 16'he666, 1'b1);
            changes     = 0;
            passed_high = 1'b0;
            seen        = {dut.fcw_int, dut.fcw_frac};
            fork
                begin
                    repeat (12) begin
                        @(posedge clk_sys);
                        #0.5 if ({dut.fcw_int, dut.fcw_frac} != seen) begin
                            changes++;
                            seen = {dut.fcw_int, dut.fcw_frac};
                            if (seen > 20'hb199a) passed_high = 1'b1;
                        end
                    end
                end
                begin
                    if (order == 0) begin
                        write_register(FCW_INT, 16'd11);
                        write_register(FCW_FRAC, 16'h199a);
                    end else begin
                        write_register(FCW_FRAC, 16'h199a);
                        check({dut.fcw_int, dut.fcw_frac} == 20'ha199a,
                              $sformatf("fraction first: FCW 0x%05h, expected 10.1", {dut.fcw_int, dut.fcw_frac}));
                        write_register(FCW_INT, 16'd11);
                    end
                end
            join
            check(changes == 1 && !passed_high,
                  $sformatf("order %0d: %0d changes, above 11.1 %b", order, changes, passed_high));
            if (order == 0)
                check(seen == 20'hb199a, $sformatf("integer first ends at FCW 0x%05h", seen));
            else begin
                check(seen == 20'ha199a, $sformatf("fraction first ends at FCW 0x%05h", seen));
                write_register(FCW_FRAC, 16'h199a);
                check({dut.fcw_int, dut.fcw_frac} == 20'hb199a,
                      $sformatf("second fraction write: FCW 0x%05h", {dut.fcw_int, dut.fcw_frac}));
            end
        end
        write_fcw(4'd10, 16'h0000, 1'b1);
        end_case();

        // Refuse 12 plus any fraction and whatever lies outside 8 to 12
        begin_case("fcw_range_with_fraction");
        write_register(STATUS, 16'hffff);
        write_fcw(4'd11, 16'h8000, 1'b1);
        write_fcw(4'd12, 16'h0001, 1'b0);
        write_fcw(4'd12, 16'h8000, 1'b0);
        write_fcw(4'd12, 16'hffff, 1'b0);
        write_fcw(4'd11, 16'hffff, 1'b1);
        write_fcw(4'd12, 16'h0000, 1'b1);
        write_fcw(4'd13, 16'h0000, 1'b0);
        write_fcw(4'd7, 16'hffff, 1'b0);
        write_fcw(4'd8, 16'h0000, 1'b1);
        write_fcw(4'd8, 16'h0001, 1'b1);
        write_fcw(4'd10, 16'h0000, 1'b1);
        end_case();

        // Decode every acquisition code through manual codes
        begin_case("acquisition_decode");
        for (int code = 0; code < 64; code++) begin
            write_register(CODES, 16'(code << 8) | 16'h0033);
            @(posedge clk_sys);
            #1 check(acq_seg == 7'((1 << (code >> 3)) - 1) && acq_bin == 3'(code)
                     && acquisition_code() == code && trk == 8'h33,
                     $sformatf("code %0d gives seg %b bin %0d", code, acq_seg, acq_bin));
        end
        write_register(CODES, 16'h2080);
        end_case();

        // Decode every tracking code through manual codes
        begin_case("tracking_decode");
        for (int code = 0; code < 256; code++) begin
            write_register(CODES, 16'h1100 | 16'(code));
            @(posedge clk_sys);
            #1 check(trk_seg == 7'((1 << (code >> 5)) - 1) && trk_bin == 5'(code) && acquisition_code() == 17,
                     $sformatf("code %0d gives seg %b bin %0d", code, trk_seg, trk_bin));
        end
        write_register(CODES, 16'h2080);
        end_case();

        // Lock through the top level, 32 samples after the restart sample
        begin_case("lock_through_top");
        source_on = 1'b1;
        repeat (4) @(posedge clk_sys);
        #1 start_tracking(16'h0000);
        for (int n = 1; n <= 33; n++) begin
            @(posedge clk_sys);
            #1 check(lock == (n == 33), $sformatf("lock %b %0d edges after the restart write", lock, n));
        end
        read_register(STATUS, data);
        check(data[3] && data[2:0] == TRACK, $sformatf("STATUS 0x%04h in lock", data));
        end_case();

        // Keep lock off with the count two edges high
        begin_case("lock_count_off_by_two_through_top");
        write_register(CTRL, 16'h0000);
        @(posedge clk_sys);
        #1 check(!lock, "lock held after disable");
        source_increment = 6'd10;
        start_tracking(16'h0000);
        fork
            begin
                // Add two extra edges in every 32 cycles
                for (int n = 0; n < 96; n++) begin
                    @(posedge fref);
                    #5 source_increment = (n % 16 == 5) ? 6'd11 : 6'd10;
                end
                source_increment = 6'd10;
            end
            begin
                bit locked;
                locked = 1'b0;
                for (int n = 0; n < 96; n++) begin
                    @(posedge clk_sys);
                    #1 if (lock) locked = 1'b1;
                end
                check(!locked, "lock set with 322 edges against 320");
            end
        join
        read_register(STATUS, data);
        check(!data[4] && data[2:0] == TRACK, $sformatf("STATUS 0x%04h, one edge in 16 cycles is no loss", data));
        end_case();

        // Time a phase step from its sampling edge to the code
        begin_case("latency_one_and_a_half_cycles");
        write_register(CTRL, 16'h0000);
        start_tracking(16'h0000);
        repeat (8) @(posedge clk_sys);
        begin
            logic [7:0] code_before;
            real        sampled;
            real        changed;
            int         edges;
            code_before = trk;
            @(posedge fref);
            sampled = $realtime;
            source_coarse = 4'b1111;
            edges = 0;
            changed = 0;
            for (int n = 0; n < 4 && changed == 0; n++) begin
                @(posedge clk_sys);
                edges++;
                #0.5 if (trk != code_before) changed = $realtime - 0.5;
                if (n == 0) check(phase_before_change(), "phase error moved at the capture edge");
            end
            check(edges == 2, $sformatf("code changed after %0d clk_sys edges, expected 2", edges));
            check($abs(changed - sampled - 30.0) < 0.01,
                  $sformatf("code changed %0.2f ns after the sampling edge, expected 30", changed - sampled));
            check(trk < code_before, $sformatf("code %0d -> %0d for a DCO that leads", code_before, trk));
            check(dut.phase_error == -16'sh4000,
                  $sformatf("phase_error %0d, expected -16384", dut.phase_error));
        end
        source_coarse = 4'b0011;
        end_case();

        // Restart from CODES with PHASE_OFFSET as the first error
        begin_case("restart_preload");
        write_register(CTRL, 16'h0000);
        write_register(CODES, 16'h2564);
        start_tracking(16'h4000);
        @(posedge clk_sys);
        #1 check(dut.phase_error == 16'sh4000,
                 $sformatf("first error %0d, expected 16384", dut.phase_error));
        check(acquisition_code() == 37 && acq_seg == 7'b0001111 && acq_bin == 3'd5,
              $sformatf("acquisition %0d after restart, expected 37", acquisition_code()));
        check(trk == 8'd123, $sformatf("trk %0d after restart, expected 123 (100 + 93.7 x 0.25)", trk));
        check(dut.integrator > 28'(100 << 20) && dut.integrator < 28'(101 << 20),
              $sformatf("integrator %0d not preloaded near 100", dut.integrator >> 20));
        expect_register(PHASE_ERROR, 16'h4000, "PHASE_ERROR");
        end_case();

        // Drive manual codes while enabled, with the sequencer idle
        begin_case("manual_codes_while_enabled");
        write_register(CODES, 16'h1111);
        write_register(CTRL, 16'h0003);
        @(posedge clk_sys);
        #1 check(trk == 8'h11 && acquisition_code() == 17,
                 $sformatf("manual codes trk %0d acq %0d", trk, acquisition_code()));
        repeat (20) @(posedge clk_sys);
        #1 read_register(STATUS, data);
        check(data[2:0] == IDLE && trk == 8'h11 && acquisition_code() == 17,
              $sformatf("manual codes: state %0d, trk %0d, acq %0d", data[2:0], trk, acquisition_code()));
        end_case();

        // Hold the integrator in open loop and add TRK_OFFSET
        begin_case("open_loop_offset");
        write_register(CTRL, 16'h0000);
        write_register(CODES, 16'h2050);
        write_register(TRK_OFFSET, 16'd6);
        write_register(PHASE_OFFSET, 16'h3000);
        write_register(CTRL, 16'h000d);
        repeat (10) @(posedge clk_sys);
        #1 check(trk == 8'd86, $sformatf("open-loop trk %0d, expected 86", trk));
        check(dut.integrator == 28'(80 << 20), "integrator moved in open loop");
        write_register(TRK_OFFSET, 16'd0);
        end_case();

        // Set and clear the sticky status flags
        begin_case("status_flags");
        write_register(CTRL, 16'h0000);
        write_register(STATUS, 16'hffff);
        write_register(CODES, 16'h20fa);
        write_register(TRK_OFFSET, 16'd20);
        start_tracking(16'h0000);
        repeat (2) @(posedge clk_sys);
        #1 check(trk == 8'd255, $sformatf("trk %0d with offset 20 from 250", trk));
        read_register(STATUS, data);
        check(data[6] && data[2:0] == TRACK, $sformatf("rail flag not set, STATUS 0x%04h", data));
        write_register(TRK_OFFSET, 16'd0);
        write_register(STATUS, 16'h0000);
        read_register(STATUS, data);
        check(data[6], "rail flag cleared by a write of zero");
        write_register(STATUS, 16'h0040);
        read_register(STATUS, data);
        check(!data[6], "rail flag not cleared");
        source_coarse = 4'b0101;
        repeat (3) @(posedge clk_sys);
        source_coarse = 4'b0011;
        repeat (3) @(posedge clk_sys);
        #1 read_register(STATUS, data);
        check(data[8] && data[7:4] == 4'd0, $sformatf("bubble flags 0x%04h", data));
        write_register(STATUS, 16'h0100);
        read_register(STATUS, data);
        check(!data[8], $sformatf("TDC flag not cleared after a bubble, 0x%04h", data));
        source_fine = 20'h00000;
        repeat (3) @(posedge clk_sys);
        source_fine = 20'hffff8;
        repeat (3) @(posedge clk_sys);
        #1 read_register(STATUS, data);
        check(data[8], $sformatf("saturation flag 0x%04h", data));
        write_register(STATUS, 16'h00ff);
        read_register(STATUS, data);
        check(data[8], $sformatf("TDC flag cleared by a write to the other bits, 0x%04h", data));
        write_register(STATUS, 16'h0100);
        read_register(STATUS, data);
        check(data[8:4] == 5'd0, $sformatf("flags left set 0x%04h", data));
        end_case();

        // Check the loop gain at both ends of GAIN's range through the registers
        // The restart jump is 0.25 cycle times alpha 0.15 times GAIN / 32.
        begin_case("gain_range_ends_through_top");
        write_register(CTRL, 16'h0000);
        write_register(STATUS, 16'hffff);
        write_register(TRK_OFFSET, 16'd0);
        write_register(CODES, 16'h2064);
        write_register(GAIN, 16'd40000);
        start_tracking(16'h4000);
        @(posedge clk_sys);
        #1 check(trk == 8'd147, $sformatf("40 kHz per LSB: trk %0d, expected 147 (100 + 46.87)", trk));
        write_register(CTRL, 16'h0000);
        write_register(GAIN, 16'd10000);
        start_tracking(16'h4000);
        @(posedge clk_sys);
        #1 check(trk == 8'd112, $sformatf("160 kHz per LSB: trk %0d, expected 112 (100 + 11.72)", trk));
        write_register(CTRL, 16'h0000);
        write_register(GAIN, 16'd20000);
        write_register(CODES, 16'h2080);
        end_case();

        // Recentre up and down: the acquisition code moves by one and the
        // tracking code and integrator by the stored ratio, here 100
        // A steady error of 1/8 cycle with BETA 0.125 ramps the integrator by
        // 9.8 LSB a cycle, so the move is seen against that ramp, and it comes
        // at most three cycles after the integrator crosses 128 +/- (50 + 16).
        begin_case("recentring_through_top");
        for (int direction = 0; direction < 2; direction++) begin
            int   before_acq;
            real  before_integrator;
            real  moved;
            bit   seen;
            reset_dut();
            write_entry(ENTRY_BINARY, 16'd100);
            write_register(BETA, 16'd8192);
            write_register(CODES, 16'h2180);
            start_tracking(direction ? 16'he000 : 16'h2000);
            seen = 1'b0;
            for (int n = 0; n < 40 && !seen; n++) begin
                before_acq        = acquisition_code();
                before_integrator = real'(dut.integrator) / 1048576.0;
                @(posedge clk_sys);
                #1 if (acquisition_code() != before_acq) begin
                    seen  = 1'b1;
                    moved = real'(dut.integrator) / 1048576.0 - before_integrator;
                    check(acquisition_code() == (direction ? 32 : 34),
                          $sformatf("acquisition %0d -> %0d", before_acq, acquisition_code()));
                    if (direction == 0)
                        check(before_integrator > 194.0 && before_integrator < 224.0 && moved > -91.0 && moved < -89.0,
                              $sformatf("up: integrator %0.2f moved by %0.2f, expected above 194 and -100 + 9.8",
                                        before_integrator, moved));
                    else
                        check(before_integrator < 62.0 && before_integrator > 32.0 && moved > 89.0 && moved < 91.0,
                              $sformatf("down: integrator %0.2f moved by %0.2f, expected below 62 and +100 - 9.8",
                                        before_integrator, moved));
                    check(trk > 8'd80 && trk < 8'd180, $sformatf("tracking code %0d after the move", trk));
                end
            end
            check(seen, $sformatf("no recentring in 40 cycles, direction %0d", direction));
            read_register(STATUS, data);
            check(data[15:9] == 7'd1, $sformatf("recentring count %0d, expected 1", data[15:9]));
        end
        end_case();

        // Drop a pending re-measure of the ratio when tracking restarts
        // Recentre up, restart at once with no error, and wait past the 128 cycles
        // after which a re-measure would read the integrator against the code
        // held before the move.
        begin_case("restart_drops_pending_remeasure");
        reset_dut();
        write_entry(ENTRY_BINARY, 16'd100);
        write_register(BETA, 16'd8192);
        write_register(CODES, 16'h2180);
        start_tracking(16'h2000);
        repeat (12) @(posedge clk_sys);
        #1 check(acquisition_code() == 34, $sformatf("acquisition %0d, no recentring to 34", acquisition_code()));
        write_register(CTRL, 16'h0000);
        write_register(BETA, 16'd197);
        start_tracking(16'h0000);
        repeat (140) @(posedge clk_sys);
        #1 expect_entry(ENTRY_BINARY, 16'd100, "binary ratio 140 cycles after the restart");
        write_register(CTRL, 16'h0000);
        end_case();

        // Saturate at the acquisition code's ends with the rail flag, never wrapping
        begin_case("recentring_at_the_rails");
        reset_dut();
        write_entry(ENTRY_BINARY, 16'd100);
        write_register(BETA, 16'd8192);
        for (int direction = 0; direction < 2; direction++) begin
            bit wrapped;
            write_register(CTRL, 16'h0000);
            write_register(STATUS, 16'hffff);
            write_register(CODES, direction ? 16'h0080 : 16'h3f80);
            start_tracking(direction ? 16'he000 : 16'h2000);
            wrapped = 1'b0;
            for (int n = 0; n < 60; n++) begin
                @(posedge clk_sys);
                #1 if (acquisition_code() != (direction ? 0 : 63)) wrapped = 1'b1;
            end
            read_register(STATUS, data);
            check(!wrapped && data[6] && data[15:9] == 7'd0,
                  $sformatf("direction %0d: acquisition %0d, moved %b, STATUS 0x%04h", direction,
                            acquisition_code(), wrapped, data));
            check(trk == (direction ? 8'd0 : 8'd255), $sformatf("tracking code %0d at the rail", trk));
        end
        reset_dut();
        end_case();

        // Clear lock whenever tracking stops, and start its window again
        begin_case("lock_clears_when_disabled");
        write_register(CODES, 16'h2080);
        lock_up();
        write_register(CTRL, 16'h0000);
        @(posedge clk_sys);
        #1 check(!lock, "lock held after the loop was disabled");
        repeat (40) @(posedge clk_sys);
        #1 check(!lock, "lock set while disabled");
        end_case();

        begin_case("lock_clears_under_manual_codes");
        lock_up();
        write_register(CTRL, 16'h0003);
        @(posedge clk_sys);
        #1 check(!lock, "lock held under manual codes");
        repeat (40) @(posedge clk_sys);
        #1 check(!lock, "lock set under manual codes");
        end_case();

        begin_case("lock_clears_in_open_loop");
        lock_up();
        write_register(TRK_OFFSET, 16'd100);
        write_register(CTRL, 16'h0005);
        @(posedge clk_sys);
        #1 check(!lock, "lock held in open loop with TRK_OFFSET 100");
        repeat (40) @(posedge clk_sys);
        #1 check(!lock, "lock set in open loop");
        write_register(TRK_OFFSET, 16'd0);
        end_case();

        begin_case("lock_clears_at_restart");
        begin
            int edges;
            lock_up();
            write_register(CTRL, 16'h0009);
            @(posedge clk_sys);
            #1 check(!lock, "lock held through a restart");
            edges_to_lock(60, edges);
            check(edges == 32, $sformatf("lock back %0d edges after the restart, expected 33", edges + 1));
        end
        end_case();

        // Clear lock on an accepted FCW change only: a small one goes to acquire,
        // a large one to band search
        begin_case("lock_clears_on_fcw_change");
        lock_up();
        write_register(FCW_INT, 16'd10);
        write_register(FCW_FRAC, 16'h0000);
        #1 check(lock, "lock dropped on a write of the same FCW");
        write_register(FCW_INT, 16'd13);
        write_register(FCW_FRAC, 16'h0000);
        #1 check(lock, "lock dropped on a refused FCW");
        write_register(STATUS, 16'h0020);
        write_register(FCW_INT, 16'd11);
        repeat (3) @(posedge clk_sys);
        #1 check(lock, "lock dropped on the integer alone");
        write_register(FCW_FRAC, 16'h0000);
        @(posedge clk_sys);
        #1 check(!lock, "lock held after FCW 10 to 11");
        read_register(STATUS, data);
        check(data[2:0] == SEARCH && !data[3], $sformatf("STATUS 0x%04h after FCW 10 to 11 (50 MHz)", data));
        write_register(CTRL, 16'h0000);
        write_fcw(4'd10, 16'h0000, 1'b1);
        lock_up();
        write_register(FCW_FRAC, 16'h0100);
        @(posedge clk_sys);
        #1 check(!lock, "lock held after an FCW_FRAC change");
        read_register(STATUS, data);
        check(data[2:0] == ACQUIRE && !data[3], $sformatf("STATUS 0x%04h after 0.2 MHz", data));
        write_register(CTRL, 16'h0000);
        write_fcw(4'd10, 16'h0000, 1'b1);
        end_case();

        // Take a change of exactly 0.04 of fref through acquire, and one LSB more
        // through band search, in both directions
        begin_case("fcw_change_path_at_2_mhz");
        for (int k = 0; k < 4; k++) begin
            logic [19:0] target;
            logic [2:0]  wanted;
            target = (k < 2) ? 20'ha0000 + 20'(2621 + k) : 20'ha0000 - 20'(2621 + k - 2);
            wanted = (k % 2) ? SEARCH : ACQUIRE;
            lock_up();
            write_register(FCW_INT, {12'd0, target[19:16]});
            write_register(FCW_FRAC, target[15:0]);
            @(posedge clk_sys);
            #1 read_register(STATUS, data);
            check(data[2:0] == wanted && !lock,
                  $sformatf("FCW 10 to 0x%05h: STATUS 0x%04h, expected state %0d", target, data, wanted));
            write_register(CTRL, 16'h0000);
            write_fcw(4'd10, 16'h0000, 1'b1);
        end
        end_case();

        begin_case("lock_clears_at_reset");
        lock_up();
        #3 rst_n = 1'b0;
        #1 check(!lock, "lock held in reset");
        #20 rst_n = 1'b1;
        repeat (40) @(posedge clk_sys);
        #1 check(!lock, "lock set after reset without a restart");
        end_case();

        // Lose lock on a phase beyond 3/8 cycle, then on a count off by one edge a cycle
        // The count is judged over 16-cycle blocks, so its loss comes 3 to 20
        // edges after the change, and the sticky flag one edge after lock drops.
        begin_case("loss_of_lock_through_top");
        for (int kind = 0; kind < 2; kind++) begin
            int edges;
            write_register(CTRL, 16'h0000);
            write_register(STATUS, 16'hffff);
            lock_up();
            @(posedge fref);
            #5 if (kind == 0)
                source_coarse = 4'b1100;
            else
                source_increment = 6'd11;
            edges = 0;
            while (lock && edges < 40) begin
                @(posedge clk_sys);
                #1 edges++;
            end
            @(posedge clk_sys);
            #1;
            read_register(STATUS, data);
            $display("  %s: lock dropped %0d edges after the change", kind ? "count" : "phase", edges);
            check(!lock && data[4] && data[2:0] == SEARCH,
                  $sformatf("%s: lock %b, STATUS 0x%04h after %0d edges", kind ? "count" : "phase",
                            lock, data, edges));
            check(kind ? (edges >= 3 && edges <= 20) : (edges >= 9 && edges <= 11),
                  $sformatf("%s: lock dropped after %0d edges", kind ? "count" : "phase", edges));
            source_coarse    = 4'b0011;
            source_increment = 6'd10;
            write_register(STATUS, 16'h0010);
            read_register(STATUS, data);
            check(!data[4], "loss flag not cleared");
        end
        write_register(CTRL, 16'h0000);
        end_case();

        // Reset asynchronously during tracking
        begin_case("reset_during_tracking");
        write_register(CODES, 16'h2064);
        start_tracking(16'h2000);
        repeat (5) @(posedge clk_sys);
        #3 rst_n = 1'b0;
        #1 check(trk == 8'd128 && acq_seg == 7'b0001111 && acq_bin == 3'd0 && !lock,
                 $sformatf("codes during reset seg %b bin %0d trk %0d", acq_seg, acq_bin, trk));
        check_known("in reset during tracking");
        #20 rst_n = 1'b1;
        repeat (3) @(posedge clk_sys);
        #1 check_known("after a second reset");
        end_case();

        // Hold the bias bypass for BIAS_WAIT, then search; a DCO whose frequency
        // does not follow the codes fails calibration on its tracking gain
        begin_case("sequence_bias_wait_then_fail_on_gain");
        begin
            int bias_edges;
            int edges;
            source_on        = 1'b1;
            source_increment = 6'd10;
            write_register(BIAS_WAIT, 16'd7);
            write_register(CTRL, 16'h0001);
            bias_edges = 0;
            read_register(STATUS, data);
            check(bias_bypass, "bias bypass low before BIAS_WAIT");
            while (data[2:0] != SEARCH && bias_edges < 20) begin
                @(posedge clk_sys);
                #1 read_register(STATUS, data);
                if (data[2:0] == BIAS) begin
                    bias_edges++;
                    check(bias_bypass, "bias bypass released during BIAS_WAIT");
                end
            end
            check(bias_edges == 7 && !bias_bypass,
                  $sformatf("%0d edges in bias wait, expected 7; bypass %b at the search", bias_edges, bias_bypass));
            wait_state(FAILED, 2000, edges);
            read_register(STATUS, data);
            $display("  failed %0d edges after the search began", edges);
            check(data[2:0] == FAILED && data[7] && !data[3] && !lock,
                  $sformatf("STATUS 0x%04h for a DCO with no tracking gain", data));
            repeat (50) @(posedge clk_sys);
            #1 read_register(STATUS, data);
            check(data[2:0] == FAILED && !lock && !bias_bypass, $sformatf("STATUS 0x%04h 50 edges later", data));
        end
        end_case();

        // Start again on recalibrate and on a new enable
        begin_case("sequence_starts_again");
        write_register(STATUS, 16'h0080);
        read_register(STATUS, data);
        check(!data[7], "calibration flag not cleared");
        write_register(CTRL, 16'h0011);
        @(posedge clk_sys);
        #1 read_register(STATUS, data);
        check(data[2:0] == SEARCH, $sformatf("STATUS 0x%04h after recalibrate", data));
        write_register(CTRL, 16'h0000);
        @(posedge clk_sys);
        #1 read_register(STATUS, data);
        check(data[2:0] == IDLE, $sformatf("STATUS 0x%04h after disable", data));
        write_register(CTRL, 16'h0001);
        @(posedge clk_sys);
        #1 read_register(STATUS, data);
        check(data[2:0] == SEARCH, $sformatf("STATUS 0x%04h after a new enable", data));
        write_register(CTRL, 16'h0009);
        @(posedge clk_sys);
        #1 read_register(STATUS, data);
        check(data[2:0] == TRACK, $sformatf("STATUS 0x%04h after enable with restart", data));
        write_register(CTRL, 16'h0000);
        end_case();

        // Fail calibration when the DCO gives no edges
        begin_case("calibration_fails_without_edges");
        begin
            int edges;
            reset_dut();
            source_increment = 6'd0;
            write_register(BIAS_WAIT, 16'd4);
            write_register(CTRL, 16'h0001);
            wait_state(FAILED, 200, edges);
            read_register(STATUS, data);
            $display("  failed %0d edges after the enable", edges);
            check(data[2:0] == FAILED && data[7] && !lock, $sformatf("STATUS 0x%04h with no DCO edges", data));
            check(edges < 40, $sformatf("no-edge failure took %0d edges", edges));
            source_increment = 6'd10;
            write_register(CTRL, 16'h0000);
            source_on = 1'b0;
        end
        end_case();

        $display("reset unknowns %0d", total_unknowns);
        $display("END");
        $finish;
    end

endmodule
