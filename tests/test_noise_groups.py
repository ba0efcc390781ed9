import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import noise_groups  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "noise_groups"
SCHEMATIC = (CASES / "schematic.spice").read_text()
EXTRACTED = (CASES / "extracted.spice").read_text()
CONTRIBUTIONS = (CASES / "contributions.txt").read_text()


def test_extracted_fingers_find_their_schematic_device():
    mapping = noise_groups.csa_map(SCHEMATIC, EXTRACTED)
    assert mapping["x0"] == mapping["x1"] == "input device"
    assert mapping["x2"] == "sink"
    assert mapping["x3"] == mapping["x4"] == "Rf"
    assert mapping["x6"] == "unmatched in csa_core"


def test_schematic_maps_onto_itself():
    mapping = noise_groups.csa_map(SCHEMATIC, SCHEMATIC)
    assert mapping == {"xin": "input device", "xsink": "sink", "xrf1": "Rf", "xrf2": "Rf",
                       "xcf": "output stage and compensation"}


def test_parts_add_as_squares_and_ignore_the_device_total():
    devices = noise_groups.contributions(CONTRIBUTIONS)
    assert devices["n.xdut.xcsa.x0.nsg13_lv_pmos"] == pytest.approx(5.0e-4)
    assert devices["n.xdut.xcsa.x1.nsg13_lv_pmos"] == pytest.approx(5.0e-4)
    assert devices["dleak"] == pytest.approx(1.0e-4)
    assert not any(name.startswith("n.xdut.xcsa.x0.nsg13_lv_pmos_") for name in devices)


def test_groups_are_root_sums_of_squares():
    devices = noise_groups.contributions(CONTRIBUTIONS)
    groups = noise_groups.group_totals(devices, noise_groups.csa_map(SCHEMATIC, EXTRACTED))
    assert groups["csa_core input device"] == pytest.approx((2 * 25e-8) ** 0.5)
    assert groups["csa_core Rf"] == pytest.approx(1.3e-4)
    assert groups["csa_core sink"] == pytest.approx(2.0e-4)
    assert groups["first biquad network"] == pytest.approx(1.0e-3)
    assert groups["leakage"] == pytest.approx(1.0e-4)
    assert groups["csa_core unmatched in csa_core"] == pytest.approx(1.0e-5)


def test_missing_subcircuit_fails():
    with pytest.raises(noise_groups.GroupError):
        noise_groups.csa_map(SCHEMATIC, EXTRACTED.replace("csa_core", "other_core"))


def test_garbled_contributions_fail():
    with pytest.raises(noise_groups.GroupError):
        noise_groups.contributions(CONTRIBUTIONS.replace("onoise_total", "onoise-total"))


def test_noise_of_a_device_missing_from_the_netlist_fails():
    devices = noise_groups.contributions(CONTRIBUTIONS)
    mapping = noise_groups.csa_map(SCHEMATIC, EXTRACTED)
    del mapping["x2"]
    with pytest.raises(noise_groups.GroupError):
        noise_groups.group_totals(devices, mapping)


def test_truncated_number_fails():
    with pytest.raises(noise_groups.GroupError):
        noise_groups.number("0.15uu")
