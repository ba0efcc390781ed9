import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import fit  # noqa: E402
import model_run  # noqa: E402
from pulse import measure  # noqa: E402

FREQUENCY = np.geomspace(100, 100e6, 121)
S = 2j * np.pi * FREQUENCY


def write_ac(path, *vectors):
    columns = [FREQUENCY]
    for vector in vectors:
        columns += [vector.real, vector.imag]
    np.savetxt(path, np.array(columns).T, fmt="%.10e")
    return path


def biquad(f0, q, gain):
    w = 2 * math.pi * f0
    return gain / (1 + S / (w * q) + (S / w) ** 2)


# second-order response, inverting or not, with and without a far pole
@pytest.mark.parametrize("f0, q, gain, far_pole", [
    (800e3, 0.58, -2.8, None),
    (5.6e6, 0.35, -4.2, None),
    (300e3, 2.0, 1.5, None),
    (800e3, 0.58, -2.8, 200e6),
])
def test_second_order_recovered(f0, q, gain, far_pole):
    response = biquad(f0, q, gain)
    if far_pole:
        response /= 1 + S / (2 * math.pi * far_pole)
    fitted = fit.second_order(FREQUENCY, response, band=(1e3, 3e6))
    assert fitted.f0 == pytest.approx(f0, rel=0.01)
    assert fitted.q == pytest.approx(q, rel=0.01)
    assert fitted.gain == pytest.approx(gain, rel=0.01)


def test_swapped_f0_and_q_are_told_apart():
    fitted = fit.second_order(FREQUENCY, biquad(1.6e6, 0.58, -2.8))
    assert fitted.f0 == pytest.approx(1.6e6, rel=0.01)
    assert fitted.f0 != pytest.approx(0.8e6, rel=0.5)


def test_lead_lag_and_poles():
    k0, tau_zero, tau_pole = 5.3e-3, 24e-6, 128e-9
    response = k0 * (1 + S * tau_zero) / (1 + S * tau_pole)
    assert fit.lead_lag(FREQUENCY, response) == pytest.approx((k0, tau_zero, tau_pole), rel=1e-3)

    gain, slow, fast = 24.4e6, 24e-6, 15e-9
    response = gain / ((1 + S * slow) * (1 + S * fast))
    assert fit.two_poles(FREQUENCY, response) == pytest.approx((gain, slow, fast), rel=1e-3)

    assert fit.first_order(FREQUENCY, 1 / (1 + S * 31e-9)) == pytest.approx((1.0, 31e-9), rel=1e-3)


def test_refine_recovers_a_stage():
    def stage(s, k0, tau_zero, tau_pole, f0, q):
        w = 2 * math.pi * f0
        return k0 * (1 + s * tau_zero) / (1 + s * tau_pole) / (1 + s / (w * q) + (s / w) ** 2)

    truth = [5.3e-3, 24e-6, 98e-9, 5.1e6, 0.29]
    start = [value * factor for value, factor in zip(truth, (1.1, 0.9, 1.3, 0.8, 1.2))]
    fitted = fit.refine(stage, start, FREQUENCY, stage(S, *truth), band=(100, 3e6))
    assert fitted == pytest.approx(truth, rel=0.01)


def test_refine_needs_positive_start():
    with pytest.raises(fit.FitError, match="positive"):
        fit.refine(lambda s, a: a / (1 + s), [-1.0], FREQUENCY, 1 / (1 + S))


# a decay of known time constant, on uneven steps
def test_decay_recovered():
    steps = np.random.default_rng(3).uniform(2e-9, 10e-9, 3000)
    time = 5e-6 + np.concatenate(([0.0], np.cumsum(steps)))
    fitted = fit.settling(time, 4e-3 * np.exp(-(time - time[0]) / 1.3e-6), 1, slow=False)
    assert fitted.tau == pytest.approx(1.3e-6, rel=0.01)
    assert fitted.amplitudes[0] == pytest.approx(4e-3, rel=0.01)
    assert fitted.slow_amplitude == 0.0


# three equal poles and a slow part, the slow part of either sign
@pytest.mark.parametrize("amplitudes, slow_amplitude", [
    ((5e-3, -6e-3, 30e-3), -2e-3),
    ((-30e-3, -20e-3, -25e-3), 4e-3),
])
def test_settling_recovered(amplitudes, slow_amplitude):
    elapsed = np.linspace(0, 10e-6, 3000)
    truth = fit.Settling(tau=0.4e-6, amplitudes=list(amplitudes), slow_amplitude=slow_amplitude,
                         slow_tau=5e-6)
    fitted = fit.settling(elapsed, truth(elapsed), 3, shortest=20e-9, longest=100e-6)
    assert fitted.tau == pytest.approx(0.4e-6, rel=0.01)
    assert fitted.slow_tau == pytest.approx(5e-6, rel=0.01)
    assert fitted.amplitudes == pytest.approx(list(amplitudes), rel=0.01, abs=1e-5)
    assert fitted.slow_amplitude == pytest.approx(slow_amplitude, rel=0.01)


def test_settling_rejects_garbled_record():
    value = np.ones(100)
    value[10] = np.inf
    with pytest.raises(fit.FitError, match="non-finite"):
        fit.settling(np.linspace(0, 1e-6, 100), value, 1)


# model above and below the transistor peak
@pytest.mark.parametrize("model, transistor, error", [
    (250.0, 245.0, 100 * 5 / 245),
    (245.0, 250.0, 100 * 5 / 250),
    (245.0, 245.0, 0.0),
])
def test_peak_error_is_a_magnitude(model, transistor, error):
    assert fit.peak_error_pct(model, transistor) == pytest.approx(error, rel=1e-12)


def test_peak_error_needs_a_transistor_peak():
    with pytest.raises(fit.FitError):
        fit.peak_error_pct(245.0, 0.0)


def test_noise_split_recovered():
    truth = fit.NoiseSplit(input_cap=3e-12, series_white=4e-18, series_flicker=2e-23,
                           parallel_white=1e-26, parallel_flicker=5e-23)
    gain = np.abs(1e12 * S * 100e-9 / (1 + S * 100e-9) ** 5)
    currents = {c: np.sqrt(truth.current(FREQUENCY, c)) for c in (2e-12, 10e-12, 20e-12)}
    gains = {c: gain for c in currents}
    split = fit.noise_split(FREQUENCY, currents, gains, (1e3, 10e6),
                            input_caps=np.linspace(0, 10e-12, 101))
    assert split.input_cap == pytest.approx(3e-12, rel=1e-6)
    assert split.series_white == pytest.approx(4e-18, rel=1e-3)
    assert split.parallel_white == pytest.approx(1e-26, rel=1e-3)


def test_ac_record_read(tmp_path):
    response = biquad(800e3, 0.58, -2.8)
    path = write_ac(tmp_path / "ac.txt", response, 2 * response)
    frequency, second = fit.read_complex(path, 1)
    assert np.allclose(frequency, FREQUENCY)
    assert np.allclose(second, 2 * response)


# missing, garbled and truncated records
def test_missing_record_fails(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        fit.read_complex(tmp_path / "absent.txt", 0)
    with pytest.raises(model_run.ModelError, match="no such file"):
        model_run.read_parameters(tmp_path / "absent.txt")


def test_garbled_record_fails(tmp_path):
    path = write_ac(tmp_path / "ac.txt", biquad(800e3, 0.58, -2.8))
    lines = path.read_text().splitlines()
    lines[40] = lines[40][:30]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="garbled"):
        fit.read_complex(path, 0)

    with pytest.raises(ValueError, match="no column"):
        fit.read_complex(write_ac(tmp_path / "one.txt", biquad(800e3, 0.58, -2.8)), 1)

    parameters = tmp_path / "parameters.txt"
    parameters.write_text("Baseline = 0.372\nGain1 = four\n")
    with pytest.raises(model_run.ModelError, match="garbled"):
        model_run.read_parameters(parameters)


def test_truncated_record_fails(tmp_path):
    path = write_ac(tmp_path / "ac.txt", biquad(800e3, 0.58, -2.8))
    with pytest.raises(ValueError, match="truncated"):
        fit.read_complex(path, 0, stop=200e6)


def test_non_finite_noise_fails():
    density = np.full(FREQUENCY.shape, 1e-13)
    density[50] = np.nan
    currents = {2e-12: density, 20e-12: np.full(FREQUENCY.shape, 1e-13)}
    gains = {c: np.ones(FREQUENCY.shape) for c in currents}
    with pytest.raises(fit.FitError, match="garbled"):
        fit.noise_split(FREQUENCY, currents, gains, (1e3, 10e6))


# the model itself, at its tt defaults
def test_model_pulse_and_wake(tmp_path):
    body = """
  initial begin
    #1000 pd = 1'b0;
    #2000 precharge = 1'b0;
    #2000 fast_reset = 1'b0;
    #10000 dut.charge(100e-15);
    #10000 $display("enc = %.6g", dut.enc(10e-12));
    $finish;
  end

""" + model_run.RECORDER
    output = model_run.simulate({}, body, tmp_path, "model_check")
    time, out = model_run.read_record(output)
    lines = output.splitlines()
    enc = float(next(line for line in lines if line.startswith("enc")).split("=")[1])

    assert np.all(np.abs(out[time < 1e-6]) < 1e-3)
    ready = np.argmin(np.abs(time - 7e-6))
    assert abs(out[ready] - 0.3721) < 5e-3
    pulse = measure(time, out, 15e-6, polarity=1, baseline_window=1e-6)
    assert pulse.amplitude == pytest.approx(0.245, rel=0.03)
    assert pulse.peaking_time == pytest.approx(485e-9, rel=0.05)
    assert enc == pytest.approx(525, rel=0.05)
