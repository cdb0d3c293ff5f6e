"""Writes the whole-circuit files of test_views.py: python3 make_cases.py (in this folder)."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from signals import pulses, value_at  # noqa: E402

T = 1.5625e-6
FRAME = 64 * T
VDD = 1.8
START = 174.375e-6
END = START + 2 * FRAME + 0.3 * T
HERE = Path(__file__).parent


def write(name, width=14.0, unknown=()):
    """PW, SYNC, VDD, the unknown flag and the supply current; SYNC reads high while unknown in the ramp."""
    converting = START + FRAME
    vectors = [
        pulses([(converting + (45 - width / 2) * T, converting + (45 + width / 2) * T)] if width else [], END),
        pulses([(0.0, 5e-6), (START, START + T), (converting, converting + T), (START + 2 * FRAME, None)], END,
               start_high=True),
        [(0.0, 0.0), (10e-6, VDD), (END, VDD)],
        pulses([(0.0, 5e-6), *unknown], END, start_high=True),
        # 20 uA outside the converting frame and 5 uA inside it: 9 uW at 1.8 V
        [(0.0, -20e-6), (converting - 10e-9, -20e-6), (converting, -5e-6), (START + 2 * FRAME, -5e-6),
         (START + 2 * FRAME + 10e-9, -20e-6), (END, -20e-6)],
    ]
    times = sorted({time for points in vectors for time, _ in points})
    with (HERE / name).open("w") as handle:
        for time in times:
            handle.write("".join(f" {time:.10e}  {value_at(points, time):.6e}" for points in vectors) + "\n")


write("power.txt")
write("nopulse.txt", width=None)
write("unknown.txt", unknown=[(300e-6, 301e-6)])
