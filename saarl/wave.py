"""Waveform files written by ngspice's wrdata."""

from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """A waveform file that is missing, empty, cut short or not in the expected form."""


def read(path, names=None):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns {vector name in lower case: numpy array}, with the scale under its own name (usually 'time').
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveformError(f"{path}: fewer than two points")
    header, rows = [word.lower() for word in lines[0]], lines[1:]
    if any(len(row) != len(header) for row in rows):
        raise WaveformError(f"{path}: a row does not have the {len(header)} columns of its header")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise WaveformError(f"{path}: {error}") from None
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path}: holds a value that is not a finite number")
    if np.any(np.diff(table[:, 0]) < 0):
        raise WaveformError(f"{path}: the scale {header[0]} runs backwards")
    data = {name: table[:, column] for column, name in enumerate(header)}
    missing = [name for name in (names or []) if name.lower() not in data]
    if missing:
        raise WaveformError(f"{path}: no vector {', '.join(missing)}")
    return data


def sample(time, values, at):
    """The values at the times at, by linear interpolation. Times outside the record are an error."""
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise WaveformError(f"a sample time lies outside the record ({time[0]:g} to {time[-1]:g} s)")
    return np.interp(at, time, values)


def crossings(time, values, level, direction=0):
    """Times at which values cross level, found by linear interpolation.

    direction is +1 for rising crossings only, -1 for falling ones only, 0 for both.
    """
    above = values > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if direction > 0:
        index = index[above[index + 1]]
    elif direction < 0:
        index = index[~above[index + 1]]
    first, second = values[index], values[index + 1]
    return time[index] + (level - first) / (second - first) * (time[index + 1] - time[index])
