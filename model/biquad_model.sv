// ============================================================================
// biquad_model.sv    Real-number model of the log-domain biquad
// ============================================================================
`timescale 1ns/1ps

module biquad_model #(
    // bias current of the characterisation and the tuning over it
    parameter real IB   = 162e-9,
    parameter real TUNE = 1.0,

    // integrators: unity-gain frequency (rad/s), loss, and excess time
    // constant (s) of the output, a lag when positive and a lead when negative
    parameter real W1   = 6.2832e5,
    parameter real EPS1 = 0.0,
    parameter real T1   = 0.0,
    parameter real W2   = 6.2832e5,
    parameter real EPS2 = 0.0,
    parameter real T2   = 0.0,

    // copies into x1, each a gain and a lag (s): damping, test branch, lowpass
    parameter real K_D   = 1.4142,
    parameter real TAU_D = 0.0,
    parameter real K_T   = -0.0667,
    parameter real TAU_T = 0.0,
    parameter real K_F   = 1.0,
    parameter real TAU_F = 0.0,

    // pin copies: bandpass and lowpass of the states, highpass of the x1 sum
    parameter real G_BP   = 1.4142,
    parameter real TAU_BP = 0.0,
    parameter real G_LP   = -1.0,
    parameter real TAU_LP = 0.0,
    parameter real G_HP   = 1.0,
    parameter real TAU_HP = 0.0,

    // noise densities (A/rtHz, white) at x1 and at integrator 2's input, on
    // with +model_noise
    parameter real NOISE_X1 = 0.0,
    parameter real NOISE_X2 = 0.0,

    // integration step (s)
    parameter real STEP = 10e-9
) (
    input  real  iin,
    input  logic test,
    output real  ilp,
    output real  ibp,
    output real  ihp,
    output logic comp
);

  // Q1 and Q4 of each integrator carry 2 IB at rest. No current can fall
  // below zero, which is the class-A limit of the filter. Q1 carries the
  // returned state as well as the input sum.
  localparam real BIAS = 2.0 * IB * TUNE;

  localparam int N = 10;
  localparam int S1 = 0, S2 = 1, Z1 = 2, Z2 = 3, ZD = 4, ZT = 5, ZF = 6;
  localparam int ZBP = 7, ZLP = 8, ZHP = 9;

  real state [N];
  real trial [N];
  real slope [4 * N];
  real y1, y2, sum1;

  // ==========================================================================
  // Noise
  // ==========================================================================
  // A density S held over one step has a variance of S^2 / (2 STEP), so its
  // spectrum is S well below the step rate.
  bit     noisy = 1'b0;
  integer seed  = 1;
  real    noise_x1 = 0.0, noise_x2 = 0.0;

  function automatic real gaussian();
    real u1, u2;
    u1 = ($urandom(seed) + 1.0) / 4294967297.0;
    seed = seed + 1;
    u2 = $urandom(seed) / 4294967296.0;
    seed = seed + 1;
    return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * 3.141592653589793 * u2);
  endfunction

  initial begin
    noisy = $test$plusargs("model_noise");
    void'($value$plusargs("model_seed=%d", seed));
  end

  function automatic real clip(input real signal, input real floor);
    return (signal < floor) ? floor : signal;
  endfunction

  // Path through a first-order lag, or straight through without one. Every
  // lag is the pole of a device in weak inversion, whose transconductance
  // follows the current it carries, so the pole moves with that current.
  // This is the filter's main distortion below the class-A limit.
  function automatic real lag(input real target, input real now, input real tau,
                              input real carried);
    real share;
    share = (BIAS + carried) / BIAS;
    if (share < 1.0e-3) share = 1.0e-3;
    return (tau > 0.0) ? (target - now) * TUNE * share / tau : 0.0;
  endfunction

  function automatic real path(input real target, input real now, input real tau);
    return (tau > 0.0) ? now : target;
  endfunction

  // ==========================================================================
  // State equations, evaluated at trial
  // ==========================================================================
  // Each integrator state s follows w (i_x - eps s). Its output current y is
  // s through the excess lag, or s plus the lead's share of its slope.
  function automatic real output_current(input real s, input real z, input real excess,
                                         input real w, input real drive, input real eps);
    if (excess > 0.0) return clip(z, -BIAS);
    return clip(s - excess * w * (drive - eps * s), -BIAS);
  endfunction

  task automatic evaluate;
    real damping, feedback, drive1;
    y2       = output_current(trial[S2], trial[Z2], T2, W2, clip(trial[S1], -BIAS), EPS2);
    feedback = path(K_F * y2, trial[ZF], TAU_F);

    // the lead of integrator 1 is taken on the sum formed from its state
    drive1   = iin + noise_x1 - (test ? K_T : K_D) * clip(trial[S1], -BIAS) - feedback;
    y1       = output_current(trial[S1], trial[Z1], T1, W1, drive1, EPS1);
    damping  = test ? path(K_T * y1, trial[ZT], TAU_T) : path(K_D * y1, trial[ZD], TAU_D);
    sum1     = clip(iin + noise_x1 - damping - feedback, -BIAS - y1);
  endtask

  task automatic derivative(input int stage);
    int at;
    evaluate();
    at = stage * N;
    slope[at + S1]  = W1 * TUNE * (sum1 - EPS1 * trial[S1]);
    slope[at + S2]  = W2 * TUNE * (y1 + noise_x2 - EPS2 * trial[S2]);
    slope[at + Z1]  = lag(trial[S1], trial[Z1], T1, y1);
    slope[at + Z2]  = lag(trial[S2], trial[Z2], T2, y1);
    slope[at + ZD]  = lag(K_D * y1, trial[ZD], TAU_D, y1);
    slope[at + ZT]  = lag(K_T * y1, trial[ZT], TAU_T, y1);
    slope[at + ZF]  = lag(K_F * y2, trial[ZF], TAU_F, y2);
    slope[at + ZBP] = lag(G_BP * y1, trial[ZBP], TAU_BP, y1);
    slope[at + ZLP] = lag(G_LP * y2, trial[ZLP], TAU_LP, y2);
    slope[at + ZHP] = lag(G_HP * sum1, trial[ZHP], TAU_HP, y1);
  endtask

  // ==========================================================================
  // Fourth-order Runge-Kutta step and pins
  // ==========================================================================
  initial begin
    for (int i = 0; i < N; i++) state[i] = 0.0;
    ibp  = 0.0;
    ilp  = 0.0;
    ihp  = 0.0;
    comp = 1'b0;
  end

  always #(STEP * 1e9) begin
    if (noisy) begin
      noise_x1 = NOISE_X1 / $sqrt(2.0 * STEP) * gaussian();
      noise_x2 = NOISE_X2 / $sqrt(2.0 * STEP) * gaussian();
    end

    for (int i = 0; i < N; i++) trial[i] = state[i];
    derivative(0);
    for (int i = 0; i < N; i++) trial[i] = state[i] + 0.5 * STEP * slope[i];
    derivative(1);
    for (int i = 0; i < N; i++) trial[i] = state[i] + 0.5 * STEP * slope[N + i];
    derivative(2);
    for (int i = 0; i < N; i++) trial[i] = state[i] + STEP * slope[2 * N + i];
    derivative(3);
    for (int i = 0; i < N; i++)
      state[i] += STEP * (slope[i] + 2.0 * slope[N + i] + 2.0 * slope[2 * N + i]
                          + slope[3 * N + i]) / 6.0;

    // A state driven below the class-A limit stays there. Its log-domain
    // capacitor voltage may fall further, but its current stays at zero.
    for (int i = S1; i <= Z2; i++) state[i] = clip(state[i], -BIAS);

    for (int i = 0; i < N; i++) trial[i] = state[i];
    evaluate();
    ibp  = path(G_BP * y1, state[ZBP], TAU_BP);
    ilp  = path(G_LP * y2, state[ZLP], TAU_LP);
    ihp  = path(G_HP * sum1, state[ZHP], TAU_HP);
    comp = y1 > 0.0;
  end

endmodule
