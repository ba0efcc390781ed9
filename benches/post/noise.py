#!/usr/bin/env python3
"""ENC of the noise bench, with the largest contributions and the groups for the log."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tools"))

import noise  # noqa: E402
import noise_groups  # noqa: E402
from pulse import measure  # noqa: E402
from wrdata import read_columns  # noqa: E402

CHARGE = 100e-15
CHARGE_TIME = 1e-6
STOP = 5e-6
FSTOP = 100e6
SHOWN = 12


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    pulse = measure(*read_columns(folder / "pulse.txt", 1, stop=STOP), CHARGE_TIME, polarity=1)
    gain = pulse.amplitude / CHARGE
    rms, enc = noise.measure(folder / "spectrum.txt", FSTOP, gain)
    electrons = gain * noise.ELECTRON

    devices = noise_groups.contributions((folder / "contributions.txt").read_text())
    for name, value in sorted(devices.items(), key=lambda item: -item[1])[:SHOWN]:
        print(f"contribution {name}: {value / electrons:.1f} e rms")

    # csa_core may be the extracted netlist, whose devices carry extraction numbers
    mapping = noise_groups.csa_map((ROOT / "spice/csa_core.spice").read_text(),
                                   (folder / "cells.spice").read_text())
    groups = noise_groups.group_totals(devices, mapping)
    for group, value in sorted(groups.items(), key=lambda item: -item[1]):
        print(f"group {group}: {value / electrons:.1f} e rms")

    print(f"gain_mv_fc = {pulse.amplitude * 1e3 / (CHARGE * 1e15):.6g}")
    print(f"noise_rms_uv = {1e6 * rms:.6g}")
    print(f"enc_e = {enc:.6g}")


if __name__ == "__main__":
    try:
        main()
    except noise_groups.GroupError as error:
        raise SystemExit(f"noise: {error}")
