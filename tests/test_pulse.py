import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

TOOLS = Path(__file__).resolve().parents[1] / "tools"
sys.path.insert(0, str(TOOLS))

import pulse  # noqa: E402

T0 = 1e-6
TAU = 125e-9
TSTOP = 10e-6


def time_grid(stop=TSTOP, seed=1):
    # uneven steps, as ngspice writes them
    steps = np.random.default_rng(seed).uniform(1e-9, 5e-9, 4000)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < stop]
    return np.append(time, stop)


def crrc4(time, t0=T0):
    x = np.clip((time - t0) / TAU, 0, None)
    return (x / 4) ** 4 * np.exp(4 - x)


def step(time, start, width=100e-9):
    return 0.5 * (1 + np.tanh((time - start) / width))


def lobe(time, centre, width=50e-9):
    return np.exp(-0.5 * ((time - centre) / width) ** 2)


def write_wrdata(path, time, *signals):
    with open(path, "w") as file:
        for row in zip(time, *signals):
            fields = []
            for value in row[1:]:
                fields += [row[0], value]
            file.write("".join(f" {v:.8e} " for v in fields) + "\n")
    return path


# pulse and tail of either sign
@pytest.mark.parametrize("baseline, amplitude, tail", [
    (0.35, 0.5, -0.010),
    (0.35, 0.5, 0.015),
    (0.90, -0.2, -0.010),
    (0.90, -0.2, 0.015),
])
def test_pulse_and_tail(baseline, amplitude, tail):
    time = time_grid()
    value = baseline + amplitude * (crrc4(time) + tail * step(time, T0 + 3e-6))
    result = pulse.measure(time, value, T0)

    assert result.polarity == np.sign(amplitude)
    assert result.baseline == pytest.approx(baseline, abs=1e-6)
    assert result.amplitude == pytest.approx(abs(amplitude), rel=1e-3)
    assert result.peak == pytest.approx(baseline + amplitude, abs=1e-3 * abs(amplitude))
    assert result.peaking_time == pytest.approx(4 * TAU, abs=2e-9)
    assert result.tail == pytest.approx(tail, abs=2e-4)
    assert result.undershoot_pct == pytest.approx(100 * abs(tail), abs=0.02)


# largest tail deviation, both orders and both signs
@pytest.mark.parametrize("dip, bump, dip_first, expected", [
    (-0.010, 0.015, True, 0.015),
    (-0.010, 0.015, False, 0.015),
    (-0.015, 0.010, True, -0.015),
    (-0.015, 0.010, False, -0.015),
])
def test_worst_tail(dip, bump, dip_first, expected):
    time = time_grid()
    first, second = T0 + 3e-6, T0 + 6e-6
    dip_at, bump_at = (first, second) if dip_first else (second, first)
    value = 0.35 + 0.5 * (crrc4(time) + dip * lobe(time, dip_at, 200e-9)
                          + bump * lobe(time, bump_at, 200e-9))
    result = pulse.measure(time, value, T0)

    assert result.tail == pytest.approx(expected, abs=2e-4)
    assert result.undershoot_pct == pytest.approx(100 * abs(expected), abs=0.02)


# polarity from the larger lobe, both orders
@pytest.mark.parametrize("early, late, polarity, peaking_time", [
    (-0.3, 1.0, 1, 700e-9),
    (0.3, -1.0, -1, 700e-9),
    (1.0, -0.3, 1, 200e-9),
    (-1.0, 0.3, -1, 200e-9),
])
def test_detected_polarity(early, late, polarity, peaking_time):
    time = time_grid()
    value = 0.5 + 0.1 * (early * lobe(time, T0 + 200e-9) + late * lobe(time, T0 + 700e-9))
    result = pulse.measure(time, value, T0)

    assert result.polarity == polarity
    assert result.amplitude == pytest.approx(0.1, rel=1e-3)
    assert result.peaking_time == pytest.approx(peaking_time, abs=1e-9)


def test_given_polarity():
    time = time_grid()
    value = 0.5 + 0.1 * (-0.3 * lobe(time, T0 + 200e-9) + lobe(time, T0 + 700e-9))
    result = pulse.measure(time, value, T0, polarity=-1)

    assert result.polarity == -1
    assert result.amplitude == pytest.approx(0.03, rel=1e-3)
    assert result.peaking_time == pytest.approx(200e-9, abs=1e-9)


def test_baseline_window_skips_wake():
    time = time_grid()
    value = 0.35 + 0.05 * (1 - step(time, 0.1e-6, 20e-9)) + 0.5 * crrc4(time)
    assert pulse.measure(time, value, T0).baseline > 0.351
    assert pulse.measure(time, value, T0, baseline_window=0.5e-6).baseline == pytest.approx(0.35, abs=1e-6)


def test_short_record_fails():
    time = time_grid(stop=T0 + 1.5e-6)
    with pytest.raises(ValueError, match="tail window"):
        pulse.measure(time, 0.35 + 0.5 * crrc4(time), T0)
    with pytest.raises(ValueError, match="baseline"):
        pulse.measure(time, 0.35 + 0.5 * crrc4(time), time[0])


def run_command(*args):
    return subprocess.run([sys.executable, str(TOOLS / "pulse.py"), *map(str, args)],
                          capture_output=True, text=True)


def test_command_second_signal(tmp_path):
    time = time_grid()
    path = write_wrdata(tmp_path / "out.txt", time, 0.35 + 0.5 * crrc4(time),
                        0.9 - 0.2 * (crrc4(time) - 0.01 * step(time, T0 + 3e-6)))
    run = run_command(path, "--t0", T0, "--tstop", TSTOP, "--column", 3, "--name", "out")
    assert run.returncode == 0, run.stderr

    figures = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert float(figures["out_baseline_mv"]) == pytest.approx(900, abs=1e-3)
    assert float(figures["out_peak_mv"]) == pytest.approx(700, abs=0.2)
    assert float(figures["out_amplitude_mv"]) == pytest.approx(200, abs=0.2)
    assert float(figures["out_polarity"]) == -1
    assert float(figures["out_peaking_time_ns"]) == pytest.approx(500, abs=2)
    assert float(figures["out_undershoot_pct"]) == pytest.approx(1.0, abs=0.02)


def test_missing_file_fails(tmp_path):
    run = run_command(tmp_path / "absent.txt", "--t0", T0, "--tstop", TSTOP)
    assert run.returncode != 0
    assert "no such file" in run.stderr


def test_garbled_line_fails(tmp_path):
    time = time_grid()
    path = write_wrdata(tmp_path / "out.txt", time, 0.35 + 0.5 * crrc4(time))
    lines = path.read_text().splitlines()
    lines[1000] = lines[1000][:20] + "x" + lines[1000][21:]
    path.write_text("\n".join(lines) + "\n")

    run = run_command(path, "--t0", T0, "--tstop", TSTOP)
    assert run.returncode != 0
    assert "garbled" in run.stderr


def test_short_line_fails(tmp_path):
    time = time_grid()
    path = write_wrdata(tmp_path / "out.txt", time, 0.35 + 0.5 * crrc4(time))
    lines = path.read_text().splitlines()
    lines[1000] = lines[1000].split()[0]
    path.write_text("\n".join(lines) + "\n")

    run = run_command(path, "--t0", T0, "--tstop", TSTOP)
    assert run.returncode != 0
    assert "garbled" in run.stderr


def test_truncated_output_fails(tmp_path):
    time = time_grid()
    keep = time < 8e-6
    path = write_wrdata(tmp_path / "out.txt", time[keep], 0.35 + 0.5 * crrc4(time[keep]))

    run = run_command(path, "--t0", T0, "--tstop", TSTOP)
    assert run.returncode != 0
    assert "truncated" in run.stderr


# charge time from the source record
def test_charge_time_is_the_first_point_below_half():
    time = np.linspace(0, 10e-6, 1001)
    source = np.where(time < 4e-6, 1.0, 0.0)
    assert pulse.charge_time(time, source) == pytest.approx(4e-6)


def test_charge_source_without_step_fails():
    time = np.linspace(0, 10e-6, 11)
    with pytest.raises(ValueError):
        pulse.charge_time(time, np.ones_like(time))
