// Complex-envelope model of the PA, interpolating AM-AM and AM-PM tables.
module pa_envelope #(
  parameter int MAX_ROWS = 4096
) (
  input  real  in_i,
  input  real  in_q,
  output real  out_i,
  output real  out_q,
  output logic beyond     // drive above the table's last row
);

  localparam real RADIANS_PER_DEGREE = 3.14159265358979323846 / 180.0;
  localparam real LARGEST = 1.0e300;

  real amplitude_in [MAX_ROWS];     // source open-circuit amplitude, V
  real amplitude_out [MAX_ROWS];    // load amplitude, V
  real shift_deg [MAX_ROWS];        // output phase against input, unwrapped
  int rows = 0;
  logic loaded = 1'b0;

  function automatic bit finite(input real value);
    return value == value && value < LARGEST && value > -LARGEST;
  endfunction

  // TABLE
  // The file holds a line "rows N" and then exactly N rows of three numbers, in
  // rising input amplitude. Lines starting with # are comments. A short or
  // malformed file stops the simulation, because a partial table would pass
  // as a saturated amplifier.
  initial begin : read_table
    string path;
    string line;
    string rest;
    int file;
    int count;
    int declared;
    int line_number;
    real a;
    real y;
    real p;

    if (!$value$plusargs("table=%s", path))
      $fatal(1, "pa_envelope: no table given (+table=FILE)");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "pa_envelope: cannot open table %s", path);

    declared = -1;
    line_number = 0;
    while ($fgets(line, file) > 0) begin
      line_number++;
      if ($sscanf(line, "%s", rest) < 1 || rest.substr(0, 0) == "#")
        continue;

      if (declared < 0) begin
        if ($sscanf(line, "rows %d %s", declared, rest) != 1)
          $fatal(1, "pa_envelope: garbled table %s, line %0d: expected \"rows N\"", path, line_number);
        if (declared < 2 || declared > MAX_ROWS)
          $fatal(1, "pa_envelope: garbled table %s: %0d rows declared, 2 to %0d allowed", path, declared, MAX_ROWS);
        continue;
      end

      count = $sscanf(line, "%f %f %f %s", a, y, p, rest);
      if (count != 3 || !finite(a) || !finite(y) || !finite(p))
        $fatal(1, "pa_envelope: garbled table %s, line %0d: %s", path, line_number, line);
      if (rows >= declared)
        $fatal(1, "pa_envelope: garbled table %s: more than the %0d rows declared", path, declared);
      if (a <= 0.0 || y < 0.0)
        $fatal(1, "pa_envelope: garbled table %s, line %0d: amplitudes must be positive", path, line_number);
      if (rows > 0 && a <= amplitude_in[rows - 1])
        $fatal(1, "pa_envelope: garbled table %s, line %0d: input amplitude does not rise", path, line_number);

      amplitude_in[rows] = a;
      amplitude_out[rows] = y;
      shift_deg[rows] = p;
      rows++;
    end
    $fclose(file);

    if (declared < 0)
      $fatal(1, "pa_envelope: truncated table %s: no rows", path);
    if (rows != declared)
      $fatal(1, "pa_envelope: truncated table %s: %0d of %0d rows", path, rows, declared);
    loaded = 1'b1;
  end

  // LOOK-UP
  // Below the first row the first row's gain and phase hold. Above the last row
  // the output stays at the last row and beyond is asserted.
  always @(in_i, in_q, loaded) begin : look_up
    real a;
    real y;
    real p;
    real fraction;
    real angle;
    int low;
    int high;
    int middle;

    if (loaded) begin
      a = $sqrt(in_i * in_i + in_q * in_q);
      beyond = a > amplitude_in[rows - 1];
      if (a <= amplitude_in[0]) begin
        y = a * amplitude_out[0] / amplitude_in[0];
        p = shift_deg[0];
      end else if (beyond) begin
        y = amplitude_out[rows - 1];
        p = shift_deg[rows - 1];
      end else begin
        low = 0;
        high = rows - 1;
        while (high - low > 1) begin
          middle = (low + high) / 2;
          if (amplitude_in[middle] < a)
            low = middle;
          else
            high = middle;
        end
        fraction = (a - amplitude_in[low]) / (amplitude_in[high] - amplitude_in[low]);
        y = amplitude_out[low] + fraction * (amplitude_out[high] - amplitude_out[low]);
        p = shift_deg[low] + fraction * (shift_deg[high] - shift_deg[low]);
      end
      angle = $atan2(in_q, in_i) + p * RADIANS_PER_DEGREE;
      out_i = y * $cos(angle);
      out_q = y * $sin(angle);
    end
  end

endmodule
