#!/usr/bin/env python3
"""Noise floor of the channel from the study runs, written as reStructuredText tables."""

import argparse
import datetime
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

from noise import ELECTRON, integrate  # noqa: E402
from wrdata import read_columns  # noqa: E402

BOLTZMANN = 1.380649e-23
CINJ = 100e-15
DETECTOR = 10e-12
LEAKAGE = 1e-9
FSTOP = 100e6
HEADROOM_MIN = 0.200
SHIFTS = (0.15, 0.20)
NOISE_CORNERS = ("tt", "ss_cold", "ff_hot")
LEVEL_CORNERS = ("ss_cold", "ff_hot", "ff_hot_low_supply")
TEMPERATURES = {"tt": 27.0, "ss_cold": -20.0, "ff_hot": 85.0, "ff_hot_low_supply": 85.0}
SUPPLIES = {"tt": 1.2, "ss_cold": 1.08, "ff_hot": 1.32, "ff_hot_low_supply": 1.08}

# device groups of the noise run, first match wins
GROUPS = (
    ("input PMOS", r"xcsa\.xin\."),
    ("Rf, four sections", r"xcsa\.xrf\d"),
    ("Rpz copies and trim segments", r"xcsa\.x(rpz|seg|on|onb|off)\d"),
    ("CSA sink and foot switch", r"xcsa\.x(sink|fsink)\."),
    ("sink gate filter and reference", r"xcsa\.x(vbn_|bn1|bp1|fb1|ref|refsw)"),
    ("cascode and its gate filter", r"xcsa\.x(cas|vcn_|bn2|bp2|fb2)"),
    ("CSA mirror branch", r"xcsa\.x(mirror|load|msink|fmid)\."),
    ("CSA output stage and compensation", r"xcsa\."),
    ("first shaper amplifier", r"xbiquad1\.xamp1\."),
    ("second shaper amplifier", r"xbiquad2\.xamp2\."),
    ("shaper resistors", r"xbiquad\d\.xnet\d\."),
    ("vref2 divider and join", r"xshaper\."),
    ("bias block (vref1 replica and filter, vbl)", r"xdut\.xbias\."),
    ("leakage shot noise", r"^dleak$"),
)


class FloorError(ValueError):
    pass


def read_figures(path):
    """Figures printed as name = number in an ngspice log."""
    path = Path(path)
    if not path.is_file():
        raise FloorError(f"{path}: no such file")
    figures = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                pass
    return figures


def need(figures, name, path):
    if name not in figures:
        raise FloorError(f"{path}: no figure {name}")
    return figures[name]


def read_contributions(path):
    """Integrated output noise per device, the root sum of the squares of its parts.

    A device's own total is wrong for OSDI devices in ngspice 45, so only its
    parts count. Every part name appears once with a value, except the PSP
    flicker part, which is listed twice with one of the two at zero.
    """
    path = Path(path)
    if not path.is_file():
        raise FloorError(f"{path}: no such file")
    totals = {}
    for line in path.read_text().splitlines():
        match = re.match(r"\s*onoise_total_(.+?)\s*=\s*(\S+)\s*$", line)
        if match:
            name, value = match[1], float(match[2])
            totals[name] = max(value, totals.get(name, 0.0))
    if not totals:
        raise FloorError(f"{path}: no contributions")

    def owner(name):
        for cut in range(len(name) - 1, 0, -1):
            if name[cut] == "_" and name[:cut] in totals:
                return name[:cut]
        return None

    squares = {}
    for name, value in totals.items():
        device = owner(name)
        if device is not None:
            squares.setdefault(device, {})[name[len(device) + 1:]] = value
    devices = {}
    for name, value in totals.items():
        if owner(name) is None:
            parts = squares.get(name)
            devices[name] = parts if parts else {"": value}
    return devices


def group_contributions(devices, scale):
    """ENC per group (e rms), from device parts in V rms and the V per electron scale."""
    groups = {name: 0.0 for name, _ in GROUPS}
    groups["other"] = 0.0
    for device, parts in devices.items():
        power = sum(value * value for value in parts.values())
        short = device[2:] if device.startswith("n.") else device
        for name, pattern in GROUPS:
            if re.search(pattern, short):
                groups[name] += power
                break
        else:
            groups["other"] += power
    return {name: (power ** 0.5) / scale for name, power in groups.items()}


def read_sizes(folder):
    path = Path(folder) / "sizes.txt"
    if not path.is_file():
        raise FloorError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    header = lines[0].split()
    sizes = []
    for line in lines[1:]:
        fields = line.split()
        if len(fields) != len(header):
            raise FloorError(f"{path}: garbled line {line!r}")
        row = dict(zip(header, (float(field) for field in fields)))
        if abs(row["id_ua"] - 800) > 5:
            raise FloorError(f"{path}: size {row['index']:.0f} not at 800 uA")
        frequency, density = read_columns(Path(folder) / f"device_{int(row['index'])}", 1, stop=FSTOP)
        row["spectrum"] = (frequency, density)
        sizes.append(row)
    if not sizes:
        raise FloorError(f"{path}: no sizes")
    return sizes


class Channel:
    """Charge transfer of the channel at one corner, from the floor_channel run."""

    def __init__(self, folder, corner):
        folder = Path(folder)
        figures = read_figures(folder / "run.log")
        self.gain = need(figures, "gain_mv_fc", folder / "run.log") * 1e12
        self.cf = need(figures, "cf_pf", folder / "run.log") * 1e-12
        self.frequency, output = read_columns(folder / "spectra.txt", 1, stop=FSTOP)
        _, referred = read_columns(folder / "spectra.txt", 2, stop=FSTOP)
        # output volts per coulomb at the input, at each frequency
        self.transfer = output / referred / CINJ
        self.temperature = TEMPERATURES[corner] + 273.15

    def electrons(self, density):
        return integrate(self.frequency, density) / self.gain / ELECTRON

    def series(self, frequency, density, capacitance):
        """ENC of a voltage density in series with the input gate."""
        resampled = np.exp(np.interp(np.log(self.frequency), np.log(frequency), np.log(density)))
        return self.electrons(resampled * capacitance * self.transfer)

    def parallel(self, current_density):
        """ENC of a white current density into in."""
        return self.electrons(current_density * self.transfer / (2 * np.pi * self.frequency))


def device_enc(channel, size):
    """Flicker, thermal and gate shot ENC of one input device size in the channel."""
    capacitance = DETECTOR + CINJ + channel.cf + size["cgg_pf"] * 1e-12
    frequency, density = size["spectrum"]
    total = channel.series(frequency, density, capacitance)
    white = channel.series(frequency, np.full_like(density, size["en_10m"]), capacitance)
    flicker = max(total * total - white * white, 0.0) ** 0.5
    gate = channel.parallel(np.sqrt(2 * 1.602176634e-19 * size["ig_na"] * 1e-9))
    return {"flicker": flicker, "thermal": white, "gate": gate,
            "device": (total * total + gate * gate) ** 0.5}


def rss(*values):
    return float(np.sqrt(sum(value * value for value in values)))


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        if len(row) != len(header):
            raise FloorError(f"table row {row[0]!r} has {len(row)} cells for {len(header)} columns")
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return "\n".join(lines) + "\n"


def revision():
    try:
        return subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="folder of the study runs (make noise-floor)")
    parser.add_argument("--rst", required=True, help="tables to write")
    args = parser.parse_args(argv)
    runs = Path(args.runs)

    def run_folder(kind, bench, corner):
        return runs / f"{kind}_{corner}" / "spec" / bench / corner

    try:
        sizes = {corner: read_sizes(run_folder("device", "floor_device", corner))
                 for corner in NOISE_CORNERS + ("ff_hot_low_supply",)}
        channels = {corner: Channel(run_folder("channel", "floor_channel", corner), corner)
                    for corner in NOISE_CORNERS}
        levels = {corner: read_figures(run_folder("levels", "floor_levels", corner) / "run.log")
                  for corner in NOISE_CORNERS + ("ff_hot_low_supply",)}
        noise_runs = {}
        for corner in NOISE_CORNERS:
            folder = run_folder("noise", "noise", corner)
            figures = read_figures(folder / "post.log")
            gain = need(figures, "gain_mv_fc", folder / "post.log") * 1e12
            noise_runs[corner] = {
                "enc": need(figures, "enc_e", folder / "post.log"),
                "devices": read_contributions(folder / "contributions.txt"),
                "scale": gain * ELECTRON,
            }
        headroom = []
        for folder in sorted((runs / "csa_ff_hot" / "spec" / "csa").glob("ff_hot*")):
            headroom.append(need(read_figures(folder / "run.log"), "headroom_mv", folder / "run.log"))
        if len(headroom) != 2:
            raise FloorError(f"{runs}/csa_ff_hot: expected the 2 and 20 pF runs, found {len(headroom)}")
    except (FloorError, ValueError) as error:
        print(f"floor: {error}", file=sys.stderr)
        return 1

    # sizes are matched across corners by their index
    def at(corner, index):
        for size in sizes[corner]:
            if size["index"] == index:
                return size
        raise FloorError(f"size {index} missing at {corner}")

    # headroom relation at ff_hot: the output follows in, so each mV of VSG
    # below the landed device's costs a mV of headroom
    landed = at("ff_hot", 0)
    worst_headroom = min(headroom)
    vsg_min = landed["vsg_v"] - (worst_headroom / 1e3 - HEADROOM_MIN)

    estimates = {}
    for corner in NOISE_CORNERS:
        for size in sizes[corner]:
            estimates[(corner, size["index"])] = device_enc(channels[corner], size)

    def best(vsg_floor):
        allowed = [size for size in sizes["ff_hot"] if size["vsg_v"] >= vsg_floor]
        return min(allowed, key=lambda size: estimates[("ff_hot", size["index"])]["device"])

    choices = {"landed": landed, "headroom": best(vsg_min)}
    for shift in SHIFTS:
        choices[shift] = best(vsg_min - shift)

    # With a shift, in and vref1 rise by the VSG that a size saves against the
    # landed device. The sizes that keep vref1 under the first amplifier's
    # common-mode limit at every level corner show what the shift can gain.
    def first_margin(size, corner):
        figures = levels[corner]
        saved = at(corner, 0)["vsg_v"] - at(corner, size["index"])["vsg_v"]
        return figures["first_cm_limit_v"] - (figures["vref1_v"] + saved)

    fitting = [size for size in sizes["ff_hot"]
               if size["vsg_v"] >= vsg_min - max(SHIFTS)
               and all(first_margin(size, corner) >= 0 for corner in LEVEL_CORNERS)]
    if fitting:
        choices["limited"] = min(fitting, key=lambda size: estimates[("ff_hot", size["index"])]["device"])

    out = []
    out.append(f"Generated by studies/noise_floor.py (``make noise-floor``) at revision ``{revision()}``, "
               f"{datetime.date.today().isoformat()}. Every run is ``signoff sim studies/floor.toml BENCH "
               f"--corner CORNER --schematic`` or ``signoff sim signoff/crest.toml noise --corner CORNER "
               f"--schematic``. The headroom relation uses ``signoff sim signoff/crest.toml csa --corner "
               f"ff_hot`` on the extracted core, whose worst headroom is {worst_headroom:.0f} mV. Sizes whose "
               f"VSG at ff_hot is {1e3 * vsg_min:.0f} mV or more keep the CSA output 200 mV below vdda at "
               f"200 fC.\n")

    # measured contributions
    rows = []
    grouped = {corner: group_contributions(noise_runs[corner]["devices"], noise_runs[corner]["scale"])
               for corner in NOISE_CORNERS}
    names = [name for name, _ in GROUPS] + ["other"]
    for name in names:
        rows.append([name] + [f"{grouped[corner][name]:.0f}" for corner in NOISE_CORNERS])
    rows.append(["ENC of the ``noise`` bench"] + [f"{noise_runs[corner]['enc']:.0f}" for corner in NOISE_CORNERS])
    out.append("Measured contributions\n~~~~~~~~~~~~~~~~~~~~~~\n")
    out.append("Root sum of squares of every device part per group, in electrons rms, from the "
               "``noise`` bench on the schematic.\n")
    out.append(table(["Group", "tt", "ss_cold", "ff_hot"], rows))

    # input device sizes
    def size_name(size):
        return f"{size['w_um']:.0f}/{size['l_um']:g}"

    listed = []
    for key in ("landed", "headroom", 0.15, 0.20, "limited"):
        if key in choices and choices[key]["index"] not in [size["index"] for size in listed]:
            listed.append(choices[key])
    rows = []
    for size in listed:
        index = size["index"]
        for corner in ("tt", "ff_hot"):
            device = at(corner, index)
            flicker_10k = max(device["en_10k"] ** 2 - device["en_10m"] ** 2, 0) ** 0.5
            flicker_100k = max(device["en_100k"] ** 2 - device["en_10m"] ** 2, 0) ** 0.5
            enc = estimates[(corner, index)]
            rows.append([size_name(size), corner, f"{1e3 * device['vsg_v']:.0f}",
                         f"{1e9 * device['en_10m']:.2f}", f"{1e9 * flicker_10k:.1f}",
                         f"{1e9 * flicker_100k:.2f}", f"{device['ig_na']:.2f}", f"{device['cgg_pf']:.2f}",
                         f"{enc['flicker']:.0f}", f"{enc['thermal']:.0f}", f"{enc['gate']:.0f}",
                         f"{enc['device']:.0f}"])
    out.append("Input device\n~~~~~~~~~~~~\n")
    out.append("The device alone at 800 uA, input-referred, from ``floor_device`` (schematic). Flicker is "
               "the density with the 10 MHz level taken out, and that level still holds some flicker "
               "because the flicker corner lies near 1 MHz. The ENC columns are estimates: "
               "the device's input-referred spectrum in series with the gate, times the capacitance at "
               "``in`` (10 pF, 0.1 pF of injection, Cf and the gate), and its gate current as shot noise, "
               "both weighted by the channel's own charge transfer from ``floor_channel`` at the same "
               "corner.\n")
    out.append(table(["W/L (um)", "Corner", "VSG (mV)", "White at 10 MHz (nV/rtHz)",
                      "Flicker at 10 kHz (nV/rtHz)", "Flicker at 100 kHz (nV/rtHz)", "Gate current (nA)",
                      "Gate capacitance (pF)", "Flicker (e)", "Thermal (e)", "Gate shot (e)",
                      "Device (e)"], rows))

    # best width per length, under the row and with the level shift
    lengths = sorted({size["l_um"] for size in sizes["ff_hot"]})

    def best_width(length, vsg_floor):
        allowed = [size for size in sizes["ff_hot"]
                   if size["l_um"] == length and size["vsg_v"] >= vsg_floor]
        if not allowed:
            return None
        return min(allowed, key=lambda size: estimates[("ff_hot", size["index"])]["device"])

    rows = []
    for length in lengths:
        size = best_width(length, vsg_min)
        if size is None:
            rows.append([f"{length:g}", "none"] + [""] * 8)
            continue
        flicker_10k = max(size["en_10k"] ** 2 - size["en_10m"] ** 2, 0) ** 0.5
        flicker_100k = max(size["en_100k"] ** 2 - size["en_10m"] ** 2, 0) ** 0.5
        rows.append([f"{length:g}", f"{size['w_um']:.0f}", f"{1e3 * size['vsg_v']:.0f}",
                     f"{1e9 * size['en_10m']:.2f}", f"{1e9 * flicker_10k:.1f}", f"{1e9 * flicker_100k:.2f}",
                     f"{size['ig_na']:.2f}", f"{size['cgg_pf']:.2f}",
                     f"{estimates[('tt', size['index'])]['device']:.0f}",
                     f"{estimates[('ff_hot', size['index'])]['device']:.0f}"])
    out.append("The widths swept are 100 to 3000 um at each length. Per length, the width with the lowest "
               "device ENC at ff_hot among those that keep the headroom row, with the device figures at "
               "ff_hot and the estimated device ENC in electrons rms.\n")
    out.append(table(["L (um)", "W (um)", "VSG (mV)", "White at 10 MHz (nV/rtHz)",
                      "Flicker at 10 kHz (nV/rtHz)", "Flicker at 100 kHz (nV/rtHz)", "Gate current (nA)",
                      "Gate capacitance (pF)", "Device, tt (e)", "Device, ff_hot (e)"], rows))

    rows = []
    for length in lengths:
        row = [f"{length:g}"]
        for shift in SHIFTS:
            size = best_width(length, vsg_min - shift)
            if size is None:
                row += ["none", "", "", ""]
                continue
            row += [f"{size['w_um']:.0f}", f"{1e3 * size['vsg_v']:.0f}",
                    f"{estimates[('tt', size['index'])]['device']:.0f}",
                    f"{estimates[('ff_hot', size['index'])]['device']:.0f}"]
        rows.append(row)
    out.append("\nThe same with a level shift of 0.15 or 0.20 V, which lowers the VSG needed at ff_hot by "
               "as much.\n")
    out.append(table(["L (um)", "W, 0.15 V (um)", "VSG at ff_hot (mV)", "tt (e)", "ff_hot (e)",
                      "W, 0.20 V (um)", "VSG at ff_hot (mV)", "tt (e)", "ff_hot (e)"], rows))

    # check of the estimate on the landed device
    rows = []
    for corner in NOISE_CORNERS:
        parts = noise_runs[corner]["devices"]
        key = next(name for name in parts if re.search(r"xcsa\.xin\.", name))
        scale = noise_runs[corner]["scale"]
        part = parts[key]
        flicker = part.get("flicker", 0.0) / scale
        thermal = rss(part.get("idid", 0.0), part.get("igig", 0.0)) / scale
        gate = rss(part.get("igs", 0.0), part.get("igd", 0.0)) / scale
        enc = estimates[(corner, 0)]
        leak = channels[corner].parallel(np.sqrt(2 * 1.602176634e-19 * LEAKAGE))
        rows.append([corner, f"{flicker:.0f} / {enc['flicker']:.0f}", f"{thermal:.0f} / {enc['thermal']:.0f}",
                     f"{gate:.0f} / {enc['gate']:.0f}", f"{grouped[corner]['leakage shot noise']:.0f} / {leak:.0f}"])
    out.append("Check of the estimate\n~~~~~~~~~~~~~~~~~~~~~\n")
    out.append("The landed device (390/0.6 um) measured in the ``noise`` run (schematic) against the "
               "estimate, in electrons rms. Thermal is the PSP parts idid and igig together, gate shot "
               "is igs and igd, and the last column checks the parallel weighting on the 1 nA leakage.\n")
    out.append(table(["Corner", "Flicker, measured / estimate", "Thermal, measured / estimate",
                      "Gate shot, measured / estimate", "Leakage, measured / estimate"], rows))

    # floor
    rows = []
    floor_values = {}
    for key, label in (("landed", "landed device 390/0.6 um"),
                       ("headroom", f"best size under the headroom row, {size_name(choices['headroom'])} um"),
                       (0.15, f"level shift of 0.15 V, best size {size_name(choices[0.15])} um"),
                       (0.20, f"level shift of 0.20 V, best size {size_name(choices[0.20])} um"),
                       ("limited", "level shift, best size that keeps vref1 under the first amplifier's "
                        f"limit, {size_name(choices.get('limited', landed))} um")):
        if key not in choices:
            continue
        index = choices[key]["index"]
        row = [label]
        for corner in ("tt", "ff_hot"):
            channel = channels[corner]
            rf = need(levels[corner], "rf_mohm", f"levels {corner}") * 1e6
            lumped = channel.parallel(np.sqrt(4 * BOLTZMANN * channel.temperature / rf))
            leak = grouped[corner]["leakage shot noise"]
            device = estimates[(corner, index)]["device"]
            measured_input = grouped[corner]["input PMOS"]
            others = max(noise_runs[corner]["enc"] ** 2 - measured_input ** 2, 0) ** 0.5
            alone = rss(device, leak, lumped)
            present = rss(device, others)
            floor_values[(key, corner)] = (device, alone, present, lumped)
            row += [f"{device:.0f}", f"{alone:.0f}", f"{present:.0f}"]
        rows.append(row)
    out.append("Floor\n~~~~~\n")
    out.append("ENC in electrons rms. The device column is the estimate above. The floor adds only the "
               "measured leakage shot noise and Rf as a lumped resistor at its measured value (4kT/Rf, "
               "weighted like the leakage). The third column of each corner keeps every other source at its "
               "measured contribution from the ``noise`` run and replaces the input PMOS group with the "
               "device estimate. Sums are roots of sums of squares.\n")
    lumped_text = ", ".join(f"{floor_values[('landed', corner)][3]:.0f} e at {corner} "
                            f"(Rf {need(levels[corner], 'rf_mohm', corner):.1f} Mohm)"
                            for corner in ("tt", "ff_hot"))
    out.append(f"The lumped Rf gives {lumped_text}.\n")
    out.append(table(["Input device", "Device, tt", "Floor, tt", "Others as measured, tt",
                      "Device, ff_hot", "Floor, ff_hot", "Others as measured, ff_hot"], rows))

    # level shift dc levels
    rows = []
    margins = {}
    for key in SHIFTS + ("limited",):
        if key not in choices:
            continue
        index = choices[key]["index"]
        # the least shift that keeps the headroom row with this size
        label = f"{key:.2f}" if key != "limited" else f"{max(vsg_min - choices[key]['vsg_v'], 0):.3f}"
        for corner in LEVEL_CORNERS:
            figures = levels[corner]
            step = at(corner, 0)["vsg_v"] - at(corner, index)["vsg_v"]
            in_level = figures["in_v"] + step
            vref1 = figures["vref1_v"] + step
            limit = figures["first_cm_limit_v"]
            margin = limit - vref1
            ratio = (figures["vref2_v"] - figures["vbl_v"]) / (figures["vref1_v"] - figures["vbl_v"])
            vref2 = figures["vref2_v"] + ratio * step
            margin2 = figures["second_cm_limit_v"] - vref2
            margins[(key, corner)] = (margin, margin2)
            rows.append([label, size_name(choices[key]), corner, f"{SUPPLIES[corner]:.2f}",
                         f"{in_level:.3f}", f"{vref1:.3f}", f"{figures['first_pair_vsg_mv']:.0f}",
                         f"{figures['first_tail_vdsat_mv']:.0f}", f"{figures['first_cut_mv']:.0f}",
                         f"{limit:.3f}", f"{1e3 * margin:+.0f}", f"{1e3 * margin2:+.0f}"])
    rows_now = []
    for corner in LEVEL_CORNERS:
        figures = levels[corner]
        rows_now.append([corner, f"{SUPPLIES[corner]:.2f}", f"{figures['in_v']:.3f}", f"{figures['pz_v']:.3f}",
                         f"{figures['vref1_v']:.3f}", f"{figures['first_pair_vsg_mv']:.0f}",
                         f"{figures['first_tail_vdsat_mv']:.0f}", f"{figures['first_cut_mv']:.0f}",
                         f"{figures['first_cm_limit_v']:.3f}", f"{figures['first_cm_margin_mv']:+.0f}",
                         f"{1e3 * (figures['second_cm_limit_v'] - figures['vref2_v']):+.0f}"])
    out.append("DC levels\n~~~~~~~~~\n")
    out.append("The landed channel from ``floor_levels`` (schematic, CSA core, bias and shaper at their "
               "operating point). The limit is the highest common mode at which the first amplifier's tail "
               "stays in saturation: vdda less the power-down cut drop, the tail's VDSsat (PSP vdss) and "
               "the pair's VSG, all at the operating current. The margins are the limit less ``vref1`` "
               "(first amplifier) and less ``vref2`` (second).\n")
    out.append(table(["Corner", "vdda (V)", "in (V)", "pz (V)", "vref1 (V)", "Pair VSG (mV)",
                      "Tail VDSsat (mV)", "Cut drop (mV)", "Limit (V)", "First margin (mV)",
                      "Second margin (mV)"], rows_now))
    out.append("\nWith the level shift (estimate): ``in`` rises by the VSG that the chosen size saves at "
               "800 uA in ``floor_device``, ``vref1`` and ``pz`` follow it with the replica offset that "
               "the landed channel shows, and ``vref2`` follows ``vref1`` through its divider ratio. The "
               "amplifiers are the landed ones.\n")
    out.append(table(["Shift (V)", "Input device (um)", "Corner", "vdda (V)", "in (V)", "vref1 and pz (V)",
                      "Pair VSG (mV)", "Tail VDSsat (mV)", "Cut drop (mV)", "Limit (V)",
                      "First margin (mV)", "Second margin (mV)"], rows))

    Path(args.rst).write_text("\n".join(out))
    worst = min(((key, value) for key, value in margins.items() if key[0] != "limited"),
                key=lambda item: item[1][0])
    print(f"vsg_min_mv = {1e3 * vsg_min:.1f}")
    for key, size in choices.items():
        print(f"choice {key}: {size_name(size)} vsg_ff_hot {1e3 * size['vsg_v']:.0f} mV")
    for (key, corner), values in floor_values.items():
        print(f"floor {key} {corner}: device {values[0]:.0f} floor {values[1]:.0f} present {values[2]:.0f}")
    print(f"worst first margin: shift {worst[0][0]} at {worst[0][1]}: {1e3 * worst[1][0]:+.0f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
