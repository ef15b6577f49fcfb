# ----------------------------------------------------------------------
# waveform.py    reader for ngspice wrdata tables
# ----------------------------------------------------------------------
"""Tables written by ngspice's wrdata with wr_singlescale and wr_vecnames set."""

import math
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """A waveform file that is missing, empty or not a clean table."""


def read(path, names=None, min_points=3):
    """Columns of a wrdata table by name, the first one being the scale (time or frequency)."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: waveform file is missing")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: waveform file is empty")

    header = lines[0].split()
    if not header or _is_number(header[0]):
        raise WaveformError(f"{path}: first line must name the columns (set wr_vecnames)")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise WaveformError(f"{path}:{number}: {len(words)} columns where the header names {len(header)} (truncated file?)")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise WaveformError(f"{path}:{number}: non-numeric value in '{line.strip()[:60]}'") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(f"{path}:{number}: value is not finite")
        rows.append(values)
    if len(rows) < min_points:
        raise WaveformError(f"{path}: {len(rows)} data rows, at least {min_points} needed")

    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise WaveformError(f"{path}: scale column '{header[0]}' does not rise strictly")
    columns = {name.lower(): table[:, index] for index, name in enumerate(header)}
    columns["scale"] = table[:, 0]
    for name in names or []:
        if name.lower() not in columns:
            raise WaveformError(f"{path}: no column '{name}' (columns: {' '.join(header)})")
    return columns


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True
