// Self-checking testbench of the PA envelope model on a known table.
module pa_envelope_tb;

  // The expected figures below belong to tests/cases/model/known.table, one
  // boost level and no detector current, so the state stays at zero:
  //   a    e    y    p
  //   0.1  0.0  1.0  -20
  //   0.2  0.0  1.8  -10
  //   0.4  0.0  3.0   10
  //   0.8  0.0  4.0   30

  localparam real RADIANS_PER_DEGREE = 3.14159265358979323846 / 180.0;

  real in_i = 0.0;
  real in_q = 0.0;
  real step = 1.0e-9;
  logic sample = 1'b0;
  real out_i;
  real out_q;
  real boost;
  logic beyond;
  int passed = 0;
  int failed = 0;

  pa_envelope model (.sample, .step, .in_i, .in_q, .out_i, .out_q, .boost, .beyond);

  function automatic real wrapped(input real degrees);
    real turns;
    turns = degrees / 360.0;
    return degrees - 360.0 * $floor(turns + 0.5);
  endfunction

  // One point: drive amplitude and phase in, expected amplitude and phase out.
  task automatic check(input string name, input real amplitude, input real phase_deg,
                       input real want_amplitude, input real want_phase_deg, input bit want_beyond);
    real got_amplitude;
    real got_phase_deg;
    bit good;

    in_i = amplitude * $cos(phase_deg * RADIANS_PER_DEGREE);
    in_q = amplitude * $sin(phase_deg * RADIANS_PER_DEGREE);
    sample = 1'b1;
    #1;
    sample = 1'b0;
    #1;
    if ($isunknown(beyond) || out_i != out_i || out_q != out_q || boost != 0.0) begin
      $display("FAIL %s: unknown or NaN output (%g, %g, beyond %b)", name, out_i, out_q, beyond);
      failed++;
      return;
    end
    got_amplitude = $sqrt(out_i * out_i + out_q * out_q);
    got_phase_deg = $atan2(out_q, out_i) / RADIANS_PER_DEGREE;
    good = beyond == want_beyond && $abs(got_amplitude - want_amplitude) <= 1e-9 * (1.0 + want_amplitude);
    if (want_amplitude > 0.0)
      good = good && $abs(wrapped(got_phase_deg - want_phase_deg)) <= 1e-7;
    if (good) begin
      $display("pass %s: %.6f V at %.4f deg", name, got_amplitude, got_phase_deg);
      passed++;
    end else begin
      $display("FAIL %s: %.9f V at %.6f deg, beyond %b; wanted %.9f V at %.6f deg, beyond %b",
               name, got_amplitude, got_phase_deg, beyond, want_amplitude, want_phase_deg, want_beyond);
      failed++;
    end
  endtask

  initial begin
    #1;

    // ON ENTRIES
    check("first row", 0.1, 0.0, 1.0, -20.0, 0);
    check("second row", 0.2, 0.0, 1.8, -10.0, 0);
    check("third row, input at +45 deg", 0.4, 45.0, 3.0, 55.0, 0);
    check("last row", 0.8, 0.0, 4.0, 30.0, 0);

    // BETWEEN ENTRIES, BOTH PHASE SIGNS
    check("quarter way, negative shift", 0.125, 0.0, 1.2, -17.5, 0);
    check("half way, shift through zero", 0.3, 0.0, 2.4, 0.0, 0);
    check("three quarters, positive shift", 0.35, 0.0, 2.7, 5.0, 0);
    check("half way, input at -90 deg", 0.6, -90.0, 3.5, -70.0, 0);
    check("three quarters, input at +170 deg", 0.7, 170.0, 3.75, -165.0, 0);
    check("quarter way, input at -175 deg", 0.15, -175.0, 1.4, 170.0, 0);

    // BELOW AND ABOVE THE TABLE
    check("below the table, linear", 0.05, 20.0, 0.5, 0.0, 0);
    check("no drive", 0.0, 0.0, 0.0, 0.0, 0);
    check("beyond the table", 0.9, 0.0, 4.0, 30.0, 1);

    $display("%0d passed, %0d failed", passed, failed);
    if (failed > 0)
      $fatal(1, "pa_envelope_tb: %0d checks failed", failed);
    $finish;
  end

endmodule
