"""Writes the power-bench files of test_views.py: python3 make_cases.py (in this folder)."""

T = 1.5625e-6
FRAME = 64 * T
EDGE = 1e-9
END = 2 * FRAME + 60.5 * T


def signal(edges, high=1.8):
    points = [(0.0, 0.0)]
    for rise, fall in edges:
        points += [(rise, 0.0), (rise + EDGE, high), (fall, high), (fall + EDGE, 0.0)]
    return points + [(END, 0.0)]


def value_at(points, time):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


def write(name, widths, cosim):
    """Frame 1 at -FS and frame 2 at +FS, each pulse centred on clock 45."""
    edges = [(k * FRAME + (45 - width / 2) * T, k * FRAME + (45 + width / 2) * T)
             for k, width in ((1, widths[0]), (2, widths[1])) if width is not None]
    vectors = [signal(edges), signal([(k * FRAME, k * FRAME + T) for k in range(3)])]
    if cosim:
        vectors += [[(0.0, 0.0), (10e-6, 1.8), (END, 1.8)], [(0.0, 1.8), (5e-6, 1.8), (5e-6 + EDGE, 0.0), (END, 0.0)]]
    times = sorted({t for points in vectors for t, _ in points})
    with open(name, "w") as handle:
        for t in times:
            handle.write("".join(f" {t:.12e}  {value_at(points, t):.6e}" for points in vectors) + "\n")


# gates exact; cosim +0.2% FS at -FS (4.02 clocks) and -0.1% FS at +FS (23.99 clocks)
write("power_gates.txt", (4.0, 24.0), cosim=False)
write("power_cosim.txt", (4.02, 23.99), cosim=True)
# frame 1 of the gate-level view has no pulse
write("nopulse/power_gates.txt", (None, 24.0), cosim=False)
write("nopulse/power_cosim.txt", (4.02, 23.99), cosim=True)
# the co-simulated file without VDD and the unknown flag
write("nounknown/power_gates.txt", (4.0, 24.0), cosim=False)
write("nounknown/power_cosim.txt", (4.0, 24.0), cosim=False)
