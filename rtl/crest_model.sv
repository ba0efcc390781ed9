`timescale 1ns/1ps

module crest_model #(
    parameter real Baseline        = 0.370,     // settled out, V

    // charge amplifier
    parameter real Cf              = 1.0e-12,   // feedback capacitance seen by the charge, F
    parameter real LoopGain        = 2000.0,    // open-loop gain against the input capacitance
    parameter real Rf              = 20.0e6,    // feedback resistance, ohm
    parameter real CsaRise         = 20.0e-9,   // closed-loop rise time constant, s
    parameter real Cdet            = 10.0e-12,  // detector capacitance of the transient, F

    // pole-zero network and CR pole
    parameter real Cd              = 20.0e-12,
    parameter real Rpz             = 1.0e6,     // at the nominal trim code
    parameter real Rd              = 7.0e3,     // load of pz, the first biquad's input resistor

    // biquads and output filter
    parameter real F1              = 1.0e6,
    parameter real Q1              = 0.7,
    parameter real Gain1           = 3.5,
    parameter real F2              = 1.0e6,
    parameter real Q2              = 0.7,
    parameter real Gain2           = 3.5,
    parameter real OutputTau       = 30.0e-9,

    // wake-up
    parameter real HoldLevel       = 0.0,       // out while the channel is held, V
    parameter real HoldTau         = 100.0e-9,  // approach to the hold level, s
    parameter real WakeFastShare   = 0.9,       // share of the release step in the fast settling
    parameter real WakeFastTau     = 300.0e-9,
    parameter real WakeSlowTau     = 3.0e-6,

    // input-referred noise densities
    parameter real InputCap        = 2.0e-12,   // amplifier side of the input, F
    parameter real SeriesWhite     = 1.0e-18,   // V^2/Hz
    parameter real SeriesFlicker   = 1.0e-12,   // V^2, density times frequency
    parameter real ParallelWhite   = 1.2e-27,   // A^2/Hz
    parameter real ParallelFlicker = 0.0,       // A^2

    parameter real StepNs          = 1.0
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

  // Signal chain state, deviations from the operating point. Set 0 is the
  // live channel, set 1 a scratch copy that enc() runs its pulse on.
  localparam int Live = 0;
  localparam int Probe = 1;
  real csa_step[2];     // ideal charge amplifier output
  real csa[2];          // after its rise pole
  real cd_voltage[2];   // across Cd
  real pz[2];
  real biquad1[2], biquad1_slope[2];
  real biquad2[2], biquad2_slope[2];
  real shaped[2];

  // wake-up state
  logic held;
  real  hold_state;
  real  wake_fast, wake_slow;

  function automatic void clear(input int k);
    csa_step[k] = 0.0;
    csa[k] = 0.0;
    cd_voltage[k] = 0.0;
    pz[k] = 0.0;
    biquad1[k] = 0.0;
    biquad1_slope[k] = 0.0;
    biquad2[k] = 0.0;
    biquad2_slope[k] = 0.0;
    shaped[k] = 0.0;
  endfunction

  // one step of the chain, semi-implicit Euler on each section
  function automatic void advance(input int k, input real dt, input real rpz);
    real w1, w2;

    // charge amplifier: Q/Cf decaying with Rf x Cf, then its rise pole
    csa_step[k] -= dt * csa_step[k] / (Rf * Cf);
    csa[k]      += dt * (csa_step[k] - csa[k]) / CsaRise;

    // Cd parallel to Rpz, into Rd
    cd_voltage[k] += dt * ((csa[k] - cd_voltage[k]) / Rd - cd_voltage[k] / rpz) / Cd;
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
    hold_state = HoldLevel;
    wake_fast = 0.0;
    wake_slow = 0.0;
    held = 1'b1;
    out = HoldLevel;
  end

  task automatic charge(input real coulomb);
    if (!held) csa_step[Live] += charge_gain(Cdet) * coulomb;
  endtask

  always #(StepNs) begin
    if (pd || precharge || fast_reset) begin
      held = 1'b1;
      clear(Live);
      hold_state += Step * (HoldLevel - hold_state) / HoldTau;
      out = hold_state;
    end else begin
      // release: the step from the hold level settles in two parts
      if (held) begin
        wake_fast = WakeFastShare * (hold_state - Baseline);
        wake_slow = (1.0 - WakeFastShare) * (hold_state - Baseline);
        held = 1'b0;
      end
      wake_fast -= Step * wake_fast / WakeFastTau;
      wake_slow -= Step * wake_slow / WakeSlowTau;
      hold_state = Baseline + wake_fast + wake_slow;

      advance(Live, Step, pole_zero_resistance(trim));
      out = hold_state + shaped[Live];
    end
  end

  // Magnitude of the transfer from input current to out at f, in V/A.
  function automatic real transimpedance(input real f, input real detector);
    real s, gain, rpz, tau_zero, tau_pole, k, w1, w2, x1, x2, magnitude;
    s = 2.0 * Pi * f;
    gain = charge_gain(detector);
    rpz = pole_zero_resistance(trim);
    tau_zero = rpz * Cd;
    tau_pole = Cd * rpz * Rd / (rpz + Rd);
    k = Rd / (rpz + Rd);
    w1 = 2.0 * Pi * F1;
    w2 = 2.0 * Pi * F2;
    x1 = s / w1;
    x2 = s / w2;
    magnitude = gain * Rf * Cf / $sqrt(1.0 + (s * Rf * Cf) ** 2);
    magnitude /= $sqrt(1.0 + (s * CsaRise) ** 2);
    magnitude *= k * $sqrt((1.0 + (s * tau_zero) ** 2) / (1.0 + (s * tau_pole) ** 2));
    magnitude *= Gain1 / $sqrt((1.0 - x1 * x1) ** 2 + (x1 / Q1) ** 2);
    magnitude *= Gain2 / $sqrt((1.0 - x2 * x2) ** 2 + (x2 / Q2) ** 2);
    magnitude /= $sqrt(1.0 + (s * OutputTau) ** 2);
    return magnitude;
  endfunction

  // peak of the response to one coulomb, on the same equations at 1 ns
  function automatic real peak_per_coulomb(input real detector);
    real peak;
    clear(Probe);
    csa_step[Probe] = charge_gain(detector);
    peak = 0.0;
    for (int n = 0; n < 5000; n++) begin
      advance(Probe, 1.0e-9, pole_zero_resistance(trim));
      if (shaped[Probe] > peak) peak = shaped[Probe];
    end
    return peak;
  endfunction

  function automatic real enc(input real cdet_farad);
    real f, df, w, total, series, parallel, h, power, ctotal;
    ctotal = cdet_farad + InputCap;
    power = 0.0;

    // 100 Hz to 100 MHz, 20 points a decade
    for (int n = 0; n < 120; n++) begin
      f = 100.0 * 10.0 ** ((n + 0.5) / 20.0);
      df = 100.0 * (10.0 ** ((n + 1) / 20.0) - 10.0 ** (n / 20.0));
      w = 2.0 * Pi * f;
      series = (SeriesWhite + SeriesFlicker / f) * (w * ctotal) ** 2;
      parallel = ParallelWhite + ParallelFlicker / f;
      h = transimpedance(f, cdet_farad);
      power += h * h * (series + parallel) * df;
    end

    return $sqrt(power) / peak_per_coulomb(cdet_farad) / Electron;
  endfunction

endmodule
