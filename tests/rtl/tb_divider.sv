`timescale 1ns/1ps

// Divider testbench

module tb_divider;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic [33:0] dividend = 34'd0;
    logic [20:0] divisor = 21'd1;
    logic [4:0]  bits = 5'd16;
    logic [15:0] quotient;
    logic        busy;
    logic        done;

    string case_name;
    int    case_errors;

    ebering_divider dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .start    (start),
        .dividend (dividend),
        .divisor  (divisor),
        .bits     (bits),
        .quotient (quotient),
        .busy     (busy),
        .done     (done)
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

    // Start a division, wait for done and check the quotient and the cycles taken
    // The dividend changes after the start, so the divider must hold its own copy.
    // The divisor is read on every cycle and its users hold it to the end.
    task automatic divide(input longint top, input int bottom, input int wanted, input int expected);
        int cycles;
        dividend = 34'(top);
        divisor  = 21'(bottom);
        bits     = 5'(wanted);
        start    = 1'b1;
        @(posedge clk);
        #1 start = 1'b0;
        dividend = ~34'(top);
        cycles   = 0;
        check(busy, "not busy after the start");
        while (!done && cycles < 40) begin
            @(posedge clk);
            #1 cycles++;
        end
        check(done && quotient == 16'(expected),
              $sformatf("%0d / %0d to %0d bits: %0d after %0d cycles, expected %0d",
                        top, bottom, wanted, quotient, cycles, expected));
        check(cycles == wanted + 1,
              $sformatf("%0d / %0d to %0d bits took %0d cycles, expected %0d", top, bottom, wanted,
                        cycles, wanted + 1));
        @(posedge clk);
        #1 check(!done && !busy, "done held for more than one cycle");
    endtask

    initial begin
        #25 rst_n = 1'b1;
        @(posedge clk);
        #1;

        // Divide with known quotients, both orders of unequal operands
        begin_case("divider_known_quotients");
        divide(34'd1 << 22, 568, 16, 7384);
        divide(34'd1 << 22, 596, 16, 7037);
        divide(34'd1 << 31, 104858, 16, 20479);
        divide(34'd1 << 24, 2560, 16, 6553);
        divide(1000, 7, 16, 142);
        divide(7, 1000, 16, 0);
        divide(34'd12345 << 7, 46976, 8, 33);
        divide(34'd46976 << 7, 12345 << 3, 8, 60);
        divide(34'h3ffff, 4, 16, 65535);
        divide(0, 5, 16, 0);
        end_case();

        // Saturate a quotient that needs more than the wanted bits
        begin_case("divider_saturation");
        divide(256 * 40, 40, 8, 255);
        divide(255 * 40 + 39, 40, 8, 255);
        divide(255 * 40 - 1, 40, 8, 254);
        divide(34'd1 << 31, 32768, 16, 65535);
        divide(34'd1 << 31, 32769, 16, 65534);
        divide(34'h3_ffff_ffff, 1, 16, 65535);
        divide(100, 3, 4, 15);
        divide(44, 3, 4, 14);
        end_case();

        // Read a zero divisor as saturation
        begin_case("divider_zero_divisor");
        divide(1000, 0, 16, 65535);
        divide(1000, 0, 8, 255);
        divide(0, 0, 8, 255);
        end_case();

        $display("END");
        $finish;
    end

endmodule
