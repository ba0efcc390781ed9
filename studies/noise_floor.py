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
FEED_HEADROOM = 0.120
SHIFTS = (0.15, 0.20)
ATTENUATIONS = (0.75, 0.5, 0.25)
FOLD_DRAINS = (0.35, 0.45, 0.55, 0.65)
CORNERS = ("tt", "ss_cold", "ff_hot", "ff_hot_low_supply")
TEMPERATURES = {"tt": 27.0, "ss_cold": -20.0, "ff_hot": 85.0, "ff_hot_low_supply": 85.0}
SUPPLIES = {"tt": 1.2, "ss_cold": 1.08, "ff_hot": 1.32, "ff_hot_low_supply": 1.08}

# device groups of the noise run, first match wins
GROUPS = (
    ("input PMOS", r"xcsa\.xin\."),
    ("Rf, four sections", r"xcsa\.xrf\d"),
    ("Rpz copies and trim segments", r"xcsa\.x(rpz|seg|on|onb|off)\d"),
    ("level shift", r"xcsa\.x(rs_|shd|shs|puibs)"),
    ("CSA sink and foot switch", r"xcsa\.x(r?sink|fsink)\."),
    ("sink gate filter and reference", r"xcsa\.x(vbn_|r?bn1|bp1|fb1|ref|refsw)"),
    ("cascode and its gate filter", r"xcsa\.x(cas|vcn_|bn2|bp2|fb2)"),
    ("CSA mirror branch", r"xcsa\.x(mirror|load|r?msink|fmid)\."),
    ("CSA output stage and compensation", r"xcsa\."),
    ("first shaper amplifier", r"xbiquad1\.xamp1\."),
    ("second shaper amplifier", r"xbiquad2\.xamp2\."),
    ("shaper resistors", r"xbiquad\d\.xnet\d\."),
    ("vref2 divider and join", r"xshaper\."),
    ("bias block (vref1 replica and filter, vbl)", r"xdut\.xbias\."),
    ("leakage shot noise", r"^dleak$"),
)

FIRST_NETWORK = (("rd", r"xbiquad1\.xnet1\.xrd\."), ("r2", r"xbiquad1\.xnet1\.xr2\."),
                 ("r3", r"xbiquad1\.xnet1\.xr3\."))

# Ways to return Rf: name, attenuation a of the signal on out_s, Rf against
# the landed Rf, and the drop across Rf against the landed drop. Rf shortened
# to a Rf keeps the decay Rf Cf / a of the landed channel.
OPTIONS = (("plain shift", 1.0, 1.0, 1.0),) + tuple(
    (f"attenuated, a = {a:g}, Rf kept", a, 1.0, 1.0) for a in ATTENUATIONS) + tuple(
    (f"attenuated, a = {a:g}, Rf shortened", a, a, a) for a in ATTENUATIONS)


class FloorError(ValueError):
    pass


def read_figures(path):
    """Figures printed as name = number in an ngspice log, measures included."""
    path = Path(path)
    if not path.is_file():
        raise FloorError(f"{path}: no such file")
    figures = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)(\s+(at|from)=.*)?\s*", line)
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


def network_contributions(devices, scale):
    """ENC of rd, r2 and r3 of the first biquad (e rms), each the root sum of its parts."""
    found = {name: None for name, _ in FIRST_NETWORK}
    for device, parts in devices.items():
        short = device[2:] if device.startswith("n.") else device
        for name, pattern in FIRST_NETWORK:
            if re.search(pattern, short):
                power = sum(value * value for value in parts.values())
                found[name] = (found[name] or 0.0) + power
    missing = [name for name, power in found.items() if power is None]
    if missing:
        raise FloorError(f"no contribution of {', '.join(missing)} in the noise run")
    return {name: power ** 0.5 / scale for name, power in found.items()}


def read_drops(path):
    """Static drop across Rf (V) against the leakage out of in (A), in rising leakage."""
    path = Path(path)
    if not path.is_file():
        raise FloorError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["ileak_a", "drop_mv", "in_v"]:
        raise FloorError(f"{path}: no header")
    points = []
    for line in lines[1:]:
        fields = line.split()
        try:
            leakage, drop, _ = (float(field) for field in fields)
        except ValueError:
            raise FloorError(f"{path}: garbled line {line!r}") from None
        if not (np.isfinite(leakage) and np.isfinite(drop)):
            raise FloorError(f"{path}: garbled line {line!r}")
        points.append((leakage, drop / 1e3))
    if len(points) < 3:
        raise FloorError(f"{path}: fewer than three points")
    points.sort()
    leakage, drop = (np.array(column) for column in zip(*points))
    if np.any(np.diff(leakage) <= 0) or np.any(np.diff(drop) <= 0):
        raise FloorError(f"{path}: the drop does not rise with the leakage")
    return leakage, drop


def drop_at(drops, leakage):
    """Drop at a leakage inside the swept range, else None."""
    currents, values = drops
    if not currents[0] <= leakage <= currents[-1]:
        return None
    return float(np.interp(leakage, currents, values))


def slope_at(drops, leakage, step=0.25e-9):
    """Incremental resistance of Rf (ohm) at a leakage, over 2 steps, or None near the ends."""
    upper, lower = drop_at(drops, leakage + step), drop_at(drops, leakage - step)
    if upper is None or lower is None:
        return None
    return (upper - lower) / (2 * step)


def gate_current(size, fold):
    """Gate current into in (nA) with the drain at the fold level."""
    if not FOLD_DRAINS[0] <= fold <= FOLD_DRAINS[-1]:
        raise FloorError(f"fold level {fold:.3f} V outside the drains swept")
    try:
        currents = [size[f"ig_{round(1e3 * drain)}_na"] for drain in FOLD_DRAINS]
    except KeyError as error:
        raise FloorError(f"no gate current column {error}") from None
    return float(np.interp(fold, FOLD_DRAINS, currents))


def read_detectors(folder, corner):
    """Landed CSA at 200 fC from the csa runs at 2 and 20 pF: VSG, swing, drop, shift, headroom (V).

    Rf runs from in to out_s, the built shift above the CSA output, so the drop
    across Rf is the output's static level above in plus the shift.
    """
    detectors = []
    for run in sorted(Path(folder).glob(f"{corner}_cdet_*")):
        log = run / "run.log"
        figures = read_figures(log)
        headroom = need(figures, "headroom_mv", log) / 1e3
        rail, top, base = need(figures, "rail", log), need(figures, "top", log), need(figures, "base2", log)
        level = need(figures, "in_v", log)
        shift = need(figures, "shift_mv", log) / 1e3
        if abs(rail - top - headroom) > 0.5e-3:
            raise FloorError(f"{log}: headroom {1e3 * headroom:.1f} mV against rail less top "
                             f"{1e3 * (rail - top):.1f} mV")
        detectors.append({"name": run.name[len(corner) + 6:], "headroom": headroom,
                          "vsg": rail - level, "swing": top - base, "drop": base + shift - level,
                          "shift": shift})
    if len(detectors) != 2:
        raise FloorError(f"{folder}: expected the 2 and 20 pF runs at {corner}, found {len(detectors)}")
    return detectors


def shift_case(base, freed, drop, attenuation, shift=None):
    """Levels below vdda at 200 fC with Rf returned to out_s = vr + a (out - vr), all in V.

    base is the landed channel at one detector (vsg, swing) with the shaper
    amplifiers' margins (first_margin, second_margin, ratio). The input device
    gives up freed of VSG, and drop is the static drop across Rf. The least
    shift keeps the CSA output's row and both margins, and the shift given
    is used in its place. vr exists only for a below 1.
    """
    vsg = base["vsg"] - freed
    a = attenuation
    out_s = vsg - drop - a * base["swing"]
    least = max(0.0, HEADROOM_MIN - (vsg - drop / a - base["swing"]),
                freed - base["first_margin"], freed - base["second_margin"] / base["ratio"])
    if shift is None:
        shift = least
    output = vsg - drop / a - base["swing"] + shift
    reference = vsg - a / (1 - a) * shift if a < 1 else None
    return {"vsg": vsg, "out_s": out_s, "shift": shift, "least": least, "output": output,
            "reference": reference, "first_margin": base["first_margin"] - freed + shift,
            "second_margin": base["second_margin"] - base["ratio"] * (freed - shift)}


def case_holds(case):
    return (case["out_s"] >= FEED_HEADROOM and case["shift"] >= case["least"] - 1e-12
            and (case["reference"] is None or case["reference"] >= FEED_HEADROOM))


def worst_case(cases):
    """The case with the highest VSG limit, the first on a tie."""
    if not cases:
        raise FloorError("no cases to compare")
    return max(cases, key=lambda case: case["limit"])


def vsg_limit(base, drop, attenuation):
    """Least VSG in the channel that shift_case lets through, for a given drop."""
    a = attenuation
    limit = max(FEED_HEADROOM, FEED_HEADROOM + drop + a * base["swing"])
    if a < 1:
        ratio = a / (1 - a)
        needs = (HEADROOM_MIN + drop / a + base["swing"], base["vsg"] - base["first_margin"],
                 base["vsg"] - base["second_margin"] / base["ratio"])
        limit = max([limit] + [(FEED_HEADROOM + ratio * need) / (1 + ratio) for need in needs])
    return limit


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
    try:
        return study(Path(args.runs), Path(args.rst))
    except (FloorError, ValueError) as error:
        print(f"floor: {error}", file=sys.stderr)
        return 1


def study(runs, rst):
    def run_folder(kind, bench, corner):
        return runs / f"{kind}_{corner}" / "spec" / bench / corner

    sizes = {corner: read_sizes(run_folder("device", "floor_device", corner)) for corner in CORNERS}
    channels = {corner: Channel(run_folder("channel", "floor_channel", corner), corner)
                for corner in CORNERS}
    levels = {corner: read_figures(run_folder("levels", "floor_levels", corner) / "run.log")
              for corner in CORNERS}
    drops = {corner: read_drops(run_folder("levels", "floor_levels", corner) / "drops.txt")
             for corner in CORNERS}
    noise_runs = {}
    for corner in CORNERS:
        folder = run_folder("noise", "noise", corner)
        figures = read_figures(folder / "post.log")
        gain = need(figures, "gain_mv_fc", folder / "post.log") * 1e12
        noise_runs[corner] = {
            "enc": need(figures, "enc_e", folder / "post.log"),
            "devices": read_contributions(folder / "contributions.txt"),
            "scale": gain * ELECTRON,
        }
    detectors = {corner: read_detectors(runs / f"csa_{corner}" / "spec" / "csa", corner)
                 for corner in CORNERS}
    for corner in CORNERS:
        log = run_folder("levels", "floor_levels", corner) / "run.log"
        for name in ("rf_mohm", "fold_v", "in_v", "csa_out_v", "shift_v", "pz_v", "vref1_v", "vref2_v", "vbl_v",
                     "vsg_input", "first_cm_limit_v", "first_cm_margin_mv", "second_cm_limit_v",
                     "first_pair_vsg_mv", "first_tail_vdsat_mv", "first_cut_mv"):
            need(levels[corner], name, log)
    networks = {corner: network_contributions(noise_runs[corner]["devices"], noise_runs[corner]["scale"])
                for corner in CORNERS}

    # sizes are matched across corners by their index
    def at(corner, index):
        for size in sizes[corner]:
            if size["index"] == index:
                return size
        raise FloorError(f"size {index} missing at {corner}")

    # headroom relation at ff_hot with Rf returned to the CSA output, the
    # built shift taken out: the output follows in, so each mV of VSG below
    # the landed device's costs a mV of headroom
    landed = at("ff_hot", 0)
    worst_headroom = 1e3 * min(detector["headroom"] for detector in detectors["ff_hot"])
    built_shift = 1e3 * max(detector["shift"] for detector in detectors["ff_hot"])
    vsg_min = landed["vsg_v"] - ((worst_headroom - built_shift) / 1e3 - HEADROOM_MIN)

    estimates = {}
    for corner in CORNERS:
        for size in sizes[corner]:
            estimates[(corner, size["index"])] = device_enc(channels[corner], size)

    def best(vsg_floor):
        allowed = [size for size in sizes["ff_hot"] if size["vsg_v"] >= vsg_floor]
        return min(allowed, key=lambda size: estimates[("ff_hot", size["index"])]["device"])

    choices = {"landed": landed, "headroom": best(vsg_min)}
    for shift in SHIFTS:
        choices[shift] = best(vsg_min - shift)

    grouped = {corner: group_contributions(noise_runs[corner]["devices"], noise_runs[corner]["scale"])
               for corner in CORNERS}

    def size_name(size):
        return f"{size['w_um']:.0f}/{size['l_um']:g}"

    # Rf returned to out_s. The shaper amplifiers' margins come from the
    # landed levels with the built shift taken out, since vref1 and vref2
    # follow it through the matched shifter, so that a case's shift is the
    # whole shift. The gate current of another input device changes the net
    # current through Rf, and so its drop, read from the leakage sweep.
    bases = {}
    for corner in CORNERS:
        figures = levels[corner]
        ratio = (figures["vref2_v"] - figures["vbl_v"]) / (figures["vref1_v"] - figures["vbl_v"])
        margins = {"first_margin": figures["first_cm_margin_mv"] / 1e3 - figures["shift_v"],
                   "second_margin": figures["second_cm_limit_v"] - figures["vref2_v"] - ratio * figures["shift_v"],
                   "ratio": ratio}
        bases[corner] = [dict(detector, **margins) for detector in detectors[corner]]

    delta = {}
    outside = {corner: 0 for corner in CORNERS}
    for corner in CORNERS:
        fold = levels[corner]["fold_v"]
        landed_gate = gate_current(at(corner, 0), fold)
        reference = drop_at(drops[corner], LEAKAGE)
        if reference is None:
            raise FloorError(f"the leakage sweep at {corner} misses 1 nA")
        for size in sizes[corner]:
            gate = gate_current(size, fold)
            leakage = LEAKAGE - 1e-9 * (gate - landed_gate)
            drop = drop_at(drops[corner], leakage)
            if drop is None:
                outside[corner] += 1
                continue
            delta[(corner, size["index"])] = {"gate": gate - landed_gate, "drop": drop - reference,
                                              "slope": slope_at(drops[corner], leakage)}

    def rf_enc(corner, factor):
        channel = channels[corner]
        rf = levels[corner]["rf_mohm"] * 1e6 * factor
        return channel.parallel(np.sqrt(4 * BOLTZMANN * channel.temperature / rf))

    # the first biquad network is built at half impedance (Cd of 40 pF), so
    # its measured contribution is added as it is
    network = {corner: rss(*networks[corner].values()) for corner in CORNERS}

    def evaluate(option, corner, size, shift=None):
        """Cases at both detectors for one size, or None outside the leakage sweep."""
        _, attenuation, _, drop_factor = option
        change = delta.get((corner, size["index"]))
        if change is None:
            return None
        freed = at(corner, 0)["vsg_v"] - size["vsg_v"]
        cases = []
        for base in bases[corner]:
            drop = drop_factor * (base["drop"] + change["drop"])
            case = shift_case(base, freed, drop, attenuation, shift)
            case["limit"] = vsg_limit(base, drop, attenuation) + at(corner, 0)["vsg_v"] - base["vsg"]
            case["drop"] = drop
            case["detector"] = base["name"]
            cases.append(case)
        return cases

    def floor_of(option, corner, index):
        _, _, rf_factor, _ = option
        device = estimates[(corner, index)]["device"]
        rf = rf_enc(corner, rf_factor)
        alone = rss(device, grouped[corner]["leakage shot noise"], rf)
        return {"device": device, "rf": rf, "floor": alone, "network": rss(alone, network[corner])}

    per_corner = {}
    common = {}
    for option in OPTIONS:
        allowed = {}
        for corner in CORNERS:
            allowed[corner] = {}
            for size in sizes[corner]:
                cases = evaluate(option, corner, size)
                if cases is not None and all(case_holds(case) for case in cases):
                    allowed[corner][size["index"]] = cases
            if not allowed[corner]:
                raise FloorError(f"no size keeps {option[0]} at {corner}")
            index = min(allowed[corner], key=lambda key: estimates[(corner, key)]["device"])
            per_corner[(option[0], corner)] = (at(corner, index), worst_case(allowed[corner][index]),
                                               floor_of(option, corner, index))

        # one size and one shift for every corner, the largest least shift
        fixed = {}
        for index in sorted(set.intersection(*(set(allowed[corner]) for corner in CORNERS))):
            shift = max(case["shift"] for corner in CORNERS for case in allowed[corner][index])
            cases = {corner: evaluate(option, corner, at(corner, index), shift) for corner in CORNERS}
            if all(case_holds(case) for entries in cases.values() for case in entries):
                fixed[index] = cases
        if fixed:
            index = min(fixed, key=lambda key: max(floor_of(option, corner, key)["network"]
                                                   for corner in CORNERS))
            common[option[0]] = (index, {corner: (min(fixed[index][corner], key=lambda case: case["output"]),
                                                  floor_of(option, corner, index)) for corner in CORNERS})

    out = []
    out.append(f"Generated by studies/noise_floor.py (``make noise-floor``) at revision ``{revision()}``, "
               f"{datetime.date.today().isoformat()}. The runs are ``signoff sim studies/floor.toml BENCH "
               f"--corner CORNER --schematic`` for the study's own benches, ``signoff sim signoff/crest.toml "
               f"noise --corner CORNER --schematic`` and ``signoff sim signoff/crest.toml csa --corner CORNER "
               f"-j 1`` on the extracted core, each through studies/floor.toml at ff_hot_low_supply. The "
               f"landed channel has Rf returned to ``out_s``, the built shift above the CSA output, and the "
               f"landed input device is {size_name(landed)} um. The headroom relation uses the ``csa`` run "
               f"at ff_hot, whose worst headroom is {worst_headroom:.0f} mV with a shift of "
               f"{built_shift:.0f} mV. Sizes whose VSG at ff_hot is {1e3 * vsg_min:.0f} mV or more would keep "
               f"the CSA output 200 mV below vdda at 200 fC with Rf returned to the CSA output, the shift "
               f"taken out.\n")

    # measured contributions
    rows = []
    names = [name for name, _ in GROUPS] + ["other"]
    for name in names:
        rows.append([name] + [f"{grouped[corner][name]:.0f}" for corner in CORNERS])
    rows.append(["ENC of the ``noise`` bench"] + [f"{noise_runs[corner]['enc']:.0f}" for corner in CORNERS])
    out.append("Measured contributions\n~~~~~~~~~~~~~~~~~~~~~~\n")
    out.append("Root sum of squares of every device part per group, in electrons rms, from the "
               "``noise`` bench on the schematic.\n")
    out.append(table(["Group"] + list(CORNERS), rows))

    # input device sizes
    listed = []
    for size in [choices[key] for key in ("landed", "headroom") + SHIFTS] + [
            at("ff_hot", index) for index, _ in common.values()]:
        if size["index"] not in [entry["index"] for entry in listed]:
            listed.append(size)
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
               "because the flicker corner lies near 1 MHz. The gate current is its magnitude with the "
               "drain at 0.41 V. The ENC columns are estimates: "
               "the device's input-referred spectrum in series with the gate, times the capacitance at "
               "``in`` (10 pF, 0.1 pF of injection, Cf and the gate), and its gate current as shot noise, "
               "both weighted by the channel's own charge transfer from ``floor_channel`` at the same "
               "corner. The sizes are the landed device, the choices of the floor below and the sizes "
               "chosen for each way of returning Rf.\n")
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
    out.append("\nThe same with the VSG needed at ff_hot lowered by 0.15 or 0.20 V, as a shift of that size "
               "would lower it if nothing but the CSA output limited it.\n")
    out.append(table(["L (um)", "W, 0.15 V (um)", "VSG at ff_hot (mV)", "tt (e)", "ff_hot (e)",
                      "W, 0.20 V (um)", "VSG at ff_hot (mV)", "tt (e)", "ff_hot (e)"], rows))

    # check of the estimate on the landed device
    rows = []
    for corner in CORNERS:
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
    out.append(f"The landed device ({size_name(landed)} um) measured in the ``noise`` run (schematic) against the "
               "estimate, in electrons rms. Thermal is the PSP parts idid and igig together, gate shot "
               "is igs and igd, and the last column checks the parallel weighting on the 1 nA leakage.\n")
    out.append(table(["Corner", "Flicker, measured / estimate", "Thermal, measured / estimate",
                      "Gate shot, measured / estimate", "Leakage, measured / estimate"], rows))

    # floor with Rf returned to the CSA output
    rows = []
    floor_values = {}
    plain = OPTIONS[0]
    for key, label in (("landed", f"landed device {size_name(landed)} um"),
                       ("headroom", f"best size under the headroom row, {size_name(choices['headroom'])} um"),
                       (0.15, f"VSG 0.15 V lower, best size {size_name(choices[0.15])} um"),
                       (0.20, f"VSG 0.20 V lower, best size {size_name(choices[0.20])} um")):
        index = choices[key]["index"]
        row = [label]
        for corner in ("tt", "ff_hot"):
            values = floor_of(plain, corner, index)
            measured_input = grouped[corner]["input PMOS"]
            others = max(noise_runs[corner]["enc"] ** 2 - measured_input ** 2, 0) ** 0.5
            present = rss(values["device"], others)
            floor_values[(key, corner)] = (values["device"], values["floor"], present, values["rf"])
            row += [f"{values['device']:.0f}", f"{values['floor']:.0f}", f"{present:.0f}"]
        rows.append(row)
    out.append("Floor\n~~~~~\n")
    out.append("ENC in electrons rms. The device column is the estimate above. The floor adds only the "
               "measured leakage shot noise and Rf as a lumped resistor at its measured value (4kT/Rf, "
               "weighted like the leakage). The third column of each corner keeps every other source at its "
               "measured contribution from the ``noise`` run and replaces the input PMOS group with the "
               "device estimate. Sums are roots of sums of squares. The last two rows ignore the headroom "
               "of the node that Rf returns to.\n")
    lumped_text = ", ".join(f"{rf_enc(corner, 1.0):.0f} e at {corner} "
                            f"(Rf {levels[corner]['rf_mohm']:.1f} Mohm)" for corner in CORNERS)
    out.append(f"The lumped Rf gives {lumped_text}.\n")
    out.append(table(["Input device", "Device, tt", "Floor, tt", "Others as measured, tt",
                      "Device, ff_hot", "Floor, ff_hot", "Others as measured, ff_hot"], rows))

    # first biquad network at half impedance
    rows = []
    for corner in CORNERS:
        parts = networks[corner]
        rows.append([corner, f"{parts['rd']:.0f}", f"{parts['r2']:.0f}", f"{parts['r3']:.0f}",
                     f"{rss(*parts.values()):.0f}", f"{network[corner]:.0f}"])
    out.append("First biquad network at half impedance\n~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\n")
    out.append("rd, r2 and r3 of the first biquad as built (Cd of 40 pF) and measured in the ``noise`` runs "
               "(schematic), in electrons rms. The floors below add them as measured.\n")
    out.append(table(["Corner", "rd (e)", "r2 (e)", "r3 (e)", "Together (e)", "Added to the floors (e)"], rows))

    # headroom of the landed channel and Rf against the leakage
    rows = []
    for corner in CORNERS:
        fold = levels[corner]["fold_v"]
        for base in bases[corner]:
            rows.append([corner, base["name"], f"{1e3 * base['vsg']:.0f}", f"{1e3 * base['swing']:.0f}",
                         f"{1e3 * base['drop']:.1f}", f"{1e3 * base['shift']:.0f}", f"{1e3 * base['headroom']:.0f}",
                         f"{fold:.3f}",
                         f"{gate_current(at(corner, 0), fold):.2f}", f"{levels[corner]['rf_mohm']:.1f}",
                         f"{1e3 * base['first_margin']:+.0f}", f"{1e3 * base['second_margin']:+.0f}"])
    out.append("Headroom with a shift in Rf's return\n~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\n")
    out.append("The landed channel at 200 fC from the ``csa`` runs (extracted core), with the fold level, "
               "Rf and the shaper amplifiers' common-mode margins from ``floor_levels`` (schematic) and the "
               "landed device's gate current into ``in`` with its drain at the fold level from "
               "``floor_device``. The drop is the static level of ``out_s`` above ``in``, across Rf, and the "
               "shift is the built one of ``out_s`` above the CSA output. The margins are those of the "
               "landed levels with the built shift taken out, so that every shift below is the whole "
               "shift.\n")
    out.append(table(["Corner", "Detector", "VSG in the channel (mV)", "Swing at 200 fC (mV)", "Drop (mV)",
                      "Built shift (mV)", "Headroom (mV)", "Fold (V)", "Gate current (nA)", "Rf (Mohm)",
                      "First margin, no shift (mV)", "Second margin, no shift (mV)"], rows))

    rows = []
    points = (2e-9, 1e-9, 0.0, -1e-9)
    for corner in CORNERS:
        row = [corner]
        for point in points:
            value = drop_at(drops[corner], point)
            row.append("" if value is None else f"{1e3 * value:.1f}")
        upper, lower = drop_at(drops[corner], 1.5e-9), drop_at(drops[corner], 0.5e-9)
        row.append(f"{(upper - lower) / 1e-9 / 1e6:.1f}")
        row.append(f"{outside[corner]}")
        rows.append(row)
    out.append("\nThe drop across Rf against the leakage drawn out of ``in`` (``floor_levels``, a sweep from "
               "4 nA out of ``in`` to 4 nA into it). The landed device's gate current flows into ``in`` "
               "and is part of every point. Another size changes the net current by its own gate current "
               "less the landed device's, both at the fold level, and its drop is read from this sweep. "
               "The slope is taken between 0.5 and 1.5 nA. Sizes whose net current falls outside the "
               "sweep are set aside.\n")
    out.append(table(["Corner", "Drop at 2 nA (mV)", "Drop at 1 nA (mV)", "Drop at 0 (mV)",
                      "Drop at -1 nA (mV)", "Slope at 1 nA (Mohm)", "Sizes set aside"], rows))

    # VSG limits at the landed drop
    rows = []
    for option in OPTIONS:
        name, attenuation, _, drop_factor = option
        row = [name]
        for corner in CORNERS:
            limit = max(vsg_limit(base, drop_factor * base["drop"], attenuation) + at(corner, 0)["vsg_v"]
                        - base["vsg"] for base in bases[corner])
            row.append(f"{1e3 * limit:.0f}")
        rows.append(row)
    out.append("\nThe least VSG of the input device alone at 800 uA (``floor_device``) with the landed "
               "device's drop, the worse of 2 and 20 pF. The plain shift feeds ``out_s`` from vdda through "
               f"a PMOS that needs {1e3 * FEED_HEADROOM:.0f} mV, with ``out_s`` at ``in`` plus the drop and "
               "the whole swing. The attenuated return carries a of the swing on ``out_s``, and its "
               "static reference ``vr`` sits above ``out_s`` by a / (1 - a) times the shift, fed like "
               "``out_s``. The shift is the least that keeps the CSA output 200 mV below vdda and "
               "``vref1`` and ``vref2`` inside the shaper amplifiers' limits, with the drop at the CSA "
               "output divided by a. The landed device is at "
               + ", ".join(f"{1e3 * at(corner, 0)['vsg_v']:.0f} mV at {corner}" for corner in CORNERS) + ".\n")
    out.append(table(["Return of Rf"] + [f"{corner} (mV)" for corner in CORNERS], rows))

    # best device at each corner for each return
    rows = []
    for option in OPTIONS:
        for corner in CORNERS:
            size, case, values = per_corner[(option[0], corner)]
            change = delta[(corner, size["index"])]
            rows.append([option[0], corner, f"{1e3 * case['limit']:.0f}", size_name(size),
                         f"{1e3 * size['vsg_v']:.0f}", f"{change['gate']:+.2f}", f"{1e3 * case['drop']:.1f}",
                         f"{1e3 * case['shift']:.0f}", f"{values['device']:.0f}", f"{values['rf']:.0f}",
                         f"{values['floor']:.0f}", f"{values['network']:.0f}"])
    out.append("Floor with a shift in Rf's return\n~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\n")
    out.append("At each corner, the size on the grid with the lowest device ENC that keeps the headroom of "
               "``out_s`` (and ``vr``) and of the CSA output at 2 and 20 pF. The VSG limit is the least VSG "
               "alone at 800 uA for that size's own drop, which its gate current moves. The shift is the "
               "least one, the worse of the two detectors. The floor is the device, the measured leakage "
               "shot noise and Rf as a lumped resistor at its value for the return (shortened to a Rf "
               "where stated). The last column adds the first biquad network at 40 pF as measured. ENC in "
               "electrons rms.\n")
    out.append(table(["Return of Rf", "Corner", "VSG limit (mV)", "Best size (um)", "VSG (mV)",
                      "Gate current change (nA)", "Drop (mV)", "Shift (mV)", "Device (e)", "Rf (e)",
                      "Floor (e)", "With the first biquad network (e)"], rows))

    rows = []
    for option in OPTIONS:
        name, attenuation, rf_factor, _ = option
        if name not in common:
            rows.append([name, "none"] + [""] * 12)
            continue
        index, entries = common[name]
        decay = levels["ff_hot"]["rf_mohm"] * channels["ff_hot"].cf * 1e6 * rf_factor / attenuation
        rpz = grouped["ff_hot"]["Rpz copies and trim segments"] * (attenuation / rf_factor) ** 0.5
        row = [name, size_name(at("ff_hot", index)), f"{1e3 * entries['ff_hot'][0]['shift']:.0f}"]
        row += [f"{entries[corner][1]['floor']:.0f}" for corner in CORNERS]
        row += [f"{entries[corner][1]['network']:.0f}" for corner in CORNERS]
        row += [f"{1e6 * decay:.0f}", f"{rpz:.0f}", f"{entries['ff_hot'][1]['rf']:.0f}"]
        rows.append(row)
    out.append("\nOne size for every corner: the size that keeps the headroom at all four corners with one "
               "shift, the largest of its least shifts, and has the lowest worst floor with the first "
               "biquad network. The decay is Rf Cf / a at ff_hot. The Rpz copies are the measured group at "
               "ff_hot (Cd of 40 pF) scaled to the decay (an estimate, outside the floor). ENC in electrons "
               "rms.\n")
    out.append(table(["Return of Rf", "Size (um)", "Shift (mV)"] + [f"Floor, {corner}" for corner in CORNERS]
                     + [f"With the network, {corner}" for corner in CORNERS]
                     + ["Decay at ff_hot (us)", "Rpz copies at 40 pF, ff_hot (e)", "Rf, ff_hot (e)"], rows))

    # dc levels of the landed channel
    rows_now = []
    for corner in CORNERS:
        figures = levels[corner]
        rows_now.append([corner, f"{SUPPLIES[corner]:.2f}", f"{figures['in_v']:.3f}", f"{figures['csa_out_v']:.3f}",
                         f"{1e3 * figures['shift_v']:.0f}", f"{figures['pz_v']:.3f}",
                         f"{figures['vref1_v']:.3f}", f"{figures['first_pair_vsg_mv']:.0f}",
                         f"{figures['first_tail_vdsat_mv']:.0f}", f"{figures['first_cut_mv']:.0f}",
                         f"{figures['first_cm_limit_v']:.3f}", f"{figures['first_cm_margin_mv']:+.0f}",
                         f"{1e3 * (figures['second_cm_limit_v'] - figures['vref2_v']):+.0f}"])
    out.append("DC levels\n~~~~~~~~~\n")
    out.append("The landed channel from ``floor_levels`` (schematic, CSA core, bias and shaper at their "
               "operating point). The limit is the highest common mode at which the first amplifier's tail "
               "stays in saturation: vdda less the power-down cut drop, the tail's VDSsat (PSP vdss) and "
               "the pair's VSG, all at the operating current. The margins are the limit less ``vref1`` "
               "(first amplifier) and less ``vref2`` (second), with the built shift of ``out_s`` above the "
               "CSA output in place.\n")
    out.append(table(["Corner", "vdda (V)", "in (V)", "CSA output (V)", "Shift (mV)", "pz (V)", "vref1 (V)",
                      "Pair VSG (mV)",
                      "Tail VDSsat (mV)", "Cut drop (mV)", "Limit (V)", "First margin (mV)",
                      "Second margin (mV)"], rows_now))

    # dc levels with the shift, for the sizes of one size for every corner
    rows = []
    for option in OPTIONS:
        name = option[0]
        if name not in common:
            continue
        index, entries = common[name]
        for corner in CORNERS:
            case = entries[corner][0]
            vdda = SUPPLIES[corner]
            level = vdda - case["vsg"]
            output = level - case["shift"] + case["drop"] / option[1]
            reference = "" if case["reference"] is None else f"{vdda - case['reference']:.3f}"
            slope = delta[(corner, index)]["slope"]
            landed_slope = slope_at(drops[corner], LEAKAGE)
            slope_text = "" if slope is None else f"{100 * (slope / landed_slope - 1):+.0f}"
            rows.append([name, size_name(at(corner, index)), corner, f"{level:.3f}",
                         f"{level + case['drop']:.3f}", reference, f"{output:.3f}",
                         f"{1e3 * case['shift']:.0f}", f"{1e3 * case['out_s']:.0f}", f"{1e3 * case['output']:.0f}",
                         "" if case["reference"] is None else f"{1e3 * case['reference']:.0f}",
                         f"{1e3 * case['first_margin']:+.0f}", f"{1e3 * case['second_margin']:+.0f}",
                         slope_text])
    out.append("\nWith the shift, for the sizes and the shift of one size for every corner, the worse "
               "detector (estimate). Only ``in`` rises, by the VSG that the size gives up at 800 uA. The "
               "CSA output moves by the change of its drop over a and by the VSG given up less the shift, "
               "and ``vref1``, ``pz`` and ``vref2`` move by the VSG given up less the shift through their "
               "matched shifters. The headroom columns are below vdda at 200 fC, and ``vr`` is static. "
               "The last column is the change of Rf's slope at its new net current against the landed "
               "device's, from the leakage sweep.\n")
    out.append(table(["Return of Rf", "Input device (um)", "Corner", "in (V)", "out_s (V)", "vr (V)",
                      "CSA output (V)", "Shift (mV)", "out_s headroom (mV)", "CSA output headroom (mV)",
                      "vr headroom (mV)", "First margin (mV)", "Second margin (mV)",
                      "Rf slope change (%)"], rows))

    rst.write_text("\n".join(out))
    print(f"vsg_min_mv = {1e3 * vsg_min:.1f}")
    for key, size in choices.items():
        print(f"choice {key}: {size_name(size)} vsg_ff_hot {1e3 * size['vsg_v']:.0f} mV")
    for (key, corner), values in floor_values.items():
        print(f"floor {key} {corner}: device {values[0]:.0f} floor {values[1]:.0f} present {values[2]:.0f}")
    for (name, corner), (size, case, values) in per_corner.items():
        print(f"{name}, {corner}: limit {1e3 * case['limit']:.0f} mV, {size_name(size)} at "
              f"{1e3 * size['vsg_v']:.0f} mV, floor {values['floor']:.0f} e, with the network "
              f"{values['network']:.0f} e")
    for name, (index, entries) in common.items():
        worst = max(CORNERS, key=lambda corner: entries[corner][1]["network"])
        print(f"{name}, every corner: {size_name(at('ff_hot', index))}, worst with the network "
              f"{entries[worst][1]['network']:.0f} e at {worst}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
