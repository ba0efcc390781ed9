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


def test_missing_row_fails():
    with pytest.raises(ValueError, match="no figure"):
        datasheet_table.render({"gain": {"tt": (2.45, "mV/fC", "schematic")}}, "a run")
