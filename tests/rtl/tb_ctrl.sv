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
    localparam logic [3:0] RATIO        = 4'd11;
    localparam logic [3:0] NORM         = 4'd12;
    localparam logic [3:0] PHASE_ERROR  = 4'd13;
    localparam logic [3:0] PHASE_OFFSET = 4'd14;
    localparam logic [3:0] TDC_TABLE    = 4'd15;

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
        .lock      (lock)
    );

    // Second instance with power-up codes away from the defaults
    logic [15:0] preset_rdata;
    logic [6:0]  preset_seg;
    logic [2:0]  preset_bin;
    logic [6:0]  preset_trk_seg;
    logic [4:0]  preset_trk_bin;
    logic [7:0]  preset_trk;
    logic        preset_lock;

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
        .lock      (preset_lock)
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

    // Write FCW_INT or FCW_FRAC and check the result and the refusal flag
    task automatic write_fcw(input logic [3:0] address, input logic [15:0] value,
                             input bit accepted);
        logic [15:0] old_value;
        logic [15:0] new_value;
        logic [15:0] status;
        read_register(address, old_value);
        write_register(address, value);
        read_register(address, new_value);
        read_register(STATUS, status);
        if (accepted)
            check(new_value == value && !status[5],
                  $sformatf("write of 0x%04h to %0d refused: reads 0x%04h, flag %b",
                            value, address, new_value, status[5]));
        else
            check(new_value == old_value && status[5],
                  $sformatf("write of 0x%04h to %0d accepted: reads 0x%04h, flag %b",
                            value, address, new_value, status[5]));
        write_register(STATUS, 16'h0020);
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
        expect_register(GAIN,         16'd20000, "GAIN");
        expect_register(RATIO,        16'h0000, "RATIO");
        expect_register(NORM,         16'd7340, "NORM");
        expect_register(PHASE_ERROR,  16'h0000, "PHASE_ERROR");
        expect_register(PHASE_OFFSET, 16'h0000, "PHASE_OFFSET");
        expect_register(TDC_TABLE,    16'h0047, "TDC_TABLE");
        check(dut.widths === {8{8'd71}}, $sformatf("interval widths 0x%016h after reset", dut.widths));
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
        write_register(GAIN, 16'd12345);
        expect_register(GAIN, 16'd12345, "GAIN");
        write_register(RATIO, 16'd200);
        expect_register(RATIO, 16'h0000, "RATIO");
        write_register(NORM, 16'd8000);
        expect_register(NORM, 16'd8000, "NORM");
        write_register(PHASE_OFFSET, 16'hc000);
        expect_register(PHASE_OFFSET, 16'hc000, "PHASE_OFFSET");
        write_register(CODES, 16'h3a5c);
        @(posedge clk_sys);
        #1 expect_register(CODES, 16'h3a5c, "CODES live");
        write_register(CTRL, 16'h0008);
        expect_register(CTRL, 16'h0008, "CTRL just after a restart");
        @(posedge clk_sys);
        #1 expect_register(CTRL, 16'h0000, "CTRL one cycle after a restart");
        check(trk == 8'h5c, $sformatf("restart while disabled moved trk to %0d", trk));
        reset_dut();
        expect_register(FCW_FRAC, 16'h0000, "FCW_FRAC after reset");
        end_case();

        // Write each interval width and read it back with its index
        // Bits 12 to 8 are set in every write and must read as zero.
        begin_case("tdc_table_write_read");
        for (int k = 0; k < 8; k++) begin
            write_register(TDC_TABLE, {3'(k), 5'h1f, TABLE_WIDTHS[8 * k +: 8]});
            expect_register(TDC_TABLE, {3'(k), 5'd0, TABLE_WIDTHS[8 * k +: 8]}, $sformatf("TDC_TABLE entry %0d", k));
        end
        check(dut.widths === TABLE_WIDTHS,
              $sformatf("interval widths 0x%016h after eight writes", dut.widths));
        write_register(TDC_TABLE, 16'h40ff);
        expect_register(TDC_TABLE, 16'h40ff, "TDC_TABLE entry 2 rewritten");
        check(dut.widths[23:16] == 8'hff && dut.widths[15:8] == TABLE_WIDTHS[15:8]
              && dut.widths[31:24] == TABLE_WIDTHS[31:24], "rewriting entry 2 moved its neighbours");
        reset_dut();
        expect_register(TDC_TABLE, 16'h0047, "TDC_TABLE after reset");
        check(dut.widths === {8{8'd71}}, $sformatf("interval widths 0x%016h after reset", dut.widths));
        end_case();

        // Decode through the top with the written table
        // The source sits 3 steps into interval 2: with NORM 8192 and widths
        // summing to 64 steps that is (16 + 3) 1024, against 16384 + 3 917.5
        // with the reset table and NORM.
        begin_case("tdc_table_decode_through_top");
        source_on = 1'b1;
        repeat (10) @(posedge clk_sys);
        #1 check(dut.theta == 16'd19136, $sformatf("reset table: theta %0d, expected 19136", dut.theta));
        for (int k = 0; k < 8; k++)
            write_register(TDC_TABLE, {3'(k), 5'd0, TABLE_WIDTHS[8 * k +: 8]});
        write_register(NORM, 16'd8192);
        repeat (9) @(posedge clk_sys);
        #1 check(dut.theta == 16'd19456, $sformatf("written table: theta %0d, expected 19456", dut.theta));
        write_register(TDC_TABLE, {3'd1, 5'd0, 8'd96});
        write_register(TDC_TABLE, {3'd3, 5'd0, 8'd80});
        repeat (9) @(posedge clk_sys);
        #1 check(dut.theta == 16'd21504, $sformatf("intervals 1 and 3 swapped: theta %0d, expected 21504",
                                                   dut.theta));
        source_on = 1'b0;
        reset_dut();
        end_case();

        // Refuse FCW outside 8 to 12
        begin_case("register_fcw_refused");
        for (int value = 0; value < 20; value++) begin
            write_register(FCW_INT, 16'(value));
            read_register(FCW_INT, data);
            if (value >= 8 && value <= 12)
                check(data == 16'(value), $sformatf("FCW %0d not accepted", value));
            else
                check(data == 16'd12 || (value < 8 && data == 16'd10),
                      $sformatf("FCW %0d changed the register to %0d", value, data));
            read_register(STATUS, data);
            check(data[5] == (value < 8 || value > 12),
                  $sformatf("FCW %0d gives refusal flag %b", value, data[5]));
            write_register(STATUS, 16'h0020);
            read_register(STATUS, data);
            check(!data[5], "refusal flag not cleared by a write of one");
        end
        write_register(FCW_INT, 16'h100a);
        expect_register(FCW_INT, 16'd12, "FCW_INT after 0x100a");
        read_register(STATUS, data);
        check(data[5], "FCW 0x100a not flagged");
        write_register(FCW_INT, 16'd10);
        write_register(STATUS, 16'hffff);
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
        check(data[3] && data[2:0] == 3'd1, $sformatf("STATUS 0x%04h in lock", data));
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

        // Drive manual codes while the phase detector runs
        begin_case("manual_codes_while_enabled");
        write_register(CODES, 16'h1111);
        write_register(CTRL, 16'h0003);
        @(posedge clk_sys);
        #1 check(trk == 8'h11 && acquisition_code() == 17,
                 $sformatf("manual codes trk %0d acq %0d", trk, acquisition_code()));
        read_register(STATUS, data);
        check(data[2:0] == 3'd1, "state not tracking with manual codes");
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
        check(data[6], "rail flag not set");
        write_register(TRK_OFFSET, 16'd0);
        write_register(STATUS, 16'h0040);
        read_register(STATUS, data);
        check(!data[6], "rail flag not cleared");
        source_coarse = 4'b0101;
        repeat (3) @(posedge clk_sys);
        source_coarse = 4'b0011;
        repeat (3) @(posedge clk_sys);
        #1 read_register(STATUS, data);
        check(data[7] && !data[8], $sformatf("bubble flags 0x%04h", data));
        source_fine = 20'h00000;
        repeat (3) @(posedge clk_sys);
        source_fine = 20'hffff8;
        repeat (3) @(posedge clk_sys);
        #1 read_register(STATUS, data);
        check(data[8], $sformatf("saturation flag 0x%04h", data));
        write_register(STATUS, 16'h0180);
        read_register(STATUS, data);
        check(data[8:7] == 2'b00, $sformatf("TDC flags not cleared 0x%04h", data));
        end_case();

        // Check the loop gain at both ends of GAIN's range through the registers
        // The restart jump is 0.25 cycle times alpha 0.15 times GAIN / 32.
        begin_case("gain_range_ends_through_top");
        write_register(CTRL, 16'h0000);
        write_register(STATUS, 16'hffff);
        write_register(TRK_OFFSET, 16'd0);
        write_register(CODES, 16'h2064);
        write_register(GAIN, 16'd40000);
        expect_register(GAIN, 16'd40000, "GAIN for 40 kHz per LSB");
        start_tracking(16'h4000);
        @(posedge clk_sys);
        #1 check(trk == 8'd147, $sformatf("40 kHz per LSB: trk %0d, expected 147 (100 + 46.87)", trk));
        write_register(CTRL, 16'h0000);
        write_register(GAIN, 16'd10000);
        expect_register(GAIN, 16'd10000, "GAIN for 160 kHz per LSB");
        start_tracking(16'h4000);
        @(posedge clk_sys);
        #1 check(trk == 8'd112, $sformatf("160 kHz per LSB: trk %0d, expected 112 (100 + 11.72)", trk));
        write_register(CTRL, 16'h0000);
        write_register(GAIN, 16'd20000);
        write_register(CODES, 16'h2080);
        end_case();

        // Refuse an FCW whose fraction takes it past 12
        begin_case("fcw_twelve_with_fraction_refused");
        write_register(STATUS, 16'hffff);
        write_fcw(FCW_INT, 16'd11, 1'b1);
        write_fcw(FCW_FRAC, 16'h8000, 1'b1);
        write_fcw(FCW_INT, 16'd12, 1'b0);
        expect_register(FCW_FRAC, 16'h8000, "FCW_FRAC after the refusal");
        write_fcw(FCW_FRAC, 16'h0001, 1'b1);
        write_fcw(FCW_INT, 16'd12, 1'b0);
        end_case();

        begin_case("fcw_eleven_with_fraction_accepted");
        write_fcw(FCW_INT, 16'd11, 1'b1);
        write_fcw(FCW_FRAC, 16'hffff, 1'b1);
        write_fcw(FCW_FRAC, 16'h8000, 1'b1);
        write_fcw(FCW_INT, 16'd8, 1'b1);
        write_fcw(FCW_INT, 16'd7, 1'b0);
        write_fcw(FCW_INT, 16'd11, 1'b1);
        expect_register(FCW_FRAC, 16'h8000, "FCW_FRAC after the integer writes");
        end_case();

        begin_case("fcw_fraction_at_twelve_refused");
        write_fcw(FCW_FRAC, 16'h0000, 1'b1);
        write_fcw(FCW_INT, 16'd12, 1'b1);
        write_fcw(FCW_FRAC, 16'h0001, 1'b0);
        write_fcw(FCW_FRAC, 16'h8000, 1'b0);
        write_fcw(FCW_FRAC, 16'h0000, 1'b1);
        expect_register(FCW_INT, 16'd12, "FCW_INT after the refusals");
        write_fcw(FCW_INT, 16'd10, 1'b1);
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

        begin_case("lock_clears_on_fcw_change");
        begin
            int edges;
            lock_up();
            write_register(FCW_INT, 16'd10);
            write_register(FCW_FRAC, 16'h0000);
            #1 check(lock, "lock dropped on a write of the same FCW");
            write_register(FCW_INT, 16'd13);
            #1 check(lock, "lock dropped on a refused FCW");
            write_register(STATUS, 16'h0020);
            write_register(FCW_INT, 16'd11);
            source_increment = 6'd11;
            @(posedge clk_sys);
            #1 check(!lock, "lock held after FCW 10 to 11");
            edges_to_lock(60, edges);
            $display("  lock back %0d edges after FCW 10 to 11", edges + 1);
            check(edges == 32, $sformatf("lock back %0d edges after FCW 10 to 11, expected 33", edges + 1));
            write_register(FCW_FRAC, 16'h0100);
            @(posedge clk_sys);
            #1 check(!lock, "lock held after an FCW_FRAC change");
            write_register(FCW_FRAC, 16'h0000);
            write_register(FCW_INT, 16'd10);
            source_increment = 6'd10;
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

        $display("reset unknowns %0d", total_unknowns);
        $display("END");
        $finish;
    end

endmodule
