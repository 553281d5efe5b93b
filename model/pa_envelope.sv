// Complex-envelope model of the PA, with the envelope boost as a first-order state.
module pa_envelope #(
  parameter int MAX_ROWS = 4096
) (
  input  logic sample,      // each rising edge takes one input sample
  input  real  step,        // time since the previous sample, s
  input  real  in_i,
  input  real  in_q,
  output real  out_i,
  output real  out_q,
  output real  boost,       // the state, uA into the main gate's bias node
  output logic beyond       // drive above the table's last row
);

  localparam real RADIANS_PER_DEGREE = 3.14159265358979323846 / 180.0;
  localparam real LARGEST = 1.0e300;
  localparam int MAX_LEVELS = 4;

  real amplitude_in [MAX_ROWS];                  // source open-circuit amplitude, V
  real detected [MAX_ROWS];                      // settled detector current, uA
  real amplitude_out [MAX_LEVELS][MAX_ROWS];     // load amplitude at each boost level, V
  real shift_deg [MAX_LEVELS][MAX_ROWS];         // output phase against input, unwrapped
  real level_ua [MAX_LEVELS];                    // forced boost of each level, uA
  real tau = -1.0;                               // boost path time constant, s
  real gain = -1.0;                              // boost current per detector current
  int rows = 0;
  int levels = 0;
  logic loaded = 1'b0;

  real drive_previous;                           // the state's input at the last sample
  logic started = 1'b0;
  real decay;                                    // exp(-step / tau) for the last step seen
  real decay_step = -1.0;

  function automatic bit finite(input real value);
    return value == value && value < LARGEST && value > -LARGEST;
  endfunction

  // TABLE
  // Header lines "rows N", "levels L", "boost b1 .. bL" (uA, rising), "tau_ns T"
  // and "gain G", then exactly N rows of "a e y1 p1 .. yL pL" in rising a. Lines
  // starting with # are comments. A short or malformed file stops the simulation,
  // because a partial table would pass as a saturated amplifier.
  initial begin : read_table
    string path;
    string line;
    string key;
    string rest;
    int file;
    int count;
    logic levels_read;
    int declared;
    int line_number;
    real value;
    real values [10];                            // two columns and a pair for each of up to four levels

    if (!$value$plusargs("table=%s", path))
      $fatal(1, "pa_envelope: no table given (+table=FILE)");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "pa_envelope: cannot open table %s", path);

    declared = -1;
    levels_read = 1'b0;
    line_number = 0;
    while ($fgets(line, file) > 0) begin
      line_number++;
      if ($sscanf(line, "%s", key) < 1 || key.substr(0, 0) == "#")
        continue;

      // HEADER
      if (key == "rows" || key == "levels" || key == "boost" || key == "tau_ns" || key == "gain") begin
        if (rows > 0)
          $fatal(1, "pa_envelope: garbled table %s, line %0d: %s after the first row", path, line_number, key);
        if (key == "rows") begin
          if ($sscanf(line, "rows %d %s", declared, rest) != 1 || declared < 2 || declared > MAX_ROWS)
            $fatal(1, "pa_envelope: garbled table %s, line %0d: rows must be 2 to %0d", path, line_number, MAX_ROWS);
        end else if (key == "levels") begin
          if ($sscanf(line, "levels %d %s", levels, rest) != 1 || levels < 1 || levels > MAX_LEVELS)
            $fatal(1, "pa_envelope: garbled table %s, line %0d: levels must be 1 to %0d", path, line_number, MAX_LEVELS);
        end else if (key == "boost") begin
          if (levels == 0)
            $fatal(1, "pa_envelope: garbled table %s, line %0d: boost before levels", path, line_number);
          count = $sscanf(line, "boost %f %f %f %f %s", values[0], values[1], values[2], values[3], rest);
          if (count != levels)
            $fatal(1, "pa_envelope: garbled table %s, line %0d: %0d boost levels wanted", path, line_number, levels);
          for (int level = 0; level < levels; level++) begin
            if (!finite(values[level]) || (level > 0 && values[level] <= values[level - 1]))
              $fatal(1, "pa_envelope: garbled table %s, line %0d: boost levels must rise", path, line_number);
            level_ua[level] = values[level];
          end
          levels_read = 1'b1;
        end else if (key == "tau_ns") begin
          if ($sscanf(line, "tau_ns %f %s", value, rest) != 1 || !finite(value) || value < 0.0)
            $fatal(1, "pa_envelope: garbled table %s, line %0d: tau_ns must be a number of at least 0", path, line_number);
          tau = value * 1.0e-9;
        end else begin
          if ($sscanf(line, "gain %f %s", value, rest) != 1 || !finite(value) || value <= 0.0)
            $fatal(1, "pa_envelope: garbled table %s, line %0d: gain must be a positive number", path, line_number);
          gain = value;
        end
        continue;
      end
      if (declared < 0 || !levels_read || tau < 0.0 || gain < 0.0)
        $fatal(1, "pa_envelope: garbled table %s, line %0d: a row before rows, levels, boost, tau_ns and gain", path, line_number);

      // ROWS
      count = $sscanf(line, "%f %f %f %f %f %f %f %f %f %f %s", values[0], values[1], values[2], values[3],
                      values[4], values[5], values[6], values[7], values[8], values[9], rest);
      if (count != 2 + 2 * levels)
        $fatal(1, "pa_envelope: garbled table %s, line %0d: %0d columns wanted: %s", path, line_number, 2 + 2 * levels, line);
      for (int column = 0; column < count; column++)
        if (!finite(values[column]))
          $fatal(1, "pa_envelope: garbled table %s, line %0d: %s", path, line_number, line);
      if (rows >= declared)
        $fatal(1, "pa_envelope: garbled table %s: more than the %0d rows declared", path, declared);
      if (values[0] <= 0.0 || (rows > 0 && values[0] <= amplitude_in[rows - 1]))
        $fatal(1, "pa_envelope: garbled table %s, line %0d: input amplitude must be positive and rise", path, line_number);

      amplitude_in[rows] = values[0];
      detected[rows] = values[1];
      for (int level = 0; level < levels; level++) begin
        if (values[2 + 2 * level] < 0.0)
          $fatal(1, "pa_envelope: garbled table %s, line %0d: output amplitude must not be negative", path, line_number);
        amplitude_out[level][rows] = values[2 + 2 * level];
        shift_deg[level][rows] = values[3 + 2 * level];
      end
      rows++;
    end
    $fclose(file);

    if (declared < 0 || !levels_read || tau < 0.0 || gain < 0.0)
      $fatal(1, "pa_envelope: truncated table %s: no rows", path);
    if (rows != declared)
      $fatal(1, "pa_envelope: truncated table %s: %0d of %0d rows", path, rows, declared);
    loaded = 1'b1;
  end

  // ROW INDEX
  // Rows may be spaced at will, so a coarse index on the amplitude points at the
  // row below each bin's start. A sample then needs a step or two instead of a
  // bisection, which in a simulator costs more than the rest of the model.
  localparam int BINS = 16384;
  int first_row [BINS];
  real bins_per_volt;

  always @(posedge loaded) begin : build_index
    int row;
    bins_per_volt = (BINS - 1) / amplitude_in[rows - 1];
    row = 0;
    for (int bin = 0; bin < BINS; bin++) begin
      while (row < rows - 2 && amplitude_in[row + 1] <= bin / bins_per_volt)
        row++;
      first_row[bin] = row;
    end
  end

  // STATE
  // tau db/dt = gain * e(a) - b, with e the settled detector current at the
  // amplitude a. It is taken as exact for an input that moves linearly between
  // samples, so it holds for any step against tau. The first sample starts the
  // state settled, so a constant drive shows no memory.
  always @(posedge sample) begin : update
    real a;
    real fraction;
    real drive_now;
    real share;
    real y_low;
    real y_high;
    real p_low;
    real p_high;
    real magnitude;
    real shift;
    int low;
    int level;

    if (!loaded)
      $fatal(1, "pa_envelope: sample before the table was read");

    // AMPLITUDE
    // Below the first row the first row's gain and phase hold, and above the
    // last row its output, with beyond asserted.
    a = $sqrt(in_i * in_i + in_q * in_q);
    beyond = a > amplitude_in[rows - 1];
    if (a <= amplitude_in[0]) begin
      low = 0;
      fraction = 0.0;
    end else if (beyond) begin
      low = rows - 2;
      fraction = 1.0;
    end else begin
      low = first_row[$rtoi(a * bins_per_volt)];
      while (amplitude_in[low + 1] < a)
        low++;
      fraction = (a - amplitude_in[low]) / (amplitude_in[low + 1] - amplitude_in[low]);
    end
    drive_now = gain * (detected[low] + fraction * (detected[low + 1] - detected[low]));

    // BOOST
    if (!started || tau == 0.0) begin
      boost = drive_now;
      started = 1'b1;
    end else begin
      if (step != decay_step) begin
        decay = $exp(-step / tau);
        decay_step = step;
      end
      boost = decay * boost + (1.0 - decay) * drive_previous
              + (drive_now - drive_previous) * (1.0 - tau / step * (1.0 - decay));
    end
    drive_previous = drive_now;

    // BILINEAR LOOK-UP
    // Linear in the boost between the two levels about it, and extended along
    // the outer pair beyond the first and last level.
    level = 0;
    share = 0.0;
    if (levels > 1) begin
      if (levels > 2 && boost > level_ua[1])
        level = levels > 3 && boost > level_ua[2] ? 2 : 1;
      share = (boost - level_ua[level]) / (level_ua[level + 1] - level_ua[level]);
    end
    y_low = amplitude_out[level][low] + fraction * (amplitude_out[level][low + 1] - amplitude_out[level][low]);
    p_low = shift_deg[level][low] + fraction * (shift_deg[level][low + 1] - shift_deg[level][low]);
    if (levels > 1) begin
      y_high = amplitude_out[level + 1][low] + fraction * (amplitude_out[level + 1][low + 1] - amplitude_out[level + 1][low]);
      p_high = shift_deg[level + 1][low] + fraction * (shift_deg[level + 1][low + 1] - shift_deg[level + 1][low]);
    end else begin
      y_high = y_low;
      p_high = p_low;
    end
    magnitude = y_low + share * (y_high - y_low);
    if (a < amplitude_in[0])
      magnitude = magnitude * a / amplitude_in[0];
    shift = (p_low + share * (p_high - p_low)) * RADIANS_PER_DEGREE;
    if (a > 0.0) begin
      out_i = magnitude / a * (in_i * $cos(shift) - in_q * $sin(shift));
      out_q = magnitude / a * (in_i * $sin(shift) + in_q * $cos(shift));
    end else begin
      out_i = 0.0;
      out_q = 0.0;
    end
  end

endmodule
