"""Output edges, pulse widths and core power of the logic bench's two sequencer views."""

import argparse
import sys
from pathlib import Path

import numpy as np

from ingcap.pulse import MeasureError, check_known, crossings, numeric_rows

OUTPUTS = ("rst", "az", "s1p", "s2p", "s2n", "srv", "smp1", "smp2", "upd", "rsth", "up", "dn", "plate_ctl",
           "pw", "sync", "testq", "codeq1", "codeq0")
SUPPLIES = ("v(vdd)", "i(vcore)", "i(ving)", "i(vinc)", "v(xc.unknown)")
COLUMNS = SUPPLIES + tuple(f"v({view}_{name})" for name in OUTPUTS for view in ("g", "c"))
VIEWS = {"g": "transistor", "c": "co-simulated"}
CLOCK = 1.5625e-6
CLOCKS_PER_FRAME = 64
COSIM_DELAY = 100e-9
FRAME_TOLERANCE_CLOCKS = 0.1


def read(path):
    """Time and {column: values} of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    with path.open() as handle:
        names = handle.readline().lower().split()
        if not names or names[0] != "time":
            raise MeasureError(f"{path}: no header of vector names")
        missing = [name for name in COLUMNS if name not in names]
        if missing:
            raise MeasureError(f"{path}: no column {', '.join(missing[:3])}")
        data, keep = numeric_rows(path, handle, len(names), first=2)
    time = data[:, 0]
    return time[keep], {name: data[keep, index] for index, name in enumerate(names) if name in COLUMNS}


def edges(time, value, level, begin):
    """Times and directions (+1 rising, -1 falling) of the crossings after `begin`, in order."""
    rises, falls = crossings(time, value, level)
    at = np.concatenate((rises, falls))
    sense = np.concatenate((np.ones(len(rises)), -np.ones(len(falls))))
    order = np.argsort(at, kind="stable")
    at, sense = at[order], sense[order]
    return at[at > begin], sense[at > begin]


def supply_up(time, vectors, vdd):
    up = check_known(time, {"vdd": vectors["v(vdd)"], "unknown": vectors["v(xc.unknown)"]}, vdd)
    return time[up], up


def paired_edges(time, vectors, vdd, begin, start):
    """{output: (transistor edge times, co-simulated edge times less the delay)}; fail on any unpaired edge."""
    level = vdd / 2
    pairs = {}
    for name in OUTPUTS:
        gates, cosim = (vectors[f"v({view}_{name})"] for view in VIEWS)
        if (gates[start] > level) != (cosim[start] > level):
            raise MeasureError(f"{name} is {'high' if gates[start] > level else 'low'} in the transistor view and "
                               f"not in the co-simulated view when the supply is up")
        (g_at, g_sense), (c_at, c_sense) = edges(time, gates, level, begin), edges(time, cosim, level, begin)
        if len(g_at) != len(c_at):
            raise MeasureError(f"{name} has {len(g_at)} edges in the transistor view and {len(c_at)} in the "
                               f"co-simulated view")
        pairs[name] = (g_at, c_at - COSIM_DELAY)
    return pairs


def frames(sync_rises, clock, view=VIEWS["g"]):
    """SYNC rises, checked to be one frame apart; a calibration and a converting frame need three."""
    if len(sync_rises) < 3:
        raise MeasureError(f"{len(sync_rises)} SYNC rises in the {view} view; a calibration and a converting "
                           f"frame need 3")
    clocks = np.diff(sync_rises) / clock
    wrong = np.abs(clocks - CLOCKS_PER_FRAME) > FRAME_TOLERANCE_CLOCKS
    if np.any(wrong):
        at = sync_rises[1:][wrong][0]
        raise MeasureError(f"SYNC of the {view} view rises {clocks[wrong][0]:.3f} clocks after the one before, "
                           f"at {at * 1e6:.3f} us, not {CLOCKS_PER_FRAME}")
    return sync_rises


def pulses(rises_falls, name, converting):
    """(rise, fall) pairs of PW; PW must stay low before the first converting frame and be low at the end."""
    at, sense = rises_falls
    if len(at) and sense[0] < 0:
        raise MeasureError(f"PW of the {name} view is high when the supply is up")
    if len(at) % 2:
        raise MeasureError(f"PW of the {name} view is high at the end of the run")
    pairs = at.reshape(-1, 2)
    if len(pairs) and pairs[0, 0] < converting:
        raise MeasureError(f"PW of the {name} view rises at {pairs[0, 0] * 1e6:.3f} us, before the converting frame")
    return pairs


def average(time, value, begin, end):
    window = np.concatenate(([begin], time[(time > begin) & (time < end)], [end]))
    return np.trapezoid(np.interp(window, time, value), window) / (end - begin)


def measure(path, vdd, clock=CLOCK):
    """Figures of the logic bench: edge and PW differences in ns, core power over the first converting frame in uW."""
    time, vectors = read(path)
    up, start = supply_up(time, vectors, vdd)
    pairs = paired_edges(time, vectors, vdd, up, start)
    level = vdd / 2
    sync_rises = edges(time, vectors["v(g_sync)"], level, up)
    sync_rises = sync_rises[0][sync_rises[1] > 0]
    starts = frames(sync_rises, clock)
    begin, end = starts[1], starts[2]

    worst = (0.0, None, None)
    for name, (gates, cosim) in pairs.items():
        if len(gates):
            difference = cosim - gates
            index = np.argmax(np.abs(difference))
            if abs(difference[index]) > abs(worst[0]):
                worst = (difference[index], name, gates[index])

    g_rise_fall = edges(time, vectors["v(g_pw)"], level, up)
    c_rise_fall = edges(time, vectors["v(c_pw)"], level, up)
    g_pulses = pulses(g_rise_fall, VIEWS["g"], begin)
    c_pulses = pulses((c_rise_fall[0] - COSIM_DELAY, c_rise_fall[1]), VIEWS["c"], begin)
    if not len(g_pulses):
        raise MeasureError("PW gives no pulse in either view")
    widths = [(g_fall - g_rise, c_fall - c_rise) for (g_rise, g_fall), (c_rise, c_fall) in zip(g_pulses, c_pulses)]

    power = -vectors["v(vdd)"] * vectors["i(vcore)"]
    # The core's input pins load the transistor view's input cells alone.
    load = -vectors["v(vdd)"] * (vectors["i(ving)"] - vectors["i(vinc)"])
    return {
        "edges": sum(len(gates) for gates, _ in pairs.values()),
        "edge_error_ns": worst[0] * 1e9,
        "edge_worst": worst[1:],
        "widths_ns": [(gates * 1e9, cosim * 1e9) for gates, cosim in widths],
        "pw_error_ns": max((cosim - gates for gates, cosim in widths), key=abs) * 1e9,
        "frame_us": (end - begin) * 1e6,
        "core_supply_uw": average(time, power, begin, end) * 1e6,
        "core_input_uw": average(time, load, begin, end) * 1e6,
    }


def lines(found):
    text = [f"logic_edges = {found['edges']}",
            f"logic_edge_error_ns = {abs(found['edge_error_ns']):.3f}",
            f"logic_pw_error_ns = {abs(found['pw_error_ns']):.3f}"]
    for number, (gates, cosim) in enumerate(found["widths_ns"], 1):
        text += [f"logic_pw{number}_transistor_ns = {gates:.3f}", f"logic_pw{number}_cosim_ns = {cosim:.3f}"]
    text += [f"logic_frame_us = {found['frame_us']:.4f}",
             f"logic_core_supply_power_uw = {found['core_supply_uw']:.4f}",
             f"logic_core_input_power_uw = {found['core_input_uw']:.4f}",
             f"logic_core_power_uw = {found['core_supply_uw'] + found['core_input_uw']:.4f}"]
    return text


def worst_note(found):
    name, at = found["edge_worst"]
    if name is None:
        return "logic: no output edges compared"
    return f"logic: worst edge {found['edge_error_ns']:+.3f} ns on {name.upper()} at {at * 1e6:.4f} us"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ingcap.logic")
    parser.add_argument("file")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--clock-ns", type=float, default=CLOCK * 1e9)
    args = parser.parse_args(argv)
    try:
        found = measure(args.file, args.vdd, args.clock_ns * 1e-9)
    except MeasureError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines(found)))
    print(worst_note(found), file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
