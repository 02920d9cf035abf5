"""Hold noise margin of a 6T cell from its two open-loop transfer curves."""
import math

import numpy as np


class CurveError(ValueError):
    pass


def _check(name, values, length=None):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise CurveError(f"{name}: needs a one-dimensional curve of two points or more")
    if length is not None and values.size != length:
        raise CurveError(f"{name}: {values.size} points against {length}")
    if not np.all(np.isfinite(values)):
        raise CurveError(f"{name}: value that is not finite")
    return values


def lobes(x, q_of_qb, qb_of_q):
    """Sides, in volts, of the largest squares in the q-high and q-low lobes.

    Both halves are swept over the same input x, which should run a little past
    both rails so that the stable points fall inside the sweep. q_of_qb is the
    output of the half whose output is q, and qb_of_q that of the half whose
    output is qb. A lobe counts only between two crossings of the curves, so a
    cell with a single crossing has no lobe at all.
    """
    x = _check("input", x)
    q_of_qb = _check("q curve", q_of_qb, x.size)
    qb_of_q = _check("qb curve", qb_of_q, x.size)
    if np.any(np.diff(x) <= 0):
        raise CurveError("input: sweep must rise")

    # 45 degree rotation, so a square's diagonal runs along v
    u_right, v_right = (x - qb_of_q) / math.sqrt(2), (x + qb_of_q) / math.sqrt(2)
    u_left, v_left = (q_of_qb - x) / math.sqrt(2), (q_of_qb + x) / math.sqrt(2)
    order_right, order_left = np.argsort(u_right), np.argsort(u_left)
    low = max(u_right.min(), u_left.min())
    high = min(u_right.max(), u_left.max())
    if not high > low:
        raise CurveError("the two curves share no span to compare")
    grid = np.linspace(low, high, 8001)
    gap = (np.interp(grid, u_left[order_left], v_left[order_left])
           - np.interp(grid, u_right[order_right], v_right[order_right]))

    # lobes between crossings
    crossings = np.flatnonzero(np.sign(gap[:-1]) != np.sign(gap[1:]))
    high_lobe = low_lobe = 0.0
    for first, last in zip(crossings[:-1], crossings[1:]):
        inside = gap[first + 1:last + 1]
        if inside.size == 0:
            continue
        if inside[0] > 0:
            high_lobe = max(high_lobe, inside.max())
        elif inside[0] < 0:
            low_lobe = max(low_lobe, -inside.min())
    return high_lobe / math.sqrt(2), low_lobe / math.sqrt(2)


def hold_margin(x, q_of_qb, qb_of_q):
    """Side of the largest square in the smaller lobe, in volts."""
    return min(lobes(x, q_of_qb, qb_of_q))


def hold_limit(levels, margins):
    """Supply at which a cell's margin closes, in the unit of levels.

    The lowest two levels at which the margin is open give a line, and its zero
    is kept between the lowest open level and the closed level below it. Below
    the lowest level the zero is only an estimate. Returns nan when no level is
    open.
    """
    levels = _check("levels", levels)
    margins = _check("margins", margins, levels.size)
    order = np.argsort(levels)
    levels, margins = levels[order], margins[order]
    closed = np.flatnonzero(margins <= 0)
    lowest = closed[-1] + 1 if closed.size else 0
    if lowest >= levels.size:
        return float("nan")
    if lowest == levels.size - 1:
        return float(levels[lowest])
    slope = (margins[lowest + 1] - margins[lowest]) / (levels[lowest + 1] - levels[lowest])
    zero = levels[lowest] - margins[lowest] / slope if slope > 0 else levels[lowest]
    floor = levels[lowest - 1] if lowest > 0 else -np.inf
    return float(min(max(zero, floor), levels[lowest]))
