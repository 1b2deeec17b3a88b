"""Waveforms written by ngspice's wrdata, and the edge and level readings taken from them."""
import math
from pathlib import Path

import numpy as np


class WaveError(ValueError):
    """A waveform file or signal that can't be measured."""


def read_wrdata(path, names):
    """Read a wrdata file (time, value pairs per signal) into {name: (time, value)} for the given names, in order."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such waveform file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise WaveError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]!r}") from None
    if not rows:
        raise WaveError(f"{path}: no data")
    width = 2 * len(names)
    if any(len(row) != width for row in rows):
        raise WaveError(f"{path}: expected {width} columns for {len(names)} signals")
    data = np.array(rows)
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveError(f"{path}: time runs backwards")
    return {name: (data[:, 2 * index], data[:, 2 * index + 1]) for index, name in enumerate(names)}


def crossings(time, value, level, edge):
    """Times where value crosses level, rising (edge='rise') or falling ('fall'), by linear interpolation."""
    if edge not in ("rise", "fall"):
        raise WaveError(f"edge must be rise or fall, not {edge!r}")
    time, value = np.asarray(time, float), np.asarray(value, float)
    if len(time) < 2 or len(time) != len(value) or not np.all(np.isfinite(value)):
        raise WaveError("a signal needs two or more finite points")
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    start, stop = value[index], value[index + 1]
    fraction = (level - start) / (stop - start)
    return time[index] + fraction * (time[index + 1] - time[index])


def value_at(time, value, when):
    """The value at each time in when, linearly interpolated; a time outside the record can't be read."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    when = np.atleast_1d(np.asarray(when, float))
    if np.any(when < time[0]) or np.any(when > time[-1]):
        raise WaveError("a sample time lies outside the record")
    return np.interp(when, time, value)


def last_change(time, value, level, start, stop):
    """The last time within [start, stop] at which value crosses level either way, or start if it never does."""
    found = [moment for edge in ("rise", "fall") for moment in crossings(time, value, level, edge) if start <= moment <= stop]
    return max(found, default=start)


def is_number(text):
    try:
        return math.isfinite(float(text))
    except ValueError:
        return False
