#!/usr/bin/env python3
"""Trim search of one mismatch sample: both end codes, then the chosen code."""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import deck  # noqa: E402
from pulse import charge_time, measure  # noqa: E402
from trim import BASELINE_WINDOW, HIGHEST, LOWEST, TAIL_END, choose_code, tail_area  # noqa: E402
from wrdata import read_columns  # noqa: E402

DECK = ROOT / "benches" / "trim.sp"


def simulate(code, folder):
    run = folder / f"code_{code:05b}"
    run.mkdir(exist_ok=True)
    body, count = re.subn(r"(?m)^\.param code=\d+$", f".param code={code}", deck.inline(DECK))
    if count != 1:
        raise SystemExit(f"trim: {DECK.name} has no single '.param code=' line")
    deck.write(body, run / "trim.sp")
    try:
        deck.run(run / "trim.sp")
    except deck.SimulationError as error:
        raise SystemExit(f"trim: code {code:05b}: {error}") from None

    # pins and switches as intended
    record = run / "trim.txt"
    charge = charge_time(*read_columns(record, 2))
    stop = charge + TAIL_END
    vddd = float(os.environ["SIGNOFF_VDDD"])
    pins = [read_columns(record, column, stop=stop)[1] for column in range(3, 8)]
    seen = int("".join("1" if level[-1] > vddd / 2 else "0" for level in pins), 2)
    if seen != code:
        raise SystemExit(f"trim: the pins carried {seen:05b} in place of {code:05b}")
    for column, name in ((8, "precharge"), (9, "fast reset")):
        if read_columns(record, column, stop=stop)[1].max() > vddd / 2:
            raise SystemExit(f"trim: {name} asserted in the run at code {code:05b}")

    return (*read_columns(record, 1, stop=stop), charge)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])

    try:
        # end codes
        area_low = tail_area(*simulate(LOWEST, folder))
        area_high = tail_area(*simulate(HIGHEST, folder))
        code = choose_code(area_low, area_high)

        # chosen code
        time, out, charge = simulate(code, folder)
        pulse = measure(time, out, charge, polarity=1, baseline_window=BASELINE_WINDOW)
        area_trimmed = tail_area(time, out, charge)
    except ValueError as error:
        raise SystemExit(f"trim: {error}") from None

    figures = {
        "undershoot_pct": pulse.undershoot_pct,
        "code": code,
        "area_low_mv_us": 1e9 * area_low,
        "area_high_mv_us": 1e9 * area_high,
        "area_trimmed_mv_us": 1e9 * area_trimmed,
        "peak_mv": 1e3 * pulse.amplitude,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
