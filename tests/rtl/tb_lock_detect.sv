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
    logic               loss;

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
        .lock      (lock),
        .loss      (loss)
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

    // Start a window and lock on 32 good cycles
    task automatic lock_up();
        restart_window();
        for (int n = 1; n <= 32; n++)
            step(16'sd0, 6'd10 + 6'(fcw_frac != 16'd0 && n % 4 == 0));
        check(lock, "no lock before the test");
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

        // Hold lock at exactly 3/8 cycle until a clear
        begin_case("lock_holds_until_clear");
        restart_window();
        for (int n = 1; n <= 32; n++)
            step(16'sd0, 6'd10);
        for (int n = 1; n <= 40; n++) begin
            step((n % 2) ? 16'sh6000 : -16'sh6000, 6'd10);
            if (loss) check(1'b0, $sformatf("loss of lock at 3/8 cycle, cycle %0d", n));
        end
        check(lock, "lock dropped without a clear");
        clear = 1'b1;
        @(posedge clk);
        #1 clear = 1'b0;
        check(!lock, "lock held through a clear");
        end_case();

        // Lose lock after 8 cycles beyond 3/8 cycle, either sign
        begin_case("loss_by_phase");
        for (int sign = 0; sign < 2; sign++) begin
            logic signed [15:0] slip;
            slip = sign ? -16'sh6001 : 16'sh6001;
            lock_up();
            for (int n = 1; n <= 7; n++)
                step(slip, 6'd10);
            check(lock && !loss, $sformatf("error %0d for 7 cycles: lock %b loss %b", slip, lock, loss));
            step(slip, 6'd10);
            check(loss, $sformatf("no loss of lock after 8 cycles at %0d", slip));
            step(slip, 6'd10);
            check(!lock && !loss, $sformatf("after the loss: lock %b, loss %b", lock, loss));
        end

        // Slips spread out: 4 in every 16 cycles is 8 in any window of 32, and
        // one in every 8 cycles is only 4
        lock_up();
        begin
            bit lost;
            lost = 1'b0;
            for (int n = 0; n < 96; n++) begin
                step((n % 8 == 0) ? 16'sh6001 : 16'sd0, 6'd10);
                if (loss) lost = 1'b1;
            end
            check(!lost && lock, $sformatf("a slip every 8 cycles: loss %b lock %b", lost, lock));
            lost = 1'b0;
            for (int n = 0; n < 64 && !lost; n++) begin
                step((n % 4 == 0) ? -16'sh6001 : 16'sd0, 6'd10);
                if (loss) lost = 1'b1;
            end
            check(lost, "no loss of lock with a slip every 4 cycles");
        end
        lock_up();
        for (int n = 1; n <= 8; n++)
            step(16'sh8000, 6'd10);
        check(loss, "no loss of lock after 8 cycles at half a cycle");
        step(16'sd0, 6'd10);
        check(!lock, "lock held after 8 cycles at half a cycle");
        end_case();

        // Lose lock on a count more than two edges off over 16 cycles
        // lock_up leaves the 16-cycle count aligned with its window.
        begin_case("loss_by_count");
        for (int extra = -3; extra <= 3; extra++) begin
            bit early;
            lock_up();
            early = 1'b0;
            for (int n = 1; n <= 16; n++) begin
                step(16'sd0, (n <= (extra < 0 ? -extra : extra)) ? 6'(10 + (extra < 0 ? -1 : 1)) : 6'd10);
                if (n < 16 && loss) early = 1'b1;
            end
            check(!early, $sformatf("%0d edges: loss before the 16 cycles ended", extra));
            if (extra == 3 || extra == -3)
                check(loss, $sformatf("no loss of lock with %0d edges over 16 cycles", extra));
            else
                check(!loss && lock, $sformatf("%0d edges over 16 cycles: loss %b lock %b", extra, loss, lock));
            step(16'sd0, 6'd10);
            check(lock == !(extra == 3 || extra == -3),
                  $sformatf("%0d edges over 16 cycles: lock %b after the check", extra, lock));
        end
        end_case();

        // Count against a fractional FCW: 164 edges over 16 cycles at 10.25
        begin_case("loss_by_count_fractional");
        fcw_frac = 16'h4000;
        for (int extra = 2; extra <= 3; extra++) begin
            lock_up();
            for (int n = 1; n <= 16; n++)
                step(16'sd0, 6'(((n % 4 == 0) ? 11 : 10) + ((n <= extra) ? 1 : 0)));
            check(loss == (extra == 3), $sformatf("%0d edges over 164: loss %b", 164 + extra, loss));
        end
        fcw_frac = 16'd0;
        end_case();

        // Catch a neighbouring harmonic without lock, and stay quiet when stopped
        begin_case("loss_at_harmonic_without_lock");
        restart_window();
        for (int n = 1; n <= 15; n++)
            step(16'sd0, 6'd11);
        check(!loss && !lock, "loss or lock before 16 cycles at 11 edges a cycle");
        step(16'sd0, 6'd11);
        check(loss, "no loss with 176 edges against 160");
        run = 1'b0;
        step(16'sd0, 6'd10);
        for (int n = 1; n <= 20; n++)
            step(16'sh7000, 6'd11);
        check(!loss && !lock, "loss or lock while stopped");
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
