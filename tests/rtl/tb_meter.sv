`timescale 1ns/1ps

// Frequency meter testbench

module tb_meter;

    logic               clk = 1'b0;
    logic               rst_n = 1'b0;
    logic               start = 1'b0;
    logic [2:0]         log_cycles = 3'd2;
    logic [15:0]        theta = 16'd0;
    logic [5:0]         increment = 6'd0;
    logic [3:0]         fcw_int = 4'd10;
    logic [15:0]        fcw_frac = 16'd0;
    logic signed [27:0] error;
    logic               no_edges;
    logic               done;

    // DCO phase at the last sample, Q.16 cycles, its TDC reading unwrapped,
    // and the count sampled there
    longint phase = 64'd0;
    longint reading = 64'd0;
    longint count = 64'd0;
    // TDC steps a cycle, 0 for an exact reading
    int     tdc_steps = 0;

    string case_name;
    int    case_errors;

    ebering_meter dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .start      (start),
        .log_cycles (log_cycles),
        .theta      (theta),
        .increment  (increment),
        .fcw_int    (fcw_int),
        .fcw_frac   (fcw_frac),
        .error      (error),
        .no_edges   (no_edges),
        .done       (done)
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

    // Present one sample: the phase moves by advance, the count by its whole
    // cycles plus slip, which models a counter sample one edge early or late
    // The TDC reads the fraction of a cycle to its step, rounded down.
    task automatic sample(input longint advance, input int slip);
        longint counted;
        longint fraction;
        phase     = phase + advance;
        counted   = (phase >>> 16) + slip;
        fraction  = phase & 64'hffff;
        if (tdc_steps > 0)
            fraction = ((fraction * tdc_steps) >>> 16) * 65536 / tdc_steps;
        reading   = ((phase >>> 16) << 16) + fraction;
        theta     = 16'(reading);
        increment = 6'(counted - count);
        count     = counted;
        @(posedge clk);
        #1;
    endtask

    // Measure a steady frequency, error_q16 per cycle above FCW, with the count
    // slip at the first or the last sample of the window
    // The answer is the TDC's advance over the window less FCW a cycle.
    task automatic measure(input int fcw_q16, input int error_q16, input int cycles_log,
                           input int slip_first, input int slip_last);
        longint advance;
        longint expected;
        longint first;
        int     cycles;
        int     waited;
        fcw_int    = 4'(fcw_q16 >>> 16);
        fcw_frac   = 16'(fcw_q16);
        log_cycles = 3'(cycles_log);
        cycles     = 1 << cycles_log;
        advance    = longint'(fcw_q16) + longint'(error_q16);
        repeat (3) sample(advance, 0);
        start = 1'b1;
        sample(advance, slip_first);
        first = reading;
        start = 1'b0;
        for (int n = 1; n <= cycles; n++)
            sample(advance, (n == cycles) ? slip_last : 0);
        expected = reading - first - longint'(cycles) * longint'(fcw_q16);
        waited = 0;
        while (!done && waited < 3) begin
            sample(advance, 0);
            waited++;
        end
        check(done && waited == 0, $sformatf("done %b after %0d extra cycles", done, waited));
        check(longint'(error) == expected,
              $sformatf("FCW %0.4f, error %0.4f a cycle over %0d cycles, %0d TDC steps, count slips %0d and %0d: %0d, expected %0d",
                        real'(fcw_q16) / 65536.0, real'(error_q16) / 65536.0, cycles, tdc_steps,
                        slip_first, slip_last, error, expected));
        check(!no_edges, "no edges flagged on a running DCO");
        sample(advance, 0);
    endtask

    initial begin
        #25 rst_n = 1'b1;
        @(posedge clk);
        #1;

        // Measure small errors of either sign
        begin_case("meter_small_offsets");
        measure(10 << 16, 0, 2, 0, 0);
        measure(10 << 16, 1, 2, 0, 0);
        measure(10 << 16, -1, 2, 0, 0);
        measure(10 << 16, 3277, 3, 0, 0);
        measure(10 << 16, -3277, 3, 0, 0);
        measure(8 << 16, 9000, 4, 0, 0);
        measure(12 << 16, -9000, 4, 0, 0);
        measure(10 << 16, 16383, 2, 0, 0);
        measure(10 << 16, -16383, 2, 0, 0);
        measure((10 << 16) + 16'h4000, 2000, 3, 0, 0);
        end_case();

        // Measure errors near half a cycle and beyond, with the count right
        begin_case("meter_half_cycle_offsets");
        for (int k = 0; k < 8; k++) begin
            int offsets [8];
            offsets = '{32113, -32113, 33423, -33423, 32767, -32767, 16384, -16384};
            measure(10 << 16, offsets[k], 2, 0, 0);
            measure(11 << 16, offsets[k], 3, 0, 0);
        end
        measure(10 << 16, 85197, 2, 0, 0);
        measure(10 << 16, -85197, 2, 0, 0);
        measure(9 << 16, 131072 + 32113, 2, 0, 0);
        end_case();

        // Measure with a count one edge off at the first or the last sample
        begin_case("meter_count_one_edge_off");
        for (int k = 0; k < 6; k++) begin
            int offsets [6];
            offsets = '{32113, -32113, 33423, -33423, 0, 9000};
            measure(10 << 16, offsets[k], 2, 1, 0);
            measure(10 << 16, offsets[k], 2, -1, 0);
            measure(10 << 16, offsets[k], 2, 0, 1);
            measure(10 << 16, offsets[k], 2, 0, -1);
            measure(12 << 16, offsets[k], 3, 1, 0);
            measure(8 << 16, offsets[k], 4, 0, -1);
        end
        end_case();

        // Measure through a TDC of 71 steps a cycle, so the advances near half a
        // cycle, and near none, fall either side of it
        begin_case("meter_coarse_tdc_near_half_cycle");
        tdc_steps = 71;
        for (int k = 0; k < 9; k++) begin
            int offsets [9];
            offsets = '{32768, -32768, 32500, -32500, 33100, -33100, 0, 400, -400};
            for (int shift = 0; shift < 4; shift++) begin
                phase = phase + 64'd229 * shift;
                measure(10 << 16, offsets[k], 2, 0, 0);
                measure(10 << 16, offsets[k], 3, 1, 0);
                measure(12 << 16, offsets[k], 4, 0, -1);
                measure(8 << 16, offsets[k], 3, -1, 1);
            end
        end
        tdc_steps = 0;
        end_case();

        // Flag a DCO that gives no edges
        begin_case("meter_no_edges");
        log_cycles = 3'd2;
        start = 1'b1;
        sample(0, 0);
        start = 1'b0;
        repeat (4) sample(0, 0);
        check(done && no_edges, $sformatf("no edges: done %b, flag %b", done, no_edges));
        sample(0, 0);
        end_case();

        $display("END");
        $finish;
    end

endmodule
