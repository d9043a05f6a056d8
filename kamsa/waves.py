"""Reads the waveform files that KAMSA's decks write, and finds edges in them.

A deck writes its waveforms with

    set wr_singlescale
    set wr_vecnames
    wrdata FILE v(strobe) v(dout) vin ...

which gives one header line of names ('time' first) and one row of numbers per time point. Anything else
(a missing or unknown column, a short row, a word that is not a number, time going backwards, too few
points) raises WaveError: a file that can't be read is never taken as an empty result.
"""

from pathlib import Path

import numpy as np


class WaveError(ValueError):
    """The waveform file is missing, truncated or garbled."""


def read(path, *names):
    """{name: column} for time and the named vectors of a wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"no waveform file {path}")
    lines = path.read_text(errors="replace").strip().split("\n")
    if len(lines) < 3:
        raise WaveError(f"{path}: fewer than two rows")
    header = lines[0].split()
    if not header or header[0] != "time":
        raise WaveError(f"{path}: the first line is not a header that starts with 'time'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise WaveError(f"{path}:{number}: {len(words)} values where the header names {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise WaveError(f"{path}:{number}: a value is not a number") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveError(f"{path}: time goes backwards")
    columns = {name: data[:, n] for n, name in enumerate(header)}
    missing = [name for name in names if name not in columns]
    if missing:
        raise WaveError(f"{path}: no column {', '.join(missing)} (there are {', '.join(header)})")
    return columns


def crossings(time, value, level, rising=True):
    """Times at which value crosses level upward (rising) or downward, by linear interpolation."""
    time, value = np.asarray(time), np.asarray(value)
    above = value >= level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    t0, t1, v0, v1 = time[index], time[index + 1], value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def at(time, value, when):
    """The value at the given times, by linear interpolation."""
    return np.interp(when, time, value)
