"""Piecewise-linear test signals shared by the case generators."""

EDGE = 1e-9


def pulses(edges, end, high=1.8, start_high=False):
    """Points of a signal with the given (rise, fall) times; a fall of None stays high to the end."""
    points = [(0.0, high if start_high else 0.0)]
    for rise, fall in edges:
        points += [(rise, 0.0), (rise + EDGE, high)]
        if fall is not None:
            points += [(fall, high), (fall + EDGE, 0.0)]
    return points + [(end, points[-1][1])]


def value_at(points, time):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]
