`timescale 1ns/1ps

// Closed-loop testbench with a behavioural DCO and TDC

module tb_closed_loop;

    localparam real REF_PERIOD = 20.0;
    localparam real ACQ_STEP   = 10.0e-3;
    localparam real TRK_STEP   = 80.0e-6;
    // A step of 1/71 of an eighth of 2 ns, so the power-up table of 8.875
    // steps an interval fits FCW 10 and NORM follows FCW from there
    localparam real FINE_STEP  = 0.25 / 8.875;
    localparam real LOCK_BOUND = 1.0 / 16.0;
    localparam real SETTLED    = 0.05;
    localparam real ALPHA      = 9830.0 / 65536.0;
    localparam real BETA       = 197.0 / 65536.0;
    // The RTL must follow the design's loop within about two steps of the
    // behavioural TDC (0.014 cycle at FCW 10). A factor of two in alpha, beta or
    // GAIN's scaling moves the frequency steps by more than twice that, which
    // the planted bugs in tests/cases show.
    localparam real FOLLOWED   = 0.03;
    localparam int  MAX_CYCLES = 200;
    // A cold start must lock within the 15 us lock time
    localparam int  LOCK_LIMIT = 750;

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
    logic [6:0]  trk_seg;
    logic [4:0]  trk_bin;
    logic [7:0]  trk;
    logic        lock;
    logic        bias_bypass;

    // DCO state: phase in cycles at time last_time (ns), frequency in GHz
    real         dco_phase = 0.0;
    real         last_time = 0.0;
    real         frequency = 0.5;

    // DCO parameters: the frequency at acquisition 32 and tracking 128, the
    // tracking gain in GHz per LSB, and the acquisition step in tracking LSBs,
    // with an extra step at every segment carry
    real         base_frequency = 0.5;
    real         trk_gain = TRK_STEP;
    real         acq_ratio = ACQ_STEP / TRK_STEP;
    real         carry_extra = 0.0;

    // Calibration entry 17 as read after the last cold start
    logic [15:0] intercept_read;

    string case_name;
    int    case_errors;
    real   model [MAX_CYCLES];
    real   measured [MAX_CYCLES];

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
        .lock      (lock),
        .bias_bypass (bias_bypass)
    );

    always #(REF_PERIOD / 2.0) fref = ~fref;

    // Count the tracking code from the decoded outputs
    function automatic logic [7:0] tracking_code(input logic [6:0] segments, input logic [4:0] binary);
        logic [7:0] code;
        code = 8'(binary);
        for (int i = 0; i < 7; i++) code += segments[i] ? 8'd32 : 8'd0;
        return code;
    endfunction

    assign trk = tracking_code(trk_seg, trk_bin);

    // Count the acquisition code from the decoded outputs
    function automatic int acquisition_code();
        int segments;
        segments = 0;
        for (int i = 0; i < 7; i++) segments += acq_seg[i];
        return 8 * segments + acq_bin;
    endfunction

    // Give the equivalent code in tracking LSBs
    function automatic real equivalent_code(input int acquisition, input int tracking);
        return acq_ratio * acquisition + carry_extra * (acquisition / 8) + tracking;
    endfunction

    // Set the frequency linear in the equivalent code, through base_frequency
    // at acquisition 32 and tracking 128
    function automatic real frequency_at(input int acquisition, input int tracking);
        return base_frequency + trk_gain * (equivalent_code(acquisition, tracking) - equivalent_code(32, 128));
    endfunction

    task automatic advance_phase();
        dco_phase = dco_phase + frequency * ($realtime - last_time);
        last_time = $realtime;
    endtask

    // Change the frequency when a code or a parameter changes
    always @(acq_seg or acq_bin or trk or base_frequency or trk_gain or acq_ratio or carry_extra) begin
        advance_phase();
        frequency = frequency_at(acquisition_code(), int'(trk));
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

    localparam logic [3:0] CTRL         = 4'd0;
    localparam logic [3:0] FCW_INT      = 4'd1;
    localparam logic [3:0] FCW_FRAC     = 4'd2;
    localparam logic [3:0] CODES        = 4'd7;
    localparam logic [3:0] STATUS       = 4'd9;
    localparam logic [3:0] GAIN         = 4'd10;
    localparam logic [3:0] CAL_INDEX    = 4'd11;
    localparam logic [3:0] CAL_DATA     = 4'd12;
    localparam logic [3:0] PHASE_OFFSET = 4'd14;

    task automatic write_register(input logic [3:0] address, input logic [15:0] data);
        reg_addr  = address;
        reg_wdata = data;
        reg_we    = 1'b1;
        @(posedge clk_sys);
        #1 reg_we = 1'b0;
    endtask

    // Run the design's loop in real arithmetic, phase error in cycles
    // A code made from the sample at reference edge n reaches the DCO 1.5
    // periods later, so the phase gained from edge n to n + 1 comes half from
    // code n - 2 and half from code n - 1. The codes start at the preset, which
    // is error_lsb below the locked code, and the first error is the offset.
    task automatic run_model(input real error_lsb, input real offset, input int cycles);
        real lsb_cycles;
        real proportional;
        real integral;
        real integrator;
        real error;
        real code;
        real last;
        real before_last;
        lsb_cycles   = TRK_STEP * REF_PERIOD;
        proportional = ALPHA / lsb_cycles;
        integral     = BETA / lsb_cycles;
        integrator   = 128.0;
        error        = offset;
        last         = -error_lsb * lsb_cycles;
        before_last  = last;
        for (int n = 0; n < cycles; n++) begin
            model[n]    = error;
            code        = integrator + proportional * error;
            integrator  = integrator + integral * error;
            error       = error - 0.5 * (last + before_last);
            before_last = last;
            last        = (code - 128.0 - error_lsb) * lsb_cycles;
        end
    endtask

    // Give the first cycle from which a trace stays within SETTLED
    function automatic int settling_cycle(input bit of_model, input int cycles);
        int settled;
        settled = 0;
        for (int n = 0; n < cycles; n++)
            if ($abs(of_model ? model[n] : measured[n]) >= SETTLED) settled = n + 1;
        return settled;
    endfunction

    // Give the cycle of a trace's largest error
    function automatic int peak_cycle(input bit of_model, input int cycles);
        int peak;
        peak = 0;
        for (int n = 0; n < cycles; n++)
            if (of_model ? $abs(model[n]) > $abs(model[peak])
                         : $abs(measured[n]) > $abs(measured[peak]))
                peak = n;
        return peak;
    endfunction

    // Start from preset codes with a phase offset and follow the error
    // The DCO sits error_lsb tracking LSBs below FCW x fref at the preset codes,
    // and NORM matches the behavioural vernier at every FCW.
    task automatic run_loop(input int fcw, input real error_lsb, input logic [15:0] offset,
                            input int cycles, input bit show);
        real worst_tail;
        real worst_difference;
        int  lock_cycle;
        int  peak;
        int  model_peak;
        run_model(error_lsb, real'($signed(offset)) / 65536.0, cycles);
        rst_n = 1'b0;
        trk_gain       = TRK_STEP;
        acq_ratio      = ACQ_STEP / TRK_STEP;
        carry_extra    = 0.0;
        base_frequency = fcw * 0.05 - error_lsb * TRK_STEP;
        #(3.0 * REF_PERIOD);
        rst_n = 1'b1;
        repeat (4) @(posedge clk_sys);
        #1 write_register(FCW_INT, 16'(fcw));
        write_register(FCW_FRAC, 16'h0000);
        write_register(CODES, 16'h2080);
        write_register(PHASE_OFFSET, offset);
        // Let NORM follow the new FCW before the restart
        repeat (24) @(posedge clk_sys);
        #1 write_register(CTRL, 16'h0009);
        lock_cycle       = 0;
        worst_tail       = 0.0;
        worst_difference = 0.0;
        for (int n = 0; n < cycles; n++) begin
            @(posedge clk_sys);
            #2;
            measured[n] = real'(dut.phase_error) / 65536.0;
            if (show)
                $display("  cycle %3d  phi %8.4f  model %8.4f  trk %3d  lock %b",
                         n, measured[n], model[n], trk, lock);
            if (lock && lock_cycle == 0)
                lock_cycle = n;
            if (n >= cycles - 20 && $abs(measured[n]) > worst_tail)
                worst_tail = $abs(measured[n]);
            if ($abs(measured[n] - model[n]) > worst_difference)
                worst_difference = $abs(measured[n] - model[n]);
        end
        check(lock, $sformatf("no lock within %0d cycles", cycles));
        check(worst_tail < SETTLED,
              $sformatf("error up to %0.4f cycle over the last 20 cycles", worst_tail));
        check(worst_difference < FOLLOWED,
              $sformatf("error departs from the design's loop by %0.4f cycle", worst_difference));
        peak       = peak_cycle(1'b0, cycles);
        model_peak = peak_cycle(1'b1, cycles);
        $display("  FCW %0d, start %0.3f cycle, %0.1f LSB off: lock at cycle %0d, last 20 cycles within %0.4f",
                 fcw, real'($signed(offset)) / 65536.0, error_lsb, lock_cycle, worst_tail);
        $display("  peak %0.4f at cycle %0d (model %0.4f at %0d), within %0.2f from cycle %0d (model %0d), largest difference %0.4f",
                 measured[peak], peak, model[model_peak], model_peak, SETTLED,
                 settling_cycle(1'b0, cycles), settling_cycle(1'b1, cycles), worst_difference);
    endtask


    // Start cold at one FCW on a DCO with its own gain, ratio and intercept
    // The DCO follows K (I + 120 acq + 12 carries + trk) with K 110 kHz per LSB
    // and I 1108 LSB, so FCW 8, 10 and 12 sit near acquisition 20, 28 and 35.
    // The enable comes without a restart, so the bias wait, band search,
    // calibration and acquire all run before lock. A step of the DCO's own
    // frequency after lock shows the model follows its parameters.
    task automatic cold_start(input int fcw);
        localparam real GAIN_GHZ  = 110.0e-6;
        localparam real INTERCEPT = 1108.0;
        real         target;
        real         model_gain;
        real         best;
        real         right_frequency;
        int          right_code;
        int          lock_cycle;
        int          cycles;
        int          held;
        real         worst;
        real         moved;
        logic [15:0] status;
        logic [15:0] gain_read;
        rst_n = 1'b0;
        trk_gain       = GAIN_GHZ;
        acq_ratio      = 120.0;
        carry_extra    = 12.0;
        base_frequency = GAIN_GHZ * (INTERCEPT + equivalent_code(32, 128));
        #(3.0 * REF_PERIOD);
        rst_n = 1'b1;
        target     = fcw * 0.05;
        model_gain = 0.05 / GAIN_GHZ * 32.0;
        right_code = 0;
        best       = 1.0e9;
        for (int code = 0; code < 64; code++)
            if ($abs(frequency_at(code, 128) - target) < best) begin
                best       = $abs(frequency_at(code, 128) - target);
                right_code = code;
            end
        right_frequency = frequency_at(right_code, 128);
        repeat (4) @(posedge clk_sys);
        #1 write_register(FCW_INT, 16'(fcw));
        write_register(FCW_FRAC, 16'h0000);
        write_register(CTRL, 16'h0001);
        lock_cycle = 0;
        cycles     = 0;
        while (!lock && cycles < 4 * LOCK_LIMIT) begin
            @(posedge clk_sys);
            #2 cycles++;
        end
        lock_cycle = cycles;
        held  = 0;
        worst = 0.0;
        for (int n = 0; n < 100; n++) begin
            @(posedge clk_sys);
            #2 if (lock) held++;
            if ($abs(real'(dut.phase_error) / 65536.0) > worst)
                worst = $abs(real'(dut.phase_error) / 65536.0);
        end
        reg_addr = GAIN;
        #1 gain_read = reg_rdata;
        write_register(CAL_INDEX, 16'd17);
        reg_addr = CAL_DATA;
        #1 intercept_read = reg_rdata;

        // Step the DCO up by 9 tracking LSBs: the loop must take them back
        moved = 0.0;
        for (int n = 0; n < 16; n++) begin
            @(posedge clk_sys);
            #2 moved -= real'(trk) / 16.0;
        end
        base_frequency = base_frequency + 9.0 * GAIN_GHZ;
        repeat (300) @(posedge clk_sys);
        for (int n = 0; n < 16; n++) begin
            @(posedge clk_sys);
            #2 moved += real'(trk) / 16.0;
        end
        reg_addr = STATUS;
        #1 status = reg_rdata;
        $display("  FCW %0d: lock at cycle %0d after the enable, held %0d of 100, error within %0.4f cycle",
                 fcw, lock_cycle, held, worst);
        $display("  acquisition %0d (chosen %0d), right %0d at %0.2f MHz; GAIN %0d, model %0.0f (%0.2f %%)",
                 acquisition_code(), dut.sequencer.chosen, right_code, 1000.0 * right_frequency,
                 gain_read, model_gain, 100.0 * (real'(gain_read) / model_gain - 1.0));
        $display("  a DCO step of 9 LSB moved the tracking code by %0.2f; STATUS 0x%04h", moved, status);
        check(lock_cycle <= LOCK_LIMIT, $sformatf("lock at cycle %0d, after the 15 us lock time", lock_cycle));
        check(held == 100 && worst < LOCK_BOUND, $sformatf("lock held %0d of 100 cycles, error up to %0.4f", held, worst));
        check(dut.sequencer.chosen == 6'(right_code) && acquisition_code() == right_code,
              $sformatf("acquisition chosen %0d, live %0d, right %0d", dut.sequencer.chosen, acquisition_code(), right_code));
        check($abs(real'(gain_read) / model_gain - 1.0) < 0.05,
              $sformatf("GAIN %0d against the model's %0.0f", gain_read, model_gain));
        check(status[2:0] == 3'd5 && status[3] && status[8:4] == 5'd0,
              $sformatf("STATUS 0x%04h in lock", status));
        check(moved > -11.0 && moved < -7.0,
              $sformatf("tracking code moved by %0.2f for a DCO step of 9 LSB", moved));
    endtask

    // Change FCW in lock and follow the relock
    // The phase error is watched for cycle slips, steps of more than half a
    // cycle from one cycle to the next while tracking.
    task automatic change_fcw(input logic [3:0] integer_part, input logic [15:0] fraction,
                              input logic [2:0] path);
        int          cycles;
        int          slips;
        bit          took_path;
        real         last;
        real         now;
        logic [15:0] status;
        write_register(STATUS, 16'hffff);
        write_register(FCW_INT, {12'd0, integer_part});
        write_register(FCW_FRAC, fraction);
        cycles    = 0;
        slips     = 0;
        took_path = 1'b0;
        last      = real'(dut.phase_error) / 65536.0;
        while (cycles < 4 * LOCK_LIMIT && (cycles < 4 || !lock)) begin
            @(posedge clk_sys);
            #2 cycles++;
            if (dut.state == path) took_path = 1'b1;
            now = real'(dut.phase_error) / 65536.0;
            if (dut.state == 3'd5 && $abs(now - last) > 0.5) slips++;
            last = now;
        end
        reg_addr = STATUS;
        #1 status = reg_rdata;
        $display("  FCW to %0d + 0x%04h: lock back after %0d cycles, through state %0d %b, %0d slips, STATUS 0x%04h",
                 integer_part, fraction, cycles, path, took_path, slips, status);
        check(lock && cycles <= LOCK_LIMIT, $sformatf("lock back after %0d cycles", cycles));
        check(took_path, $sformatf("the change did not pass through state %0d", path));
        check(slips == 0 && !status[4] && !status[7], $sformatf("%0d slips, STATUS 0x%04h", slips, status));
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

        // Start 1.6 MHz off and in phase, so the integral path sets the recovery
        begin_case("closed_loop_fcw10_frequency_step_slow");
        run_loop(10, 20.0, 16'h0000, 160, 1'b1);
        end_case();

        begin_case("closed_loop_fcw10_frequency_step_fast");
        run_loop(10, -20.0, 16'h0000, 160, 1'b0);
        end_case();

        for (int fcw = 8; fcw <= 12; fcw += 2) begin
            begin_case($sformatf("closed_loop_cold_start_fcw%0d", fcw));
            cold_start(fcw);
            end_case();
        end

        // Read the zero-code intercept that band search found, 1108 LSB in the model
        begin_case("closed_loop_cold_start_intercept");
        $display("  calibration entry 17 reads %0d after the cold start at FCW 12", intercept_read);
        check($abs(real'(intercept_read) / 1108.0 - 1.0) < 0.1,
              $sformatf("intercept %0d LSB against the model's 1108", intercept_read));
        end_case();

        // Step FCW in lock: 1.56 MHz goes through acquire, 50 MHz through band search
        begin_case("closed_loop_fcw_change_in_lock");
        cold_start(10);
        change_fcw(4'd10, 16'h0800, 3'd4);
        change_fcw(4'd11, 16'h0000, 3'd2);
        check(acquisition_code() == 31, $sformatf("acquisition %0d at FCW 11, expected 31", acquisition_code()));
        end_case();

        $display("END");
        $finish;
    end

endmodule
