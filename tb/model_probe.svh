// ============================================================================
// model_probe.svh    Model instance, tone source and pin analysis
// ============================================================================

`ifndef MODEL_PARAMETERS
  `define MODEL_PARAMETERS .IB(162e-9)
`endif

  localparam real PI = 3.141592653589793;

  real  iin = 0.0;
  logic test = 1'b0;
  real  ilp, ibp, ihp;
  logic comp;

  biquad_model #(`MODEL_PARAMETERS) dut (
      .iin (iin),
      .test(test),
      .ilp (ilp),
      .ibp (ibp),
      .ihp (ihp),
      .comp(comp)
  );

  real STEP, IB;
  initial begin
    STEP = dut.STEP;
    IB   = dut.IB * dut.TUNE;
  end

  // ==========================================================================
  // Tone source
  // ==========================================================================
  // The source moves half a step after the model, so the model always reads
  // a settled input.
  real amplitude = 0.0;
  real frequency = 1.0;
  real phase     = 0.0;
  real offset    = 0.0;

  initial begin
    #(STEP * 0.5e9);
    forever begin
      phase += 2.0 * PI * frequency * STEP;
      if (phase > 2.0 * PI) phase -= 2.0 * PI;
      iin = offset + amplitude * $sin(phase);
      #(STEP * 1e9);
    end
  end

  // ==========================================================================
  // Harmonic content of the three pins
  // ==========================================================================
  localparam int HARMONICS = 9;

  int harmonics = 1;

  real cosine [3][HARMONICS + 1];
  real sine   [3][HARMONICS + 1];

  // Hann-weighted sums over whole periods, one sample a step. A pin in
  // phase with the source (a sine) gives a real response.
  task automatic measure(input int periods);
    int  samples;
    real weight, total, pin [3];
    samples = $rtoi(periods / (frequency * STEP));
    total   = 0.0;
    for (int p = 0; p < 3; p++)
      for (int h = 0; h <= HARMONICS; h++) begin
        cosine[p][h] = 0.0;
        sine[p][h]   = 0.0;
      end
    for (int n = 0; n < samples; n++) begin
      #(STEP * 1e9);
      weight = 0.5 - 0.5 * $cos(2.0 * PI * n / samples);
      total += weight;
      pin[0] = ibp;
      pin[1] = ilp;
      pin[2] = ihp;
      for (int p = 0; p < 3; p++)
        for (int h = 0; h <= harmonics; h++) begin
          cosine[p][h] += weight * pin[p] * $cos(h * phase);
          sine[p][h]   += weight * pin[p] * $sin(h * phase);
        end
    end
    for (int p = 0; p < 3; p++)
      for (int h = 0; h <= HARMONICS; h++) begin
        cosine[p][h] *= 2.0 / total;
        sine[p][h]   *= 2.0 / total;
      end
  endtask

  function automatic real thd_percent(input int pin);
    real power;
    power = 0.0;
    for (int h = 2; h <= harmonics; h++)
      power += cosine[pin][h] ** 2 + sine[pin][h] ** 2;
    return 100.0 * $sqrt(power / (cosine[pin][1] ** 2 + sine[pin][1] ** 2));
  endfunction

  // ==========================================================================
  // Frequency counter on the comparator line
  // ==========================================================================
  logic clk = 1'b0, rst_n = 1'b0, start = 1'b0;
  logic sdo, sdo_valid, done;

  always #50 clk = !clk;

  freq_counter counter (
      .clk      (clk),
      .rst_n    (rst_n),
      .start    (start),
      .osc      (comp),
      .sdo      (sdo),
      .sdo_valid(sdo_valid),
      .done     (done)
  );

  logic [15:0] word;
  int          word_bits = 0;

  always @(posedge clk)
    if (sdo_valid && word_bits < 16) begin
      word      <= {word[14:0], sdo};
      word_bits <= word_bits + 1;
    end

