#!/usr/bin/env python3
"""Sequencer bench: the self-checking bench around crest_model, then the reset test, both in Icarus."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
WORK = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "sequencer"))

RUNS = [
    ("failures", "wake_sequencer_tb", ["tb/wake_sequencer_tb.sv", "rtl/wake_sequencer.sv", "rtl/crest_model.sv"]),
    ("unknown_outputs", "wake_sequencer_reset_tb", ["tb/wake_sequencer_reset_tb.sv", "rtl/wake_sequencer.sv"]),
]

# Icarus reports some unsupported constructs as "sorry" and carries on.
TROUBLE = re.compile(r"(?im)^.*\b(error|sorry|fatal)\b.*$")


def stop(message, log=None):
    if log is not None:
        sys.stderr.write(log.read_text())
    raise SystemExit(f"sequencer: {message}")


def simulate(figure, top, sources):
    image = WORK / f"{top}.vvp"
    build_log = WORK / f"{top}.iverilog.log"
    missing = [source for source in sources if not (ROOT / source).is_file()]
    if missing:
        stop(f"missing {', '.join(missing)}")

    command = ["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image)] + [str(ROOT / source) for source in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    build_log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or TROUBLE.search(build_log.read_text()) or not image.is_file():
        stop(f"{top} does not compile", build_log)

    # The testbench prints its figure after its last check, so a run that ends
    # early has none and is refused.
    run_log = WORK / f"{top}.log"
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=WORK)
    run_log.write_text(result.stdout + result.stderr)
    values = re.findall(rf"(?m)^{figure} = (\d+)$", result.stdout)
    if result.returncode != 0 or TROUBLE.search(run_log.read_text()) or len(values) != 1:
        stop(f"{top} did not run to its end", run_log)

    for line in result.stdout.splitlines():
        if not line.startswith(f"{figure} =") and "$finish called" not in line:
            print(line)
    return figure, int(values[0])


def main():
    WORK.mkdir(parents=True, exist_ok=True)
    figures = [simulate(*run) for run in RUNS]
    for name, value in figures:
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
