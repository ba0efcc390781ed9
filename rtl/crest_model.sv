`timescale 1ns/1ps

module crest_model #(
    parameter real Baseline          = 372.1e-3,   // settled out at the active operating point, V

    // charge amplifier
    parameter real Cf                = 991.1e-15,  // feedback capacitance seen by the charge, F
    parameter real LoopGain          = 11.83e3,    // dc open-loop gain
    parameter real Rf                = 24.43e6,    // ohm
    parameter real CsaRise           = 14.94e-9,   // closed-loop rise time constant, s
    parameter real Cdet              = 10.0e-12,   // detector of the transient, F

    // pole-zero network and CR pole
    parameter real Cd                = 19.82e-12,
    parameter real Rpz               = 1.221e6,    // at the nominal trim code
    parameter real Rd                = 6.446e3,    // first biquad input
    parameter real CrTau             = 97.76e-9,   // near Rd x Cd, moved by the first biquad's load

    // biquads and output filter
    parameter real F1                = 5.073e6,
    parameter real Q1                = 0.2910,
    parameter real Gain1             = 4.201,
    parameter real F2                = 832.1e3,
    parameter real Q2                = 0.5584,
    parameter real Gain2             = 2.804,
    parameter real OutputTau         = 39.84e-9,

    // wake-up, hold levels at the end of each phase
    parameter real PowerDownLevel    = 64.1e-6,    // V
    parameter real PrechargeLevel    = 307.9e-3,
    parameter real FastResetLevel    = 375.8e-3,
    parameter real WakeTau           = 399.7e-9,   // three equal poles after the release
    parameter real WakePole2         = -7.187e-3,  // their initial states, V
    parameter real WakePole3         = 31.93e-3,
    parameter real WakeSlowAmplitude = -1.464e-3,
    parameter real WakeSlowTau       = 2.553e-6,

    // input-referred noise densities
    parameter real InputCap          = 3.1e-12,    // adds to the detector for the series noise, F
    parameter real SeriesWhite       = 10.58e-18,  // V^2/Hz
    parameter real SeriesFlicker     = 15.91e-24,  // V^2, density times frequency
    parameter real ParallelWhite     = 13.16e-27,  // A^2/Hz
    parameter real ParallelFlicker   = 84.02e-24,  // A^2

    parameter real StepNs            = 1.0,
    parameter int  SubSteps          = 5
) (
    input  logic       pd,
    input  logic       precharge,
    input  logic       fast_reset,
    input  logic [4:0] trim,
    output real        out
);

  localparam real Pi       = 3.141592653589793;
  localparam real Electron = 1.602176634e-19;
  localparam real Step     = StepNs * 1.0e-9;

  // The pole-zero resistor is 36 copies of Rf in parallel with the five trim
  // segments, which add 8/31 of a copy per code step.
  function automatic real pole_zero_resistance(input logic [4:0] code);
    return Rpz * (36.0 + 128.0 / 31.0) / (36.0 + 8.0 * code / 31.0);
  endfunction

  function automatic real charge_gain(input real detector);
    return 1.0 / (Cf + (detector + InputCap) / LoopGain);
  endfunction

  // Signal chain state, deviations from the operating point. Set 0 is the live
  // channel, set 1 a scratch copy on which enc() runs its pulse.
  localparam bit Live = 1'b0;
  localparam bit Probe = 1'b1;
  real csa_step[2];     // ideal charge amplifier output
  real csa[2];          // after the rise pole
  real cr_lag[2];       // csa through the CR pole
  real pz[2];
  real biquad1[2], biquad1_slope[2];
  real biquad2[2], biquad2_slope[2];
  real shaped[2];

  // wake-up state
  logic held;
  real  level;
  real  wake1, wake2, wake3, wake_slow;

  function automatic void clear(input bit k);
    csa_step[k] = 0.0;
    csa[k] = 0.0;
    cr_lag[k] = 0.0;
    pz[k] = 0.0;
    biquad1[k] = 0.0;
    biquad1_slope[k] = 0.0;
    biquad2[k] = 0.0;
    biquad2_slope[k] = 0.0;
    shaped[k] = 0.0;
  endfunction

  // one semi-implicit Euler step of the chain
  function automatic void advance(input bit k, input real dt, input real rpz);
    real w1, w2;

    // charge amplifier, Q/Cf decaying with Rf x Cf, then the rise pole
    csa_step[k] -= dt * csa_step[k] / (Rf * Cf);
    csa[k]      += dt * (csa_step[k] - csa[k]) / CsaRise;

    // pz = Rd / (Rd + Rpz) (1 + s Rpz Cd) / (1 + s CrTau) csa
    cr_lag[k] += dt * (csa[k] - cr_lag[k]) / CrTau;
    pz[k]      = Rd / (Rd + rpz) * (cr_lag[k] + rpz * Cd * (csa[k] - cr_lag[k]) / CrTau);

    // inverting biquads, y'' = w^2 (-G x - y) - (w/Q) y'
    w1 = 2.0 * Pi * F1;
    biquad1_slope[k] += dt * (w1 * w1 * (-Gain1 * pz[k] - biquad1[k]) - w1 / Q1 * biquad1_slope[k]);
    biquad1[k]       += dt * biquad1_slope[k];
    w2 = 2.0 * Pi * F2;
    biquad2_slope[k] += dt * (w2 * w2 * (-Gain2 * biquad1[k] - biquad2[k]) - w2 / Q2 * biquad2_slope[k]);
    biquad2[k]       += dt * biquad2_slope[k];

    // output rc
    shaped[k] += dt * (biquad2[k] - shaped[k]) / OutputTau;
  endfunction

  initial begin
    clear(Live);
    clear(Probe);
    held = 1'b1;
    level = PowerDownLevel;
    wake1 = 0.0;
    wake2 = 0.0;
    wake3 = 0.0;
    wake_slow = 0.0;
    out = PowerDownLevel;
  end

  task automatic charge(input real coulomb);
    if (!held) csa_step[Live] += charge_gain(Cdet) * coulomb;
  endtask

  // channel, on its own fixed step
  always #(StepNs) begin
    if (pd || precharge || fast_reset) begin
      held = 1'b1;
      clear(Live);
      level = pd ? PowerDownLevel : precharge ? PrechargeLevel : FastResetLevel;

    // after the release, the step from the hold level settles through three
    // equal poles and a slow part
    end else begin
      if (held) begin
        wake1 = level - Baseline - WakeSlowAmplitude;
        wake2 = WakePole2;
        wake3 = WakePole3;
        wake_slow = WakeSlowAmplitude;
        held = 1'b0;
      end
      wake1 += Step * (wake2 - wake1) / WakeTau;
      wake2 += Step * (wake3 - wake2) / WakeTau;
      wake3 -= Step * wake3 / WakeTau;
      wake_slow *= $exp(-Step / WakeSlowTau);
      level = Baseline + wake1 + wake_slow;
      repeat (SubSteps) advance(Live, Step / SubSteps, pole_zero_resistance(trim));
    end
    out = level + shaped[Live];
  end

  // magnitude of the transfer from input current to out, V/A
  function automatic real transimpedance(input real f, input real detector);
    real s, rpz, magnitude, x1, x2;
    s = 2.0 * Pi * f;
    rpz = pole_zero_resistance(trim);
    x1 = f / F1;
    x2 = f / F2;
    magnitude = charge_gain(detector) * Rf * Cf / $sqrt(1.0 + (s * Rf * Cf) ** 2);
    magnitude /= $sqrt(1.0 + (s * CsaRise) ** 2);
    magnitude *= Rd / (Rd + rpz) * $sqrt((1.0 + (s * rpz * Cd) ** 2) / (1.0 + (s * CrTau) ** 2));
    magnitude *= Gain1 / $sqrt((1.0 - x1 * x1) ** 2 + (x1 / Q1) ** 2);
    magnitude *= Gain2 / $sqrt((1.0 - x2 * x2) ** 2 + (x2 / Q2) ** 2);
    magnitude /= $sqrt(1.0 + (s * OutputTau) ** 2);
    return magnitude;
  endfunction

  // peak of the response to one coulomb, on the same equations
  function automatic real peak_per_coulomb(input real detector);
    real peak;
    clear(Probe);
    csa_step[Probe] = charge_gain(detector);
    peak = 0.0;
    for (int n = 0; n < 5000 * SubSteps; n++) begin
      advance(Probe, 1.0e-9 / SubSteps, pole_zero_resistance(trim));
      if (shaped[Probe] > peak) peak = shaped[Probe];
    end
    return peak;
  endfunction

  function automatic real enc(input real cdet_farad);
    real f, df, w, series, parallel, h, power;
    power = 0.0;

    // 100 Hz to 100 MHz, 20 points a decade
    for (int n = 0; n < 120; n++) begin
      f = 100.0 * 10.0 ** ((n + 0.5) / 20.0);
      df = 100.0 * (10.0 ** ((n + 1) / 20.0) - 10.0 ** (n / 20.0));
      w = 2.0 * Pi * f;
      series = (SeriesWhite + SeriesFlicker / f) * (w * (cdet_farad + InputCap)) ** 2;
      parallel = ParallelWhite + ParallelFlicker / f;
      h = transimpedance(f, cdet_farad);
      power += h * h * (series + parallel) * df;
    end

    return $sqrt(power) / peak_per_coulomb(cdet_farad) / Electron;
  endfunction

endmodule
