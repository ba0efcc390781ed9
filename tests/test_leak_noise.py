import math
import re
import subprocess
from pathlib import Path

import pytest

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
DECK = Path(__file__).parent / "cases" / "leak_noise.sp"


def test_leakage_junction_carries_shot_noise():
    result = subprocess.run(["ngspice", "-b", str(DECK)], capture_output=True, text=True, timeout=120, check=True)
    current = float(re.search(r"i\(vleak\) = (\S+)", result.stdout).group(1))
    rows = re.findall(r"^\d+\s+(\S+)\s+(\S+)", result.stdout, re.MULTILINE)
    assert len(rows) == 3
    density = float(rows[0][1])

    resistance = 100e6
    temperature = 300.15
    resistor_part = 4 * BOLTZMANN * temperature * resistance
    shot = math.sqrt(density**2 - resistor_part) / resistance
    expected = math.sqrt(2 * CHARGE * abs(current))

    assert abs(current) == pytest.approx(1e-9, rel=0.01)
    assert shot == pytest.approx(expected, rel=0.02)

