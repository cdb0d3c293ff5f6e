"""Writes the wrdata cases of test_pulse.py: python3 make_cases.py (in this folder)."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from signals import value_at  # noqa: E402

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


def write(name, pw_edges, frames=3, cut=None, extra=(), end=None):
    """A wrdata file of PW, SYNC and any extra (points) vectors on the union of their time points."""
    end = frames * FRAME if end is None else end
    sync = signal([(k * FRAME, k * FRAME + T) for k in range(frames)], end)
    vectors = [signal(pw_edges, end), sync, *extra]
    times = sorted({t for points in vectors for t, _ in points if t <= end})
    lines = ["".join(f" {t:.12e}  {value_at(points, t):.6e}" for points in vectors) for t in times]
    text = "\n".join(lines) + "\n"
    if cut is not None:
        text = "\n".join(lines[:cut]) + "\n" + lines[cut][:30]
    with open(name, "w") as handle:
        handle.write(text)


KNOWN = [(38.0 * T, 62.0 * T), (FRAME + 43.0 * T, FRAME + 47.0 * T)]

# frame 0: 24 clocks (r = +1/4) from 38.0 T; frame 1: 4 clocks (r = -1/4) from 43.0 T
write("known.txt", KNOWN)
# frame 1 has its edges swapped: PW is high from before the frame start to 43 T and rises again at 47 T
write("swapped.txt", [(38.0 * T, 62.0 * T), (FRAME - 0.5 * T, FRAME + 43.0 * T), (FRAME + 47.0 * T, 2 * FRAME + 1.0 * T)])
# frame 0: two pulses (a glitch in B)
write("double.txt", [(38.0 * T, 40.0 * T), (41.0 * T, 62.0 * T), (FRAME + 43.0 * T, FRAME + 47.0 * T)])
# cut in the middle of a line
write("truncated.txt", KNOWN, cut=12)
with open("garbled.txt", "w") as handle:
    handle.write(" 0.000000e+00  0.0  0.000000e+00  0.0\n 1.0e-9  nan?  1.0e-9  1.8\n")

# the run stops at clock 48 of frame 1, after its PW fall at 47 T
write("open.txt", KNOWN, frames=2, end=FRAME + 48.0 * T)
# the run stops at clock 45 of frame 1, before its PW fall
write("short.txt", KNOWN, frames=2, end=FRAME + 45.0 * T)

# co-simulated: VDD ramps to 1.8 V in 10 us and reaches 90% at 9 us; UNKNOWN falls at 8 us, or at 9.5 us
SUPPLY = [(0.0, 0.0), (10e-6, 1.8), (3 * FRAME, 1.8)]
write("cosim.txt", KNOWN, extra=(SUPPLY, [(0.0, 1.8), (8e-6, 1.8), (8e-6 + EDGE, 0.0), (3 * FRAME, 0.0)]))
write("unknown_late.txt", KNOWN, extra=(SUPPLY, [(0.0, 1.8), (9.5e-6, 1.8), (9.5e-6 + EDGE, 0.0), (3 * FRAME, 0.0)]))

# servo: the plate falls 1.8 V at 5.5 T and rises at 18.5 T in each frame, C1 + C2 = 4 pF, and both
# servo branches carry 1.01 Vex (C1 + C2) / (20 T) with the sign of an ngspice drain current: +1.00%
SERVO = 1.01 * 1.8 * 4e-12 / (20 * T)
plate = [(0.0, 1.8)]
for k in range(3):
    plate += [(k * FRAME + 5.5 * T, 1.8), (k * FRAME + 5.5 * T + 20e-9, 0.0),
              (k * FRAME + 18.5 * T, 0.0), (k * FRAME + 18.5 * T + 20e-9, 1.8)]
plate.append((3 * FRAME, 1.8))
current = [(0.0, -SERVO), (3 * FRAME, -SERVO)]
write("servo.txt", KNOWN, extra=(plate, current, current))

# over-range and zero: frame 0 clipped at +0.32 (28.5 clocks from the start of B), frame 1 the one-clock
# pulse of r = -0.4 from the end of B, frame 2 r = 0 read 0.2 clock long (+2% FS)
write("overrange.txt", [(31.5 * T, 60.0 * T), (FRAME + 45.5 * T, FRAME + 46.5 * T), (2 * FRAME + 38.0 * T, 2 * FRAME + 52.2 * T)])
