#!/usr/bin/env python3
"""ENC of the noise bench, with the largest contributions for the log."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tools"))

import noise  # noqa: E402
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

    # integrated contributions, as ngspice prints them in the noise2 plot
    totals = {}
    for line in (folder / "contributions.txt").read_text().splitlines():
        match = re.match(r"\s*onoise_total_(.+?)\s*=\s*(\S+)\s*$", line)
        if match:
            totals[match.group(1)] = float(match.group(2))

    # A device's parts (thermal, 1/f, gate current) repeat under its own name with
    # a suffix. The device's own total is wrong for OSDI devices in ngspice 45,
    # so a device with parts is ranked on the root sum of its parts' squares.
    def owner(name):
        for cut in range(len(name) - 1, 0, -1):
            if name[cut] == "_" and name[:cut] in totals:
                return name[:cut]
        return None

    parts = {}
    for name, value in totals.items():
        device = owner(name)
        if device is not None:
            parts[device] = parts.get(device, 0.0) + value * value
    contributions = [((parts[name] ** 0.5 if name in parts else value), name)
                     for name, value in totals.items() if owner(name) is None]
    if not contributions:
        raise SystemExit("noise: no contributions in contributions.txt")
    contributions.sort(reverse=True)
    for value, name in contributions[:SHOWN]:
        print(f"contribution {name}: {value / gain / noise.ELECTRON:.1f} e rms")

    print(f"gain_mv_fc = {pulse.amplitude * 1e3 / (CHARGE * 1e15):.6g}")
    print(f"noise_rms_uv = {1e6 * rms:.6g}")
    print(f"enc_e = {enc:.6g}")


if __name__ == "__main__":
    main()
