"""Crossings, delays and worst cases on sampled waveforms."""
import numpy as np


class MeasureError(RuntimeError):
    pass


def crossing(time, value, level, edge, after=None, before=None):
    """Time of the first crossing of level on the given edge ('rise' or 'fall').

    The crossing is interpolated linearly between samples. A waveform that
    never crosses inside the window raises MeasureError.
    """
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, not {edge!r}")
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("waveform too short or shapes differ")
    start = 0 if after is None else int(np.searchsorted(time, after))
    stop = time.size if before is None else int(np.searchsorted(time, before, side="right"))
    above = value[start:stop] > level
    if edge == "rise":
        steps = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        steps = np.nonzero(above[:-1] & ~above[1:])[0]
    if steps.size == 0:
        raise MeasureError(f"no {edge} through {level:g} in the window")
    i = start + steps[0]
    v0, v1 = value[i], value[i + 1]
    t0, t1 = time[i], time[i + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, value, instant):
    """Linearly interpolated value at an instant inside the waveform."""
    time = np.asarray(time, dtype=float)
    if instant < time[0] or instant > time[-1]:
        raise MeasureError(f"instant {instant:g} outside the waveform")
    return float(np.interp(instant, time, value))


def worst(figures, sense):
    """Worst of named figures: the largest for sense 'max', the smallest for 'min'.

    Returns (name, value). An empty set raises MeasureError.
    """
    if sense not in ("max", "min"):
        raise ValueError(f"sense must be max or min, not {sense!r}")
    if not figures:
        raise MeasureError("no figures to pick from")
    pick = max if sense == "max" else min
    name = pick(figures, key=lambda key: figures[key])
    return name, figures[name]


def largest_difference(time, upper, lower, after=None, before=None):
    """Largest value of upper minus lower inside a window, with its time."""
    time = np.asarray(time, dtype=float)
    mask = np.ones(time.shape, dtype=bool)
    if after is not None:
        mask &= time >= after
    if before is not None:
        mask &= time <= before
    if not np.any(mask):
        raise MeasureError("empty window")
    difference = (np.asarray(upper) - np.asarray(lower))[mask]
    index = int(np.argmax(difference))
    return float(difference[index]), float(time[mask][index])


def average(time, value, after=None, before=None):
    """Time-weighted mean of a sampled waveform inside a window."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    mask = np.ones(time.shape, dtype=bool)
    if after is not None:
        mask &= time >= after
    if before is not None:
        mask &= time <= before
    if np.count_nonzero(mask) < 2:
        raise MeasureError("fewer than two samples in the window")
    t = time[mask]
    v = value[mask]
    area = float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)))
    return area / (t[-1] - t[0])


def lost_cells(stored, levels, margin=0.05):
    """Keys of the cells that no longer hold their stored bit.

    stored maps a cell to its bit, levels maps it to (q, qb) in volts. A cell
    holds a one when q is above qb by more than margin, and a zero the other
    way round, so a cell left near its metastable point counts as lost. A cell
    without levels is an error.
    """
    lost = []
    for cell, bit in stored.items():
        if cell not in levels:
            raise MeasureError(f"no levels for cell {cell}")
        q, qb = levels[cell]
        held = q - qb if bit else qb - q
        if held <= margin:
            lost.append(cell)
    return sorted(lost)
