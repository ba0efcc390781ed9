#!/usr/bin/env python3
"""Trim search of one mismatch sample: both end codes, then the chosen code."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

from pulse import charge_time, measure  # noqa: E402
from trim import BASELINE_WINDOW, HIGHEST, LOWEST, TAIL_END, choose_code, tail_area  # noqa: E402
from wrdata import read_columns  # noqa: E402

DECK = ROOT / "benches" / "trim.sp"
STANDARD_CELLS = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
FAILURE = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                     r"failed to load|cannot open|no such (vector|command)")


def inline(path):
    # ngspice does not expand $ROOT, so the project's files are written into the deck
    text = path.read_text().replace("$ROOT", str(ROOT))
    return re.sub(r"(?m)^\.include (\S+)\s*$", lambda match: inline(Path(match[1])), text)


def simulate(code, folder):
    run = folder / f"code_{code:05b}"
    run.mkdir(exist_ok=True)
    title, body = inline(DECK).split("\n", 1)
    body, count = re.subn(r"(?m)^\.param code=\d+$", f".param code={code}", body)
    if count != 1:
        raise SystemExit(f"trim: {DECK.name} has no single '.param code=' line")
    includes = [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], STANDARD_CELLS]
    lines = "".join(f".include {path}\n" for path in includes)
    (run / "trim.sp").write_text(f"{title}\n{lines}{body}")

    with open(run / "ngspice.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "trim.sp"], cwd=run, stdout=log,
                              stderr=subprocess.STDOUT)
    failure = FAILURE.search((run / "ngspice.log").read_text())
    if done.returncode or failure:
        reason = failure[0] if failure else f"exit code {done.returncode}"
        raise SystemExit(f"trim: code {code:05b} failed ({reason}), see {run}/ngspice.log")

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
