"""Reader for ngspice wrdata files."""

import math
from pathlib import Path

import numpy as np


class WrdataError(ValueError):
    pass


def read_columns(path, column=1, stop=None):
    """Return the scale (first column) and one value column of a wrdata file.

    Raises WrdataError on a missing file, a garbled line, a scale that runs
    backwards, or a last scale point short of stop.
    """
    path = Path(path)
    if not path.is_file():
        raise WrdataError(f"{path}: no such file")

    rows = []
    width = None
    names = None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue

        # wr_vecnames puts one line of names on top
        if number == 1 and not any(_is_number(field) for field in fields):
            names = len(fields)
            continue

        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WrdataError(f"{path}:{number}: garbled line") from None
        if width is None:
            width = len(values)
        if len(values) != width or not all(math.isfinite(v) for v in values):
            raise WrdataError(f"{path}:{number}: garbled line")
        rows.append(values)

    if names is not None and names != width:
        raise WrdataError(f"{path}:1: garbled line")
    if len(rows) < 2:
        raise WrdataError(f"{path}: fewer than two data lines")
    if not 0 < column < width:
        raise WrdataError(f"{path}: no column {column} in {width}")

    data = np.array(rows)
    scale = data[:, 0]
    if np.any(np.diff(scale) < 0):
        raise WrdataError(f"{path}: scale runs backwards")
    if stop is not None and scale[-1] < stop * (1 - 1e-6):
        raise WrdataError(f"{path}: truncated, ends at {scale[-1]:g} before {stop:g}")
    return scale, data[:, column]


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
