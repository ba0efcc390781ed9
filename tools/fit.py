"""Fits of the channel's blocks from ngspice records, for the real-number model."""

import itertools
import math
from dataclasses import dataclass

import numpy as np

from wrdata import read_columns


INTEGRAL_WEIGHT = 30.0


class FitError(ValueError):
    pass


@dataclass
class SecondOrder:
    f0: float
    q: float
    gain: float


@dataclass
class Settling:
    tau: float
    amplitudes: list
    slow_amplitude: float
    slow_tau: float

    def __call__(self, elapsed):
        x = np.asarray(elapsed, dtype=float) / self.tau
        fast = sum(a * x ** k / math.factorial(k) for k, a in enumerate(self.amplitudes))
        return fast * np.exp(-x) + self.slow_amplitude * np.exp(-np.asarray(elapsed) / self.slow_tau)


@dataclass
class NoiseSplit:
    input_cap: float
    series_white: float
    series_flicker: float
    parallel_white: float
    parallel_flicker: float

    def current(self, frequency, detector):
        """Input-referred current density squared (A^2/Hz) with a detector capacitance."""
        frequency = np.asarray(frequency, dtype=float)
        omega = 2 * math.pi * frequency
        series = (self.series_white + self.series_flicker / frequency) * \
            (omega * (detector + self.input_cap)) ** 2
        return series + self.parallel_white + self.parallel_flicker / frequency


def read_complex(path, pair, stop=None):
    """Frequency and one complex vector of an ac wrdata record, pair counted from 0."""
    frequency, real = read_columns(path, 2 * pair + 1, stop=stop)
    _, imaginary = read_columns(path, 2 * pair + 2, stop=stop)
    if frequency[0] <= 0:
        raise FitError(f"{path}: not an ac record")
    return frequency, real + 1j * imaginary


def rational(frequency, response, zeros, poles, band=None, rounds=8):
    """Fit response(s) = (b0 + b1 s + ...) / (1 + a1 s + ...) by weighted linear least squares.

    Each round divides the equations by the last denominator (Sanathanan and
    Koerner), so the error that is minimised tends to the relative error of the
    response. Returns the numerator and denominator coefficients, lowest first.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.shape != response.shape or frequency.size < zeros + poles + 2:
        raise FitError("too few points for the fit")
    if not np.all(np.isfinite(response)) or np.any(response == 0):
        raise FitError("response holds zeros or non-finite values")
    if band is not None:
        inside = (frequency >= band[0]) & (frequency <= band[1])
        frequency, response = frequency[inside], response[inside]
        if frequency.size < zeros + poles + 2:
            raise FitError("too few points inside the band")

    # scale s so that the columns are of similar size
    scale = 2 * math.pi * math.sqrt(frequency[0] * frequency[-1])
    s = 1j * 2 * math.pi * frequency / scale
    weight = 1 / np.abs(response)
    numerator = np.zeros(zeros + 1)
    denominator = np.ones(poles + 1)
    for _ in range(rounds):
        columns = [s ** k for k in range(zeros + 1)] + [-response * s ** k for k in range(1, poles + 1)]
        matrix = np.array(columns).T * weight[:, None]
        target = response * weight
        stacked = np.vstack([matrix.real, matrix.imag])
        solution, *_ = np.linalg.lstsq(stacked, np.concatenate([target.real, target.imag]),
                                       rcond=None)
        numerator = solution[:zeros + 1]
        denominator = np.concatenate([[1.0], solution[zeros + 1:]])
        weight = 1 / np.abs(response * np.polyval(denominator[::-1], s))

    powers = scale ** -np.arange(max(zeros, poles) + 1)
    return numerator * powers[:zeros + 1], denominator * powers[:poles + 1]


def second_order(frequency, response, band=None):
    """f0, Q and dc gain of a low-pass second-order response, inverting or not."""
    numerator, (_, a1, a2) = rational(frequency, response, 0, 2, band)
    if not (a1 > 0 and a2 > 0):
        raise FitError("the fitted poles are not a stable pair")
    omega = 1 / math.sqrt(a2)
    return SecondOrder(f0=omega / (2 * math.pi), q=1 / (omega * a1), gain=float(numerator[0]))


def first_order(frequency, response, band=None):
    """Dc gain and time constant of a one-pole low-pass response."""
    (gain,), (_, tau) = rational(frequency, response, 0, 1, band)
    if not tau > 0:
        raise FitError("the fitted pole is not stable")
    return float(gain), float(tau)


def lead_lag(frequency, response, band=None):
    """Dc gain, zero and pole time constants of (k0 + k0 tz s) / (1 + tp s)."""
    (b0, b1), (_, tau_pole) = rational(frequency, response, 1, 1, band)
    if not (b0 > 0 and b1 > 0 and tau_pole > 0):
        raise FitError("the fitted lead-lag has no positive zero and pole")
    return float(b0), float(b1 / b0), float(tau_pole)


def two_poles(frequency, response, band=None):
    """Dc gain and both time constants, slow first, of a response with two real poles."""
    (gain,), (_, a1, a2) = rational(frequency, response, 0, 2, band)
    discriminant = a1 * a1 - 4 * a2
    if not (a2 > 0 and a1 > 0 and discriminant > 0):
        raise FitError("the fitted poles are not two real stable poles")
    root = math.sqrt(discriminant)
    return float(gain), (a1 + root) / 2, (a1 - root) / 2


def refine(model, start, frequency, response, band=None, rounds=50):
    """Refine positive parameters of model(s, *values) against a response.

    Levenberg-Marquardt on the logarithms of the values, on the relative
    complex error inside the band. Returns the refined values.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if band is not None:
        inside = (frequency >= band[0]) & (frequency <= band[1])
        frequency, response = frequency[inside], response[inside]
    if frequency.size < 2 * len(start):
        raise FitError("too few points for the refinement")
    if not np.all(np.isfinite(response)) or np.any(response == 0):
        raise FitError("response holds zeros or non-finite values")
    start = np.asarray(start, dtype=float)
    if np.any(start <= 0):
        raise FitError("refined values must start positive")
    s = 2j * math.pi * frequency

    def residual(logs):
        error = model(s, *np.exp(logs)) / response - 1
        return np.concatenate([error.real, error.imag])

    logs = np.log(start)
    error = residual(logs)
    damping = 1e-3
    for _ in range(rounds):
        jacobian = np.empty((error.size, logs.size))
        for k in range(logs.size):
            shifted = logs.copy()
            shifted[k] += 1e-6
            jacobian[:, k] = (residual(shifted) - error) / 1e-6
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        while damping < 1e6:
            step = np.linalg.solve(normal + damping * np.diag(np.diag(normal)), -gradient)
            trial = residual(logs + step)
            if np.sum(trial ** 2) < np.sum(error ** 2):
                logs, error = logs + step, trial
                damping = max(damping / 10, 1e-9)
                break
            damping *= 10
        else:
            break
    if not np.all(np.isfinite(logs)):
        raise FitError("the refinement diverged")
    return np.exp(logs)


def settling(time, value, order, slow=True, shortest=None, longest=None, grid=60):
    """Fit value(t) = exp(-t/tau) sum_k a_k (t/tau)^k / k! + b exp(-t/slow_tau), t from time[0].

    The first part is the response of order equal poles, the second an
    exponential slower than those poles, left out unless slow is set. The time
    constants are searched on logarithmic grids and refined one at a time, and
    the amplitudes solve a linear least-squares problem for each pair.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 * order + 4 or time.shape != value.shape:
        raise FitError("too few points for the settling fit")
    if not np.all(np.isfinite(value)):
        raise FitError("record holds non-finite values")
    elapsed = time - time[0]
    span = elapsed[-1]
    if not span > 0:
        raise FitError("record has no length")
    shortest = shortest or span / 1000
    longest = longest or 10 * span

    def solve(taus):
        if slow and taus[1] <= taus[0]:
            return math.inf, None
        x = elapsed / taus[0]
        columns = [x ** k / math.factorial(k) * np.exp(-x) for k in range(order)]
        if slow:
            columns.append(np.exp(-elapsed / taus[1]))
        basis = np.array(columns).T
        amplitudes, *_ = np.linalg.lstsq(basis, value, rcond=None)
        return float(np.sum((basis @ amplitudes - value) ** 2)), amplitudes

    candidates = np.geomspace(shortest, longest, grid)
    pairs = itertools.product(candidates, candidates if slow else [longest])
    taus = list(min(pairs, key=lambda pair: solve(pair)[0]))

    # golden-section refinement of each log time constant in turn
    ratio = (math.sqrt(5) - 1) / 2
    step = math.log(candidates[1] / candidates[0])
    for _ in range(4):
        for k in range(2 if slow else 1):
            def cost(logtau):
                trial = list(taus)
                trial[k] = math.exp(logtau)
                return solve(trial)[0]
            low, high = math.log(taus[k]) - step, math.log(taus[k]) + step
            for _ in range(30):
                left = high - ratio * (high - low)
                right = low + ratio * (high - low)
                if cost(left) < cost(right):
                    high = right
                else:
                    low = left
            taus[k] = math.exp((low + high) / 2)

    _, amplitudes = solve(taus)
    return Settling(tau=taus[0], amplitudes=[float(a) for a in amplitudes[:order]],
                    slow_amplitude=float(amplitudes[order]) if slow else 0.0,
                    slow_tau=taus[1] if slow else math.inf)


def noise_split(frequency, currents, gains, band, input_caps=None):
    """Series and parallel densities, white and 1/f, from input-referred current noise.

    currents maps each detector capacitance (F) to its input-referred current
    density (A/rtHz) on a logarithmic frequency axis, and gains to the magnitude
    of the transfer from input current to the output (V/A). The series density
    is a voltage that sees the detector plus input_cap, the parallel one a
    current. Each point is weighted by its share of the output noise power, so
    the fit holds the integrated noise at every capacitance at once. input_cap
    is searched on a grid.
    """
    if len(currents) < 2 or set(currents) != set(gains):
        raise FitError("the split needs the noise and the gain at two or more capacitances")
    frequency = np.asarray(frequency, dtype=float)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if inside.sum() < 4:
        raise FitError("too few noise points inside the band")
    f = frequency[inside]
    omega = 2 * math.pi * f
    rows = []
    for detector, density in currents.items():
        density = np.asarray(density, dtype=float)
        gain = np.asarray(gains[detector], dtype=float)
        for values in (density, gain):
            if values.shape != frequency.shape or not np.all(np.isfinite(values)) \
                    or np.any(values <= 0):
                raise FitError("noise record is garbled")
        power = density[inside] ** 2
        share = gain[inside] ** 2 * f
        share /= np.sum(share * power)
        rows.append((detector, power, share))

    def solve(input_cap):
        matrix, target = [], []
        for detector, power, share in rows:
            capacitance = (omega * (detector + input_cap)) ** 2
            columns = np.array([capacitance, capacitance / f, np.ones_like(f), 1 / f]).T
            matrix.append(columns * share[:, None])
            target.append(power * share)

            # the integral itself, held far harder than any one point
            matrix.append(INTEGRAL_WEIGHT * (columns * share[:, None]).sum(axis=0, keepdims=True))
            target.append(INTEGRAL_WEIGHT * np.array([np.sum(power * share)]))
        matrix, target = np.vstack(matrix), np.concatenate(target)
        solution, *_ = np.linalg.lstsq(matrix, target, rcond=None)
        solution = np.maximum(solution, 0.0)
        return float(np.sum((matrix @ solution - target) ** 2)), solution

    if input_caps is None:
        input_caps = np.linspace(0, 20e-12, 201)
    input_cap = min(input_caps, key=lambda c: solve(c)[0])
    _, (series_white, series_flicker, parallel_white, parallel_flicker) = solve(input_cap)
    return NoiseSplit(float(input_cap), float(series_white), float(series_flicker),
                      float(parallel_white), float(parallel_flicker))


def peak_error_pct(model, transistor):
    """Magnitude of the model's peak error, as a share of the transistor peak."""
    if not transistor > 0:
        raise FitError("the transistor peak must be positive")
    return 100 * abs(model - transistor) / transistor
