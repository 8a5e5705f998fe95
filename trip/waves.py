# ------------------------------------------------------------------------------
# waves.py            crossings of sampled waveforms
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np


class WaveError(RuntimeError):
    """A waveform file is missing, empty or not numeric."""


def crossing(time, wave, level, after, falling):
    """First time after `after` that wave crosses level in the given direction, or None."""
    start = np.searchsorted(time, after)
    above = wave[start:] > level
    changes = np.flatnonzero(above[:-1] & ~above[1:] if falling else ~above[:-1] & above[1:])
    if not len(changes):
        return None
    index = start + changes[0]
    t0, t1, v0, v1 = time[index], time[index + 1], wave[index], wave[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, wave, moment):
    return float(np.interp(moment, time, wave))


def read_wrdata(path, count):
    """Time and `count` waveforms from an ngspice wrdata file (time, value pairs per vector)."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"no waveform file {path}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as garbled:
        raise WaveError(f"{path} is not a numeric table: {garbled}") from None
    if table.shape[0] < 2 or table.shape[1] != 2 * count:
        raise WaveError(f"{path} holds {table.shape[1]} columns and {table.shape[0]} rows, not {2 * count} columns")
    return table[:, 0], [table[:, 2 * index + 1] for index in range(count)]
