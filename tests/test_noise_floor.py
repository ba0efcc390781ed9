import math
import sys
from pathlib import Path

import numpy as np
import pytest

STUDIES = Path(__file__).resolve().parents[1] / "studies"
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(STUDIES))

import noise_floor  # noqa: E402

ELECTRON = 1.602176634e-19

# charge amplifier and CR-RC^4 shaper, 500 ns peaking
CF = 1e-12
CTOTAL = 11e-12
TAU = 125e-9
ORDER = 4
PEAK = ORDER ** ORDER * math.exp(-ORDER) / math.factorial(ORDER)


def crrc4_enc(series, parallel):
    def beta(a, b):
        return math.gamma(a) * math.gamma(b) / math.gamma(a + b)
    series_factor = beta(1.5, ORDER - 0.5) / (4 * math.pi)
    parallel_factor = beta(0.5, ORDER + 0.5) / (4 * math.pi)
    charge = math.sqrt(series ** 2 * CTOTAL ** 2 / TAU * series_factor
                       + parallel ** 2 * TAU * parallel_factor) / PEAK
    return charge / ELECTRON


def write_channel(folder, stop=100e6, gain_scale=1.0):
    """A channel run whose charge transfer is CR-RC^4 on a 1 pF feedback capacitor."""
    folder.mkdir(parents=True, exist_ok=True)
    frequency = np.logspace(2, math.log10(stop), 1 + 20 * round(math.log10(stop) - 2))
    x = 2 * math.pi * frequency * TAU
    transfer = x / (1 + x * x) ** ((ORDER + 1) / 2) / CF
    referred = np.full_like(frequency, 3e-9)
    output = transfer * noise_floor.CINJ * referred
    with open(folder / "spectra.txt", "w") as file:
        file.write(" frequency onoise_spectrum inoise_spectrum\n")
        for row in zip(frequency, output, referred):
            file.write(" ".join(f"{value:.10e}" for value in row) + "\n")
    gain_mv_fc = gain_scale * PEAK / CF * 1e-12
    (folder / "run.log").write_text(f"gain_mv_fc = {gain_mv_fc:.10e}\ncf_pf = 1.0\n")
    return folder


@pytest.mark.parametrize("series", [1e-9, 2.5e-9])
def test_series_weighting(tmp_path, series):
    channel = noise_floor.Channel(write_channel(tmp_path / "run"), "tt")
    frequency = np.logspace(1, 9, 81)
    enc = channel.series(frequency, np.full_like(frequency, series), CTOTAL)
    assert enc == pytest.approx(crrc4_enc(series, 0.0), rel=0.03)


@pytest.mark.parametrize("leakage", [1e-9, 4e-9])
def test_parallel_weighting(tmp_path, leakage):
    channel = noise_floor.Channel(write_channel(tmp_path / "run"), "tt")
    parallel = math.sqrt(2 * ELECTRON * leakage)
    assert channel.parallel(parallel) == pytest.approx(crrc4_enc(0.0, parallel), rel=0.03)


def test_gain_scales_enc(tmp_path):
    plain = noise_floor.Channel(write_channel(tmp_path / "plain"), "tt")
    double = noise_floor.Channel(write_channel(tmp_path / "double", gain_scale=2.0), "tt")
    assert double.parallel(1e-14) == pytest.approx(plain.parallel(1e-14) / 2, rel=1e-9)


def test_truncated_channel_fails(tmp_path):
    with pytest.raises(ValueError):
        noise_floor.Channel(write_channel(tmp_path / "run", stop=10e6), "tt")


def test_missing_gain_fails(tmp_path):
    folder = write_channel(tmp_path / "run")
    (folder / "run.log").write_text("cf_pf = 1.0\n")
    with pytest.raises(noise_floor.FloorError):
        noise_floor.Channel(folder, "tt")


def test_contributions_sum_parts():
    devices = noise_floor.read_contributions(CASES / "floor_contributions.txt")
    power = sum(value * value for value in devices["n.xdut.xcsa.xin.nsg13_lv_pmos"].values())
    # flicker 4, idid 3, igig 12, the wrong device total ignored
    assert power == pytest.approx(4 ** 2 + 3 ** 2 + 12 ** 2)
    assert devices["dleak"] == {"id": 5.0, "1overf": 0.0}
    resistor = devices["n.xdut.xshaper.xbiquad1.xnet1.xr2.nr1"]
    assert resistor["body thermal noise"] == 2.0


def test_contributions_group():
    devices = noise_floor.read_contributions(CASES / "floor_contributions.txt")
    groups = noise_floor.group_contributions(devices, 0.5)
    assert groups["input PMOS"] == pytest.approx(2 * 13)
    assert groups["leakage shot noise"] == pytest.approx(10)
    assert groups["shaper resistors"] == pytest.approx(4)
    assert groups["Rf, four sections"] == 0


def test_contributions_missing_or_empty(tmp_path):
    with pytest.raises(noise_floor.FloorError):
        noise_floor.read_contributions(tmp_path / "none.txt")
    (tmp_path / "empty.txt").write_text("inoise_total = 1.0\n")
    with pytest.raises(noise_floor.FloorError):
        noise_floor.read_contributions(tmp_path / "empty.txt")
