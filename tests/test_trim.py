import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

TOOLS = Path(__file__).resolve().parents[1] / "tools"
sys.path.insert(0, str(TOOLS))

import trim  # noqa: E402

T0 = 4e-6
TSTOP = T0 + 20e-6
BASELINE = 0.37


def time_grid(stop=TSTOP, seed=1):
    # uneven steps, as ngspice writes them
    steps = np.random.default_rng(seed).uniform(2e-9, 10e-9, 6000)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < stop]
    return np.append(time, stop)


def channel(time, offset, slope):
    """A pulse that is over by 2 us, on a linear tail that starts at the charge."""
    pulse = 0.25 * np.exp(-0.5 * ((time - T0 - 0.8e-6) / 0.1e-6) ** 2)
    tail = np.where(time >= T0, offset + slope * (time - T0 - 2e-6), 0.0)
    return BASELINE + pulse + tail


def linear_area(offset, slope):
    width = trim.TAIL_END - trim.TAIL_START
    return offset * width + slope * width ** 2 / 2


def write_wrdata(path, time, value):
    with open(path, "w") as file:
        for row in zip(time, value):
            file.write(f" {row[0]:.10e}  {row[1]:.10e} \n")
    return path


def run_command(*args):
    return subprocess.run([sys.executable, str(TOOLS / "trim.py"), *map(str, args)],
                          capture_output=True, text=True)


# linear tail, known area
@pytest.mark.parametrize("offset, slope", [
    (-2e-3, 100.0),
    (1.5e-3, -40.0),
    (0.0, 200.0),
])
def test_linear_tail_area(offset, slope):
    time = time_grid()
    area = trim.tail_area(time, channel(time, offset, slope), T0)
    assert area == pytest.approx(linear_area(offset, slope), rel=1e-6)


def test_baseline_from_window_before_charge():
    time = time_grid()
    value = channel(time, -2e-3, 100.0) + 0.05 * (time < T0 - 1.5e-6)
    area = trim.tail_area(time, value, T0)
    assert area == pytest.approx(linear_area(-2e-3, 100.0), rel=1e-6)


# zero crossing inside the range, tails of either sign, both orders
@pytest.mark.parametrize("area_low, area_high, code", [
    (3.0, -5.0, 12),
    (-5.0, 3.0, 19),
    (-3.0, 5.0, 12),
    (5.0, -3.0, 19),
    (1.0, -1.0, 16),
    (-1.0, 31.0, 1),
])
def test_choice_inside(area_low, area_high, code):
    assert trim.choose_code(area_low, area_high) == code


# zero crossing outside the range
@pytest.mark.parametrize("area_low, area_high, code", [
    (2.0, 1.0, 31),
    (-2.0, -1.0, 31),
    (1.0, 2.0, 0),
    (-1.0, -2.0, 0),
    (0.0, 4.0, 0),
    (4.0, 0.0, 31),
])
def test_choice_clamped(area_low, area_high, code):
    assert trim.choose_code(area_low, area_high) == code


def test_choice_without_effect_fails():
    with pytest.raises(ValueError, match="same tail area"):
        trim.choose_code(2.0, 2.0)
    with pytest.raises(ValueError, match="finite"):
        trim.choose_code(float("nan"), 2.0)


# end to end, records at both end codes
@pytest.mark.parametrize("low, high, code", [
    ((-3e-3, 50.0), (2e-3, -20.0), 18),
    ((2e-3, -20.0), (-3e-3, 50.0), 13),
    ((1e-3, 0.0), (3e-3, 0.0), 0),
])
def test_command(tmp_path, low, high, code):
    time = time_grid()
    low_path = write_wrdata(tmp_path / "low.txt", time, channel(time, *low))
    high_path = write_wrdata(tmp_path / "high.txt", time, channel(time, *high))

    run = run_command(low_path, high_path, "--t0", T0, "--tstop", TSTOP)
    assert run.returncode == 0, run.stderr
    figures = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert float(figures["area_low_mv_us"]) == pytest.approx(1e9 * linear_area(*low), rel=1e-5)
    assert float(figures["area_high_mv_us"]) == pytest.approx(1e9 * linear_area(*high), rel=1e-5)
    assert int(figures["code"]) == code


def test_truncated_record_fails(tmp_path):
    time = time_grid()
    keep = time < TSTOP - 3e-6
    whole = write_wrdata(tmp_path / "low.txt", time, channel(time, -3e-3, 50.0))
    short = write_wrdata(tmp_path / "high.txt", time[keep], channel(time[keep], 2e-3, -20.0))

    run = run_command(whole, short, "--t0", T0, "--tstop", TSTOP)
    assert run.returncode != 0
    assert "truncated" in run.stderr

    with pytest.raises(ValueError, match="tail window"):
        trim.tail_area(time[keep], channel(time[keep], 2e-3, -20.0), T0)


def test_missing_record_fails(tmp_path):
    time = time_grid()
    whole = write_wrdata(tmp_path / "low.txt", time, channel(time, -3e-3, 50.0))

    run = run_command(whole, tmp_path / "absent.txt", "--t0", T0, "--tstop", TSTOP)
    assert run.returncode != 0
    assert "no such file" in run.stderr


def test_record_without_baseline_fails():
    time = time_grid()
    late = time >= T0
    with pytest.raises(ValueError, match="baseline"):
        trim.tail_area(time[late], channel(time[late], 0.0, 0.0), T0)
