`timescale 1ns/1ps

// Loop filter testbench

module tb_loop_filter;

    logic               clk = 1'b0;
    logic               rst_n = 1'b0;
    logic [15:0]        alpha;
    logic [15:0]        beta;
    logic [15:0]        gain;
    logic signed [15:0] trk_offset = 16'sd0;
    logic               hold = 1'b1;
    logic               open_loop = 1'b0;
    logic               preload = 1'b0;
    logic [7:0]         preload_code = 8'd0;
    logic signed [8:0]  shift = 9'sd0;
    logic signed [15:0] phi = 16'sd0;
    logic [7:0]         trk_next;
    logic               rail;
    logic [27:0]        integrator;
    logic [7:0]         trk = 8'd0;
    logic [7:0]         preset_next;
    logic               preset_rail;
    logic [27:0]        preset_integrator;

    string case_name;
    int    case_errors;

    ebering_loop_filter dut (
        .clk          (clk),
        .rst_n        (rst_n),
        .alpha        (alpha),
        .beta         (beta),
        .gain         (gain),
        .trk_offset   (trk_offset),
        .hold         (hold),
        .open_loop    (open_loop),
        .preload      (preload),
        .preload_code (preload_code),
        .shift        (shift),
        .phi          (phi),
        .trk_next     (trk_next),
        .rail         (rail),
        .integrator   (integrator)
    );

    // Second instance with another power-up tracking code
    ebering_loop_filter #(
        .RESET_TRK (8'd77)
    ) preset (
        .clk          (clk),
        .rst_n        (rst_n),
        .alpha        (alpha),
        .beta         (beta),
        .gain         (gain),
        .trk_offset   (trk_offset),
        .hold         (1'b1),
        .open_loop    (1'b0),
        .preload      (1'b0),
        .preload_code (8'd0),
        .shift        (9'sd0),
        .phi          (16'sd0),
        .trk_next     (preset_next),
        .rail         (preset_rail),
        .integrator   (preset_integrator)
    );

    always #10 clk = ~clk;

    // Register the code as the top level does
    always @(posedge clk) trk <= trk_next;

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

    function automatic logic [27:0] fixed_code(input real value);
        return 28'($rtoi(value * 1048576.0));
    endfunction

    function automatic logic [7:0] rounded(input real value);
        return 8'($rtoi($floor(value + 0.5)));
    endfunction

    function automatic real integrator_code();
        return real'(integrator) / 1048576.0;
    endfunction

    // Check both paths against the design gains for a tracking gain in kHz per LSB
    // The proportional code is checked to its rounding and the integral slope
    // over 1000 cycles to 0.2 %. Both errors sit on the 2^-11 grid that reaches
    // the multipliers.
    task automatic check_loop_gain(input real khz);
        real ratio;
        real proportional;
        real integral;
        real ideal;
        real slope;
        int  jump;
        ratio        = 50.0e6 / (khz * 1.0e3);
        proportional = 9830.0 / 65536.0 * ratio;
        integral     = 197.0 / 65536.0 * ratio;
        alpha = 16'd9830;
        beta  = 16'd197;
        gain  = 16'($rtoi(ratio * 32.0 + 0.5));
        $display("  %0.0f kHz per LSB: GAIN %0d, %0.3f and %0.4f LSB a cycle of error",
                 khz, gain, proportional, integral);
        @(posedge clk);
        #1 start(8'd64, 16'sd29472);
        ideal = 64.0 + proportional * 29472.0 / 65536.0;
        jump  = int'(trk) - 64;
        check($abs(real'(trk) - ideal) <= 0.5,
              $sformatf("%0.0f kHz: jump to %0d, expected %0.2f", khz, trk, ideal));
        phi = 16'sd128;
        repeat (1000) @(posedge clk);
        #1 slope = (integrator_code() - 64.0 - integral * 29472.0 / 65536.0) / 1000.0;
        ideal = integral * 128.0 / 65536.0;
        check($abs(slope / ideal - 1.0) < 0.002,
              $sformatf("%0.0f kHz: slope %g LSB a cycle, expected %g", khz, slope, ideal));
        $display("  jump %0d LSB for 0.45 cycle, integral slope %0.4f of the design", jump, slope / ideal);
    endtask

    // Preload the integrator and run closed loop from the next edge
    task automatic start(input logic [7:0] code, input logic signed [15:0] error);
        preload_code = code;
        phi          = error;
        preload      = 1'b1;
        hold         = 1'b0;
        @(posedge clk);
        #1 preload   = 1'b0;
    endtask

    initial begin
        // Use exact gains (alpha 1/4, beta 1/64, GAIN 64, so 16 and 1 LSB a cycle)
        alpha = 16'd16384;
        beta  = 16'd1024;
        gain  = 16'd2048;
        #5 rst_n = 1'b1;
        #1 rst_n = 1'b0;
        #1;

        // Reset the integrator to the power-up tracking code
        begin_case("filter_reset_code");
        check(integrator == fixed_code(128.0) && preset_integrator == fixed_code(77.0),
              $sformatf("integrators %f and %f in reset, expected 128 and 77",
                        integrator_code(), real'(preset_integrator) / 1048576.0));
        #12 rst_n = 1'b1;
        repeat (2) @(posedge clk);
        #1 check(integrator == fixed_code(128.0) && preset_integrator == fixed_code(77.0)
                 && preset_next == 8'd77,
                 $sformatf("integrators %f and %f held, preset code %0d",
                           integrator_code(), real'(preset_integrator) / 1048576.0, preset_next));
        end_case();

        // Step the error and follow the jump and the slope
        begin_case("filter_step_response");
        start(8'd100, 16'sh2000);
        check(trk == 8'd102, $sformatf("jump to %0d, expected 102", trk));
        check(integrator == fixed_code(100.125),
              $sformatf("integrator %f after one cycle, expected 100.125", integrator_code()));
        for (int n = 1; n <= 16; n++) begin
            @(posedge clk);
            #1 check(trk == rounded(102.0 + 0.125 * n),
                     $sformatf("cycle %0d: code %0d, expected %0d", n, trk,
                               rounded(102.0 + 0.125 * n)));
            check(integrator == fixed_code((100.125 + 0.125 * n)),
                  $sformatf("cycle %0d: integrator %f", n, integrator_code()));
        end
        end_case();

        // Flip the sign of the error
        begin_case("filter_sign_flip");
        phi = -16'sh2000;
        @(posedge clk);
        #1 check(trk == 8'd100, $sformatf("code after flip %0d, expected 100 (102.125 - 2)", trk));
        check(integrator == fixed_code(102.0),
              $sformatf("integrator %f after flip, expected 102.0", integrator_code()));
        repeat (8) @(posedge clk);
        #1 check(trk == 8'd99, $sformatf("code %0d after 9 cycles, expected 99", trk));
        check(integrator == fixed_code(101.0),
              $sformatf("integrator %f after 9 cycles, expected 101.0", integrator_code()));
        end_case();

        // Repeat with the reset gains (alpha 0.15, beta 0.003, GAIN 625)
        begin_case("filter_default_gains");
        alpha = 16'd9830;
        beta  = 16'd197;
        gain  = 16'd20000;
        @(posedge clk);
        #1 start(8'd100, 16'sd2048);
        check(trk == 8'd103, $sformatf("jump to %0d, expected 103 (100 + 0.15 x 625 / 32)", trk));
        phi = 16'sd128;
        repeat (1000) @(posedge clk);
        #1 begin
            real slope;
            real ideal;
            slope = (integrator_code() - 100.0 - 2048.0 / 65536.0 * 197.0 / 65536.0 * 625.0) / 1000.0;
            ideal = 197.0 / 65536.0 * 625.0 * 128.0 / 65536.0;
            check(slope > 0.995 * ideal && slope < 1.005 * ideal,
                  $sformatf("slope %g LSB per cycle for 1/512 cycle, expected %g", slope, ideal));
        end
        end_case();

        // Scale by GAIN at both ends of the calibration range
        begin_case("filter_gain_40_khz");
        check_loop_gain(40.0);
        end_case();

        begin_case("filter_gain_160_khz");
        check_loop_gain(160.0);
        end_case();

        // Saturate at the upper rail without wrap
        begin_case("filter_rail_high");
        start(8'd250, 16'sh4000);
        begin
            bit wrapped;
            bit flagged;
            wrapped = 1'b0;
            flagged = 1'b1;
            for (int n = 0; n < 400; n++) begin
                if (trk < 8'd250) wrapped = 1'b1;
                if (!rail) flagged = 1'b0;
                @(posedge clk);
                #1;
            end
            check(!wrapped, "code wrapped below 250");
            check(flagged, "rail flag not held at the upper rail");
            check(trk == 8'd255, $sformatf("code %0d, expected 255", trk));
            check(integrator == 28'hfffffff, $sformatf("integrator %f not clamped", integrator_code()));
        end
        trk_offset = 16'sd300;
        phi = 16'sd0;
        start(8'd0, 16'sd0);
        check(trk == 8'd255 && rail, $sformatf("offset +300 gives %0d", trk));
        trk_offset = 16'sd0;
        end_case();

        // Saturate at the lower rail without wrap
        begin_case("filter_rail_low");
        start(8'd5, -16'sh4000);
        begin
            bit wrapped;
            bit flagged;
            wrapped = 1'b0;
            flagged = 1'b1;
            for (int n = 0; n < 400; n++) begin
                if (trk > 8'd5) wrapped = 1'b1;
                if (!rail) flagged = 1'b0;
                @(posedge clk);
                #1;
            end
            check(!wrapped, "code wrapped above 5");
            check(flagged, "rail flag not held at the lower rail");
            check(trk == 8'd0, $sformatf("code %0d, expected 0", trk));
            check(integrator == 28'd0, $sformatf("integrator %f not clamped", integrator_code()));
        end
        trk_offset = -16'sd300;
        phi = 16'sd0;
        start(8'd255, 16'sd0);
        check(trk == 8'd0 && rail, $sformatf("offset -300 gives %0d", trk));
        trk_offset = 16'sd0;
        start(8'd128, 16'sd0);
        check(!rail, "rail flag set at mid scale");
        end_case();

        // Hold the integrator in open loop
        begin_case("filter_open_loop");
        alpha = 16'd16384;
        beta  = 16'd1024;
        gain  = 16'd2048;
        @(posedge clk);
        #1 trk_offset = 16'sd10;
        open_loop    = 1'b1;
        hold         = 1'b1;
        preload_code = 8'd60;
        phi          = 16'sh2000;
        preload      = 1'b1;
        @(posedge clk);
        #1 preload   = 1'b0;
        repeat (5) @(posedge clk);
        #1 check(trk == 8'd70, $sformatf("open-loop code %0d, expected 70", trk));
        check(integrator == fixed_code(60.0), $sformatf("integrator %f moved", integrator_code()));
        open_loop  = 1'b0;
        trk_offset = 16'sd0;
        end_case();


        // Move the integrator and code by a recentring shift, held or running
        begin_case("filter_recentring_shift");
        alpha = 16'd16384;
        beta  = 16'd1024;
        gain  = 16'd2048;
        start(8'd200, 16'sd0);
        shift = -9'sd160;
        @(posedge clk);
        #1 shift = 9'sd0;
        check(integrator == fixed_code(40.0) && trk == 8'd40,
              $sformatf("shift -160 from 200: integrator %f, code %0d", integrator_code(), trk));
        phi   = 16'sh2000;
        shift = 9'sd100;
        @(posedge clk);
        #1 shift = 9'sd0;
        phi = 16'sd0;
        check(integrator == fixed_code(140.125) && trk == 8'd142,
              $sformatf("shift +100 with 1/8 cycle: integrator %f, code %0d, expected 140.125 and 142",
                        integrator_code(), trk));
        hold  = 1'b1;
        shift = -9'sd12;
        @(posedge clk);
        #1 shift = 9'sd0;
        check(integrator == fixed_code(128.125), $sformatf("shift -12 in hold: integrator %f", integrator_code()));
        hold  = 1'b0;
        shift = -9'sd200;
        @(posedge clk);
        #1 shift = 9'sd0;
        check(integrator == 28'd0 && trk == 8'd0,
              $sformatf("shift -200 from 128: integrator %f, code %0d, expected a clamp at 0",
                        integrator_code(), trk));
        start(8'd250, 16'sd0);
        shift = 9'sd200;
        @(posedge clk);
        #1 shift = 9'sd0;
        check(integrator == 28'hfffffff && trk == 8'd255,
              $sformatf("shift +200 from 250: integrator %f, code %0d, expected a clamp at the top",
                        integrator_code(), trk));
        end_case();

        // Truncate the error to 2^-11 cycle before the multipliers
        // With beta 1/64 and GAIN 64 the integrator moves by the error in cycles.
        begin_case("filter_phase_truncation");
        begin
            logic signed [15:0] errors [6];
            int                 expected [6];
            errors   = '{16'sd31, 16'sd32, 16'sd63, -16'sd1, -16'sd32, -16'sd33};
            expected = '{0, 512, 512, -512, -512, -1024};
            for (int k = 0; k < 6; k++) begin
                start(8'd100, 16'sd0);
                phi = errors[k];
                @(posedge clk);
                #1 check(integrator == 28'(int'(fixed_code(100.0)) + expected[k]),
                         $sformatf("error %0d: integrator moved by %0d, expected %0d", errors[k],
                                   int'(integrator) - int'(fixed_code(100.0)), expected[k]));
            end
            phi = 16'sd0;
        end
        end_case();

        $display("END");
        $finish;
    end

endmodule
