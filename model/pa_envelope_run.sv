// Runs the PA envelope model over a file of input envelope samples.
module pa_envelope_run;

  real in_i = 0.0;
  real in_q = 0.0;
  real step = 0.0;
  logic sample = 1'b0;
  real out_i;
  real out_q;
  real boost;
  logic beyond;

  pa_envelope model (.sample, .step, .in_i, .in_q, .out_i, .out_q, .boost, .beyond);

  // SAMPLES
  // Each stimulus line is one input sample "i q", +step gives their spacing in
  // seconds. Each response line is the output sample "i q" and the boost state.
  // +scales names a file of drive scales, one a line: the record is then run once
  // for each, led in by its own last +lead samples, which are not written, so the
  // state starts each pass as the periodic record leaves it. A sample beyond the
  // table, or an output that is not a number, stops the run, so the figures never
  // rest on an extrapolation.
  real stimulus_i [$];
  real stimulus_q [$];
  real scales [$];

  task take(input real scale, input int index, input int response, input logic write);
    in_i = scale * stimulus_i[index];
    in_q = scale * stimulus_q[index];
    sample = 1'b1;
    #1;
    sample = 1'b0;
    #1;
    if ($isunknown(beyond) || out_i != out_i || out_q != out_q || boost != boost)
      $fatal(1, "pa_envelope_run: unknown output at sample %0d", index);
    if (beyond)
      $fatal(1, "pa_envelope_run: sample %0d at scale %g drives the model beyond its table", index, scale);
    if (write)
      $fwrite(response, "%.12e %.12e %.6e\n", out_i, out_q, boost);
  endtask

  initial begin : run
    string stimulus_path;
    string response_path;
    string scales_path;
    string line;
    string rest;
    int stimulus;
    int response;
    int file;
    int line_number;
    int lead;
    real i_value;
    real q_value;
    real scale;

    if (!$value$plusargs("stimulus=%s", stimulus_path) || !$value$plusargs("response=%s", response_path))
      $fatal(1, "pa_envelope_run: give +stimulus=FILE and +response=FILE");
    if (!$value$plusargs("step=%f", step) || !(step > 0.0))
      $fatal(1, "pa_envelope_run: give the sample spacing in seconds, +step=SECONDS");
    if (!$value$plusargs("lead=%d", lead))
      lead = 0;

    stimulus = $fopen(stimulus_path, "r");
    if (stimulus == 0)
      $fatal(1, "pa_envelope_run: cannot open %s", stimulus_path);
    line_number = 0;
    while ($fgets(line, stimulus) > 0) begin
      line_number++;
      if ($sscanf(line, "%s", rest) < 1 || rest.substr(0, 0) == "#")
        continue;
      if ($sscanf(line, "%f %f %s", i_value, q_value, rest) != 2 || i_value != i_value || q_value != q_value)
        $fatal(1, "pa_envelope_run: garbled stimulus %s, line %0d: %s", stimulus_path, line_number, line);
      stimulus_i.push_back(i_value);
      stimulus_q.push_back(q_value);
    end
    $fclose(stimulus);
    if (stimulus_i.size() == 0)
      $fatal(1, "pa_envelope_run: no samples in %s", stimulus_path);
    if (lead < 0 || lead > stimulus_i.size())
      $fatal(1, "pa_envelope_run: a lead of %0d samples from a record of %0d", lead, stimulus_i.size());

    if ($value$plusargs("scales=%s", scales_path)) begin
      file = $fopen(scales_path, "r");
      if (file == 0)
        $fatal(1, "pa_envelope_run: cannot open %s", scales_path);
      while ($fgets(line, file) > 0) begin
        if ($sscanf(line, "%s", rest) < 1 || rest.substr(0, 0) == "#")
          continue;
        if ($sscanf(line, "%f %s", scale, rest) != 1 || !(scale > 0.0))
          $fatal(1, "pa_envelope_run: garbled scale in %s: %s", scales_path, line);
        scales.push_back(scale);
      end
      $fclose(file);
      if (scales.size() == 0)
        $fatal(1, "pa_envelope_run: no scales in %s", scales_path);
    end else begin
      scales.push_back(1.0);
    end

    response = $fopen(response_path, "w");
    if (response == 0)
      $fatal(1, "pa_envelope_run: cannot write %s", response_path);
    foreach (scales[pass]) begin
      for (int index = stimulus_i.size() - lead; index < stimulus_i.size(); index++)
        take(scales[pass], index, response, 1'b0);
      for (int index = 0; index < stimulus_i.size(); index++)
        take(scales[pass], index, response, 1'b1);
    end
    $fclose(response);
    $display("pa_envelope_run: %0d samples in %0d passes", stimulus_i.size(), scales.size());
    $finish;
  end

endmodule
