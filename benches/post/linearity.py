#!/usr/bin/env python3
"""INL of the linearity bench from its nine transient records."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tools"))

from linearity import inl_percent  # noqa: E402
from pulse import measure  # noqa: E402
from wrdata import read_columns  # noqa: E402

CHARGE_TIME = 1e-6
STOP = 5e-6
STEPS = 9
STEP_FC = 25.0


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    records = [read_columns(folder / f"step{step}.txt", 1, stop=STOP) for step in range(STEPS)]

    # the empty step is sampled where the full-scale pulse peaks
    full = measure(*records[-1], CHARGE_TIME, polarity=1)
    peaks = [0.0]
    for time, out in records[1:]:
        peaks.append(measure(time, out, CHARGE_TIME, polarity=1).amplitude)
    time, out = records[0]
    before = time < CHARGE_TIME
    peaks[0] = float(np.interp(full.peak_time, time, out) - out[before].mean())

    charge = STEP_FC * np.arange(STEPS)
    for value, amplitude in zip(charge, peaks):
        print(f"step {value:g} fC: {1e3 * amplitude:.4f} mV")
    print(f"inl_pct = {inl_percent(charge, peaks):.6g}")
    print(f"full_scale_mv = {1e3 * peaks[-1]:.6g}")


if __name__ == "__main__":
    main()
