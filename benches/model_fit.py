#!/usr/bin/env python3
"""Fit crest_model to the transistor channel at the run's corner and compare the 100 fC peak."""

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import deck  # noqa: E402
import fit  # noqa: E402
import model_run  # noqa: E402
import noise  # noqa: E402
from pulse import charge_time, measure  # noqa: E402
from wrdata import read_columns  # noqa: E402

DECKS = ["model_small.sp", "model_pulse.sp"]
INJECTION = 100e-15
CHARGE = 100e-15
DETECTOR = 10e-12
NOISE_RECORDS = {2e-12: "noise_2p.txt", 10e-12: "noise_10p.txt", 20e-12: "noise_20p.txt"}
CD_UNITS = 40
PULSE_STOP = 25e-6
WINDOW = 1e-6
SWEEP_STOP = 100e6
CHARGE_RAMP = 5e-9
WAKE_ORDER = 3

# fitting bands, where each block shapes the pulse
CSA_BAND = (100, 10e6)
POLE_ZERO_BAND = (100, 10e6)
BIQUAD_BAND = (1e3, 3e6)
OUTPUT_BAND = (10e3, 10e6)
FIRST_BAND = (100, 3e6)
SECOND_BAND = (1e3, 3e6)
NOISE_BAND = (1e3, 10e6)
LOOP_GAIN_FREQUENCY = 100e3


def biquad(s, gain, f0, q):
    w = 2 * np.pi * f0
    return -gain / (1 + s / (w * q) + (s / w) ** 2)


def first_stage(s, gain, k0, tau_zero, tau_pole, f0, q):
    return k0 * (1 + s * tau_zero) / (1 + s * tau_pole) * biquad(s, gain, f0, q)


def second_stage(s, gain, f0, q, tau):
    return biquad(s, gain, f0, q) / (1 + s * tau)


def operating_point(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if match:
            values[match[1]] = float(match[2])
    if "v(out)" not in values:
        raise fit.FitError(f"{path}: no v(out)")
    return values


def falls(time, control, level, after):
    below = np.flatnonzero((control < level) & (time > after))
    if below.size == 0:
        raise fit.FitError("a wake control never falls")
    return float(time[below[0]])


def fit_blocks(folder):
    record = folder / "ac.txt"
    frequency, csa = fit.read_complex(record, 0, stop=SWEEP_STOP)
    pz, first, second, out = (fit.read_complex(record, pair, stop=SWEEP_STOP)[1]
                              for pair in range(1, 5))

    # charge amplifier, per coulomb drawn out of in
    s = 2j * np.pi * frequency
    current = -INJECTION * s
    transresistance, tau_f, rise = fit.two_poles(frequency, csa / current, CSA_BAND)
    charge_gain = transresistance / tau_f
    csa_model = current * transresistance / ((1 + s * tau_f) * (1 + s * rise))

    # each block alone first
    k0, tau_zero, tau_pole = fit.lead_lag(frequency, pz / csa, POLE_ZERO_BAND)
    biquads = [fit.second_order(frequency, first / pz, BIQUAD_BAND),
               fit.second_order(frequency, second / first, BIQUAD_BAND)]
    if any(biquad.gain >= 0 for biquad in biquads):
        raise fit.FitError("a biquad fitted without its inversion")
    _, output_tau = fit.first_order(frequency, out / second, OUTPUT_BAND)

    # The first biquad loads pz, so the pole-zero network and the CR pole are
    # refined together with it against the fitted charge amplifier, and the
    # output RC with the second biquad. The first biquad keeps its own dc gain,
    # which only its product with k0 could otherwise tell.
    gain1 = -biquads[0].gain
    k0, tau_zero, tau_pole, f1, q1 = fit.refine(
        lambda s, *values: first_stage(s, gain1, *values),
        [k0, tau_zero, tau_pole, biquads[0].f0, biquads[0].q],
        frequency, first / csa_model, FIRST_BAND)
    first_model = csa_model * first_stage(s, gain1, k0, tau_zero, tau_pole, f1, q1)
    gain2, f2, q2, output_tau = fit.refine(
        second_stage, [-biquads[1].gain, biquads[1].f0, biquads[1].q, output_tau],
        frequency, out / first_model, SECOND_BAND)

    # noise at three detector capacitances, referred to the input current
    currents, gains, transfers = {}, {}, {}
    for detector, name in NOISE_RECORDS.items():
        frequency, output = read_columns(folder / name, 1, stop=SWEEP_STOP)
        _, referred = read_columns(folder / name, 2, stop=SWEEP_STOP)
        currents[detector] = referred * INJECTION * 2 * np.pi * frequency
        gains[detector] = output / currents[detector]
        at = np.argmin(np.abs(frequency - LOOP_GAIN_FREQUENCY))
        transfers[detector] = gains[detector][at]
    split = fit.noise_split(frequency, currents, gains, NOISE_BAND)

    # 1/gain = Cf + (Cdet + InputCap) / LoopGain
    slope = np.polyfit(list(transfers), [1 / gain for gain in transfers.values()], 1)[0]
    slope *= transfers[DETECTOR] / charge_gain
    if not slope > 0:
        raise fit.FitError("the charge gain does not fall with the detector capacitance")
    loop_gain = 1 / slope
    cf = 1 / charge_gain - (DETECTOR + split.input_cap) / loop_gain

    # k0 = Rd / (Rd + Rpz), zero at Rpz x Cd
    cd = CD_UNITS * cf
    rpz = tau_zero / cd
    rd = rpz * k0 / (1 - k0)

    baseline = operating_point(folder / "operating.txt")["v(out)"]

    gain_ratios = {detector: gain / transfers[DETECTOR] for detector, gain in transfers.items()}
    return gain_ratios, {
        "Baseline": baseline,
        "Cf": cf,
        "LoopGain": loop_gain,
        "Rf": tau_f / cf,
        "CsaRise": rise,
        "Cdet": DETECTOR,
        "Cd": cd,
        "Rpz": rpz,
        "Rd": rd,
        "CrTau": tau_pole,
        "F1": f1,
        "Q1": q1,
        "Gain1": gain1,
        "F2": f2,
        "Q2": q2,
        "Gain2": gain2,
        "OutputTau": output_tau,
        "InputCap": split.input_cap,
        "SeriesWhite": split.series_white,
        "SeriesFlicker": split.series_flicker,
        "ParallelWhite": split.parallel_white,
        "ParallelFlicker": split.parallel_flicker,
    }


def fit_wake(time, out, edges, charge, baseline):
    """Hold levels and settling of out, from the wake run before its charge."""
    release, precharge_end, fast_reset_end = edges
    parameters = {
        "PowerDownLevel": float(out[time < release].mean()),
        "PrechargeLevel": float(np.interp(precharge_end, time, out)),
        "FastResetLevel": float(np.interp(fast_reset_end, time, out)),
    }

    settling = (time >= fast_reset_end) & (time < charge - CHARGE_RAMP)
    elapsed = time[settling] - fast_reset_end
    deviation = out[settling] - baseline
    fitted = fit.settling(elapsed, deviation, WAKE_ORDER, shortest=20e-9, longest=300e-6)
    parameters.update({
        "WakeTau": fitted.tau,
        "WakePole2": fitted.amplitudes[1],
        "WakePole3": fitted.amplitudes[2],
        "WakeSlowAmplitude": fitted.slow_amplitude,
        "WakeSlowTau": fitted.slow_tau,
    })
    residual = float(np.max(np.abs(fitted(elapsed) - deviation)))
    return parameters, residual


def run_model(parameters, edges, charge, folder):
    release, precharge_end, fast_reset_end = (1e9 * edge for edge in edges)
    steps = [
        f"#({release:.3f}) pd = 1'b0;",
        f"#({precharge_end - release:.3f}) precharge = 1'b0;",
        f"#({fast_reset_end - precharge_end:.3f}) fast_reset = 1'b0;",
        f"#({1e9 * charge - fast_reset_end:.3f}) dut.charge({CHARGE:.6g});",
        f"#({1e9 * (PULSE_STOP - charge):.3f});",
    ]
    steps += [f"$display(\"enc {detector:.6g} %.6g\", dut.enc({detector:.6g}));"
              for detector in NOISE_RECORDS]
    body = ("  initial begin\n" + "".join(f"    {step}\n" for step in steps) +
            "    $finish;\n  end\n\n" + model_run.RECORDER)
    output = model_run.simulate(parameters, body, folder, "model_pulse_bench")
    (folder / "model_pulse.txt").write_text(output)
    enc = {float(line.split()[1]): float(line.split()[2])
           for line in output.splitlines() if line.startswith("enc ")}
    if set(enc) != set(NOISE_RECORDS):
        raise model_run.ModelError("the model run printed no ENC")
    time, out = model_run.read_record(output)
    if time[-1] < PULSE_STOP - 2e-9:
        raise model_run.ModelError("the model record ends early")
    return time, out, enc


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vddd = float(os.environ["SIGNOFF_VDDD"])

    try:
        for name in DECKS:
            deck.write(deck.inline(ROOT / "benches" / name), folder / name)
            deck.run(folder / name)
    except deck.SimulationError as error:
        raise SystemExit(f"model: {error}") from None

    try:
        gain_ratios, parameters = fit_blocks(folder)

        record = folder / "pulse.txt"
        time, out = read_columns(record, 1, stop=PULSE_STOP)
        charge = charge_time(*read_columns(record, 2))
        release = falls(time, read_columns(record, 3)[1], vddd / 2, 0.0)
        precharge_end = falls(time, read_columns(record, 4)[1], vddd / 2, release)
        fast_reset_end = falls(time, read_columns(record, 5)[1], vddd / 2, precharge_end)
        edges = (release, precharge_end, fast_reset_end)
        wake, wake_residual = fit_wake(time, out, edges, charge, parameters["Baseline"])
        parameters.update(wake)
        model_run.write_parameters(parameters, folder / "parameters.txt")

        transistor = measure(time, out, charge, polarity=1, baseline_window=WINDOW)
        model_time, model_out, model_enc = run_model(parameters, edges, charge, folder)
        model = measure(model_time, model_out, charge, polarity=1, baseline_window=WINDOW)
        error = fit.peak_error_pct(model.amplitude, transistor.amplitude)

        # ENC straight from the noise records, on the transistor pulse
        enc = {detector: noise.measure(folder / name, SWEEP_STOP, gain_ratios[detector]
                                       * transistor.amplitude / CHARGE)[1]
               for detector, name in NOISE_RECORDS.items()}
    except (ValueError, model_run.ModelError) as failure:
        raise SystemExit(f"model: {failure}") from None

    figures = {
        "peak_error_pct": error,
        "transistor_peak_mv": 1e3 * transistor.amplitude,
        "model_peak_mv": 1e3 * model.amplitude,
        "transistor_peaking_ns": 1e9 * transistor.peaking_time,
        "model_peaking_ns": 1e9 * model.peaking_time,
        "baseline_mv": 1e3 * parameters["Baseline"],
        "cf_pf": 1e12 * parameters["Cf"],
        "loop_gain": parameters["LoopGain"],
        "rf_mohm": 1e-6 * parameters["Rf"],
        "csa_rise_ns": 1e9 * parameters["CsaRise"],
        "cd_pf": 1e12 * parameters["Cd"],
        "rpz_kohm": 1e-3 * parameters["Rpz"],
        "rd_kohm": 1e-3 * parameters["Rd"],
        "cr_tau_ns": 1e9 * parameters["CrTau"],
        "first_f0_khz": 1e-3 * parameters["F1"],
        "first_q": parameters["Q1"],
        "first_gain": parameters["Gain1"],
        "second_f0_khz": 1e-3 * parameters["F2"],
        "second_q": parameters["Q2"],
        "second_gain": parameters["Gain2"],
        "output_tau_ns": 1e9 * parameters["OutputTau"],
        "wake_fit_residual_mv": 1e3 * wake_residual,
        "input_cap_pf": 1e12 * parameters["InputCap"],
        "series_white_nv": 1e9 * parameters["SeriesWhite"] ** 0.5,
        "series_flicker_nv": 1e9 * parameters["SeriesFlicker"] ** 0.5,
        "parallel_white_fa": 1e15 * parameters["ParallelWhite"] ** 0.5,
        "parallel_flicker_fa": 1e15 * parameters["ParallelFlicker"] ** 0.5,
    }
    for detector in NOISE_RECORDS:
        figures[f"model_enc_{1e12 * detector:.0f}p_e"] = model_enc[detector]
        figures[f"transistor_enc_{1e12 * detector:.0f}p_e"] = enc[detector]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
