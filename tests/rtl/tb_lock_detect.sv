`timescale 1ns/1ps

// Lock detector testbench

module tb_lock_detect;

    logic               clk = 1'b0;
    logic               rst_n = 1'b0;
    logic               run = 1'b0;
    logic               clear = 1'b0;
    logic signed [15:0] phi = 16'sd0;
    logic [5:0]         increment = 6'd10;
    logic [3:0]         fcw_int = 4'd10;
    logic [15:0]        fcw_frac = 16'd0;
    logic [13:0]        lock_cfg = 14'h1420;
    logic               lock;

    string case_name;
    int    case_errors;

    ebering_lock_detect dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .run       (run),
        .clear     (clear),
        .phi       (phi),
        .increment (increment),
        .fcw_int   (fcw_int),
        .fcw_frac  (fcw_frac),
        .lock_cfg  (lock_cfg),
        .lock      (lock)
    );

    always #10 clk = ~clk;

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

    // Clear the detector and start it
    task automatic restart_window();
        run   = 1'b0;
        clear = 1'b1;
        @(posedge clk);
        #1 clear = 1'b0;
        run = 1'b1;
    endtask

    // Run one cycle with the given error and count
    task automatic step(input logic signed [15:0] error, input logic [5:0] edges);
        phi       = error;
        increment = edges;
        @(posedge clk);
        #1;
    endtask

    initial begin
        #25 rst_n = 1'b1;
        @(posedge clk);
        #1;

        // Lock after exactly 32 good cycles
        begin_case("lock_after_32_cycles");
        restart_window();
        for (int n = 1; n <= 32; n++) begin
            step(16'sd0, 6'd10);
            if (n < 32)
                check(!lock, $sformatf("lock set after %0d cycles", n));
        end
        check(lock, "lock not set after 32 cycles");
        step(16'sh4000, 6'd3);
        check(lock, "lock dropped on a bad cycle");
        end_case();

        // Try errors just inside and at the 1/16-cycle threshold
        begin_case("lock_threshold");
        restart_window();
        for (int n = 1; n <= 32; n++)
            step((n % 2) ? 16'sd4095 : -16'sd4095, 6'd10);
        check(lock, "lock not set with errors of 4095/65536");
        restart_window();
        for (int n = 1; n <= 32; n++)
            step((n == 16) ? -16'sd4096 : 16'sd0, 6'd10);
        check(!lock, "lock set with one error of -1/16 cycle");
        end_case();

        // Restart the window on one bad phase
        begin_case("lock_one_bad_phase");
        restart_window();
        for (int n = 1; n <= 20; n++)
            step(16'sd0, 6'd10);
        step(16'sd5000, 6'd10);
        for (int n = 1; n <= 32; n++) begin
            check(!lock, $sformatf("lock set %0d cycles after the bad one", n - 1));
            step(16'sd0, 6'd10);
        end
        check(lock, "lock not set 32 cycles after the bad phase");
        end_case();

        // Accept a count off by one
        begin_case("lock_count_off_by_one");
        restart_window();
        for (int n = 1; n <= 32; n++)
            step(16'sd0, (n == 7) ? 6'd11 : 6'd10);
        check(lock, "lock not set with 321 edges against 320");
        restart_window();
        for (int n = 1; n <= 32; n++)
            step(16'sd0, (n == 9) ? 6'd9 : 6'd10);
        check(lock, "lock not set with 319 edges against 320");
        end_case();

        // Refuse a count off by two and a neighbouring harmonic
        begin_case("lock_count_off_by_two");
        restart_window();
        for (int n = 1; n <= 64; n++)
            step(16'sd0, (n % 16 == 3) ? 6'd11 : 6'd10);
        check(!lock, "lock set with 322 edges against 320");
        restart_window();
        for (int n = 1; n <= 64; n++)
            step(16'sd0, (n % 32 == 5) ? 6'd8 : 6'd10);
        check(!lock, "lock set with 318 edges against 320");
        restart_window();
        for (int n = 1; n <= 64; n++)
            step(16'sd0, 6'd11);
        check(!lock, "lock set at the neighbouring harmonic (11 edges a cycle)");
        end_case();

        // Expect 328 edges at FCW 10.25
        begin_case("lock_fractional_fcw");
        fcw_frac = 16'h4000;
        restart_window();
        for (int n = 1; n <= 32; n++)
            step(16'sd0, (n % 4 == 0) ? 6'd11 : 6'd10);
        check(lock, "lock not set with 328 edges at FCW 10.25");
        restart_window();
        for (int n = 1; n <= 32; n++)
            step(16'sd0, 6'd10);
        check(!lock, "lock set with 320 edges at FCW 10.25");
        fcw_frac = 16'd0;
        end_case();

        // Hold lock until a clear
        begin_case("lock_holds_until_clear");
        restart_window();
        for (int n = 1; n <= 32; n++)
            step(16'sd0, 6'd10);
        for (int n = 1; n <= 40; n++)
            step(16'sh6000, 6'd2);
        check(lock, "lock dropped without a clear");
        clear = 1'b1;
        @(posedge clk);
        #1 clear = 1'b0;
        check(!lock, "lock held through a clear");
        end_case();

        // Take a 16-cycle window from LOCK_CFG
        begin_case("lock_window_setting");
        lock_cfg = 14'h1410;
        restart_window();
        for (int n = 1; n <= 16; n++) begin
            check(!lock, $sformatf("lock set after %0d cycles of 16", n - 1));
            step(16'sd0, 6'd10);
        end
        check(lock, "lock not set after a 16-cycle window");
        lock_cfg = 14'h1420;
        end_case();

        $display("END");
        $finish;
    end

endmodule
