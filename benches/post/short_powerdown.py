#!/usr/bin/env python3
"""Figures of the short power-down bench: each case against the settled run."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tools"))

from pulse import charge_time, measure  # noqa: E402
from wrdata import read_columns  # noqa: E402

# the cases that each part of the deck runs, by its parameter part
PARTS = {
    1: ("active_long", "precharge_glitch"),
    2: ("active_glitch", "precharge"),
    3: ("fast_reset", "settle"),
}
WINDOW = 1e-6
TAIL = 2e-6


def charged_pulse(path):
    """The pulse on out at the step of the charge source."""
    charge = charge_time(*read_columns(path, 2))
    time, out = read_columns(path, 1, stop=charge + TAIL)
    return measure(time, out, charge, polarity=1, baseline_window=WINDOW)


def figures(folder, cases):
    """{name: value} for each case against settled.txt, and the worst of them."""
    settled = charged_pulse(folder / "settled.txt")
    found = {}
    for case in cases:
        pulse = charged_pulse(folder / f"{case}.txt")
        found[f"{case}_baseline_mv"] = 1e3 * abs(pulse.baseline - settled.baseline)
        found[f"{case}_peak_pct"] = 100 * abs(pulse.amplitude - settled.amplitude) / settled.amplitude
    found["baseline_mv"] = max(found[f"{case}_baseline_mv"] for case in cases)
    found["peak_pct"] = max(found[f"{case}_peak_pct"] for case in cases)
    return found


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    part = os.environ.get("SIGNOFF_PART", "")
    try:
        cases = PARTS[float(part)]
    except (ValueError, KeyError):
        raise SystemExit(f"short_powerdown: part {part!r} is none of {sorted(PARTS)}") from None
    try:
        found = figures(folder, cases)
    except ValueError as error:
        raise SystemExit(f"short_powerdown: {error}") from None

    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
