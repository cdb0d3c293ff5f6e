"""Writes the logic-bench files of test_logic.py: python3 make_cases.py (in this folder)."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from signals import pulses, value_at  # noqa: E402

T = 1.5625e-6
FRAME = 64 * T
START = 10e-6
DELAY = 100e-9
VDD = 1.8
END = START + 3 * FRAME + 0.3 * T
OUTPUTS = ("rst", "az", "s1p", "s2p", "s2n", "srv", "smp1", "smp2", "upd", "rsth", "up", "dn", "plate_ctl",
           "pw", "sync", "testq", "codeq1", "codeq0")
HERE = Path(__file__).parent


def frame_edges(frame, begin, end):
    return START + frame * FRAME + begin * T, START + frame * FRAME + end * T


def views(rst=0.0, pw=((0.0, 0.0), (0.0, 0.0)), sync_clocks=64, extra_smp1=False, pw_in_calibration=False):
    """Edges of both views: RST each frame, UP and PW in the two converting frames, SYNC from the calibration
    frame; the co-simulated edges are late by the delay plus the planted offsets (rst, and pw per pulse)."""
    frames = (0, 1, 2, 3)
    sync = [START + index * FRAME + (sync_clocks - 64) * T * (index == 3) for index in frames]
    gates, cosim = {}, {}
    gates["rst"] = [frame_edges(frame, 0, 2) for frame in frames[:3]]
    cosim["rst"] = [(rise + DELAY + rst * 1e-9, fall + DELAY + rst * 1e-9) for rise, fall in gates["rst"]]
    gates["up"] = [frame_edges(frame, 31.5, 45.5) for frame in (1, 2)]
    cosim["up"] = [(rise + DELAY, fall + DELAY) for rise, fall in gates["up"]]
    gates["pw"] = [frame_edges(1, 38.27, 52.41), frame_edges(2, 30.6, 57.2)]
    if pw_in_calibration:
        gates["pw"].insert(0, frame_edges(0, 38.2, 52.3))
        pw = ((0.0, 0.0), *pw)
    cosim["pw"] = [(rise + DELAY + a * 1e-9, fall + DELAY + b * 1e-9) for (rise, fall), (a, b) in zip(gates["pw"], pw)]
    gates["sync"] = [(rise, rise + T) for rise in sync[:3]] + [(sync[3], None)]
    cosim["sync"] = [(rise + DELAY, fall + DELAY) for rise, fall in gates["sync"][:3]] + [(sync[3] + DELAY, None)]
    gates["smp1"] = [frame_edges(frame, 4, 5) for frame in (1, 2)]
    cosim["smp1"] = [(rise + DELAY, fall + DELAY) for rise, fall in gates["smp1"]]
    if extra_smp1:
        cosim["smp1"].append(frame_edges(2, 40, 41))
    return gates, cosim


def write(name, gates, cosim, unknown=(), garble=None, header=True):
    """The logic bench's wrdata columns; outputs not given stay low, S1P and S2P stay high."""
    high = {"s1p", "s2p", "plate_ctl"}
    vectors = {
        "v(vdd)": [(0.0, 0.0), (3e-6, VDD), (END, VDD)],
        # the core draws 5 uA outside the first converting frame and 0.5 uA inside it
        "i(vcore)": [(0.0, -5e-6), (START + FRAME - 10e-9, -5e-6), (START + FRAME, -0.5e-6),
                     (START + 2 * FRAME, -0.5e-6), (START + 2 * FRAME + 10e-9, -5e-6), (END, -5e-6)],
        "i(ving)": [(0.0, -0.2e-6), (END, -0.2e-6)],
        "i(vinc)": [(0.0, -0.15e-6), (END, -0.15e-6)],
        "v(xc.unknown)": pulses([(0.0, 2.6e-6), *unknown], END, start_high=True),
    }
    for output in OUTPUTS:
        for view, edges in (("g", gates), ("c", cosim)):
            vectors[f"v({view}_{output})"] = (pulses(edges[output], END) if output in edges else
                                              [(0.0, VDD if output in high else 0.0), (END, VDD if output in high else 0.0)])
    times = sorted({time for points in vectors.values() for time, _ in points})
    path = HERE / name
    path.parent.mkdir(exist_ok=True)
    with path.open("w") as handle:
        if header:
            handle.write(" time            " + "".join(f" {column:<16}" for column in vectors) + "\n")
        for number, time in enumerate(times):
            line = f" {time:.10e}" + "".join(f" {value_at(points, time):.4e}" for points in vectors.values())
            if garble is not None and number == garble:
                line = line[:len(line) // 2]
            handle.write(line + "\n")


# co-simulated RST 2 ns late, PW 3 and 1 ns late in pulse 1 (width -2 ns), 1 ns late and 4 ns early in
# pulse 2 (width -5 ns): worst edge -4 ns on PW, worst width -5 ns in pulse 2
write("known.txt", *views(rst=2.0, pw=((3.0, 1.0), (1.0, -4.0))))
# RST 6 ns late, PW 3 ns early and 4 ns late in pulse 1 (width +7 ns), 1 ns late at the fall of pulse 2:
# worst edge +6 ns on RST, worst width +7 ns in pulse 1
write("swapped.txt", *views(rst=6.0, pw=((-3.0, 4.0), (0.0, 1.0))))
write("unknown.txt", *views(), unknown=[(50e-6, 51e-6)])
write("extra_edge.txt", *views(extra_smp1=True))
write("sync63.txt", *views(sync_clocks=63))
write("pw_in_calibration.txt", *views(pw_in_calibration=True))
write("garbled.txt", *views(), garble=40)
write("no_header.txt", *views(), header=False)
