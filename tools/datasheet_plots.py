#!/usr/bin/env python3
"""Draw the datasheet's plots from the records of a signoff run and the ENC sweep."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))

from linearity import inl_percent, step_amplitudes  # noqa: E402
from pulse import measure  # noqa: E402
from wrdata import read_columns  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red"}

# channel bench timing
RELEASE = 1e-6
EARLY_CHARGE = 11e-6
SETTLED_CHARGE = 111e-6
WAKE_STOP = 131e-6

# linearity bench timing
STEP_CHARGE_TIME = 1e-6
STEP_STOP = 5e-6
STEPS = 9
STEP_FC = 25.0

LARGEST_PNG = 300_000


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)
    if path.stat().st_size > LARGEST_PNG:
        raise ValueError(f"{path}: {path.stat().st_size} bytes, more than {LARGEST_PNG}")


def pulse_corners(run, path, label):
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    for corner in CORNERS:
        time, out = read_columns(run / "spec/channel" / corner / "wake.txt", 1, stop=WAKE_STOP)
        pulse = measure(time, out, SETTLED_CHARGE, polarity=1, baseline_window=1e-6)
        shown = (time > SETTLED_CHARGE - 0.5e-6) & (time < SETTLED_CHARGE + 4e-6)
        axes.plot(1e6 * (time[shown] - SETTLED_CHARGE), 1e3 * (out[shown] - pulse.baseline),
                  color=COLOURS[corner],
                  label=f"{corner}: {1e3 * pulse.amplitude:.0f} mV, {1e9 * pulse.peaking_time:.0f} ns")
    axes.axhline(0, color="grey", linewidth=0.5)
    axes.set_xlabel("time after the charge (us)")
    axes.set_ylabel("out above baseline (mV)")
    axes.set_title(f"100 fC, 10 pF detector ({label})", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    save(figure, path)


def linearity(run, path, label):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.6), sharex=True,
                                          gridspec_kw={"height_ratios": [2, 1]})
    charge = STEP_FC * np.arange(STEPS)
    for corner in CORNERS:
        folder = run / "spec/linearity" / corner
        records = [read_columns(folder / f"step{step}.txt", 1, stop=STEP_STOP) for step in range(STEPS)]
        peaks = np.array(step_amplitudes(records, STEP_CHARGE_TIME))
        slope, offset = np.polyfit(charge, peaks, 1)
        full_scale = slope * charge.max() + offset
        residual = 100 * (peaks - (slope * charge + offset)) / full_scale
        inl = inl_percent(charge, peaks)
        upper.plot(charge, 1e3 * peaks, "o-", color=COLOURS[corner], markersize=3,
                   label=f"{corner}: {1e3 * slope:.3f} mV/fC")
        lower.plot(charge, residual, "o-", color=COLOURS[corner], markersize=3,
                   label=f"{corner}: INL {inl:.2f}%")
    upper.set_ylabel("peak (mV)")
    upper.set_title(f"Peak against charge ({label})", fontsize=9)
    upper.legend(fontsize=8)
    lower.axhline(0, color="grey", linewidth=0.5)
    lower.set_xlabel("charge (fC)")
    lower.set_ylabel("deviation (% FS)")
    lower.legend(fontsize=7, ncol=3)
    for axes in (upper, lower):
        axes.grid(alpha=0.3)
    save(figure, path)


def read_sweep(path):
    """ENC sweep as {corner: ([cdet_pf], [enc_e])}, from the sweep's CSV."""
    with open(path, newline="") as handle:
        lines = [line for line in handle if not line.startswith("#")]
    reader = csv.DictReader(lines)
    columns = ["cdet_pf"] + [f"enc_{corner}_e" for corner in CORNERS]
    if not reader.fieldnames or not set(columns) <= set(reader.fieldnames):
        raise ValueError(f"{path}: needs the columns {', '.join(columns)}")
    sweep = {corner: ([], []) for corner in CORNERS}
    for number, record in enumerate(reader, start=2):
        try:
            cdet = float(record["cdet_pf"])
            for corner in CORNERS:
                sweep[corner][1].append(float(record[f"enc_{corner}_e"]))
                sweep[corner][0].append(cdet)
        except (TypeError, ValueError):
            raise ValueError(f"{path}:{number}: garbled line") from None
    if not sweep["tt"][0]:
        raise ValueError(f"{path}: no points")
    return sweep


def enc_against_cdet(sweep_path, noise_csv, path, label):
    sweep = read_sweep(sweep_path)
    measured = {}
    if noise_csv is not None:
        with open(noise_csv, newline="") as handle:
            for record in csv.DictReader(handle):
                if record["row"] == "enc" and record["where"] in CORNERS:
                    measured[record["where"]] = float(record["value"])
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    for corner in CORNERS:
        cdet, enc = sweep[corner]
        axes.plot(cdet, enc, "o-", color=COLOURS[corner], markersize=3, label=f"{corner} (model)")
        if corner in measured:
            axes.plot([10], [measured[corner]], "s", color=COLOURS[corner], markerfacecolor="none",
                      label=f"{corner} .noise, extracted core")
    axes.axhline(350, color="grey", linestyle="--", linewidth=0.8, label="limit at 10 pF")
    axes.set_xlabel("detector capacitance (pF)")
    axes.set_ylabel("ENC (e rms)")
    axes.set_title(f"ENC with 1 nA leakage ({label})", fontsize=9)
    axes.legend(fontsize=7, ncol=2)
    axes.grid(alpha=0.3)
    save(figure, path)


def wake_timing(run, path, label):
    record = run / "spec/channel/tt/wake.txt"
    time, out = read_columns(record, 1, stop=WAKE_STOP)
    signals = [("pd", 2), ("precharge", 3), ("fast_reset", 4), ("ready", 5)]
    shown = time < EARLY_CHARGE + 3e-6
    pulse = measure(time, out, SETTLED_CHARGE, polarity=1, baseline_window=1e-6)

    figure, (upper, middle, lower) = plt.subplots(3, 1, figsize=(6.4, 5.6), sharex=True,
                                                  gridspec_kw={"height_ratios": [1, 1.3, 1.3]})
    ticks = []
    for offset, (name, column) in enumerate(signals):
        _, level = read_columns(record, column, stop=WAKE_STOP)
        swing = level.max() if level.max() > 0 else 1.0
        upper.plot(1e6 * time[shown], level[shown] / swing * 0.8 - 1.2 * offset, color="black")
        ticks.append(-1.2 * offset + 0.4)
    upper.set_yticks(ticks, [name for name, _ in signals], fontsize=8)
    upper.set_title(f"Wake-up at tt ({label})", fontsize=9)
    middle.plot(1e6 * time[shown], out[shown], color="black")
    middle.set_ylabel("out (V)")
    lower.plot(1e6 * time[shown], 1e3 * (out[shown] - pulse.baseline), color="black")
    lower.axhspan(-5, 5, color="tab:green", alpha=0.2, label="within 5 mV of settled")
    lower.set_ylim(-20, 20)
    lower.set_xlim(0, 1e6 * (EARLY_CHARGE + 3e-6))
    lower.set_xlabel("time (us)")
    lower.set_ylabel("from settled (mV)")
    lower.legend(fontsize=8, loc="lower right")
    for axes in (upper, middle, lower):
        axes.grid(alpha=0.3)
    save(figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="output folder of a whole signoff run of signoff/crest.toml")
    parser.add_argument("sweep", type=Path, help="CSV of the model's ENC sweep")
    parser.add_argument("folder", type=Path, help="where the PNG files go")
    parser.add_argument("--label", required=True, help="words naming the run, for the titles")
    parser.add_argument("--sweep-label", required=True, help="words naming the sweep's run")
    args = parser.parse_args(argv)

    pulse_corners(args.run, args.folder / "pulse_corners.png", args.label)
    linearity(args.run, args.folder / "linearity.png", args.label)
    enc_against_cdet(args.sweep, args.run / "spec/values.csv", args.folder / "enc_cdet.png",
                     args.sweep_label)
    wake_timing(args.run, args.folder / "wake_timing.png", args.label)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"datasheet_plots: {error}")
