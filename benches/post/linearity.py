#!/usr/bin/env python3
"""INL of the linearity bench from its nine transient records."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tools"))

from linearity import inl_percent, step_amplitudes  # noqa: E402
from wrdata import read_columns  # noqa: E402

CHARGE_TIME = 1e-6
STOP = 5e-6
STEPS = 9
STEP_FC = 25.0


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    records = [read_columns(folder / f"step{step}.txt", 1, stop=STOP) for step in range(STEPS)]

    peaks = step_amplitudes(records, CHARGE_TIME)

    charge = STEP_FC * np.arange(STEPS)
    for value, amplitude in zip(charge, peaks):
        print(f"step {value:g} fC: {1e3 * amplitude:.4f} mV")
    print(f"inl_pct = {inl_percent(charge, peaks):.6g}")
    print(f"full_scale_mv = {1e3 * peaks[-1]:.6g}")


if __name__ == "__main__":
    main()
