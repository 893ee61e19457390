"""Reading ngspice wrdata files and timing their edges."""
import math

import numpy as np


class WaveformError(Exception):
    pass


def load(path):
    """A wrdata file written with wr_singlescale and wr_vecnames: a header, then numeric rows."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}") from error
    if len(names) < 2 or not rows:
        raise WaveformError(f"{path} holds no waveforms")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise WaveformError(f"{path} has a row that is not numbers: {error}") from error
    if table.ndim != 2 or table.shape[1] != len(names):
        raise WaveformError(f"{path}: {len(names)} names but rows of another width")
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) < 0):
        raise WaveformError(f"{path}: time is not increasing or a value is not finite")
    return {normalise(name): table[:, column] for column, name in enumerate(names)}


def normalise(name):
    name = name.lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def signal(waves, name):
    try:
        return waves[name]
    except KeyError:
        raise WaveformError(f"no waveform {name}") from None


def value_at(time, values, at):
    if at < time[0] or at > time[-1]:
        raise WaveformError(f"{at:g} s lies outside the run")
    return float(np.interp(at, time, values))


def intervals(time, values, level, active_low=False):
    """Spans in which a signal is past level (below it for an active-low one)."""
    active = values < level if active_low else values > level
    changes = np.nonzero(active[1:] != active[:-1])[0] + 1
    t0, t1 = time[changes - 1], time[changes]
    v0, v1 = values[changes - 1], values[changes]
    crossings = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    spans, start = [], None
    for index, crossing in zip(changes, crossings):
        if active[index]:
            start = crossing
        elif start is not None:
            spans.append((float(start), float(crossing)))
            start = None
    if start is not None:
        spans.append((float(start), float(time[-1])))
    return spans


def first_crossing(time, values, rising, start):
    """Time at which values first cross zero in the given direction at or after start, or None."""
    after = time >= start
    t, v = time[after], values[after]
    if not t.size:
        return None
    passed = v > 0 if rising else v < 0
    if passed[0]:
        return float(t[0])
    hits = np.nonzero(passed)[0]
    if not hits.size:
        return None
    k = hits[0]
    return float(t[k - 1] - v[k - 1] * (t[k] - t[k - 1]) / (v[k] - v[k - 1]))


def separation(first, second):
    """Gap between two spans, negative by the overlap when they overlap."""
    if second[0] >= first[1]:
        return second[0] - first[1]
    if first[0] >= second[1]:
        return first[0] - second[1]
    return -(min(first[1], second[1]) - max(first[0], second[0]))


def least_separation(spans, others):
    gaps = [separation(a, b) for a in spans for b in others]
    return min(gaps) if gaps else math.inf
