// Model parameter set, read from a corner's parameter file

  localparam int TABLE_TEMPERATURES = 3;
  localparam int ACQ_CODES          = 64;

  real table_temperature [TABLE_TEMPERATURES];
  real table_low  [TABLE_TEMPERATURES][ACQ_CODES];
  real table_high [TABLE_TEMPERATURES][ACQ_CODES];
  real trk_segment_weight [7];
  real trk_binary_weight  [5];
  real kick_track;
  real kick_acq;
  real slow_fraction;
  real slow_tau_ns;
  real noise_ps;
  real fine_step_ps;
  real interval_ps [8];
  real coarse_lead_tap;

  // Stop on a line that cannot be read, since a half-read table would pass for a model
  task automatic parameter_error(input string path, input int line_number, input string text);
    $display("model parameters: %s line %0d: %s", path, line_number, text);
    $fatal(1, "model parameters: %s unreadable", path);
  endtask

  // Count the words of a line, since $sscanf cannot see what follows its last conversion
  // Blanks are compared as numbers, because Icarus compares a byte with a one-character
  // string literal wrongly.
  function automatic int word_count(input string text);
    int  count = 0;
    bit  in_word = 1'b0;
    byte character;
    for (int i = 0; i < text.len(); i++) begin
      character = text[i];
      if (character == 8'd32 || character == 8'd9 || character == 8'd10 || character == 8'd13)
        in_word = 1'b0;
      else if (!in_word) begin
        in_word = 1'b1;
        count++;
      end
    end
    return count;
  endfunction

  // Read every keyword of the file; each must appear with all its values
  task automatic read_parameters(input string path);
    int    handle;
    int    line_number;
    int    fields;
    int    index;
    int    code;
    string line;
    string keyword;
    real   value [8];
    int    seen_table [TABLE_TEMPERATURES][ACQ_CODES];
    int    seen_temperature [TABLE_TEMPERATURES];
    int    seen_scalar [10];
    int    missing;
    string scalar_names [7] = '{"kick_track_cycles", "kick_acq_cycles", "slow_fraction", "slow_tau_ns",
                                "noise_ps", "fine_step_ps", "coarse_lead_tap"};

    handle = $fopen(path, "r");
    if (handle == 0) begin
      $display("model parameters: cannot open %s", path);
      $fatal(1, "model parameters: %s missing", path);
    end
    foreach (seen_table[t, c]) seen_table[t][c] = 0;
    foreach (seen_temperature[t]) seen_temperature[t] = 0;
    foreach (seen_scalar[k]) seen_scalar[k] = 0;
    line_number = 0;

    while ($fgets(line, handle) > 0) begin
      line_number++;
      keyword = "";
      fields = $sscanf(line, "%s", keyword);
      if (fields != 1 || keyword.len() == 0 || keyword[0] == "#") continue;

      // Compare strings with if, since Icarus cannot case on a string
      if (keyword == "temperature") begin
          fields = $sscanf(line, "%s %d %f", keyword, index, value[0]);
          if (fields != 3 || word_count(line) != 3 || index < 0 || index >= TABLE_TEMPERATURES)
            parameter_error(path, line_number, "expected: temperature INDEX CELSIUS");
          table_temperature[index] = value[0];
          seen_temperature[index]++;
      end else if (keyword == "table") begin
          fields = $sscanf(line, "%s %d %d %f %f", keyword, index, code, value[0], value[1]);
          if (fields != 5 || word_count(line) != 5 || index < 0 || index >= TABLE_TEMPERATURES || code < 0 || code >= ACQ_CODES
              || value[0] <= 0.0 || value[1] <= value[0])
            parameter_error(path, line_number, "expected: table INDEX CODE F_TRK0_MHZ F_TRK255_MHZ, rising");
          table_low[index][code]  = value[0];
          table_high[index][code] = value[1];
          seen_table[index][code]++;
      end else if (keyword == "trk_segment_weights") begin
          fields = $sscanf(line, "%s %f %f %f %f %f %f %f", keyword, value[0], value[1], value[2],
                           value[3], value[4], value[5], value[6]);
          if (fields != 8 || word_count(line) != 8) parameter_error(path, line_number, "expected seven segment weights");
          for (int k = 0; k < 7; k++) trk_segment_weight[k] = value[k];
          seen_scalar[0]++;
      end else if (keyword == "trk_binary_weights") begin
          fields = $sscanf(line, "%s %f %f %f %f %f", keyword, value[0], value[1], value[2], value[3], value[4]);
          if (fields != 6 || word_count(line) != 6) parameter_error(path, line_number, "expected five binary weights");
          for (int k = 0; k < 5; k++) trk_binary_weight[k] = value[k];
          seen_scalar[1]++;
      end else if (keyword == "intervals_ps") begin
          fields = $sscanf(line, "%s %f %f %f %f %f %f %f %f", keyword, value[0], value[1], value[2],
                           value[3], value[4], value[5], value[6], value[7]);
          if (fields != 9 || word_count(line) != 9) parameter_error(path, line_number, "expected eight interval widths");
          for (int k = 0; k < 8; k++) begin
            if (value[k] <= 0.0) parameter_error(path, line_number, "interval widths must be positive");
            interval_ps[k] = value[k];
          end
          seen_scalar[2]++;
      end else begin
        index = -1;
        foreach (scalar_names[k]) if (keyword == scalar_names[k]) index = k;
        if (index < 0) parameter_error(path, line_number, {"unknown keyword ", keyword});
        fields = $sscanf(line, "%s %f", keyword, value[0]);
        if (fields != 2 || word_count(line) != 2) parameter_error(path, line_number, {"expected one value after ", keyword});
        if (index == 0) kick_track = value[0];
        if (index == 1) kick_acq = value[0];
        if (index == 2) slow_fraction = value[0];
        if (index == 3) slow_tau_ns = value[0];
        if (index == 4) noise_ps = value[0];
        if (index == 5) fine_step_ps = value[0];
        if (index == 6) coarse_lead_tap = value[0];
        seen_scalar[3 + index]++;
      end
    end
    $fclose(handle);

    // Check that nothing is missing or given twice
    missing = 0;
    foreach (seen_table[t, c]) if (seen_table[t][c] != 1) missing++;
    foreach (seen_temperature[t]) if (seen_temperature[t] != 1) missing++;
    foreach (seen_scalar[k]) if (seen_scalar[k] != 1) missing++;
    if (missing != 0) parameter_error(path, line_number, $sformatf("%0d entries missing or repeated", missing));
    if (!(table_temperature[0] < table_temperature[1] && table_temperature[1] < table_temperature[2]))
      parameter_error(path, line_number, "table temperatures must rise");
    if (fine_step_ps <= 0.0 || slow_tau_ns <= 0.0 || slow_fraction < 0.0 || slow_fraction >= 1.0 || noise_ps < 0.0)
      parameter_error(path, line_number, "fine step, slow part or noise out of range");
  endtask
