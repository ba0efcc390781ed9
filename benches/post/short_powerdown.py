#!/usr/bin/env python3
"""Figures of the short power-down bench: each case against the settled run."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tools"))

from pulse import charge_time, measure  # noqa: E402
from wrdata import read_columns  # noqa: E402

CASES = ("precharge", "fast_reset", "settle", "active_long", "active_glitch",
         "precharge_glitch")
WINDOW = 1e-6
TAIL = 2e-6


def charged_pulse(path):
    """The pulse on out at the step of the charge source."""
    charge = charge_time(*read_columns(path, 2))
    time, out = read_columns(path, 1, stop=charge + TAIL)
    return measure(time, out, charge, polarity=1, baseline_window=WINDOW)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        settled = charged_pulse(folder / "settled.txt")
        pulses = {case: charged_pulse(folder / f"{case}.txt") for case in CASES}
    except ValueError as error:
        raise SystemExit(f"short_powerdown: {error}") from None

    worst_baseline = 0.0
    worst_peak = 0.0
    for case, pulse in pulses.items():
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
