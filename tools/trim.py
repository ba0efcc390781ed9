#!/usr/bin/env python3
"""Pole-zero trim code from the tail areas of the two end codes."""

import argparse
import math
import sys

import numpy as np

from wrdata import read_columns

LOWEST = 0
HIGHEST = 31
TAIL_START = 2e-6
TAIL_END = 20e-6
BASELINE_WINDOW = 1e-6


def tail_area(time, value, t0, start=TAIL_START, end=TAIL_END,
              baseline_window=BASELINE_WINDOW):
    """Area (V s) of the deviation from the baseline from t0 + start to t0 + end.

    The baseline is the mean of the points in the baseline_window before t0.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)

    before = (time < t0) & (time >= t0 - baseline_window)
    if not before.any():
        raise ValueError("no points before t0 for the baseline")
    baseline = value[before].mean()

    first, last = t0 + start, t0 + end
    if time[0] > first or time[-1] < last * (1 - 1e-9):
        raise ValueError(f"record from {time[0]:g} to {time[-1]:g} s does not hold "
                         f"the tail window {first:g} to {last:g} s")
    inside = (time > first) & (time < last)
    window = np.concatenate(([first], time[inside], [last]))
    deviation = np.interp(window, time, value) - baseline
    return float(np.sum((deviation[1:] + deviation[:-1]) * np.diff(window)) / 2)


def choose_code(area_low, area_high, low=LOWEST, high=HIGHEST):
    """Code of zero tail area, interpolated between the end codes, rounded and clamped."""
    if not all(map(math.isfinite, (area_low, area_high))):
        raise ValueError("tail area is not a finite number")
    if area_low == area_high:
        raise ValueError("both end codes give the same tail area, the trim has no effect")
    crossing = low + (high - low) * area_low / (area_low - area_high)
    return min(max(math.floor(crossing + 0.5), low), high)


def record_area(path, t0, stop, column=1):
    time, value = read_columns(path, column, stop=stop)
    return tail_area(time, value, t0)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("low", help="wrdata record at the lowest code")
    parser.add_argument("high", help="wrdata record at the highest code")
    parser.add_argument("--t0", type=float, required=True, help="charge time (s)")
    parser.add_argument("--tstop", type=float, required=True,
                        help="stop time of the runs (s), a shorter record fails")
    parser.add_argument("--column", type=int, default=1, help="value column")
    args = parser.parse_args(argv)

    try:
        area_low = record_area(args.low, args.t0, args.tstop, args.column)
        area_high = record_area(args.high, args.t0, args.tstop, args.column)
        code = choose_code(area_low, area_high)
    except ValueError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    print(f"area_low_mv_us = {1e9 * area_low:.6g}")
    print(f"area_high_mv_us = {1e9 * area_high:.6g}")
    print(f"code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
