"""Read waveforms that an ngspice deck wrote with `wrdata` (set wr_singlescale, set wr_vecnames).

The file holds one header line of vector names, the first being time, and one row of numbers per time
point. Anything else fails: a missing file or vector, a short or non-numeric row, a NaN, or time that
does not increase. A check that can't read its input must never read it as zero.
"""
import math

import numpy as np


class WaveError(Exception):
    """The waveform file can't serve the measurement."""


def read_wrdata(path, required, scale="time"):
    """Return {name: array} for the required vectors (lower-case names, as ngspice writes them). The first
    column is the scale: time, or for a DC sweep of a source the name ngspice gives it (v-sweep)."""
    try:
        with open(path) as f:
            lines = [ln for ln in f.read().splitlines() if ln.strip()]
    except OSError as e:
        raise WaveError(f"{path}: can't read: {e}") from e
    if len(lines) < 3:
        raise WaveError(f"{path}: {len(lines)} lines; a header and at least two time points are needed")
    names = [n.lower() for n in lines[0].split()]
    if not names or names[0] != scale:
        raise WaveError(f"{path}: the header does not start with {scale!r}: {lines[0][:80]!r}")
    rows = []
    for i, ln in enumerate(lines[1:], start=2):
        words = ln.split()
        if len(words) != len(names):
            raise WaveError(f"{path}:{i}: {len(words)} values for {len(names)} vectors")
        try:
            row = [float(w) for w in words]
        except ValueError as e:
            raise WaveError(f"{path}:{i}: not a number: {ln[:80]!r}") from e
        if any(math.isnan(v) or math.isinf(v) for v in row):
            raise WaveError(f"{path}:{i}: NaN or infinity")
        rows.append(row)
    data = np.array(rows)
    t = data[:, 0]
    if np.any(np.diff(t) <= 0):
        raise WaveError(f"{path}: {scale} does not increase")
    out = {scale: t}
    for name in required:
        key = name.lower()
        if key not in names:
            raise WaveError(f"{path}: no vector {name!r} (has {', '.join(names[1:])})")
        out[key] = data[:, names.index(key)]
    return out


def crossings(t, v, level, direction):
    """Times at which v crosses level (direction +1 rising, -1 falling), by linear interpolation."""
    level = np.broadcast_to(np.asarray(level, dtype=float), v.shape)
    d = v - level
    if direction > 0:
        idx = np.nonzero((d[:-1] < 0) & (d[1:] >= 0))[0]
    else:
        idx = np.nonzero((d[:-1] > 0) & (d[1:] <= 0))[0]
    frac = d[idx] / (d[idx] - d[idx + 1])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def value_at(t, v, when):
    """v at time when, by linear interpolation; a time outside the record fails."""
    if when < t[0] or when > t[-1]:
        raise WaveError(f"time {when:.3e} s is outside the record ({t[0]:.3e} to {t[-1]:.3e} s)")
    return float(np.interp(when, t, v))
