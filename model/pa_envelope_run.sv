// Runs the PA envelope model over a file of input envelope samples.
module pa_envelope_run;

  real in_i = 0.0;
  real in_q = 0.0;
  real out_i;
  real out_q;
  logic beyond;

  pa_envelope model (.in_i, .in_q, .out_i, .out_q, .beyond);

  // SAMPLES
  // Each stimulus line is one input sample "i q"; each response line is the
  // output sample "i q". A sample beyond the table, or an output that is not a
  // number, stops the run, so the figures never rest on an extrapolation.
  initial begin : run
    string stimulus_path;
    string response_path;
    string line;
    string rest;
    int stimulus;
    int response;
    int samples;
    int line_number;
    real i_value;
    real q_value;

    if (!$value$plusargs("stimulus=%s", stimulus_path) || !$value$plusargs("response=%s", response_path))
      $fatal(1, "pa_envelope_run: give +stimulus=FILE and +response=FILE");
    stimulus = $fopen(stimulus_path, "r");
    if (stimulus == 0)
      $fatal(1, "pa_envelope_run: cannot open %s", stimulus_path);
    response = $fopen(response_path, "w");
    if (response == 0)
      $fatal(1, "pa_envelope_run: cannot write %s", response_path);

    #1;
    samples = 0;
    line_number = 0;
    while ($fgets(line, stimulus) > 0) begin
      line_number++;
      if ($sscanf(line, "%s", rest) < 1 || rest.substr(0, 0) == "#")
        continue;
      if ($sscanf(line, "%f %f %s", i_value, q_value, rest) != 2 || i_value != i_value || q_value != q_value)
        $fatal(1, "pa_envelope_run: garbled stimulus %s, line %0d: %s", stimulus_path, line_number, line);

      in_i = i_value;
      in_q = q_value;
      #1;
      if ($isunknown(beyond) || out_i != out_i || out_q != out_q)
        $fatal(1, "pa_envelope_run: unknown output at sample %0d", samples);
      if (beyond)
        $fatal(1, "pa_envelope_run: sample %0d drives the model beyond its table", samples);
      $fwrite(response, "%.15e %.15e\n", out_i, out_q);
      samples++;
    end
    $fclose(stimulus);
    $fclose(response);

    if (samples == 0)
      $fatal(1, "pa_envelope_run: no samples in %s", stimulus_path);
    $display("pa_envelope_run: %0d samples", samples);
    $finish;
  end

endmodule
