#!/usr/bin/env python3
"""Rms output noise and ENC from an ngspice .noise output spectrum."""

import argparse
import sys

import numpy as np

from wrdata import read_columns

ELECTRON = 1.602176634e-19


def integrate(frequency, density):
    """Integrate a density in V/rtHz to its rms over the given band.

    The trapezoid rule runs on a logarithmic frequency axis, where a shaped
    spectrum falls off at both ends, so a sweep of 10 points a decade is
    already accurate to well under 0.1%.
    """
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    return float(np.sqrt(np.trapezoid(power * frequency, np.log(frequency))))


def enc_electrons(rms, gain):
    """ENC in electrons from the rms output noise (V) and the gain (V/C)."""
    if not gain > 0:
        raise ValueError("gain must be positive, in volts at the peak per coulomb")
    return rms / gain / ELECTRON


def measure(path, fstop, gain, column=1):
    frequency, density = read_columns(path, column, stop=fstop)
    if frequency[0] <= 0 or np.any(density < 0):
        raise ValueError(f"{path}: not a noise spectrum")
    rms = integrate(frequency, density)
    return rms, enc_electrons(rms, gain)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", help="ngspice wrdata file of onoise_spectrum")
    parser.add_argument("--fstop", type=float, required=True,
                        help="stop frequency of the sweep (Hz), a shorter record fails")
    parser.add_argument("--gain", type=float, required=True,
                        help="output peak per input charge (V/C)")
    parser.add_argument("--column", type=int, default=1, help="density column")
    parser.add_argument("--name", default="", help="prefix of the printed names")
    args = parser.parse_args(argv)

    try:
        rms, enc = measure(args.file, args.fstop, args.gain, args.column)
    except ValueError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1

    prefix = f"{args.name}_" if args.name else ""
    print(f"{prefix}noise_rms_uv = {1e6 * rms:.6g}")
    print(f"{prefix}enc_e = {enc:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
