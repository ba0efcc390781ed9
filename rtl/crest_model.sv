`timescale 1ns/1ps

module crest_model #(
    parameter real Baseline        = 0.3721,     // settled out at the active operating point, V

    // charge amplifier
    parameter real Cf              = 0.9907e-12, // feedback capacitance seen by the charge, F
    parameter real LoopGain        = 11.83e3,    // dc open-loop gain
    parameter real Rf              = 24.43e6,    // ohm
    parameter real CsaRise         = 14.94e-9,   // closed-loop rise time constant, s
    parameter real Cdet            = 10.0e-12,   // detector of the transient, F

    // pole-zero network into the first biquad
    parameter real Cd              = 19.81e-12,
    parameter real Rpz             = 1.218e6,    // at the nominal trim code
    parameter real Rd              = 6.450e3,    // first biquad input, loads pz
    parameter real Cpz             = 0.0834e-12, // pz to ground

    // biquads and output filter
    parameter real F1              = 5.600e6,
    parameter real Q1              = 0.3483,
    parameter real Gain1           = 4.201,
    parameter real F2              = 0.7966e6,
    parameter real Q2              = 0.5843,
    parameter real Gain2           = 2.801,
    parameter real OutputTau       = 31.56e-9,

    // wake-up
    parameter real PowerDownLevel  = 0.0001,     // V
    parameter real PrechargeLevel  = 0.3079,     // reached at the end of precharge, V
    parameter real PrechargeTau    = 0.1953e-6,
    parameter real FastResetLevel  = 0.3758,     // reached at the end of the fast reset, V
    parameter real FastResetTau    = 0.0974e-6,
    parameter real WakeAmplitude1  = 0.1640,     // V, after the release
    parameter real WakeTau1        = 0.2662e-6,
    parameter real WakeAmplitude2  = -0.3653,
    parameter real WakeTau2        = 0.3646e-6,
    parameter real WakeTau3        = 0.4820e-6,  // takes the rest of the release step

    // input-referred noise densities
    parameter real InputCap        = 7.2e-12,    // adds to the detector for the series noise, F
    parameter real SeriesWhite     = 7.218e-18,  // V^2/Hz
    parameter real SeriesFlicker   = 7.917e-24,  // V^2, density times frequency
    parameter real ParallelWhite   = 9.759e-27,  // A^2/Hz
    parameter real ParallelFlicker = 8.572e-23,  // A^2

    parameter real StepNs          = 1.0,
    parameter int  SubSteps        = 5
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

  // The pole-zero resistor is 18 copies of Rf in parallel with the five trim
  // segments, which add 4/31 of a copy per code step.
  function automatic real pole_zero_resistance(input logic [4:0] code);
    return Rpz * (18.0 + 64.0 / 31.0) / (18.0 + 4.0 * code / 31.0);
  endfunction

  function automatic real charge_gain(input real detector);
    return 1.0 / (Cf + (detector + InputCap) / LoopGain);
  endfunction

  // Signal chain state, deviations from the operating point. Set 0 is the live
  // channel, set 1 a scratch copy on which enc() runs its pulse.
  localparam int Live = 0;
  localparam int Probe = 1;
  real csa_step[2];     // ideal charge amplifier output
  real csa[2];          // after the rise pole
  real csa_slope[2];
  real cd_voltage[2];   // csa minus pz
  real pz[2];
  real biquad1[2], biquad1_slope[2];
  real biquad2[2], biquad2_slope[2];
  real shaped[2];

  // wake-up state
  logic held;
  real  level;
  real  wake1, wake2, wake3;

  function automatic void clear(input int k);
    csa_step[k] = 0.0;
    csa[k] = 0.0;
    csa_slope[k] = 0.0;
    cd_voltage[k] = 0.0;
    pz[k] = 0.0;
    biquad1[k] = 0.0;
    biquad1_slope[k] = 0.0;
    biquad2[k] = 0.0;
    biquad2_slope[k] = 0.0;
    shaped[k] = 0.0;
  endfunction

  // one semi-implicit Euler step of the chain
  function automatic void advance(input int k, input real dt, input real rpz);
    real w1, w2;

    // charge amplifier, Q/Cf decaying with Rf x Cf, then the rise pole
    csa_step[k] -= dt * csa_step[k] / (Rf * Cf);
    csa_slope[k] = (csa_step[k] - csa[k]) / CsaRise;
    csa[k]      += dt * csa_slope[k];

    // Cd parallel to Rpz from csa to pz, Rd and Cpz from pz to ground
    cd_voltage[k] += dt * (pz[k] / Rd - cd_voltage[k] / rpz + Cpz * csa_slope[k]) / (Cd + Cpz);
    pz[k]          = csa[k] - cd_voltage[k];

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
    out = PowerDownLevel;
  end

  task automatic charge(input real coulomb);
    if (!held) csa_step[Live] += charge_gain(Cdet) * coulomb;
  endtask

  // hold phases
  always #(StepNs) begin
    if (pd) begin
      held = 1'b1;
      clear(Live);
      level = PowerDownLevel;
    end else if (precharge) begin
      held = 1'b1;
      clear(Live);
      level += Step * (PrechargeLevel - level) / PrechargeTau;
    end else if (fast_reset) begin
      held = 1'b1;
      clear(Live);
      level += Step * (FastResetLevel - level) / FastResetTau;

    // release, the step from the hold level settles in three parts
    end else begin
      if (held) begin
        wake1 = WakeAmplitude1;
        wake2 = WakeAmplitude2;
        wake3 = level - Baseline - WakeAmplitude1 - WakeAmplitude2;
        held = 1'b0;
      end
      wake1 -= Step * wake1 / WakeTau1;
      wake2 -= Step * wake2 / WakeTau2;
      wake3 -= Step * wake3 / WakeTau3;
      level = Baseline + wake1 + wake2 + wake3;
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
    magnitude *= $sqrt((1.0 + (s * rpz * Cd) ** 2)
                       / ((1.0 + rpz / Rd) ** 2 + (s * rpz * (Cd + Cpz)) ** 2));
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
