"""Piecewise-linear stimulus for the macro's clocked inputs."""

EDGE = 100e-12


def clock(period, high, start, cycles, vdd):
    """PWL points of a clock whose first rising edge is at start."""
    points = [(0.0, 0.0)]
    for n in range(cycles):
        rise = start + n * period
        points += [(rise, 0.0), (rise + EDGE, vdd), (rise + high, vdd), (rise + high + EDGE, 0.0)]
    return points


def levels(values, period, start, vdd, lead):
    """PWL points of a logic input holding values[n] across the rising edge of cycle n.

    Each value is set lead seconds before its rising edge.
    """
    points = [(0.0, vdd if values[0] else 0.0)]
    for n, value in enumerate(values):
        when = start + n * period - lead
        previous = points[-1][1]
        level = vdd if value else 0.0
        if level != previous and when > points[-1][0] + EDGE:
            points += [(when, previous), (when + EDGE, level)]
    return points


def pwl(name, node, points):
    """A PWL voltage source line."""
    text = " ".join(f"{t:.12g} {v:.6g}" for t, v in points)
    return f"V{name} {node} 0 pwl({text})\n"
