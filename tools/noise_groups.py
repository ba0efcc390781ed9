#!/usr/bin/env python3
"""Noise contributions of the channel grouped by block and device, schematic or extracted."""

import re

# first match wins; csa_core devices are named here by their schematic instance
CSA_GROUPS = (
    ("input device", r"xin$"),
    ("Rf", r"xrf\d+$"),
    ("Rpz copies and trim", r"x(rpz|seg|on|onb|off)\d"),
    ("level shift", r"x(rs_|shd|shs|puibs)"),
    ("sink", r"xr?sink$"),
    ("cascode", r"xcas$"),
    ("mirror branch", r"x(mirror|load|r?msink)$"),
    ("power-down switches", r"x(f[a-z]*\d*|pu[a-z]+|pd[a-z]+|refsw|shcut)$"),
    ("references and gate filters", r"x(vbn_|vcn_|r?bn\d|bp\d|ref$)"),
    ("output stage and compensation", r"x"),
)

# the other blocks by the channel's instance path, first match wins
CHANNEL_GROUPS = (
    ("first amplifier", r"xbiquad1\.xamp1\."),
    ("second amplifier", r"xbiquad2\.xamp2\."),
    ("first biquad network", r"xbiquad1\.xnet1\."),
    ("second biquad network and output filter", r"xbiquad2\.xnet2\."),
    ("vref2 path", r"xshaper\."),
    ("bias", r"xbias\."),
    ("leakage", r"^dleak$"),
)

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


class GroupError(ValueError):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([fpnumk]?)", text.strip().lower())
    if not match:
        raise GroupError(f"not a number: {text!r}")
    return float(match.group(1)) * UNITS.get(match.group(2), 1.0)


def subcircuit(text, name):
    """Ports and devices of one subcircuit, as (instance, nets, model, parameters)."""
    lines = []
    for line in text.splitlines():
        line = line.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.lstrip().startswith("*"):
            lines.append(line)
    ports, devices, inside = None, [], False
    for line in lines:
        tokens = line.split()
        if tokens[0].lower() == ".subckt" and tokens[1] == name:
            ports = [token for token in tokens[2:] if "=" not in token]
            inside = True
        elif inside and tokens[0].lower() == ".ends":
            inside = False
        elif inside and tokens[0][0] in "xX":
            plain = [token for token in tokens[1:] if "=" not in token]
            parameters = dict(token.split("=", 1) for token in tokens[1:] if "=" in token)
            if len(plain) < 2:
                raise GroupError(f"{name}: unreadable device line {line!r}")
            devices.append((tokens[0].lower(), plain[:-1], plain[-1], parameters))
    if ports is None:
        raise GroupError(f"no subcircuit {name}")
    if not devices:
        raise GroupError(f"subcircuit {name} has no devices")
    return ports, devices


def device_key(nets, model, parameters, ports):
    """Model, finger width, length and the port nets, alike for schematic and extraction.

    Internal nets are named by the extractor, so only port names are kept. Drain
    and source may come out swapped, so they are sorted.
    """
    named = [net if net in ports else "*" for net in nets]
    if model.endswith("mos") and len(named) == 4:
        named = sorted([named[0], named[2]]) + [named[1], named[3]]
    fingers = number(parameters.get("ng", "1"))
    width = number(parameters["w"]) / fingers if "w" in parameters else 0.0
    length = number(parameters["l"]) if "l" in parameters else 0.0
    return (model, round(width * 1e9), round(length * 1e9), tuple(named))


def csa_group(instance):
    for group, pattern in CSA_GROUPS:
        if re.match(pattern, instance):
            return group
    raise GroupError(f"csa_core device {instance} has no group")


def csa_map(schematic_text, netlist_text):
    """Group of every csa_core device in the simulated netlist, by instance name."""
    ports, schematic = subcircuit(schematic_text, "csa_core")
    groups_by_key = {}
    for instance, nets, model, parameters in schematic:
        key = device_key(nets, model, parameters, ports)
        groups_by_key.setdefault(key, set()).add(csa_group(instance))
    sim_ports, simulated = subcircuit(netlist_text, "csa_core")
    mapping = {}
    for instance, nets, model, parameters in simulated:
        key = device_key(nets, model, parameters, sim_ports)
        groups = groups_by_key.get(key)
        mapping[instance] = " or ".join(sorted(groups)) if groups else "unmatched in csa_core"
    return mapping


def contributions(text):
    """Integrated output noise of every device, its parts added as root sum of squares.

    A device's parts (thermal, 1/f, gate current) repeat under its own name with a
    suffix. The device's own total is wrong for OSDI devices in ngspice 45, so a
    device with parts is taken as the root sum of its parts' squares.
    """
    totals = {}
    for line in text.splitlines():
        match = re.match(r"\s*onoise_total_(.+?)\s*=\s*(\S+)\s*$", line)
        if match:
            totals[match.group(1)] = float(match.group(2))
    if not totals:
        raise GroupError("no onoise_total lines")

    def owner(name):
        for cut in range(len(name) - 1, 0, -1):
            if name[cut] == "_" and name[:cut] in totals:
                return name[:cut]
        return None

    squares = {}
    for name, value in totals.items():
        device = owner(name)
        if device is not None:
            squares[device] = squares.get(device, 0.0) + value * value
    return {name: (squares[name] ** 0.5 if name in squares else value)
            for name, value in totals.items() if owner(name) is None}


def group_totals(devices, csa_mapping, csa_path="xcsa"):
    """Root sum of squares per group, in the units of the device figures."""
    squares = {}
    for name, value in devices.items():
        path = re.sub(r"^n\.", "", name)
        path = re.sub(r"^xdut\.", "", path)
        parts = path.split(".")
        if parts[0] == csa_path and len(parts) > 1:
            if parts[1] not in csa_mapping:
                raise GroupError(f"{name}: not a device of the simulated csa_core")
            group = "csa_core " + csa_mapping[parts[1]]
        else:
            group = next((label for label, pattern in CHANNEL_GROUPS
                          if re.search(pattern, path)), "other")
        squares[group] = squares.get(group, 0.0) + value * value
    return {group: total ** 0.5 for group, total in squares.items()}
