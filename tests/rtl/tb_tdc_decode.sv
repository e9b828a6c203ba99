`timescale 1ns/1ps

// TDC decoder testbench

module tb_tdc_decode;

    logic [3:0]  coarse;
    logic [19:0] fine;
    logic [15:0] norm;
    logic [15:0] theta;
    logic        bubble;
    logic        saturated;

    string case_name;
    int    case_errors;

    ebering_tdc_decode dut (
        .coarse    (coarse),
        .fine      (fine),
        .norm      (norm),
        .theta     (theta),
        .bubble    (bubble),
        .saturated (saturated)
    );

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

    // Compute the expected phase in 2^-16 cycle
    function automatic logic [15:0] expected_theta(input int tap, input int steps, input int scale);
        longint sum;
        sum = (longint'(tap) * 65536 + longint'(steps) * scale) / 8;
        return 16'(sum);
    endfunction

    task automatic apply(input logic [3:0] state, input logic [19:0] word);
        coarse = state;
        fine   = word;
        #1;
    endtask

    initial begin
        norm = 16'd7340;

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

        // Correct a parity mismatch early in the interval
        begin_case("decode_parity_early");
        apply(johnson(3), fine_word(1'b0, 2, 9));
        check(theta == 16'd34603, $sformatf("tap 3 read as 4: theta %0d, expected 34603", theta));
        apply(johnson(7), fine_word(1'b0, 2, 9));
        check(theta == 16'd1835, $sformatf("tap 7 read as 0: theta %0d, expected 1835", theta));
        norm = 16'd8192;
        apply(johnson(2), fine_word(1'b1, 3, 8));
        check(theta == 16'd27648, $sformatf("step 3 of 8 reads tap 3: theta %0d, expected 27648", theta));
        norm = 16'd7340;
        end_case();

        // Correct a parity mismatch late in the interval
        begin_case("decode_parity_late");
        apply(johnson(3), fine_word(1'b0, 7, 9));
        check(theta == 16'd22806, $sformatf("tap 3 read as 2: theta %0d, expected 22806", theta));
        apply(johnson(0), fine_word(1'b1, 7, 9));
        check(theta == 16'd63766, $sformatf("tap 0 read as 7: theta %0d, expected 63766", theta));
        norm = 16'd8192;
        apply(johnson(2), fine_word(1'b1, 4, 8));
        check(theta == 16'd12288, $sformatf("step 4 of 8 reads tap 1: theta %0d, expected 12288", theta));
        norm = 16'd7340;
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

        $display("END");
        $finish;
    end

endmodule
