`timescale 1ns/1ps

// Closed-loop testbench with a behavioural DCO and TDC

module tb_closed_loop;

    localparam real REF_PERIOD = 20.0;
    localparam real ACQ_STEP   = 10.0e-3;
    localparam real TRK_STEP   = 80.0e-6;
    localparam real FINE_STEP  = 0.028;
    localparam real LOCK_BOUND = 1.0 / 16.0;
    localparam real SETTLED    = 0.05;

    logic        fref = 1'b0;
    logic        clk_sys;
    logic        rst_n = 1'b0;
    logic [3:0]  coarse = 4'd0;
    logic [19:0] fine = 20'd0;
    logic [5:0]  count = 6'd0;
    logic [3:0]  reg_addr = 4'd0;
    logic [15:0] reg_wdata = 16'd0;
    logic        reg_we = 1'b0;
    logic [15:0] reg_rdata;
    logic [6:0]  acq_seg;
    logic [2:0]  acq_bin;
    logic [7:0]  trk;
    logic        lock;

    // DCO state: phase in cycles at time last_time (ns), frequency in GHz
    real         dco_phase = 0.0;
    real         last_time = 0.0;
    real         frequency = 0.5;
    real         base_frequency = 0.5;

    string case_name;
    int    case_errors;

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
        .trk       (trk),
        .lock      (lock)
    );

    always #(REF_PERIOD / 2.0) fref = ~fref;

    // Count the acquisition code from the decoded outputs
    function automatic int acquisition_code();
        int segments;
        segments = 0;
        for (int i = 0; i < 7; i++) segments += acq_seg[i];
        return 8 * segments + acq_bin;
    endfunction

    // Set the frequency linear in the codes, centred on acquisition 32 and tracking 128
    function automatic real dco_frequency();
        return base_frequency + ACQ_STEP * (acquisition_code() - 32) + TRK_STEP * (int'(trk) - 128);
    endfunction

    task automatic advance_phase();
        dco_phase = dco_phase + frequency * ($realtime - last_time);
        last_time = $realtime;
    endtask

    // Change the frequency when a code changes
    always @(acq_seg or acq_bin or trk) begin
        advance_phase();
        frequency = dco_frequency();
    end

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

    // Sample the ideal TDC and counter on the rising reference edge
    // E toggles at every tap transition, so its level is the parity of the tap
    // count, and fine[j] sees it j vernier steps earlier.
    always @(posedge fref) begin
        real taps;
        real earlier;
        advance_phase();
        taps = 8.0 * (dco_phase - $floor(dco_phase));
        coarse <= #1 johnson($rtoi($floor(taps)));
        for (int j = 0; j < 20; j++) begin
            earlier = 8.0 * dco_phase - 8.0 * frequency * FINE_STEP * j;
            fine[j] <= #1 1'($rtoi($floor(earlier - 2.0 * $floor(earlier / 2.0))));
        end
        count <= #1 6'($rtoi($floor(dco_phase - 64.0 * $floor(dco_phase / 64.0))));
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

    task automatic write_register(input logic [3:0] address, input logic [15:0] data);
        reg_addr  = address;
        reg_wdata = data;
        reg_we    = 1'b1;
        @(posedge clk_sys);
        #1 reg_we = 1'b0;
    endtask

    // Start from preset codes with a phase offset and follow the error
    // The DCO sits error_lsb tracking LSBs away from FCW x fref at the preset codes.
    task automatic run_loop(input int fcw, input real error_lsb, input logic [15:0] offset,
                            input int cycles, input bit show);
        real phase_error;
        real worst_tail;
        int  lock_cycle;
        rst_n = 1'b0;
        base_frequency = fcw * 0.05 - error_lsb * TRK_STEP;
        #(3.0 * REF_PERIOD);
        rst_n = 1'b1;
        repeat (4) @(posedge clk_sys);
        #1 write_register(4'd1, 16'(fcw));
        write_register(4'd7, 16'h2080);
        write_register(4'd14, offset);
        write_register(4'd0, 16'h0009);
        lock_cycle = 0;
        worst_tail = 0.0;
        for (int n = 0; n < cycles; n++) begin
            @(posedge clk_sys);
            #2;
            phase_error = real'(dut.phase_error) / 65536.0;
            if (show)
                $display("  cycle %2d  phi %8.4f  trk %3d  lock %b", n, phase_error, trk, lock);
            if (lock && lock_cycle == 0)
                lock_cycle = n;
            if (n >= cycles - 20 && $abs(phase_error) > worst_tail)
                worst_tail = $abs(phase_error);
        end
        check(lock, $sformatf("no lock within %0d cycles", cycles));
        check(worst_tail < SETTLED,
              $sformatf("error up to %0.4f cycle over the last 20 cycles", worst_tail));
        $display("  FCW %0d, start %0.3f cycle, %0.1f LSB off: lock at cycle %0d, last 20 cycles within %0.4f",
                 fcw, real'($signed(offset)) / 65536.0, error_lsb, lock_cycle, worst_tail);
    endtask

    initial begin
        begin_case("closed_loop_fcw10_quarter_cycle");
        run_loop(10, 0.0, 16'h4000, 60, 1'b1);
        end_case();

        begin_case("closed_loop_fcw10_minus_quarter_cycle");
        run_loop(10, 0.0, 16'hc000, 60, 1'b1);
        end_case();

        begin_case("closed_loop_fcw8_quarter_cycle");
        run_loop(8, 0.0, 16'h4000, 60, 1'b0);
        end_case();

        begin_case("closed_loop_fcw12_quarter_cycle");
        run_loop(12, 0.0, 16'h4000, 60, 1'b0);
        end_case();

        begin_case("closed_loop_fcw10_frequency_offset");
        run_loop(10, 3.0, 16'h4000, 120, 1'b0);
        end_case();

        $display("END");
        $finish;
    end

endmodule
