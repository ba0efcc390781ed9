#!/usr/bin/env python3
"""Figures of the channel bench from its two transient records."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tools"))

from pulse import measure  # noqa: E402
from wrdata import read_columns  # noqa: E402

RELEASE = 1e-6
EARLY = RELEASE + 10e-6
SETTLED = RELEASE + 110e-6
WAKE_STOP = 131e-6
ACTIVE_STOP = 31e-6
WINDOW = 1e-6
CHARGE_FC = 100.0


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vddd = float(os.environ["SIGNOFF_VDDD"])

    time, out = read_columns(folder / "wake.txt", 1, stop=WAKE_STOP)
    # the early pulse is measured on the record before the settled charge, so
    # that the settled pulse can never be taken for its peak
    first = time < SETTLED - 2 * WINDOW
    early = measure(time[first], out[first], EARLY, polarity=1, baseline_window=WINDOW)
    settled = measure(time, out, SETTLED, polarity=1, baseline_window=WINDOW)

    # reference run from the active operating point, switches open throughout
    time, out = read_columns(folder / "active.txt", 1, stop=ACTIVE_STOP)
    for column, name in ((2, "precharge"), (3, "fast_reset")):
        _, control = read_columns(folder / "active.txt", column, stop=ACTIVE_STOP)
        if control.max() > vddd / 2:
            raise SystemExit(f"channel: {name} asserted in the reference run")
    active = measure(time, out, EARLY, polarity=1, baseline_window=WINDOW)

    baseline_active = abs(early.baseline - active.baseline)
    baseline_in_run = abs(early.baseline - settled.baseline)
    peak_active = abs(early.amplitude - active.amplitude) / active.amplitude
    peak_in_run = abs(early.amplitude - settled.amplitude) / settled.amplitude

    figures = {
        "gain_mv_fc": 1e3 * settled.amplitude / CHARGE_FC,
        "peak_mv": 1e3 * settled.amplitude,
        "peaking_ns": 1e9 * settled.peaking_time,
        "undershoot_pct": settled.undershoot_pct,
        "baseline_mv": 1e3 * settled.baseline,
        "wake_baseline_mv": 1e3 * max(baseline_active, baseline_in_run),
        "wake_baseline_active_mv": 1e3 * baseline_active,
        "wake_baseline_in_run_mv": 1e3 * baseline_in_run,
        "wake_peak_pct": 100 * max(peak_active, peak_in_run),
        "wake_peak_active_pct": 100 * peak_active,
        "wake_peak_in_run_pct": 100 * peak_in_run,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
