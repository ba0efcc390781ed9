#!/usr/bin/env python3
"""Baseline, peak, peaking time and undershoot of a shaped pulse."""

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from wrdata import read_columns


@dataclass
class Pulse:
    baseline: float
    peak: float
    amplitude: float
    polarity: int
    peak_time: float
    peaking_time: float
    tail: float
    undershoot_pct: float


def measure(time, value, t0, polarity=None, baseline_window=None,
            tail_start=2.5, tail_end=None):
    """Measure the pulse that starts at t0.

    The baseline is the mean of the points before t0, over the last
    baseline_window seconds if one is given. The polarity is the sign of the
    largest excursion after t0 unless it is given. The tail is the largest
    deviation from the baseline, of either sign, from tail_start peaking times
    after the peak to tail_end (or the end), as a fraction of the amplitude,
    positive in the pulse's own direction. undershoot_pct is its magnitude.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)

    before = time < t0
    if baseline_window is not None:
        before &= time >= t0 - baseline_window
    if not before.any():
        raise ValueError("no points before t0 for the baseline")
    baseline = value[before].mean()

    after = np.flatnonzero(time >= t0)
    if after.size < 3:
        raise ValueError("no pulse after t0")
    deviation = value - baseline
    if polarity is None:
        largest = after[np.argmax(np.abs(deviation[after]))]
        polarity = 1 if deviation[largest] >= 0 else -1
    elif polarity not in (1, -1):
        raise ValueError("polarity must be 1 or -1")

    top = after[np.argmax(polarity * deviation[after])]
    peak_time, amplitude = _vertex(time, polarity * deviation, top)
    if amplitude <= 0:
        raise ValueError("no excursion of the given polarity after t0")
    peaking_time = peak_time - t0

    window = time >= peak_time + tail_start * peaking_time
    if tail_end is not None:
        window &= time <= tail_end
    if not window.any():
        raise ValueError("tail window holds no points, the record is too short")
    tail_values = deviation[window]
    worst = tail_values[np.argmax(np.abs(tail_values))]
    tail = polarity * worst / amplitude

    return Pulse(baseline=baseline, peak=baseline + polarity * amplitude,
                 amplitude=amplitude, polarity=polarity, peak_time=peak_time,
                 peaking_time=peaking_time, tail=tail,
                 undershoot_pct=100 * abs(tail))


def charge_time(time, source, level=0.5):
    """First time at which the charge source has stepped below level."""
    stepped = np.flatnonzero(np.asarray(source, dtype=float) < level)
    if stepped.size == 0:
        raise ValueError("the charge source never steps")
    return float(np.asarray(time, dtype=float)[stepped[0]])


def _vertex(x, y, index):
    """Refine a sampled maximum with a parabola through its neighbours."""
    if index == 0 or index == len(x) - 1:
        return x[index], y[index]
    a = x[index - 1] - x[index]
    b = x[index + 1] - x[index]
    ya = y[index - 1] - y[index]
    yb = y[index + 1] - y[index]
    if a == 0 or b == 0:
        return x[index], y[index]
    curvature = (ya * b - yb * a) / (a * b * (a - b))
    slope = (a * a * yb - b * b * ya) / (a * b * (a - b))
    if curvature >= 0:
        return x[index], y[index]
    offset = min(max(-slope / (2 * curvature), a), b)
    return x[index] + offset, y[index] + slope * offset + curvature * offset ** 2


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", help="ngspice wrdata file, time and value columns")
    parser.add_argument("--t0", type=float, required=True, help="charge time (s)")
    parser.add_argument("--tstop", type=float, required=True,
                        help="stop time of the run (s), a shorter record fails")
    parser.add_argument("--column", type=int, default=1, help="value column")
    parser.add_argument("--polarity", type=int, choices=(1, -1))
    parser.add_argument("--baseline-window", type=float, help="seconds before t0")
    parser.add_argument("--tail-start", type=float, default=2.5,
                        help="tail window start after the peak, in peaking times")
    parser.add_argument("--tail-end", type=float, help="tail window end (s)")
    parser.add_argument("--name", default="", help="prefix of the printed names")
    args = parser.parse_args(argv)

    try:
        time, value = read_columns(args.file, args.column, stop=args.tstop)
        pulse = measure(time, value, args.t0, args.polarity, args.baseline_window,
                        args.tail_start, args.tail_end)
    except ValueError as error:
        print(f"pulse: {error}", file=sys.stderr)
        return 1

    prefix = f"{args.name}_" if args.name else ""
    print(f"{prefix}baseline_mv = {1e3 * pulse.baseline:.6g}")
    print(f"{prefix}peak_mv = {1e3 * pulse.peak:.6g}")
    print(f"{prefix}amplitude_mv = {1e3 * pulse.amplitude:.6g}")
    print(f"{prefix}polarity = {pulse.polarity}")
    print(f"{prefix}peaking_time_ns = {1e9 * pulse.peaking_time:.6g}")
    print(f"{prefix}undershoot_pct = {pulse.undershoot_pct:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
