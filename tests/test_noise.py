import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

TOOLS = Path(__file__).resolve().parents[1] / "tools"
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(TOOLS))

import noise  # noqa: E402
import pulse  # noqa: E402

ELECTRON = 1.602176634e-19
BOLTZMANN = 1.380649e-23

# charge amplifier and CR-RC^4 shaper, 500 ns peaking
CF = 1e-12
CTOTAL = 11e-12
TAU = 125e-9
ORDER = 4
SERIES = 1.0e-9
PARALLEL = math.sqrt(2 * ELECTRON * 1e-9)


def shaper_gain(x):
    return x / (1 + x * x) ** ((ORDER + 1) / 2)


def crrc4_spectrum(frequency, series, parallel):
    x = 2 * math.pi * frequency * TAU
    amplifier = np.sqrt((series * CTOTAL / CF) ** 2
                        + (parallel / (2 * math.pi * frequency * CF)) ** 2)
    return amplifier * shaper_gain(x)


def crrc4_enc(series, parallel):
    # shape factors from the beta integrals of |H|^2 over x = omega tau
    def beta(a, b):
        return math.gamma(a) * math.gamma(b) / math.gamma(a + b)
    series_factor = beta(1.5, ORDER - 0.5) / (4 * math.pi)
    parallel_factor = beta(0.5, ORDER + 0.5) / (4 * math.pi)
    peak = ORDER ** ORDER * math.exp(-ORDER) / math.factorial(ORDER)
    charge = math.sqrt(series ** 2 * CTOTAL ** 2 / TAU * series_factor
                       + parallel ** 2 * TAU * parallel_factor) / peak
    return charge / ELECTRON


def write_spectrum(path, frequency, density):
    with open(path, "w") as file:
        for f, d in zip(frequency, density):
            file.write(f" {f:.8e}  {d:.8e} \n")
    return path


def run_command(*args):
    return subprocess.run([sys.executable, str(TOOLS / "noise.py"), *map(str, args)],
                          capture_output=True, text=True)


@pytest.mark.parametrize("series, parallel", [
    (SERIES, 0.0),
    (0.0, PARALLEL),
    (SERIES, PARALLEL),
    (3 * SERIES, 0.5 * PARALLEL),
])
def test_crrc4_enc(tmp_path, series, parallel):
    frequency = np.logspace(0, 10, 101)
    path = write_spectrum(tmp_path / "onoise.txt", frequency,
                          crrc4_spectrum(frequency, series, parallel))
    gain = ORDER ** ORDER * math.exp(-ORDER) / math.factorial(ORDER) / CF

    _, enc = noise.measure(path, 1e10, gain)
    assert enc == pytest.approx(crrc4_enc(series, parallel), rel=0.03)


def test_crrc4_enc_with_measured_gain(tmp_path):
    time = np.linspace(0, 6e-6, 6001)
    charge = 100e-15
    shape = np.clip((time - 1e-6) / TAU, 0, None)
    output = 0.35 + charge / CF * shape ** ORDER * np.exp(-shape) / math.factorial(ORDER)
    gain = pulse.measure(time, output, 1e-6).amplitude / charge

    frequency = np.logspace(0, 10, 101)
    path = write_spectrum(tmp_path / "onoise.txt", frequency,
                          crrc4_spectrum(frequency, SERIES, PARALLEL))
    run = run_command(path, "--fstop", 1e10, "--gain", gain)
    assert run.returncode == 0, run.stderr

    figures = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert float(figures["enc_e"]) == pytest.approx(crrc4_enc(SERIES, PARALLEL), rel=0.03)


def test_white_and_flicker_bands():
    frequency = np.logspace(1, 7, 601)
    white = noise.integrate(frequency, np.full(frequency.size, 10e-9))
    assert white == pytest.approx(10e-9 * math.sqrt(1e7 - 1e1), rel=1e-4)

    flicker = noise.integrate(frequency, np.sqrt(1e-12 / frequency))
    assert flicker == pytest.approx(math.sqrt(1e-12 * math.log(1e6)), rel=1e-9)


def test_enc_units():
    assert noise.enc_electrons(1e-3, 1e-3 / (100 * ELECTRON)) == pytest.approx(100)
    with pytest.raises(ValueError):
        noise.enc_electrons(1e-3, 0.0)


def test_ngspice_kt_over_c():
    run = run_command(CASES / "rc_noise.txt", "--fstop", 100e9, "--gain", 1, "--name", "rc")
    assert run.returncode == 0, run.stderr

    figures = dict(line.split(" = ") for line in run.stdout.splitlines())
    expected = math.sqrt(BOLTZMANN * 300.15 / 1e-12)
    assert float(figures["rc_noise_rms_uv"]) == pytest.approx(1e6 * expected, rel=0.005)


def test_missing_file_fails(tmp_path):
    run = run_command(tmp_path / "absent.txt", "--fstop", 1e10, "--gain", 1e11)
    assert run.returncode != 0
    assert "no such file" in run.stderr


def test_garbled_line_fails(tmp_path):
    lines = (CASES / "rc_noise.txt").read_text().splitlines()
    lines[40] = lines[40].replace("e", "#", 1)
    path = tmp_path / "onoise.txt"
    path.write_text("\n".join(lines) + "\n")

    run = run_command(path, "--fstop", 100e9, "--gain", 1)
    assert run.returncode != 0
    assert "garbled" in run.stderr


def test_truncated_spectrum_fails(tmp_path):
    lines = (CASES / "rc_noise.txt").read_text().splitlines()
    path = tmp_path / "onoise.txt"
    path.write_text("\n".join(lines[:-5]) + "\n")

    run = run_command(path, "--fstop", 100e9, "--gain", 1)
    assert run.returncode != 0
    assert "truncated" in run.stderr
    with pytest.raises(ValueError, match="truncated"):
        noise.measure(path, 100e9, 1.0)
