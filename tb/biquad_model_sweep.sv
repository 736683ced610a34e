// ============================================================================
// biquad_model_sweep.sv    Sweeps, tone and test-mode runs of the model
// ============================================================================
`timescale 1ns/1ps

module biquad_model_sweep;

  `include "model_probe.svh"

  // ==========================================================================
  // Runs
  // ==========================================================================
  real fstart, fstop, level, settle_periods;
  int  points, periods, steps;

  initial begin
    if (!$value$plusargs("periods=%d", periods)) periods = 8;
    if (!$value$plusargs("settle=%f", settle_periods)) settle_periods = 6.0;

    // AC sweep at a small amplitude, one line a frequency
    if ($value$plusargs("sweep=%d", points)) begin
      void'($value$plusargs("fstart=%f", fstart));
      void'($value$plusargs("fstop=%f", fstop));
      if (!$value$plusargs("amplitude=%f", level)) level = 0.01;
      amplitude = level * IB;
      for (int i = 0; i < points; i++) begin
        frequency = fstart * (fstop / fstart) ** (real'(i) / (points - 1));
        #(settle_periods / frequency * 1e9);
        measure(periods);
        $display("response %.9e %.9e %.9e %.9e %.9e %.9e %.9e", frequency,
                 sine[0][1] / amplitude, cosine[0][1] / amplitude,
                 sine[1][1] / amplitude, cosine[1][1] / amplitude,
                 sine[2][1] / amplitude, cosine[2][1] / amplitude);
      end
    end

    // distortion at one frequency over a list of amplitudes in IB
    if ($value$plusargs("tone=%f", frequency)) begin
      if (!$value$plusargs("points=%d", points)) points = 1;
      harmonics = HARMONICS;
      void'($value$plusargs("fstart=%f", fstart));
      void'($value$plusargs("fstop=%f", fstop));
      for (int i = 0; i < points; i++) begin
        level = (points == 1) ? fstart : fstart * (fstop / fstart) ** (real'(i) / (points - 1));
        amplitude = level * IB;
        #(settle_periods / frequency * 1e9);
        measure(periods);
        $display("tone %.6e %.9e %.6e %.6e %.6e", level, frequency,
                 $sqrt(cosine[0][1] ** 2 + sine[0][1] ** 2) / IB,
                 thd_percent(0), thd_percent(1));
      end
    end

    // bandpass pin at rest, one sample a step, with the model's noise on
    if ($value$plusargs("record=%f", level)) begin
      #(20.0 / (dut.W1 * dut.TUNE) * 1e9);
      steps = $rtoi(level / STEP);
      for (int n = 0; n < steps; n++) begin
        #(STEP * 1e9);
        $display("sample %.6e", ibp);
      end
    end

    // test mode: kick, start the counter, read its word
    if ($test$plusargs("testmode")) begin
      #2000 rst_n = 1'b1;
      #18000 test = 1'b1;
      #1000 offset = 0.1 * IB;
      #1000 offset = 0.0;
      #1000 start = 1'b1;
      wait (word_bits == 16 || $realtime > 2.0e6);
      $display("count %0d %0d", word_bits == 16, word);
    end

    $finish;
  end

endmodule
