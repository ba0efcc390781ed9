#!/usr/bin/env python3
"""Integral non-linearity of peak against charge."""

import numpy as np

from pulse import measure


def inl_percent(charge, peak):
    """Largest deviation from the least-squares line, in % of full scale.

    Full scale is the fitted output at the largest charge. Deviations of
    either sign count.
    """
    charge = np.asarray(charge, dtype=float)
    peak = np.asarray(peak, dtype=float)
    if charge.shape != peak.shape or charge.size < 3:
        raise ValueError("need three or more charge and peak pairs of equal count")
    if not (np.all(np.isfinite(charge)) and np.all(np.isfinite(peak))):
        raise ValueError("charge and peak must be finite")

    slope, offset = np.polyfit(charge, peak, 1)
    full_scale = slope * charge.max() + offset
    if not full_scale > 0:
        raise ValueError("full scale must be positive")
    deviation = peak - (slope * charge + offset)
    return 100 * float(np.max(np.abs(deviation))) / full_scale


def step_amplitudes(records, charge_time):
    """Pulse amplitude of each record of a charge staircase, the first one empty.

    The empty record is sampled where the largest pulse peaks, against the
    mean of its points before the charge.
    """
    if len(records) < 3:
        raise ValueError("need three or more records")
    full = measure(*records[-1], charge_time, polarity=1)
    time, out = records[0]
    before = time < charge_time
    if not before.any():
        raise ValueError("the empty record has no points before the charge")
    amplitudes = [float(np.interp(full.peak_time, time, out) - out[before].mean())]
    for time, out in records[1:]:
        amplitudes.append(measure(time, out, charge_time, polarity=1).amplitude)
    return amplitudes
