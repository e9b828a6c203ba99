// Known answers of the DCO, TDC and counter models
`timescale 1ns/1ps

module tb_models;

  logic        fref = 1'b0;
  logic [6:0]  acq_seg = '0;
  logic [2:0]  acq_bin = '0;
  logic [6:0]  trk_seg = '0;
  logic [4:0]  trk_bin = '0;
  logic [63:0] phase_bits;
  logic [63:0] frequency_bits;
  logic        sampled;
  logic [3:0]  coarse;
  logic [19:0] fine;
  logic [5:0]  count;

  int failures = 0;

  always #10 fref = ~fref;

  ebering_dco_model dco (.*);
  ebering_tdc_model tdc (.*);
  ebering_counter_model counter (.*);

  task automatic check(input bit ok, input string what);
    if (ok) $display("PASS %s", what);
    else begin
      $display("FAIL %s", what);
      failures++;
    end
  endtask

  function automatic real magnitude(input real value);
    return (value < 0.0) ? -value : value;
  endfunction

  // Set both codes as the logic decodes them
  task automatic set_codes(input int acq, input int trk);
    for (int k = 0; k < 7; k++) acq_seg[k] = (acq >> 3) > k;
    acq_bin = 3'(acq);
    for (int k = 0; k < 7; k++) trk_seg[k] = (trk >> 5) > k;
    trk_bin = 5'(trk);
  endtask

  // Give the phase and frequency of the next sample
  task automatic next_sample(output real phase, output real frequency);
    @(sampled);
    #0.001;
    phase = $bitstoreal(phase_bits);
    frequency = $bitstoreal(frequency_bits);
  endtask

  initial begin
    real phase;
    real last;
    real frequency;
    real expected;
    real slow;

    // Frequency from the table: acquisition 25, tracking 100 at 27 C is 310 + 20 MHz
    #5 set_codes(25, 100);
    #1 dco.restart++;
    next_sample(last, frequency);
    check(magnitude(frequency - 0.330) < 1e-12, $sformatf("frequency at 27 C: %0.6f GHz, expected 0.330", frequency));

    // Temperature halfway to 125 C adds half of the 10 MHz between the tables
    dco.temperature = 76.0;
    next_sample(last, frequency);
    check(magnitude(frequency - 0.335) < 1e-12, $sformatf("frequency at 76 C: %0.6f GHz, expected 0.335", frequency));
    dco.temperature = -40.0;
    next_sample(last, frequency);
    check(magnitude(frequency - 0.320) < 1e-12, $sformatf("frequency at -40 C: %0.6f GHz, expected 0.320", frequency));
    dco.temperature = 27.0;

    // Phase advance over a reference period with no code change
    next_sample(last, frequency);
    next_sample(phase, frequency);
    check(magnitude(phase - last - 6.6) < 1e-9, $sformatf("phase over 20 ns: %0.9f, expected 6.6", phase - last));

    // A segment step 5 ns after the edge: the kick, the fast part and half the step over tau
    #4.999 set_codes(25, 128);
    next_sample(phase, frequency);
    slow = -0.5 * 0.0056;
    expected = last + 6.6 + 0.330 * 5.0 + 0.002 + 0.3356 * 15.0 + slow * 10.0 * (1.0 - $exp(-1.5));
    check(magnitude(phase - expected) < 1e-9, $sformatf("phase after a tracking segment step: %0.9f off", phase - expected));
    last = phase;
    next_sample(phase, frequency);
    expected = last + 0.3356 * 20.0 + slow * $exp(-1.5) * 10.0 * (1.0 - $exp(-2.0));
    check(magnitude(phase - expected) < 1e-9, $sformatf("phase as the slow part decays: %0.9f off", phase - expected));

    // An acquisition segment step down, 8 MHz, kicks the phase back once the slow part is gone
    repeat (20) next_sample(last, frequency);
    #4.999 set_codes(23, 128);
    next_sample(phase, frequency);
    expected = last + 0.3356 * 5.0 - 0.02 + 0.3276 * 15.0 + 0.004 * 10.0 * (1.0 - $exp(-1.5));
    check(magnitude(phase - expected) < 1e-9, $sformatf("phase after an acquisition segment step: %0.9f off",
                                                        phase - expected));

    // A known phase at 500 MHz: 0.31 cycle is tap 2.48, 4.8 fine steps past tap 2
    dco.table_low[1][25] = 500.0;
    dco.table_high[1][25] = 551.0;
    dco.table_version++;
    set_codes(25, 0);
    repeat (4) next_sample(phase, frequency);
    #19.379 dco.restart++;
    next_sample(phase, frequency);
    check(magnitude(phase - 0.31) < 1e-9, $sformatf("restarted phase %0.9f, expected 0.31", phase));
    #1;
    check(coarse == 4'b0011, $sformatf("coarse %b at 0.31 cycle, expected 0011", coarse));
    check(fine == 20'h07fe0, $sformatf("fine %h at 0.31 cycle, expected 07fe0", fine));
    check(count == 6'd1, $sformatf("count %0d at 0.31 cycle, expected 1", count));

    // The counter sample steps where the phase passes half a cycle
    repeat (3) next_sample(phase, frequency);
    #1;
    check(count == 6'(longint'($floor(phase - 0.5)) + 2), $sformatf("count %0d at phase %0.4f", count, phase));

    // No edges at zero frequency
    dco.frequency_scale = 0.0;
    next_sample(last, frequency);
    next_sample(phase, frequency);
    check(phase == last && frequency == 0.0, "a stopped DCO keeps its phase");

    $display("%0d failures", failures);
    $display("END");
    $finish;
  end

endmodule
