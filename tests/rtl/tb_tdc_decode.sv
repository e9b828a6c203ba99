`timescale 1ns/1ps

// TDC decoder testbench

module tb_tdc_decode;

    logic        clk = 1'b0;
    logic        rst_n;
    logic [3:0]  coarse;
    logic [19:0] fine;
    logic [15:0] norm;
    logic [63:0] widths;
    logic [15:0] theta;
    logic        bubble;
    logic        saturated;

    string case_name;
    int    case_errors;

    // Equal widths of 8.875 steps, as after reset
    localparam logic [63:0] EQUAL = {8{8'd71}};

    // Widths of 6 to 12 steps summing to 64, so NORM 8192 agrees and one
    // step is 128 in theta. The swapped table exchanges intervals 1 and 3.
    localparam logic [63:0] UNEQUAL         = {8'd48, 8'd48, 8'd72, 8'd64, 8'd96, 8'd56, 8'd80, 8'd48};
    localparam logic [63:0] UNEQUAL_SWAPPED = {8'd48, 8'd48, 8'd72, 8'd64, 8'd80, 8'd56, 8'd96, 8'd48};
    int unequal_starts [9] = '{0, 48, 128, 184, 280, 344, 416, 464, 512};

    // Widths around 8.875 steps with the reset NORM, which does not agree
    // with their sum of 568. Start k is 8192 k + (8 S(k) - 568 k) 7340 / 512.
    localparam logic [63:0] UNEVEN        = {8'd68, 8'd71, 8'd55, 8'd90, 8'd71, 8'd82, 8'd60, 8'd71};
    int uneven_starts [8] = '{0, 8192, 15122, 24576, 32768, 43139, 49496, 57688};

    // Coarse leads of 1, 4.375 and 5.5 steps, all under the shortest interval
    int leads [3] = '{8, 35, 44};

    ebering_tdc_decode dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .coarse    (coarse),
        .fine      (fine),
        .norm      (norm),
        .widths    (widths),
        .theta     (theta),
        .bubble    (bubble),
        .saturated (saturated)
    );

    // A second decoder whose power-up table is the uneven one
    logic [15:0] power_up_theta;
    logic        power_up_bubble;
    logic        power_up_saturated;

    ebering_tdc_decode #(
        .RESET_NORM   (16'd7340),
        .RESET_WIDTHS (UNEVEN)
    ) power_up (
        .clk       (clk),
        .rst_n     (rst_n),
        .coarse    (coarse),
        .fine      (fine),
        .norm      (16'd7340),
        .widths    (UNEVEN),
        .theta     (power_up_theta),
        .bubble    (power_up_bubble),
        .saturated (power_up_saturated)
    );

    always #10 clk = ~clk;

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

    // Give a bubble word and the tap it must read as
    function automatic logic [3:0] bubble_word(input int index);
        case (index)
            0: return 4'b0010;
            1: return 4'b0101;
            2: return 4'b1011;
            3: return 4'b0110;
            4: return 4'b1101;
            5: return 4'b1010;
            6: return 4'b0100;
            default: return 4'b1001;
        endcase
    endfunction

    function automatic int bubble_tap(input int index);
        return (index + 1) % 8;
    endfunction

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

    // Build a fine word
    // E holds its level for the first steps and toggles every interval after.
    function automatic logic [19:0] fine_word(input logic level, input int first, input int interval);
        logic [19:0] word;
        for (int j = 0; j < 20; j++)
            word[j] = level ^ ((j >= first) ? 1'b1 : 1'b0) ^ ((j >= first + interval) ? 1'b1 : 1'b0);
        return word;
    endfunction

    // Compute the expected phase for equal taps in 2^-16 cycle
    function automatic logic [15:0] expected_theta(input int tap, input int steps, input int scale);
        longint sum;
        sum = (longint'(tap) * 65536 + longint'(steps) * scale) / 8;
        return 16'(sum);
    endfunction

    // Compute the expected phase on the unequal table
    function automatic logic [15:0] unequal_theta(input int interval, input int steps);
        return 16'((unequal_starts[interval] + 8 * steps) * 128);
    endfunction

    function automatic int unequal_width(input int interval);
        return (unequal_starts[interval + 1] - unequal_starts[interval]) / 8;
    endfunction

    // Load a table and NORM and wait for every start to refresh
    task automatic load(input logic [63:0] table_widths, input logic [15:0] scale);
        widths = table_widths;
        norm   = scale;
        repeat (9) @(posedge clk);
        #1;
    endtask

    task automatic apply(input logic [3:0] state, input logic [19:0] word);
        coarse = state;
        fine   = word;
        #1;
    endtask

    // Give the tap that E or the coarse samplers show at a time on the unequal table
    // Times are in eighths of a step, and the coarse samplers see each
    // transition a lead earlier than E. Counting from two cycles back keeps
    // the result positive and 16 above the tap index.
    function automatic int tap_at(input int time_q3, input int lead_q3);
        int count;
        count = -1;
        for (int cycle = -2; cycle <= 1; cycle++)
            for (int k = 0; k < 8; k++)
                if (unequal_starts[k] + 512 * cycle - lead_q3 < time_q3)
                    count++;
        return count;
    endfunction

    function automatic int last_transition(input int time_q3);
        int latest;
        latest = -100000;
        for (int cycle = -2; cycle <= 1; cycle++)
            for (int k = 0; k < 8; k++)
                if (unequal_starts[k] + 512 * cycle < time_q3)
                    latest = unequal_starts[k] + 512 * cycle > latest
                           ? unequal_starts[k] + 512 * cycle : latest;
        return latest;
    endfunction

    // Sample the ring and vernier at one reference time and check the decode
    // The vernier's flop j sees E j steps before the reference edge.
    task automatic sample_and_check(input int time_q3, input int lead_q3, inout int errors);
        int          interval;
        int          steps;
        logic [19:0] word;
        logic [15:0] expected;
        for (int j = 0; j < 20; j++)
            word[j] = 1'(tap_at(time_q3 - 8 * j, 0) % 2);
        interval = tap_at(time_q3, 0) % 8;
        steps    = (time_q3 - last_transition(time_q3) + 7) / 8;
        expected = unequal_theta(interval, steps);
        apply(johnson(tap_at(time_q3, lead_q3) % 8), word);
        if (theta !== expected) begin
            errors++;
            if (errors <= 5)
                check(1'b0, $sformatf("lead %0d/8 step, reference at %0d/8: theta %0d, expected %0d",
                                      lead_q3, time_q3, theta, expected));
        end
    endtask

    initial begin
        int errors;
        int width;

        widths = EQUAL;
        norm   = 16'd7340;
        rst_n  = 1'b0;
        #5 rst_n = 1'b1;

        // Reset to equal starts
        begin_case("decode_reset_starts");
        for (int k = 0; k < 8; k++)
            check(dut.starts[k] == 16'(8192 * k),
                  $sformatf("start %0d after reset is %0d, expected %0d", k, dut.starts[k], 8192 * k));
        end_case();

        // Reset to the starts of the power-up table, before any refresh
        begin_case("decode_power_up_starts");
        for (int k = 0; k < 8; k++)
            check(power_up.starts[k] == 16'(uneven_starts[k]),
                  $sformatf("start %0d after reset is %0d, expected %0d", k, power_up.starts[k], uneven_starts[k]));
        end_case();

        load(EQUAL, 16'd7340);

        // Decode every Johnson state at several positions
        begin_case("decode_johnson_states");
        for (int n = 0; n < 8; n++) begin
            for (int k = 1; k <= 19; k += 3) begin
                apply(johnson(n), fine_word(1'(n % 2), k, 9));
                check(theta == expected_theta(n, k, 7340) && !bubble && !saturated,
                      $sformatf("tap %0d step %0d: theta %0d, expected %0d", n, k, theta,
                                expected_theta(n, k, 7340)));
            end
        end
        apply(johnson(3), fine_word(1'b1, 5, 9));
        check(theta == 16'd29163, $sformatf("tap 3 step 5 gives %0d, expected 29163", theta));
        apply(johnson(6), fine_word(1'b0, 1, 9));
        check(theta == 16'd50069, $sformatf("tap 6 step 1 gives %0d, expected 50069", theta));
        end_case();

        // Read a parity mismatch as the tap before, wherever the position falls
        begin_case("decode_parity_mismatch");
        apply(johnson(3), fine_word(1'b0, 7, 9));
        check(theta == 16'd22806, $sformatf("tap 3 step 7 read as 2: theta %0d, expected 22806", theta));
        apply(johnson(0), fine_word(1'b1, 7, 9));
        check(theta == 16'd63766, $sformatf("tap 0 step 7 read as 7: theta %0d, expected 63766", theta));
        apply(johnson(3), fine_word(1'b0, 2, 9));
        check(theta == 16'd18219, $sformatf("tap 3 step 2 read as 2: theta %0d, expected 18219", theta));
        load(EQUAL, 16'd8192);
        apply(johnson(2), fine_word(1'b1, 4, 8));
        check(theta == 16'd12288, $sformatf("step 4 of 8 reads tap 1: theta %0d, expected 12288", theta));
        apply(johnson(2), fine_word(1'b1, 3, 8));
        check(theta == 16'd11264, $sformatf("step 3 of 8 reads tap 1: theta %0d, expected 11264", theta));
        load(EQUAL, 16'd7340);
        end_case();

        // Flag a fine word with no change
        begin_case("decode_saturated_fine");
        apply(johnson(5), {20{1'b1}});
        check(saturated && !bubble, "all ones not flagged as saturated");
        check(theta == expected_theta(5, 20, 7340),
              $sformatf("saturated theta %0d, expected %0d", theta, expected_theta(5, 20, 7340)));
        apply(johnson(4), 20'd0);
        check(saturated, "all zeros not flagged as saturated");
        apply(johnson(4), 20'h80000);
        check(!saturated && theta == expected_theta(4, 19, 7340),
              $sformatf("change at step 19: saturated %0b theta %0d", saturated, theta));
        end_case();

        // Read each bubble as the tap between its legal neighbours
        begin_case("decode_bubbles");
        for (int i = 0; i < 8; i++) begin
            apply(bubble_word(i), fine_word(^bubble_word(i), 1, 9));
            check(bubble && theta == expected_theta(bubble_tap(i), 1, 7340),
                  $sformatf("bubble %b: flag %0b theta %0d, expected %0d", bubble_word(i), bubble,
                            theta, expected_theta(bubble_tap(i), 1, 7340)));
        end
        end_case();

        load(UNEQUAL, 16'd8192);

        // Decode both ends of every unequal interval with matching parity
        begin_case("decode_unequal_ends");
        for (int k = 0; k < 8; k++) begin
            width = unequal_width(k);
            apply(johnson(k), fine_word(1'(k % 2), 1, unequal_width((k + 7) % 8)));
            check(theta == unequal_theta(k, 1),
                  $sformatf("interval %0d step 1: theta %0d, expected %0d", k, theta, unequal_theta(k, 1)));
            apply(johnson(k), fine_word(1'(k % 2), width - 1, unequal_width((k + 7) % 8)));
            check(theta == unequal_theta(k, width - 1),
                  $sformatf("interval %0d step %0d: theta %0d, expected %0d", k, width - 1, theta,
                            unequal_theta(k, width - 1)));
        end
        apply(johnson(3), fine_word(1'b1, 2, 7));
        check(theta == 16'd25600, $sformatf("interval 3 step 2 gives %0d, expected 25600", theta));
        end_case();

        // Decode both ends of every unequal interval with the coarse tap ahead
        // A 6-step interval read 3 steps in is the case that a half-width test
        // would send two taps away.
        begin_case("decode_unequal_coarse_ahead");
        for (int k = 0; k < 8; k++) begin
            width = unequal_width(k);
            apply(johnson((k + 1) % 8), fine_word(1'(k % 2), width, unequal_width((k + 7) % 8)));
            check(theta == unequal_theta(k, width),
                  $sformatf("interval %0d end, coarse %0d: theta %0d, expected %0d", k, (k + 1) % 8,
                            theta, unequal_theta(k, width)));
            apply(johnson((k + 1) % 8), fine_word(1'(k % 2), 3, unequal_width((k + 7) % 8)));
            check(theta == unequal_theta(k, 3),
                  $sformatf("interval %0d step 3, coarse %0d: theta %0d, expected %0d", k, (k + 1) % 8,
                            theta, unequal_theta(k, 3)));
        end
        apply(johnson(7), fine_word(1'b0, 3, 9));
        check(theta == 16'd56320, $sformatf("interval 6 step 3 under coarse 7 gives %0d, expected 56320", theta));
        apply(johnson(0), fine_word(1'b1, 6, 6));
        check(theta == 16'd0, $sformatf("end of interval 7 under coarse 0 gives %0d, expected 0", theta));
        end_case();

        // Sweep the reference over a cycle with three coarse leads
        begin_case("decode_unequal_sweep");
        errors = 0;
        for (int index = 0; index < 3; index++)
            for (int time_q3 = 0; time_q3 < 512; time_q3++)
                sample_and_check(time_q3, leads[index], errors);
        check(errors == 0, $sformatf("%0d of 1536 references decoded wrong", errors));
        end_case();

        // Swap two widths: the starts after them move
        begin_case("decode_swapped_widths");
        apply(johnson(3), fine_word(1'b1, 2, 7));
        check(theta == 16'd25600, $sformatf("interval 3 step 2 before the swap gives %0d, expected 25600", theta));
        load(UNEQUAL_SWAPPED, 16'd8192);
        apply(johnson(3), fine_word(1'b1, 2, 7));
        check(theta == 16'd27648, $sformatf("interval 3 step 2 after the swap gives %0d, expected 27648", theta));
        apply(johnson(2), fine_word(1'b0, 1, 12));
        check(theta == 16'd19456, $sformatf("interval 2 step 1 after the swap gives %0d, expected 19456", theta));
        apply(johnson(1), fine_word(1'b1, 1, 6));
        check(theta == 16'd7168, $sformatf("interval 1 step 1 after the swap gives %0d, expected 7168", theta));
        end_case();

        // Keep NORM for the scale when it disagrees with the sum of widths
        begin_case("decode_norm_against_sum");
        load(UNEVEN, 16'd7340);
        for (int k = 0; k < 8; k++) begin
            apply(johnson(k), fine_word(1'(k % 2), 1, 9));
            check(theta == 16'(uneven_starts[k] + 917),
                  $sformatf("interval %0d step 1: theta %0d, expected %0d", k, theta, uneven_starts[k] + 917));
        end
        load(UNEVEN, 16'd8192);
        apply(johnson(5), fine_word(1'b1, 1, 9));
        check(theta == 16'd44416, $sformatf("interval 5 step 1 at NORM 8192 gives %0d, expected 44416", theta));
        end_case();

        // Keep the power-up starts through every refresh of the same table
        begin_case("decode_power_up_refreshed");
        for (int k = 0; k < 8; k++)
            check(power_up.starts[k] == 16'(uneven_starts[k]),
                  $sformatf("start %0d after refreshes is %0d, expected %0d", k, power_up.starts[k], uneven_starts[k]));
        end_case();

        $display("END");
        $finish;
    end

endmodule
