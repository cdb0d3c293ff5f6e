"""Writes the wrdata cases of test_pulse.py: python3 make_cases.py (in this folder)."""

T = 1.5625e-6
FRAME = 64 * T
EDGE = 1e-9


def signal(edges, end, high=1.8):
    """Points of a 0/high signal with the given (rise, fall) pairs."""
    points = [(0.0, 0.0)]
    for rise, fall in edges:
        points += [(rise, 0.0), (rise + EDGE, high), (fall, high), (fall + EDGE, 0.0)]
    points.append((end, 0.0))
    return points


def value_at(points, time):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


def write(name, pw_edges, frames=3, cut=None):
    end = frames * FRAME
    sync = signal([(k * FRAME, k * FRAME + T) for k in range(frames)], end)
    pw = signal(pw_edges, end)
    times = sorted({t for t, _ in sync} | {t for t, _ in pw})
    lines = [f" {t:.12e}  {value_at(pw, t):.6e}  {t:.12e}  {value_at(sync, t):.6e}" for t in times]
    text = "\n".join(lines) + "\n"
    if cut is not None:
        text = text[:cut]
    with open(name, "w") as handle:
        handle.write(text)


# frame 0: 24 clocks (r = +1/4) from 38.0 T; frame 1: 4 clocks (r = -1/4) from 43.0 T
write("known.txt", [(38.0 * T, 62.0 * T), (FRAME + 43.0 * T, FRAME + 47.0 * T)])
# frame 1 has its edges swapped: PW is high from before the frame start to 43 T and rises again at 47 T
write("swapped.txt", [(38.0 * T, 62.0 * T), (FRAME - 0.5 * T, FRAME + 43.0 * T), (FRAME + 47.0 * T, 2 * FRAME + 1.0 * T)])
# frame 0: two pulses (a glitch in B)
write("double.txt", [(38.0 * T, 40.0 * T), (41.0 * T, 62.0 * T), (FRAME + 43.0 * T, FRAME + 47.0 * T)])
# cut in the middle of a line
write("truncated.txt", [(38.0 * T, 62.0 * T), (FRAME + 43.0 * T, FRAME + 47.0 * T)], cut=1000)
with open("garbled.txt", "w") as handle:
    handle.write(" 0.000000e+00  0.0  0.000000e+00  0.0\n 1.0e-9  nan?  1.0e-9  1.8\n")
