// ============================================================================
// biquad_model_tb.sv    Self-checking testbench of the biquad model
// ============================================================================
`timescale 1ns/1ps

module biquad_model_tb;

  `include "model_probe.svh"

  // ==========================================================================
  // Expected figures from the parameters
  // ==========================================================================
  // With no loss and no lag, y1 = iin W1 s / (s^2 + K_D W1 s + K_F W1 W2).
  real expect_f0, expect_q, expect_bp, expect_count;
  int  failures = 0;
  int  checks   = 0;

  task automatic check(input string name, input real measured, input real expected,
                       input real tolerance);
    checks++;
    if ($abs(measured / expected - 1.0) > tolerance) begin
      failures++;
      $display("FAIL %s: %.6g, expected %.6g within %.2f %%", name, measured, expected,
               100.0 * tolerance);
    end else
      $display("ok   %s: %.6g", name, measured);
  endtask

  // ==========================================================================
  // Bandpass peak by a parabola through three points of 1/|H|^2 in log f
  // ==========================================================================
  localparam int POINTS = 15;

  real sweep_freq [POINTS];
  real sweep_gain [POINTS];
  real peak_freq, peak_gain, x0, x1, x2, g0, g1, g2, vertex;
  int  peak;

  initial begin
    #1;
    expect_f0 = $sqrt(dut.K_F * dut.W1 * dut.W2) / (2.0 * PI);
    expect_q  = $sqrt(dut.K_F * dut.W2 / dut.W1) / dut.K_D;
    expect_bp = $abs(dut.G_BP / dut.K_D);
    expect_count = 8.0 * 10.0e6 / expect_f0;
    void'($value$plusargs("expect_f0=%f", expect_f0));
    void'($value$plusargs("expect_q=%f", expect_q));
    void'($value$plusargs("expect_bp=%f", expect_bp));

    // small-signal sweep an eighth of an octave either side of the expected centre
    amplitude = 0.01 * IB;
    for (int i = 0; i < POINTS; i++) begin
      frequency = expect_f0 * 2.0 ** (0.25 * i / (POINTS - 1) - 0.125);
      #(6.0 / frequency * 1e9);
      measure(8);
      sweep_freq[i] = frequency;
      sweep_gain[i] = $sqrt(cosine[0][1] ** 2 + sine[0][1] ** 2) / amplitude;
    end
    peak = 1;
    for (int i = 1; i < POINTS - 1; i++)
      if (sweep_gain[i] > sweep_gain[peak]) peak = i;
    x0 = $ln(sweep_freq[peak - 1]);
    x1 = $ln(sweep_freq[peak]);
    x2 = $ln(sweep_freq[peak + 1]);
    g0 = 1.0 / sweep_gain[peak - 1] ** 2;
    g1 = 1.0 / sweep_gain[peak] ** 2;
    g2 = 1.0 / sweep_gain[peak + 1] ** 2;
    vertex = x1 - 0.5 * ((x1 - x0) ** 2 * (g1 - g2) - (x1 - x2) ** 2 * (g1 - g0))
                      / ((x1 - x0) * (g1 - g2) - (x1 - x2) * (g1 - g0));
    peak_freq = $exp(vertex);
    check("bandpass centre (Hz)", peak_freq, expect_f0, 0.005);

    // gains at the centre: bandpass peak, and lowpass over its DC gain, Q
    frequency = peak_freq;
    #(6.0 / frequency * 1e9);
    measure(8);
    peak_gain = $sqrt(cosine[0][1] ** 2 + sine[0][1] ** 2) / amplitude;
    check("bandpass gain at the centre", peak_gain, expect_bp, 0.005);
    check("lowpass Q", $sqrt(cosine[1][1] ** 2 + sine[1][1] ** 2) / amplitude
                       / $abs(dut.G_LP / dut.K_F), expect_q, 0.01);

    // class-A limit: a tone of 4 IB clips
    amplitude = 4.0 * IB;
    harmonics = HARMONICS;
    #(6.0 / frequency * 1e9);
    measure(8);
    checks++;
    if (thd_percent(0) < 1.0) begin
      failures++;
      $display("FAIL bandpass THD at 4 IB: %.3g %%, the class-A limit did not clip", thd_percent(0));
    end else
      $display("ok   bandpass THD at 4 IB: %.3g %%", thd_percent(0));
    amplitude = 0.0;
    harmonics = 1;

    // test mode: the count of eight periods at the centre
    rst_n = 1'b1;
    #20000 test = 1'b1;
    #1000 offset = 0.1 * IB;
    #1000 offset = 0.0;
    #1000 start = 1'b1;
    fork
      wait (word_bits == 16);
      #2.0e6;
    join_any
    disable fork;
    if (word_bits == 16)
      check("test-mode count", word, expect_count, 0.01);
    else begin
      checks++;
      failures++;
      $display("FAIL test-mode count: no word was shifted out");
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
