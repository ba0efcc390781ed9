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


def test_network_parts():
    devices = noise_floor.read_contributions(CASES / "floor_network.txt")
    network = noise_floor.network_contributions(devices, 0.5)
    # rd from 3 and 4, r2 and r3 from one part each, r4 of the second biquad left out
    assert network == pytest.approx({"rd": 10.0, "r2": 2.4, "r3": 4.0})


def test_network_missing_resistor(tmp_path):
    lines = (CASES / "floor_network.txt").read_text().splitlines()
    (tmp_path / "partial.txt").write_text("\n".join(line for line in lines if ".xr3." not in line) + "\n")
    devices = noise_floor.read_contributions(tmp_path / "partial.txt")
    with pytest.raises(noise_floor.FloorError):
        noise_floor.network_contributions(devices, 0.5)


def test_figures_read_measures(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("top                 =  1.103412e+00 at=  2.046322e-06\n"
                   "base2 = 8.8e-01 from=  1.5e-06 to=  1.99e-06\n"
                   "headroom_mv = 216.588\n"
                   "garbled = abc\n")
    figures = noise_floor.read_figures(log)
    assert figures == {"top": 1.103412, "base2": 0.88, "headroom_mv": 216.588}


def write_drops(path, rows, header="ileak_a drop_mv in_v"):
    path.write_text(header + "\n" + "".join(f"{leak} {drop} 0.8775\n" for leak, drop in rows))
    return path


def test_drops_interpolate(tmp_path):
    # written in falling leakage, as the sweep runs
    drops = noise_floor.read_drops(write_drops(tmp_path / "drops.txt",
                                               [(2e-9, 26.0), (1e-9, 2.0), (0, -31.0)]))
    assert noise_floor.drop_at(drops, 1e-9) == pytest.approx(2e-3)
    assert noise_floor.drop_at(drops, 0.5e-9) == pytest.approx(-14.5e-3)
    assert noise_floor.drop_at(drops, 1.5e-9) == pytest.approx(14e-3)
    assert noise_floor.drop_at(drops, 2.5e-9) is None
    assert noise_floor.drop_at(drops, -0.5e-9) is None


@pytest.mark.parametrize("rows, header", [
    ([(2e-9, 26.0), (1e-9, "2.0x"), (0, -31.0)], "ileak_a drop_mv in_v"),
    ([(2e-9, 26.0), (1e-9, 30.0), (0, -31.0)], "ileak_a drop_mv in_v"),
    ([(2e-9, 26.0), (1e-9, 2.0)], "ileak_a drop_mv in_v"),
    ([(2e-9, 26.0), (1e-9, 2.0), (0, -31.0)], "leak drop"),
    ([(2e-9, 26.0), (1e-9, "nan"), (0, -31.0)], "ileak_a drop_mv in_v"),
])
def test_drops_garbled(tmp_path, rows, header):
    with pytest.raises(noise_floor.FloorError):
        noise_floor.read_drops(write_drops(tmp_path / "drops.txt", rows, header))


def test_drops_missing(tmp_path):
    with pytest.raises(noise_floor.FloorError):
        noise_floor.read_drops(tmp_path / "drops.txt")


def test_gate_current_at_fold():
    size = {"ig_350_na": 0.7, "ig_450_na": 0.8, "ig_550_na": 1.0, "ig_650_na": 1.1}
    assert noise_floor.gate_current(size, 0.5) == pytest.approx(0.9)
    assert noise_floor.gate_current(size, 0.59) == pytest.approx(1.04)
    with pytest.raises(noise_floor.FloorError):
        noise_floor.gate_current(size, 0.3)
    del size["ig_550_na"]
    with pytest.raises(noise_floor.FloorError):
        noise_floor.gate_current(size, 0.5)


def write_detector(folder, name, headroom_mv=216.588, top=1.103412, shift_mv=0.0):
    run = folder / name
    run.mkdir(parents=True)
    (run / "run.log").write_text(
        f"top                 =  {top:.6e} at=  2.046322e-06\n"
        "base2               =  8.828744e-01 from=  1.500000e-06 to=  1.990140e-06\n"
        "rail                =  1.320000e+00 from=  1.000000e-06 to=  2.000029e-06\n"
        f"headroom_mv = {headroom_mv}\n"
        f"shift_mv = {shift_mv}\n"
        "in_v = 0.877427\n")


def test_detectors_known(tmp_path):
    write_detector(tmp_path, "ff_hot_cdet_2p")
    write_detector(tmp_path, "ff_hot_cdet_20p", headroom_mv=217.212, top=1.102788)
    write_detector(tmp_path, "ff_hot_low_supply_cdet_2p")
    detectors = noise_floor.read_detectors(tmp_path, "ff_hot")
    assert sorted(detector["name"] for detector in detectors) == ["20p", "2p"]
    small = next(detector for detector in detectors if detector["name"] == "2p")
    assert small["vsg"] == pytest.approx(0.442573)
    assert small["swing"] == pytest.approx(0.2205376)
    assert small["drop"] == pytest.approx(0.0054474)
    assert small["headroom"] == pytest.approx(0.216588)


def test_detectors_drop_across_rf(tmp_path):
    # Rf returns to out_s, the shift above the CSA output, so the drop across
    # Rf is the output's level above in plus the shift
    write_detector(tmp_path, "ff_hot_cdet_2p", shift_mv=83.0)
    write_detector(tmp_path, "ff_hot_cdet_20p", headroom_mv=217.212, top=1.102788, shift_mv=83.0)
    small = next(detector for detector in noise_floor.read_detectors(tmp_path, "ff_hot")
                 if detector["name"] == "2p")
    assert small["drop"] == pytest.approx(0.0884474)
    assert small["shift"] == pytest.approx(0.083)


def test_detectors_one_missing(tmp_path):
    write_detector(tmp_path, "ff_hot_cdet_2p")
    with pytest.raises(noise_floor.FloorError):
        noise_floor.read_detectors(tmp_path, "ff_hot")


def test_detectors_headroom_disagrees(tmp_path):
    write_detector(tmp_path, "ff_hot_cdet_2p")
    write_detector(tmp_path, "ff_hot_cdet_20p", headroom_mv=300.0)
    with pytest.raises(noise_floor.FloorError):
        noise_floor.read_detectors(tmp_path, "ff_hot")


@pytest.mark.parametrize("figure", ["top", "shift"])
def test_detectors_missing_figure(tmp_path, figure):
    write_detector(tmp_path, "ff_hot_cdet_2p")
    write_detector(tmp_path, "ff_hot_cdet_20p")
    log = tmp_path / "ff_hot_cdet_20p" / "run.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if not line.startswith(figure)))
    with pytest.raises(noise_floor.FloorError):
        noise_floor.read_detectors(tmp_path, "ff_hot")


BASE = {"vsg": 0.44, "swing": 0.22, "first_margin": 0.04, "second_margin": 0.10, "ratio": 0.75}


def test_plain_shift_known():
    case = noise_floor.shift_case(BASE, 0.09, 0.002, 1.0)
    assert case["out_s"] == pytest.approx(0.128)
    # the CSA output row sets the shift
    assert case["shift"] == pytest.approx(0.072)
    assert case["output"] == pytest.approx(0.200)
    assert case["reference"] is None
    assert case["first_margin"] == pytest.approx(0.022)
    assert noise_floor.vsg_limit(BASE, 0.002, 1.0) == pytest.approx(0.342)


def test_attenuated_return_known():
    case = noise_floor.shift_case(BASE, 0.15, 0.002, 0.5)
    assert case["out_s"] == pytest.approx(0.178)
    assert case["shift"] == pytest.approx(0.134)
    assert case["output"] == pytest.approx(0.200)
    # vr sits a / (1 - a) of the shift above in
    assert case["reference"] == pytest.approx(0.156)
    assert noise_floor.case_holds(case)
    # vr limits: (0.12 + 0.2 + 0.004 + 0.22) / 2
    assert noise_floor.vsg_limit(BASE, 0.002, 0.5) == pytest.approx(0.272)


@pytest.mark.parametrize("attenuation", [1.0, 0.75, 0.5, 0.25])
@pytest.mark.parametrize("drop", [-0.03, 0.002, 0.035])
def test_limit_matches_cases(attenuation, drop):
    limit = noise_floor.vsg_limit(BASE, drop, attenuation)
    assert noise_floor.case_holds(noise_floor.shift_case(BASE, BASE["vsg"] - limit - 1e-9, drop, attenuation))
    assert not noise_floor.case_holds(noise_floor.shift_case(BASE, BASE["vsg"] - limit + 1e-4, drop,
                                                             attenuation))


def test_worst_case_either_order():
    low, high = {"limit": 0.30, "detector": "2p"}, {"limit": 0.32, "detector": "20p"}
    assert noise_floor.worst_case([low, high]) is high
    assert noise_floor.worst_case([high, low]) is high
    with pytest.raises(noise_floor.FloorError):
        noise_floor.worst_case([])


def test_study_without_runs_fails(tmp_path):
    tables = tmp_path / "tables.rst"
    assert noise_floor.main([str(tmp_path / "runs"), "--rst", str(tables)]) == 1
    assert not tables.exists()
