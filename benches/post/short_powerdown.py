#!/usr/bin/env python3
"""Figures of the short power-down bench: each case against the settled run."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tools"))

from pulse import measure  # noqa: E402
from wrdata import read_columns  # noqa: E402

CASES = ("precharge", "fast_reset", "settle", "active_long", "active_glitch",
         "precharge_glitch")
WINDOW = 1e-6
TAIL = 2e-6


def charged_pulse(path):
    """The pulse on out at the step of the charge source."""
    time, source = read_columns(path, 2)
    stepped = np.flatnonzero(source < 0.5)
    if stepped.size == 0:
        raise SystemExit(f"short_powerdown: no charge in {path.name}")
    charge = time[stepped[0]]
    time, out = read_columns(path, 1, stop=charge + TAIL)
    return measure(time, out, charge, polarity=1, baseline_window=WINDOW)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    settled = charged_pulse(folder / "settled.txt")

    worst_baseline = 0.0
    worst_peak = 0.0
    for case in CASES:
        pulse = charged_pulse(folder / f"{case}.txt")
        baseline_mv = 1e3 * abs(pulse.baseline - settled.baseline)
        peak_pct = 100 * abs(pulse.amplitude - settled.amplitude) / settled.amplitude
        print(f"{case}_baseline_mv = {baseline_mv:.6g}")
        print(f"{case}_peak_pct = {peak_pct:.6g}")
        worst_baseline = max(worst_baseline, baseline_mv)
        worst_peak = max(worst_peak, peak_pct)

    print(f"baseline_mv = {worst_baseline:.6g}")
    print(f"peak_pct = {worst_peak:.6g}")


if __name__ == "__main__":
    main()
