import importlib.util
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "post" / "short_powerdown.py"
DECK = ROOT / "benches" / "short_powerdown.sp"

spec = importlib.util.spec_from_file_location("short_powerdown_post", POST)
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)

CASES = ("precharge", "fast_reset", "settle", "active_long", "active_glitch",
         "precharge_glitch")
CHARGE_TIME = 12e-6
TAU = 125e-9
BASELINE = 0.37
AMPLITUDE = 0.25


def write_run(path, baseline=BASELINE, amplitude=AMPLITUDE, stop=CHARGE_TIME + 4e-6):
    # time, out and the charge source, as wrdata writes them with wr_singlescale
    time = np.arange(0, stop + 1e-9, 2e-9)
    x = np.clip((time - CHARGE_TIME) / TAU, 0, None)
    out = baseline + amplitude * (x / 4) ** 4 * np.exp(4 - x)
    source = np.where(time < CHARGE_TIME, 1.0, 0.0)
    with open(path, "w") as file:
        for row in zip(time, out, source):
            file.write("".join(f" {value:.10e} " for value in row) + "\n")
    return path


def write_part(folder, part, offsets=None):
    write_run(folder / "settled.txt")
    for case in post.PARTS[part]:
        baseline_mv, peak_pct = (offsets or {}).get(case, (0.0, 0.0))
        write_run(folder / f"{case}.txt", BASELINE + 1e-3 * baseline_mv,
                  AMPLITUDE * (1 + peak_pct / 100))


def run_post(folder, part):
    environment = os.environ | {"SIGNOFF_DIR": str(folder), "SIGNOFF_PART": part}
    return subprocess.run([sys.executable, str(POST)], capture_output=True, text=True,
                          env=environment)


def printed(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


@pytest.mark.parametrize("part", ["2", "2.0"])
def test_known_offsets(tmp_path, part):
    write_part(tmp_path, 2, {"active_glitch": (-2.0, 1.0), "precharge": (0.5, -3.0)})
    done = run_post(tmp_path, part)
    assert done.returncode == 0, done.stderr
    found = printed(done.stdout)
    assert found["active_glitch_baseline_mv"] == pytest.approx(2.0, rel=1e-4)
    assert found["active_glitch_peak_pct"] == pytest.approx(1.0, rel=1e-3)
    assert found["precharge_baseline_mv"] == pytest.approx(0.5, rel=1e-4)
    assert found["precharge_peak_pct"] == pytest.approx(3.0, rel=1e-3)
    assert found["baseline_mv"] == pytest.approx(2.0, rel=1e-4)
    assert found["peak_pct"] == pytest.approx(3.0, rel=1e-3)
    assert len(found) == 6


def test_settled_case_reads_zero(tmp_path):
    write_part(tmp_path, 1)
    found = post.figures(tmp_path, post.PARTS[1])
    assert found["baseline_mv"] == pytest.approx(0, abs=1e-9)
    assert found["peak_pct"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("part", ["0", "4", "1.5", "nan", "", "wake"])
def test_unknown_part_fails(tmp_path, part):
    write_part(tmp_path, 1)
    done = run_post(tmp_path, part)
    assert done.returncode != 0
    assert "part" in done.stderr


def test_missing_case_fails(tmp_path):
    write_part(tmp_path, 3)
    (tmp_path / "settle.txt").unlink()
    done = run_post(tmp_path, "3")
    assert done.returncode != 0
    assert "settle.txt" in done.stderr


def test_missing_reference_fails(tmp_path):
    write_part(tmp_path, 3)
    (tmp_path / "settled.txt").unlink()
    done = run_post(tmp_path, "3")
    assert done.returncode != 0
    assert "settled.txt" in done.stderr


def test_garbled_case_fails(tmp_path):
    write_part(tmp_path, 1)
    path = tmp_path / "active_long.txt"
    lines = path.read_text().splitlines()
    lines[100] = lines[100][:20] + " x"
    path.write_text("\n".join(lines) + "\n")
    done = run_post(tmp_path, "1")
    assert done.returncode != 0
    assert "garbled" in done.stderr


def test_truncated_case_fails(tmp_path):
    write_part(tmp_path, 1)
    write_run(tmp_path / "precharge_glitch.txt", stop=CHARGE_TIME + 1e-6)
    done = run_post(tmp_path, "1")
    assert done.returncode != 0
    assert "truncated" in done.stderr


def test_parts_hold_every_case_once():
    held = [case for cases in post.PARTS.values() for case in cases]
    assert sorted(held) == sorted(CASES)


def test_deck_parts_write_their_cases():
    # each if-block of the deck writes the files of its part, and the
    # settled reference is written once, after every part
    text = DECK.read_text()
    blocks = dict(re.findall(r"(?ms)^if part = (\d+)$(.*?)^end$", text))
    assert {int(part) for part in blocks} == set(post.PARTS)
    for part, block in blocks.items():
        written = re.findall(r"(?m)^\s*wrdata (\w+)\.txt", block)
        assert sorted(written) == sorted(post.PARTS[int(part)])
    assert re.findall(r"(?m)^wrdata (\w+)\.txt", text) == ["settled"]


def test_rows_sweep_every_part():
    own = tomllib.loads((ROOT / "signoff" / "crest.own.toml").read_text())
    rows = [row for row in own["spec"] if row["figure"].startswith("short_powerdown.")]
    assert {row["name"] for row in rows} == {"short_powerdown_baseline", "short_powerdown_peak"}
    for row in rows:
        assert row["at"] == {"part": sorted(post.PARTS)}
