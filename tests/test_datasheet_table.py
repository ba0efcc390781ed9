import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import datasheet_table  # noqa: E402


@pytest.mark.parametrize("order", [("tt", "ss_cold", "ff_hot"), ("ff_hot", "ss_cold", "tt")])
def test_spread_either_order(order):
    values = {"tt": 2.0, "ss_cold": 1.5, "ff_hot": 3.0}
    points = {where: (values[where], "mV", "schematic") for where in order}
    assert datasheet_table.spread(points) == (1.5, 2.0, 3.0)


def test_spread_over_swept_points():
    points = {"tt cdet=2p": (76.6, "deg", "schematic"), "tt cdet=20p": (86.8, "deg", "schematic"),
              "ff_hot cdet=2p": (64.5, "deg", "schematic")}
    assert datasheet_table.spread(points) == (64.5, None, 86.8)


def test_parts_joined_to_their_largest():
    points = {"tt part=1": (0.38, "mV", "schematic"), "tt part=2": (0.21, "mV", "schematic"),
              "tt part=3": (0.19, "mV", "schematic"), "ss_cold part=1": (2.35, "mV", "schematic"),
              "ss_cold part=2": (2.30, "mV", "schematic"), "ff_hot part=3": (0.20, "mV", "schematic")}
    joined = datasheet_table.join_parts(points)
    assert joined == {"tt": (0.38, "mV", "schematic"), "ss_cold": (2.35, "mV", "schematic"),
                      "ff_hot": (0.20, "mV", "schematic")}
    assert datasheet_table.spread(joined) == (0.20, 0.38, 2.35)


def test_other_conditions_not_joined():
    points = {"tt cdet=2p": (76.6, "deg", "schematic"), "tt cdet=20p": (86.8, "deg", "schematic")}
    assert datasheet_table.join_parts(points) == points


def test_missing_row_fails():
    with pytest.raises(ValueError, match="no figure"):
        datasheet_table.render({"gain": {"tt": (2.45, "mV/fC", "schematic")}}, "a run")
