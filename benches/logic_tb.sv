// Logic testbench around the real-number models
`timescale 1ns/1ps

module logic_tb #(
    parameter logic [63:0] RESET_WIDTHS = {8{8'd71}},
    parameter logic [15:0] RESET_GAIN   = 16'd20000
);

  localparam real REF_PERIOD = 20.0;
  localparam real FREF_MHZ   = 50.0;

  localparam logic [3:0] CTRL         = 4'd0;
  localparam logic [3:0] FCW_INT      = 4'd1;
  localparam logic [3:0] FCW_FRAC     = 4'd2;
  localparam logic [3:0] CODES        = 4'd7;
  localparam logic [3:0] TRK_OFFSET   = 4'd8;
  localparam logic [3:0] STATUS       = 4'd9;
  localparam logic [3:0] GAIN         = 4'd10;
  localparam logic [3:0] PHASE_ERROR  = 4'd13;
  localparam logic [3:0] PHASE_OFFSET = 4'd14;

  localparam logic [2:0] STATE_TRACK  = 3'd5;
  localparam logic [2:0] STATE_FAILED = 3'd6;

  // Lock time limit of the specification, in reference cycles
  localparam int LOCK_LIMIT = 750;

  logic        fref = 1'b0;
  logic        clk_sys;
  logic        rst_n = 1'b0;
  logic [3:0]  coarse;
  logic [19:0] fine;
  logic [5:0]  count;
  logic [3:0]  reg_addr = STATUS;
  logic [15:0] reg_wdata = '0;
  logic        reg_we = 1'b0;
  logic [15:0] reg_rdata;
  logic [6:0]  acq_seg;
  logic [2:0]  acq_bin;
  logic [6:0]  trk_seg;
  logic [4:0]  trk_bin;
  logic        lock;
  logic        bias_bypass;

  logic [63:0] phase_bits;
  logic [63:0] frequency_bits;
  logic        sampled;

  assign clk_sys = ~fref;

  always #(REF_PERIOD / 2.0) fref = ~fref;

  ebering_ctrl #(
      .RESET_WIDTHS (RESET_WIDTHS),
      .RESET_GAIN   (RESET_GAIN)
  ) dut (.*);

  ebering_dco_model dco (
      .fref, .acq_seg, .acq_bin, .trk_seg, .trk_bin, .phase_bits, .frequency_bits, .sampled
  );

  ebering_tdc_model tdc (.sampled, .phase_bits, .frequency_bits, .coarse, .fine);

  ebering_counter_model counter (.sampled, .phase_bits, .count);

  // Case bookkeeping
  string case_name;
  string parameter_path;
  int    checks = 0;
  int    failures = 0;
  int    case_limit = 0;

  // Monitor state, updated at every rising reference edge
  int          cycle = 0;
  real         dco_phase = 0.0;
  real         dco_frequency = 0.0;
  real         fcw_value = 10.0;
  real         excess = 0.0;
  real         anchor = 0.0;
  bit          watching = 1'b0;
  real         peak_error = 0.0;
  int          acq_code;
  int          trk_code;
  int          previous_acq = -1;
  int          previous_trk = -1;
  int          wraps = 0;
  int          lock_rises = 0;
  int          lock_drops = 0;
  logic        lock_before = 1'b0;
  logic [15:0] status = '0;
  logic [3:0]  park_address = STATUS;
  bit          port_busy = 1'b0;
  bit          tracing = 1'b0;
  int          run_start = 0;

  // Recent reference edges and parked register reads, by cycle
  localparam int HISTORY = 4096;
  real         excess_history [HISTORY];
  logic [15:0] parked_history [HISTORY];

  real fcw_list [3] = '{8.0, 10.0, 12.0};

  function automatic real magnitude(input real value);
    return (value < 0.0) ? -value : value;
  endfunction

  // Sum the codes from the decoded outputs
  function automatic int acquisition_code();
    int code = int'(acq_bin);
    for (int k = 0; k < 7; k++) code += acq_seg[k] ? 8 : 0;
    return code;
  endfunction

  function automatic int tracking_code();
    int code = int'(trk_bin);
    for (int k = 0; k < 7; k++) code += trk_seg[k] ? 32 : 0;
    return code;
  endfunction

  // Follow the DCO against the reference at every rising reference edge
  // excess is the DCO's phase gained over FCW since time zero, so a bench's
  // phase error is excess less an anchor taken in lock.
  always @(sampled) begin
    real phase;
    phase = $bitstoreal(phase_bits);
    if (cycle > 0) excess = excess + (phase - dco_phase) - fcw_value;
    dco_phase = phase;
    dco_frequency = $bitstoreal(frequency_bits);
    cycle++;
    excess_history[cycle % HISTORY] = excess;
    if (watching && magnitude(excess - anchor) > peak_error) peak_error = magnitude(excess - anchor);
    if (case_limit > 0 && cycle > case_limit) begin
      miss($sformatf("cycle limit %0d reached", case_limit));
      finish_case();
    end
  end

  // Watch the codes, the lock flag and STATUS on every clk_sys edge
  // A wrap is a code that jumps from one end of its range to the other; a
  // recentring moves the tracking code with the acquisition code, and a
  // preload moves it from nearer the middle.
  always @(posedge clk_sys) begin
    #0.1;
    acq_code = acquisition_code();
    trk_code = tracking_code();
    if (rst_n && previous_acq >= 0) begin
      if ((previous_acq == 63 && acq_code == 0) || (previous_acq == 0 && acq_code == 63))
        wraps++;
      if (acq_code == previous_acq
          && ((previous_trk >= 240 && trk_code <= 15) || (previous_trk <= 15 && trk_code >= 240)))
        wraps++;
    end
    previous_acq = acq_code;
    previous_trk = trk_code;
    if (lock === 1'b1 && lock_before !== 1'b1) lock_rises++;
    if (lock !== 1'b1 && lock_before === 1'b1) lock_drops++;
    lock_before = lock;
    if (!port_busy && reg_addr == STATUS) status = reg_rdata;
    if (!port_busy) parked_history[cycle % HISTORY] = reg_rdata;
    if (tracing)
      $display("  trace %0d lock %b status %04h acq %0d trk %0d f %0.4f excess %0.4f", cycle, lock, status,
               acq_code, trk_code, 1.0e3 * dco_frequency, excess - anchor);
  end

  // Report
  task automatic miss(input string what);
    failures++;
    $display("  miss: %s", what);
  endtask

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) miss(what);
  endtask

  task automatic figure(input string name, input real value);
    $display("  figure %s %0.6g", name, value);
  endtask

  task automatic finish_case();
    $display("result %s checks %0d failures %0d cycles %0d limit %0d", case_name, checks, failures, cycle, case_limit);
    $finish;
  endtask

  // Register port, set up on the falling clk_sys edge and parked on STATUS
  task automatic write_register(input logic [3:0] address, input logic [15:0] data);
    port_busy = 1'b1;
    @(negedge clk_sys);
    reg_addr  = address;
    reg_wdata = data;
    reg_we    = 1'b1;
    @(negedge clk_sys);
    reg_we    = 1'b0;
    reg_addr  = park_address;
    port_busy = 1'b0;
  endtask

  task automatic read_register(input logic [3:0] address, output logic [15:0] data);
    port_busy = 1'b1;
    @(negedge clk_sys);
    reg_addr = address;
    @(negedge clk_sys);
    @(negedge clk_sys);
    data     = reg_rdata;
    reg_addr = park_address;
    port_busy = 1'b0;
  endtask

  task automatic run(input int cycles);
    repeat (cycles) @(sampled);
  endtask

  // Park the idle register port on an address, so that its reads fill the history
  task automatic park(input logic [3:0] address);
    @(negedge clk_sys);
    park_address = address;
    if (!port_busy) reg_addr = address;
  endtask

  // Reset the logic and the models, with every model parameter read again
  task automatic reset_all();
    rst_n = 1'b0;
    watching = 1'b0;
    @(posedge fref);
    dco.reload++;
    tdc.reload++;
    run(3);
    dco.restart++;
    fcw_value = 10.0;
    excess = 0.0;
    anchor = 0.0;
    peak_error = 0.0;
    previous_acq = -1;
    wraps = 0;
    lock_rises = 0;
    lock_drops = 0;
    status = '0;
    park_address = STATUS;
    reg_addr = STATUS;
    run_start = cycle;
    rst_n = 1'b1;
    run(4);
  endtask

  // Commit an FCW as the register map asks: integer first, then the fraction
  task automatic set_fcw(input real value);
    int integer_part;
    int fraction;
    integer_part = int'($floor(value));
    fraction = int'($floor((value - real'(integer_part)) * 65536.0 + 0.5));
    write_register(FCW_INT, 16'(integer_part));
    write_register(FCW_FRAC, 16'(fraction));
    fcw_value = real'(integer_part) + real'(fraction) / 65536.0;
  endtask

  // Choose the codes nearest a frequency at mid tracking, and GAIN for that code
  task automatic preset_for(input real target_mhz, output int acq, output int trk, output int gain);
    real best;
    real slope;
    real middle;
    best = 1.0e9;
    acq = 0;
    for (int code = 0; code < 64; code++)
      if (magnitude(dco.frequency_mhz(code, 128.0) - target_mhz) < best) begin
        best = magnitude(dco.frequency_mhz(code, 128.0) - target_mhz);
        acq = code;
      end
    middle = dco.frequency_mhz(acq, 128.0);
    slope = (dco.frequency_mhz(acq, 255.0) - dco.frequency_mhz(acq, 0.0)) / 255.0;
    trk = int'($floor(128.0 + (target_mhz - middle) / slope + 0.5));
    if (trk < 0) trk = 0;
    if (trk > 255) trk = 255;
    gain = int'($floor(32.0 * FREF_MHZ / slope + 0.5));
  endtask

  // Start tracking at once from preset codes, as the transistor loop bench does
  task automatic restart_at(input real fcw, input real start_error_mhz, input logic [15:0] offset);
    int acq;
    int trk;
    int gain;
    set_fcw(fcw);
    preset_for(fcw * FREF_MHZ - start_error_mhz, acq, trk, gain);
    write_register(GAIN, 16'(gain));
    write_register(CODES, 16'((acq << 8) | trk));
    write_register(PHASE_OFFSET, offset);
    write_register(CTRL, 16'h0009);
  endtask

  // Start from enable alone: bias wait, band search, calibration and acquire
  task automatic cold_start(input real fcw);
    set_fcw(fcw);
    write_register(CTRL, 16'h0001);
  endtask

  // Wait for the lock flag; give the cycles taken, or -1 past the limit
  task automatic wait_lock(input int limit, output int taken);
    int start;
    start = cycle;
    taken = -1;
    while (cycle - start < limit) begin
      @(sampled);
      if (lock === 1'b1) begin
        taken = cycle - start;
        return;
      end
    end
  endtask

  // Wait for the lock flag to fall; give the cycles taken, or -1 past the limit
  task automatic wait_unlock(input int limit, output int taken);
    int start;
    start = cycle;
    taken = -1;
    while (cycle - start < limit) begin
      @(sampled);
      if (lock !== 1'b1) begin
        taken = cycle - start;
        return;
      end
    end
  endtask

  // Wait for STATUS to show lock or calibration failure; give the cycles, or -1
  task automatic wait_lock_or_fail(input int limit, output int taken, output bit failed);
    int start;
    start = cycle;
    taken = -1;
    failed = 1'b0;
    while (cycle - start < limit) begin
      @(sampled);
      if (lock === 1'b1 || status[7] === 1'b1 || status[2:0] == STATE_FAILED) begin
        taken = cycle - start;
        failed = lock !== 1'b1;
        return;
      end
    end
  endtask

  // Anchor the phase error at its mean over some cycles in lock, then watch it
  task automatic anchor_in_lock(input int cycles);
    real sum = 0.0;
    for (int n = 0; n < cycles; n++) begin
      @(sampled);
      sum += excess;
    end
    anchor = sum / real'(cycles);
    peak_error = 0.0;
    watching = 1'b1;
  endtask

  // Give the DCO's mean frequency in MHz over some cycles
  task automatic mean_frequency(input int cycles, output real megahertz);
    real start;
    @(sampled);
    start = dco_phase;
    run(cycles);
    megahertz = (dco_phase - start) * FREF_MHZ / real'(cycles);
  endtask

  // Lock from a restart and check it, giving the cycles taken
  task automatic restart_and_lock(input real fcw, output int taken);
    restart_at(fcw, 0.0, 16'h0000);
    wait_lock(300, taken);
    check(taken >= 0, $sformatf("no lock within 300 cycles of a restart at FCW %0.4f", fcw));
  endtask

  // Lock from enable and check it, giving the cycles taken
  task automatic cold_lock(input real fcw, output int taken);
    cold_start(fcw);
    wait_lock(LOCK_LIMIT, taken);
    check(taken >= 0, $sformatf("no lock within %0d cycles of enable at FCW %0.4f", LOCK_LIMIT, fcw));
  endtask

  // Replace the table by a straight one: acquisition steps of step_mhz, a tracking
  // span of span_steps acquisition steps, and f_mhz at acquisition code and tracking 128
  task automatic straight_table(input int code, input real f_mhz, input real step_mhz, input real span_steps);
    real middle;
    real half_span;
    half_span = 0.5 * span_steps * step_mhz;
    for (int index = 0; index < 3; index++)
      for (int k = 0; k < 64; k++) begin
        middle = f_mhz + step_mhz * real'(k - code);
        dco.table_low[index][k] = middle - half_span * 128.0 / 127.5;
        dco.table_high[index][k] = middle + half_span * 127.0 / 127.5;
      end
    dco.table_version++;
  endtask

  // Read STATUS now
  task automatic read_status(output logic [15:0] value);
    read_register(STATUS, value);
  endtask

  // 1. A TDC step reaches the codes 1.5 reference cycles after the edge that saw it
  int  latency_trace [2][400];
  real latency_time [400];
  real step_edge_time;

  task automatic latency_run(input int run_index, input bit stepped);
    int taken;
    int index;
    reset_all();
    restart_and_lock(10.0, taken);
    while (cycle - run_start < 200) @(sampled);
    index = 0;
    repeat (40) begin
      @(posedge clk_sys);
      #0.1;
      latency_trace[run_index][index] = tracking_code();
      latency_time[index] = $realtime;
      index++;
      if (index == 10) begin
        #4.9;
        if (stepped) begin
          dco.phase_step = 0.1;
          dco.shift++;
        end
        @(posedge fref);
        step_edge_time = $realtime;
      end
    end
  endtask

  task automatic case_latency();
    int  first;
    real delay;
    case_limit = 3000;
    latency_run(0, 1'b0);
    latency_run(1, 1'b1);
    first = -1;
    for (int k = 0; k < 40; k++)
      if (first < 0 && latency_trace[0][k] != latency_trace[1][k]) first = k;
    check(first < 0 || first > 10, "the two runs differ before the phase step");
    check(first >= 0, "a 0.1-cycle phase step never changed the tracking code");
    if (first >= 0) begin
      delay = latency_time[first] - 0.1 - step_edge_time;
      figure("latency_cycles", delay / REF_PERIOD);
      check(magnitude(delay - 1.5 * REF_PERIOD) < 0.01,
            $sformatf("code changed %0.2f reference cycles after the sampling edge, expected 1.5", delay / REF_PERIOD));
      check(latency_trace[1][first] < latency_trace[0][first],
            "a DCO phase lead raised the tracking code");
    end
  endtask

  // 2. The 0.5 % tracking step in lock, without loss of lock
  task automatic case_tracking_step();
    int  taken;
    int  acq;
    int  trk;
    int  gain;
    int  step_lsb;
    int  offsets [4] = '{1, 0, -1, 0};
    real worst;
    logic [15:0] value;
    case_limit = 12000;
    foreach (fcw_list[k]) begin
      reset_all();
      restart_and_lock(fcw_list[k], taken);
      anchor_in_lock(32);
      preset_for(fcw_list[k] * FREF_MHZ, acq, trk, gain);
      step_lsb = int'($floor(0.005 * fcw_list[k] * FREF_MHZ * real'(gain) / (32.0 * FREF_MHZ) + 0.5));
      figure($sformatf("step_fcw%0d_lsb", int'(fcw_list[k])), step_lsb);
      worst = 0.0;
      foreach (offsets[m]) begin
        write_register(TRK_OFFSET, 16'(offsets[m] * step_lsb));
        run(300);
        if (peak_error > worst) worst = peak_error;
        anchor_in_lock(32);
      end
      figure($sformatf("step_fcw%0d_peak_cycles", int'(fcw_list[k])), worst);
      read_status(value);
      check(lock_drops == 0 && lock === 1'b1,
            $sformatf("FCW %0d: lock dropped %0d times through the 0.5 %% steps", int'(fcw_list[k]), lock_drops));
      check(value[4] == 1'b0, $sformatf("FCW %0d: loss of lock flagged by the 0.5 %% steps", int'(fcw_list[k])));
      check(worst < 0.375, $sformatf("FCW %0d: a step peaked at %0.3f cycle", int'(fcw_list[k]), worst));
    end
  endtask

  // 3. Targets beyond each rail end in the fail flag or in lock, never a hang or a wrap
  task automatic case_rails();
    real beyond [4] = '{0.5, 1.0, 1.25, 1.6};
    real step_mhz = 8.0;
    real span = 1.45;
    real fcw;
    int  taken;
    bit  failed;
    string rail;
    logic [15:0] value;
    case_limit = 20000;
    for (int side = 0; side < 2; side++)
      foreach (beyond[k]) begin
        reset_all();
        fcw = (side == 1) ? 12.0 : 8.0;
        rail = (side == 1) ? "top" : "bottom";
        if (side == 1)
          straight_table(63, fcw * FREF_MHZ - beyond[k] * step_mhz, step_mhz, span);
        else
          straight_table(0, fcw * FREF_MHZ + beyond[k] * step_mhz, step_mhz, span);
        cold_start(fcw);
        wait_lock_or_fail(LOCK_LIMIT, taken, failed);
        read_status(value);
        figure($sformatf("rail_%s_%0d_cycles", rail, int'(100.0 * beyond[k])), taken);
        check(taken >= 0, $sformatf("%s rail, %0.2f steps beyond: neither lock nor fail flag within %0d cycles",
                                    rail, beyond[k], LOCK_LIMIT));
        check(wraps == 0, $sformatf("%s rail, %0.2f steps beyond: a code wrapped", rail, beyond[k]));
        if (beyond[k] < 0.375 * span)
          check(!failed, $sformatf("%s rail, %0.2f steps beyond, inside 3/8 of the span: no lock",
                                   rail, beyond[k]));
        if (beyond[k] > 0.5 * span)
          check(failed && value[7] == 1'b1,
                $sformatf("%s rail, %0.2f steps beyond the reach of %0.3f: no calibration failure",
                          rail, beyond[k], 0.5 * span));
        run(200);
        check(wraps == 0, $sformatf("%s rail, %0.2f steps beyond: a code wrapped later", rail,
                                    beyond[k]));
      end
  endtask

  // Ramp the temperature at 10 C/ms, one step a reference cycle, and watch the error
  task automatic ramp(input real from_celsius, input real to_celsius);
    real rate;
    real celsius;
    rate = 10.0 * REF_PERIOD * 1.0e-6 * (to_celsius > from_celsius ? 1.0 : -1.0);
    celsius = from_celsius;
    while ((rate > 0.0) ? celsius < to_celsius : celsius > to_celsius) begin
      celsius += rate;
      dco.temperature = celsius;
      @(sampled);
    end
  endtask

  task automatic ramp_checks(input string label);
    logic [15:0] value;
    read_status(value);
    figure({label, "_peak_error_cycles"}, peak_error);
    figure({label, "_recentrings"}, value[15:9]);
    check(peak_error < 0.2, $sformatf("%s: phase error reached %0.3f cycle", label, peak_error));
    check(lock_drops == 0 && lock === 1'b1, $sformatf("%s: lock dropped %0d times", label, lock_drops));
    check(value[4] == 1'b0, $sformatf("%s: loss of lock flagged", label));
    check(value[15:9] >= 7'd1, $sformatf("%s: no recentring", label));
    check(wraps == 0, $sformatf("%s: a code wrapped", label));
  endtask

  // 4. Acquisition carry steps 50 % off, through a whole temperature ramp
  // The carries are made 50 % short. A carry 50 % long would need a ratio near
  // 240 LSB at the typical span, whose threshold of 128 + R/2 + 16 lies past 255.
  task automatic case_carry_ramp();
    int  taken;
    real shift;
    real low [64];
    real high [64];
    case_limit = 860000;
    reset_all();
    for (int index = 0; index < 3; index++) begin
      for (int code = 0; code < 64; code++) begin
        low[code]  = dco.table_low[index][code];
        high[code] = dco.table_high[index][code];
      end
      shift = 0.0;
      for (int code = 0; code < 64; code++) begin
        if (code > 0 && code % 8 == 0)
          shift -= 0.5 * (low[code] - low[code - 1]);
        dco.table_low[index][code] = low[code] + shift;
        dco.table_high[index][code] = high[code] + shift;
      end
    end
    dco.table_version++;
    dco.temperature = -40.0;
    cold_lock(10.0, taken);
    anchor_in_lock(32);
    ramp(-40.0, 125.0);
    ramp_checks("carry_ramp");
  endtask

  // 5. A span of 1.2 steps, ramped through one crossing up and one down
  task automatic case_short_span();
    int  taken;
    real offset;
    logic [15:0] value;
    case_limit = 60000;
    reset_all();
    straight_table(32, 10.0 * FREF_MHZ, 10.0, 1.2);
    cold_lock(10.0, taken);
    anchor_in_lock(32);
    offset = 0.0;
    for (int n = 0; n < 20000; n++) begin
      offset -= 10.0 / 20000.0;
      dco.frequency_scale = 1.0;
      dco.frequency_offset_mhz = offset;
      @(sampled);
    end
    read_status(value);
    figure("short_span_up_recentrings", value[15:9]);
    check(value[15:9] == 7'd1, $sformatf("one crossing upward gave %0d recentrings", value[15:9]));
    for (int n = 0; n < 20000; n++) begin
      offset += 10.0 / 20000.0;
      dco.frequency_scale = 1.0;
      dco.frequency_offset_mhz = offset;
      @(sampled);
    end
    read_status(value);
    figure("short_span_recentrings", value[15:9]);
    figure("short_span_peak_error_cycles", peak_error);
    check(value[15:9] == 7'd2, $sformatf("two crossings gave %0d recentrings", value[15:9]));
    check(lock_drops == 0 && lock === 1'b1 && value[4] == 1'b0, "lock lost in the crossings");
    check(wraps == 0, "a code wrapped");
  endtask

  // 6. No DCO edges: calibration fails and nothing locks
  task automatic case_no_edges();
    int taken;
    bit failed;
    logic [15:0] value;
    case_limit = 4000;
    reset_all();
    dco.frequency_scale = 0.0;
    dco.frequency_offset_mhz = 0.0;
    cold_start(10.0);
    wait_lock_or_fail(LOCK_LIMIT, taken, failed);
    figure("no_edges_fail_cycles", taken);
    check(taken >= 0 && failed, "no calibration failure without DCO edges");
    run(500);
    read_status(value);
    check(value[7] == 1'b1 && value[2:0] == STATE_FAILED, $sformatf("STATUS 0x%04h shows no failed calibration", value));
    check(lock_rises == 0, "locked without DCO edges");
  endtask

  // 7. Cold start at FCW 8, 10 and 12, and a start at the neighbouring harmonic
  task automatic case_cold_start();
    int  taken;
    int  acq;
    int  trk;
    int  gain;
    real megahertz;
    logic [15:0] value;
    case_limit = 20000;
    foreach (fcw_list[k]) begin
      reset_all();
      cold_lock(fcw_list[k], taken);
      figure($sformatf("cold_fcw%0d_lock_us", int'(fcw_list[k])), taken * REF_PERIOD * 1.0e-3);
      mean_frequency(64, megahertz);
      check(magnitude(megahertz - fcw_list[k] * FREF_MHZ) < 0.05,
            $sformatf("FCW %0d: locked at %0.3f MHz", int'(fcw_list[k]), megahertz));
    end

    // Start at (FCW + 1) x fref with the loop told FCW
    reset_all();
    set_fcw(10.0);
    preset_for(11.0 * FREF_MHZ, acq, trk, gain);
    write_register(GAIN, 16'(gain));
    write_register(CODES, 16'((acq << 8) | trk));
    write_register(CTRL, 16'h0009);
    run(400);
    read_status(value);
    check(value[4] == 1'b1, "a start at the neighbouring harmonic raised no loss of lock");
    wait_lock(LOCK_LIMIT, taken);
    check(taken >= 0, "no relock after the neighbouring harmonic");
    mean_frequency(64, megahertz);
    figure("harmonic_relock_mhz", megahertz);
    check(magnitude(megahertz - 500.0) < 0.05, $sformatf("relocked at %0.3f MHz", megahertz));
  endtask

  // 8. A DCO step beyond pull-in drops lock, flags it and relocks
  task automatic case_pull_in();
    int  taken;
    real megahertz;
    logic [15:0] value;
    case_limit = 6000;
    reset_all();
    restart_and_lock(10.0, taken);
    run(64);
    dco.frequency_offset_mhz = 6.0;
    wait_unlock(200, taken);
    figure("pull_in_unlock_cycles", taken);
    check(taken >= 0, "lock held through a 6 MHz DCO step");
    run(4);
    read_status(value);
    check(value[4] == 1'b1, "STATUS shows no loss of lock after a 6 MHz DCO step");
    wait_lock(LOCK_LIMIT, taken);
    figure("pull_in_relock_cycles", taken);
    check(taken >= 0, "no relock after a 6 MHz DCO step");
    mean_frequency(64, megahertz);
    check(magnitude(megahertz - 500.0) < 0.05, $sformatf("relocked at %0.3f MHz", megahertz));
  endtask

  // 9. Both FCW write orders, and a fraction step in lock
  // Band search sweeps the DCO widely, so the FCW in force shows in where the
  // loop locks, not in the frequencies that it passes through.
  task automatic case_fcw_change();
    int  taken;
    real megahertz;
    logic [15:0] value;
    case_limit = 12000;

    // Integer first: the shadow holds until the fraction commits both
    reset_all();
    cold_lock(10.9, taken);
    run(32);
    lock_drops = 0;
    lock_rises = 0;
    write_register(FCW_INT, 16'd11);
    run(20);
    check(lock_drops == 0, "the integer write alone changed FCW");
    write_register(FCW_FRAC, 16'h199a);
    fcw_value = 11.0 + real'(16'h199a) / 65536.0;
    wait_unlock(20, taken);
    check(taken >= 0, "committing 11.1 left lock set");
    wait_lock(LOCK_LIMIT, taken);
    check(taken >= 0, "no relock at 11.1 after the integer-first writes");
    mean_frequency(64, megahertz);
    figure("fcw_integer_first_mhz", megahertz);
    check(magnitude(megahertz - 555.0) < 0.05, $sformatf("integer first: locked at %0.3f MHz", megahertz));
    check(lock_drops == 1 && lock_rises == 1,
          $sformatf("integer first: lock fell %0d and rose %0d times, expected once each", lock_drops, lock_rises));

    // Fraction first: the fraction commits with the old integer, and the integer waits
    reset_all();
    cold_lock(10.9, taken);
    run(32);
    lock_drops = 0;
    lock_rises = 0;
    write_register(FCW_FRAC, 16'h199a);
    fcw_value = 10.0 + real'(16'h199a) / 65536.0;
    run(10);
    write_register(FCW_INT, 16'd11);
    wait_lock(LOCK_LIMIT, taken);
    check(taken >= 0, "no relock after the fraction-first writes");
    mean_frequency(64, megahertz);
    figure("fcw_fraction_first_mhz", megahertz);
    check(magnitude(megahertz - 505.0) < 0.05, $sformatf("fraction first: locked at %0.3f MHz, expected 505", megahertz));
    check(lock_drops == 1 && lock_rises == 1,
          $sformatf("fraction first: lock fell %0d and rose %0d times, expected once each", lock_drops, lock_rises));

    // Fraction step in lock at FCW 10
    reset_all();
    cold_lock(10.0, taken);
    run(32);
    write_register(FCW_FRAC, 16'h2000);
    fcw_value = 10.125;
    wait_unlock(20, taken);
    check(taken >= 0, "FCW_FRAC 0x2000 left lock set");
    wait_lock(LOCK_LIMIT, taken);
    figure("fraction_step_relock_cycles", taken);
    check(taken >= 0, "no relock after FCW_FRAC 0x2000");
    anchor_in_lock(32);
    run(300);
    mean_frequency(64, megahertz);
    figure("fraction_step_peak_error_cycles", peak_error);
    check(peak_error < 0.375 && lock === 1'b1,
          $sformatf("slipping after the fraction step, error %0.3f cycle", peak_error));
    check(magnitude(megahertz - 506.25) < 0.05, $sformatf("fraction step: locked at %0.3f MHz", megahertz));
    read_status(value);
    check(value[5] == 1'b0, "a valid FCW was refused");
  endtask

  // 10. A 5 MHz start error locks without a slip
  // A straight table with 12 MHz steps puts the target 5 MHz above the nearest
  // code at mid tracking, which band search must choose.
  task automatic case_start_error();
    int  taken;
    real low;
    real high;
    real megahertz;
    case_limit = 6000;
    reset_all();
    straight_table(32, 10.0 * FREF_MHZ - 5.0, 12.0, 1.45);
    cold_start(10.0);
    taken = 0;
    while (status[2:0] != STATE_TRACK && taken < LOCK_LIMIT) begin
      @(sampled);
      taken++;
    end
    check(status[2:0] == STATE_TRACK, "tracking never began");
    figure("start_error_code", acq_code);
    check(acq_code == 32, $sformatf("band search chose code %0d, not 32", acq_code));
    low = 1.0e9;
    high = -1.0e9;
    while (lock !== 1'b1 && taken < LOCK_LIMIT) begin
      @(sampled);
      taken++;
      if (excess < low) low = excess;
      if (excess > high) high = excess;
    end
    check(lock === 1'b1, "no lock after a 5 MHz start error");
    figure("start_error_phase_span_cycles", high - low);
    check(high - low < 0.5, $sformatf("the phase moved %0.3f cycle from the restart to lock", high - low));
    mean_frequency(64, megahertz);
    check(magnitude(megahertz - 500.0) < 0.05, $sformatf("locked at %0.3f MHz", megahertz));
  endtask

  // 11. GAIN at both ends of its window, FCW 8 at 230 kHz/LSB, and FCW 12 with a fraction
  task automatic gain_lock(input real fcw, input real khz_per_lsb, input bit within_window);
    int  taken;
    bit  failed;
    real step_mhz;
    int  code;
    logic [15:0] value;
    reset_all();
    step_mhz = khz_per_lsb * 1.0e-3 * 255.0 / 1.45;
    code = int'($floor((fcw * FREF_MHZ - 30.0) / step_mhz));
    if (code > 32) code = 32;
    straight_table(code, fcw * FREF_MHZ, step_mhz, 1.45);
    cold_start(fcw);
    wait_lock_or_fail(LOCK_LIMIT, taken, failed);
    read_register(GAIN, value);
    figure($sformatf("gain_%0.0fkhz_register", khz_per_lsb), value);
    if (within_window) begin
      check(taken >= 0 && !failed, $sformatf("%0.0f kHz/LSB at FCW %0d: no lock", khz_per_lsb, int'(fcw)));
      check(magnitude(real'(value) / (32.0 * FREF_MHZ * 1.0e3 / khz_per_lsb) - 1.0) < 0.05,
            $sformatf("%0.0f kHz/LSB: GAIN reads %0d", khz_per_lsb, value));
    end else
      check(taken >= 0 && failed, $sformatf("%0.0f kHz/LSB: calibration did not fail", khz_per_lsb));
  endtask

  task automatic case_gain_range();
    int  taken;
    logic [15:0] value;
    case_limit = 12000;
    reset_all();
    write_register(GAIN, 16'd45714);
    read_register(GAIN, value);
    check(value == 16'd45714, $sformatf("GAIN 45714 (35 kHz/LSB) read back as %0d", value));
    write_register(GAIN, 16'd6400);
    read_register(GAIN, value);
    check(value == 16'd6400, $sformatf("GAIN 6400 (250 kHz/LSB) read back as %0d", value));
    gain_lock(10.0, 36.0, 1'b1);
    gain_lock(10.0, 245.0, 1'b1);
    gain_lock(8.0, 230.0, 1'b1);
    gain_lock(10.0, 30.0, 1'b0);
    gain_lock(10.0, 290.0, 1'b0);

    // FCW 12 plus a fraction is refused and changes nothing
    reset_all();
    restart_and_lock(12.0, taken);
    lock_drops = 0;
    write_register(FCW_INT, 16'd12);
    write_register(FCW_FRAC, 16'h0001);
    run(100);
    read_status(value);
    check(value[5] == 1'b1, "FCW 12 plus a fraction was not refused");
    check(lock_drops == 0 && lock === 1'b1, "a refused FCW dropped lock");
  endtask

  // Fit the parked PHASE_ERROR reads against the DCO's own phase over some cycles
  // The read lags the edge that it measures by a cycle or two, so the lag with
  // the smallest residual is taken. The reads are unwrapped from cycle to cycle.
  // The slope is the detector's gain on the DCO's phase, and the worst residual
  // is the decode error.
  task automatic fit_phase_error(input int last, input int cycles, output real slope, output real worst);
    real x [HISTORY];
    real y [HISTORY];
    real mean_x;
    real mean_y;
    real sum_xy;
    real sum_xx;
    real change;
    real trial;
    real residual;
    real trial_worst;
    real best;
    best = 1.0e9;
    slope = 0.0;
    worst = 1.0e9;
    for (int lag = 0; lag < 4; lag++) begin
      mean_x = 0.0;
      mean_y = 0.0;
      for (int n = 0; n < cycles; n++) begin
        x[n] = excess_history[(last - cycles + 1 + n - lag) % HISTORY];
        y[n] = real'($signed(parked_history[(last - cycles + 1 + n) % HISTORY])) / 65536.0;
        if (n > 0) begin
          change = y[n] - y[n - 1];
          y[n] = y[n - 1] + change - $floor(change + 0.5);
        end
        mean_x += x[n] / real'(cycles);
        mean_y += y[n] / real'(cycles);
      end
      sum_xy = 0.0;
      sum_xx = 0.0;
      for (int n = 0; n < cycles; n++) begin
        sum_xy += (x[n] - mean_x) * (y[n] - mean_y);
        sum_xx += (x[n] - mean_x) * (x[n] - mean_x);
      end
      trial = (sum_xx > 0.0) ? -sum_xy / sum_xx : 0.0;
      residual = 0.0;
      trial_worst = 0.0;
      for (int n = 0; n < cycles; n++) begin
        change = (y[n] - mean_y) + trial * (x[n] - mean_x);
        residual += change * change;
        if (magnitude(change) > trial_worst) trial_worst = magnitude(change);
      end
      if (residual < best) begin
        best = residual;
        slope = trial;
        worst = trial_worst;
      end
    end
  endtask

  // Sweep the DCO's phase through a whole cycle with the loop open
  // In open loop the reference advances by FCW alone, so the error read plus
  // the DCO's phase stays constant, and its spread is the decode error.
  task automatic decode_sweep(input real fcw, input string label);
    real slope;
    real worst;
    real step_cycles;
    write_register(CTRL, 16'h0005);
    park(PHASE_ERROR);
    dco.frequency_offset_mhz = 0.05;
    run(1100);
    fit_phase_error(cycle - 1, 1000, slope, worst);
    park(STATUS);
    dco.frequency_offset_mhz = 0.0;
    step_cycles = tdc.fine_step_ps * 1.0e-6 * fcw * FREF_MHZ;
    figure({label, "_decode_gain"}, slope);
    figure({label, "_decode_worst_steps"}, worst / step_cycles);
    check(magnitude(slope - 1.0) < 0.05, $sformatf("%s: decoded phase moves %0.3f times the DCO's", label, slope));
    check(worst < step_cycles, $sformatf("%s: decode off by %0.2f fine steps over the sweep", label, worst / step_cycles));
  endtask

  // 12. The reset table decodes right at FCW 8 and 12, and the loop locks there
  task automatic case_reset_norm();
    int  taken;
    real fcw;
    case_limit = 6000;
    for (int k = 0; k < 2; k++) begin
      fcw = (k == 1) ? 12.0 : 8.0;
      reset_all();
      restart_at(fcw, 0.0, 16'h0000);
      run(4);
      decode_sweep(fcw, $sformatf("reset_fcw%0d", int'(fcw)));
      write_register(CTRL, 16'h0000);
      restart_and_lock(fcw, taken);
    end
  endtask

  // 13. Unequal intervals and a 0.3-tap coarse lead: decode over every phase, and lock
  task automatic case_unequal_intervals();
    real widths [8] = '{0.80, 1.20, 0.90, 1.15, 0.85, 1.10, 0.95, 1.05};
    int  taken;
    case_limit = 12000;
    reset_all();
    for (int k = 0; k < 8; k++) widths[k] = widths[k] * tdc.interval_ps[k];
    for (int k = 0; k < 8; k++) tdc.interval_ps[k] = widths[k];
    tdc.coarse_lead_tap = 0.3;
    tdc.table_version++;
    cold_lock(10.0, taken);
    decode_sweep(10.0, "unequal");

    // Close the loop again
    write_register(CTRL, 16'h0000);
    run(4);
    cold_lock(10.0, taken);
  endtask

  // 14. Lock time from enable, band search included, and the bias bypass held for BIAS_WAIT
  task automatic case_lock_time();
    int taken;
    int bypass_cycles;
    case_limit = 3000;
    reset_all();
    check(bias_bypass === 1'b1, "bias_bypass is not high after reset");
    cold_start(10.0);
    taken = -1;
    bypass_cycles = 0;
    for (int n = 1; n <= LOCK_LIMIT && taken < 0; n++) begin
      @(sampled);
      if (bias_bypass === 1'b1) bypass_cycles = n;
      if (lock === 1'b1) taken = n;
    end
    figure("lock_time_us", taken * REF_PERIOD * 1.0e-3);
    figure("bias_bypass_cycles", bypass_cycles);
    check(taken >= 0, "no lock within 15 us of enable");
    check(bias_bypass === 1'b0, "bias_bypass still high in lock");
    check(bypass_cycles >= 64 && bypass_cycles <= 70,
          $sformatf("bias_bypass fell %0d cycles after enable, expected BIAS_WAIT (64) and a few", bypass_cycles));
  endtask

  // 15. The whole temperature ramp at the typical table
  task automatic case_ramp();
    int taken;
    case_limit = 860000;
    reset_all();
    dco.temperature = -40.0;
    cold_lock(10.0, taken);
    anchor_in_lock(32);
    ramp(-40.0, 125.0);
    ramp_checks("ramp");
  endtask

  // Check the phase-error measure itself: the logic stays in reset, the reference
  // runs at the DCO's own frequency, and two planted phase steps give the peak
  task automatic case_measure_check();
    real first;
    real second;
    case_limit = 1000;
    if (!$value$plusargs("first_step=%f", first) || !$value$plusargs("second_step=%f", second)) begin
      miss("measure_check needs +first_step= and +second_step=");
      return;
    end
    dco.noise_ps = 0.0;
    run(8);
    fcw_value = dco_frequency * REF_PERIOD;
    anchor_in_lock(32);
    dco.phase_step = first;
    dco.shift++;
    run(40);
    dco.phase_step = second;
    dco.shift++;
    run(40);
    figure("measure_peak_cycles", peak_error);
  endtask

  initial begin
    if (!$value$plusargs("case=%s", case_name)) begin
      $display("logic_tb: no +case=NAME given");
      $fatal(1, "no case");
    end
    if (!$value$plusargs("model_parameters=%s", parameter_path)) begin
      $display("logic_tb: no +model_parameters=FILE given");
      $fatal(1, "no parameter file");
    end
    tracing = $test$plusargs("trace");
    $display("case %s", case_name);
    // Compare strings with if, since Icarus cannot case on a string
    if (case_name == "latency") case_latency();
    else if (case_name == "tracking_step") case_tracking_step();
    else if (case_name == "rails") case_rails();
    else if (case_name == "carry_ramp") case_carry_ramp();
    else if (case_name == "short_span") case_short_span();
    else if (case_name == "no_edges") case_no_edges();
    else if (case_name == "cold_start") case_cold_start();
    else if (case_name == "pull_in") case_pull_in();
    else if (case_name == "fcw_change") case_fcw_change();
    else if (case_name == "start_error") case_start_error();
    else if (case_name == "gain_range") case_gain_range();
    else if (case_name == "reset_norm") case_reset_norm();
    else if (case_name == "unequal_intervals") case_unequal_intervals();
    else if (case_name == "lock_time") case_lock_time();
    else if (case_name == "ramp") case_ramp();
    else if (case_name == "measure_check") case_measure_check();
    else miss({"unknown case ", case_name});
    finish_case();
  end

endmodule
