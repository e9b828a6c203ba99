`timescale 1ns/1ps

// Phase detector testbench

module tb_phase_detector;

    logic               clk = 1'b0;
    logic               rst_n = 1'b0;
    logic               run = 1'b0;
    logic               restart = 1'b0;
    logic [15:0]        theta = 16'd0;
    logic [15:0]        fcw_frac = 16'd0;
    logic [15:0]        phase_offset = 16'd0;
    logic signed [15:0] phi;

    string case_name;
    int    case_errors;

    ebering_phase_detector dut (
        .clk          (clk),
        .rst_n        (rst_n),
        .run          (run),
        .restart      (restart),
        .theta        (theta),
        .fcw_frac     (fcw_frac),
        .phase_offset (phase_offset),
        .phi          (phi)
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

    // Load the reference with a restart
    task automatic load_reference(input logic [15:0] sample, input logic [15:0] offset);
        theta        = sample;
        phase_offset = offset;
        restart      = 1'b1;
        @(posedge clk);
        #1 restart   = 1'b0;
    endtask

    // Check the error for a given reference minus theta
    task automatic check_wrap(input logic [15:0] difference, input int expected);
        theta = 16'd0 - difference;
        #1;
        check(int'(phi) == expected,
              $sformatf("R - theta = 0x%04h gives %0d, expected %0d", difference, phi, expected));
    endtask

    initial begin
        #25 rst_n = 1'b1;
        @(posedge clk);
        #1 run = 1'b1;

        // Wrap at plus and minus one half
        begin_case("phase_wrap");
        load_reference(16'd0, 16'd0);
        check_wrap(16'h0000, 0);
        check_wrap(16'h0001, 1);
        check_wrap(16'hffff, -1);
        check_wrap(16'h4000, 16384);
        check_wrap(16'hc000, -16384);
        check_wrap(16'h7ffe, 32766);
        check_wrap(16'h7fff, 32767);
        check_wrap(16'h8000, 32767);
        check_wrap(16'h8001, -32767);
        check_wrap(16'h8002, -32766);
        end_case();

        // Restart with the offset as the first error
        begin_case("phase_restart_offset");
        fcw_frac     = 16'h1000;
        theta        = 16'd12345;
        phase_offset = 16'h4000;
        restart      = 1'b1;
        #1 check(phi == 16'sh4000, $sformatf("error during restart %0d, expected 16384", phi));
        @(posedge clk);
        #1 restart = 1'b0;
        theta = 16'd12345 + 16'h1000;
        #1 check(phi == 16'sh4000, $sformatf("error after restart %0d, expected 16384", phi));
        phase_offset = 16'hc000;
        load_reference(16'd40000, 16'hc000);
        theta = 16'd40000 + 16'h1000;
        #1 check(phi == -16'sh4000, $sformatf("negative offset gives %0d, expected -16384", phi));
        end_case();

        // Advance the reference by the FCW fraction
        begin_case("phase_reference_accumulates");
        fcw_frac = 16'h2345;
        load_reference(16'd0, 16'd0);
        theta = 16'd0;
        for (int n = 1; n <= 12; n++) begin
            logic [15:0] difference;
            difference = 16'(n * 16'h2345);
            #1 check(phi == ((difference == 16'h8000) ? 16'sh7fff : $signed(difference)),
                     $sformatf("cycle %0d: error %0d, difference 0x%04h", n, phi, difference));
            @(posedge clk);
        end
        end_case();

        // Hold the reference while stopped
        begin_case("phase_hold_when_stopped");
        fcw_frac = 16'h0800;
        load_reference(16'd0, 16'd0);
        #1 run = 1'b0;
        repeat (5) @(posedge clk);
        theta = 16'd0;
        #1 check(phi == 16'sh0800, $sformatf("error %0d after a stop, expected 2048", phi));
        run = 1'b1;
        end_case();

        $display("END");
        $finish;
    end

endmodule
