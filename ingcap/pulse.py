"""Pulse widths of ingcap transients written by ngspice's wrdata."""

import argparse
import sys
from pathlib import Path

import numpy as np

CLOCKS_PER_FRAME = 64
FULL_SCALE = 0.25
PW_OFFSET_CLOCKS = 14.0
PW_GAIN_CLOCKS = 40.0
SERVO_WINDOW_CLOCKS = (6.0, 15.0)
SERVO_PLATE_CLOCKS = (5.2, 15.0)
SERVO_SAMPLE_CLOCKS = 10.0
SETTLED_CLOCKS = 0.1
SUPPLY_UP = 0.9
LAST_FRAME_CLOCKS = 46.0
COLUMNS = ("pw", "sync", "vdd", "unknown", "vod", "plate", "isrc", "isnk")


class MeasureError(Exception):
    pass


def numeric_rows(path, lines, width, first=1):
    """Rows of `width` numbers from the text lines of `path`, finite, at least two, time never going back.

    Returns the rows and a mask that drops each row whose time repeats the one before."""
    rows = []
    for number, line in enumerate(lines, first):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != width:
            raise MeasureError(f"{path}:{number}: {len(fields)} columns, expected {width}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()[:60]}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    step = np.diff(data[:, 0])
    if np.any(step < 0):
        raise MeasureError(f"{path}: time goes back")
    return data, np.concatenate(([True], step > 0))


def read_wrdata(path, names):
    """Read an ngspice wrdata file of len(names) vectors on one time axis."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    with path.open() as handle:
        data, keep = numeric_rows(path, handle, 2 * len(names))
    time = data[:, 0]
    if not np.all(data[:, 0::2] == time[:, None]):
        raise MeasureError(f"{path}: vectors are on different time axes")
    return time[keep], {name: data[keep, 2 * index + 1] for index, name in enumerate(names)}


def crossings(time, value, level):
    """Rising and falling crossing times of `level`, linearly interpolated."""
    above = value > level
    change = np.nonzero(above[1:] != above[:-1])[0]
    t0, t1 = time[change], time[change + 1]
    v0, v1 = value[change], value[change + 1]
    at = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    rising = above[change + 1]
    return at[rising], at[~rising]


def frame_starts(time, sync, level, split=()):
    """Frame start times (SYNC rises) grouped in segments cut at the `split` times, and the clock period.

    SYNC edges are one frame apart, or two where a settling frame, which gives no SYNC, lies between."""
    rises, _ = crossings(time, sync, level)
    bounds = [-np.inf, *sorted(split), np.inf]
    segments = [rises[(rises > low) & (rises <= high)] for low, high in zip(bounds, bounds[1:])]
    periods = np.concatenate([np.diff(segment) for segment in segments])
    if len(periods) == 0:
        raise MeasureError("fewer than two SYNC edges in a segment: no whole frame")
    frame = np.min(periods)
    frames = periods / frame
    if np.any((np.abs(frames - 1) > 1e-3) & (np.abs(frames - 2) > 2e-3)):
        raise MeasureError("SYNC edges are neither one frame apart nor two around a settling frame")
    return segments, frame / CLOCKS_PER_FRAME


def frame_record(time, vectors, begin, end, clock, level, csum=None):
    """Pulse count and width (in clocks) of the frame [begin, end), and its servo figures where recorded."""
    rises, falls = crossings(time, vectors["pw"], level)
    rises = rises[(rises >= begin) & (rises < end)]
    falls = falls[(falls >= begin) & (falls < end)]
    if len(falls) and (not len(rises) or falls[0] < rises[0]):
        raise MeasureError(f"frame at {begin * 1e6:.3f} us: PW falls before it rises (high at the frame start)")
    single = len(rises) == 1 and len(falls) == 1
    record = {
        "count": len(rises) if len(rises) == len(falls) else -1,
        "width": (falls[0] - rises[0]) / clock if single else np.nan,
    }
    if csum is not None:
        record["servo_na"], record["servo_error_pct"] = servo(time, vectors, begin, clock, csum)
    return record


def servo(time, vectors, begin, clock, csum):
    """Servo current I_S in nA, and its error against Vex (C1 + C2) / (20 T) in percent."""
    early, late = (begin + clocks * clock for clocks in SERVO_WINDOW_CLOCKS)
    if late > time[-1]:
        raise MeasureError(f"frame at {begin * 1e6:.3f} us: the run ends inside the servo window")
    window = np.concatenate(([early], time[(time > early) & (time < late)], [late]))
    source = abs(np.trapezoid(np.interp(window, time, vectors["isrc"]), window))
    sink = abs(np.trapezoid(np.interp(window, time, vectors["isnk"]), window))
    current = (source + sink) / 2 / (late - early)
    high, low = (np.interp(begin + clocks * clock, time, vectors["plate"]) for clocks in SERVO_PLATE_CLOCKS)
    swing = high - low
    if swing <= 0:
        raise MeasureError(f"frame at {begin * 1e6:.3f} us: the plate does not fall in the servo window")
    return current * 1e9, (current * 2 * SERVO_SAMPLE_CLOCKS * clock / (swing * csum) - 1) * 100


def check_known(time, vectors, vdd):
    """Index of the first sample with the supply up; fail when the co-simulated sequencer still has an
    unknown output from there."""
    up = np.nonzero(vectors["vdd"] >= SUPPLY_UP * vdd)[0]
    if not len(up):
        raise MeasureError(f"the supply never reaches {SUPPLY_UP:.0%} of {vdd} V")
    late = vectors["unknown"][up[0]:] > vdd / 2
    if np.any(late):
        at = time[up[0] + np.argmax(late)]
        raise MeasureError(f"a sequencer output is unknown at {at * 1e6:.3f} us, after the supply reached {SUPPLY_UP:.0%}")
    return up[0]


def measure(path, vdd, frames, columns=("pw", "sync"), split=(), csum=None):
    """Records of the listed frames; frame k counts SYNC rises from 0 within its segment, as (segment, k).

    The last frame of a segment may end with the run, which stops at the last PW edge it needs."""
    unknown = [name for name in columns if name not in COLUMNS]
    if unknown or "pw" not in columns or "sync" not in columns:
        raise MeasureError(f"columns {','.join(columns)}: need pw and sync, and only {','.join(COLUMNS)}")
    if ("unknown" in columns) != ("vdd" in columns):
        raise MeasureError("the unknown-output check needs both vdd and unknown")
    servo = {"plate", "isrc", "isnk"}
    if csum is not None and not servo <= set(columns):
        raise MeasureError("the servo error needs plate, isrc and isnk")
    time, vectors = read_wrdata(path, columns)
    if "unknown" in vectors:
        check_known(time, vectors, vdd)
    level = vdd / 2
    segments, clock = frame_starts(time, vectors["sync"], level, split)
    records = {}
    for segment, index in frames:
        if segment >= len(segments) or index >= len(segments[segment]):
            raise MeasureError(f"frame {index} of segment {segment} is not complete in {path}")
        starts = segments[segment]
        begin = starts[index]
        if index + 1 < len(starts):
            end = min(starts[index + 1], begin + 1.001 * CLOCKS_PER_FRAME * clock)  # a settling frame may follow
        elif segment + 1 == len(segments) and time[-1] >= begin + LAST_FRAME_CLOCKS * clock:
            end = time[-1]
        else:
            raise MeasureError(f"frame {index} of segment {segment} is not complete in {path}")
        records[segment, index] = frame_record(time, vectors, begin, end, clock, level, csum)
    return records, clock


def ratio_from_width(width_clocks):
    return (width_clocks - PW_OFFSET_CLOCKS) / PW_GAIN_CLOCKS


def error_pct_fs(width_clocks, ratio):
    return (ratio_from_width(width_clocks) - ratio) / FULL_SCALE * 100.0


def worst(values):
    """Value of largest magnitude, keeping its sign."""
    values = list(values)
    if not values:
        raise MeasureError("nothing to pick a worst from")
    return max(values, key=abs)


def clipped(width_clocks, ratio):
    """True when an over-range frame's width reads beyond full scale on the side of its input."""
    if not np.isfinite(width_clocks):
        return False
    reading = ratio_from_width(width_clocks)
    return reading >= FULL_SCALE if ratio > 0 else reading <= -FULL_SCALE


def need_width(records, key):
    width = records[key]["width"]
    if not np.isfinite(width):
        raise MeasureError(f"frame {key[1]} of segment {key[0]} has {records[key]['count']} pulses, not one")
    return width


def settle_frames(widths, settled):
    """Frames from reset release until every later width is settled.

    `widths` starts at the calibration frame, the first with SYNC; the settling frame before it counts as 1."""
    count = len(widths) + 2
    for index in range(len(widths) - 1, -1, -1):
        if not (np.isfinite(widths[index]) and abs(widths[index] - settled) <= SETTLED_CLOCKS):
            break
        count = index + 2
    return count


def figures(kind, records, expect):
    """Judged figures of one bench kind; `expect` maps (segment, frame) to the ratio the frame converts."""
    lines = []
    if kind == "convert":
        in_range = [key for key, ratio in expect.items() if abs(ratio) <= FULL_SCALE + 1e-9]
        errors = [error_pct_fs(records[key]["width"], expect[key]) if np.isfinite(records[key]["width"]) else np.inf
                  for key in in_range]
        lines.append(f"worst_error_pct_fs = {abs(worst(errors)):.4f}")
        lines.append(f"pulse_count_errors = {sum(1 for key in expect if records[key]['count'] != 1)}")
        zero = [key for key in in_range if expect[key] == 0.0]
        if zero:
            lines.append(f"zero_error_pct_fs = {abs(error_pct_fs(need_width(records, zero[0]), 0.0)):.4f}")
        # An over-range frame must read beyond full scale on its own side.
        beyond = [key for key in expect if abs(expect[key]) > FULL_SCALE + 1e-9]
        lines.append(f"clip_errors = {sum(1 for key in beyond if not clipped(records[key]['width'], expect[key]))}")
    elif kind == "linearity":
        by_ratio = {ratio: need_width(records, key) for key, ratio in expect.items()}
        if not all(ratio in by_ratio for ratio in (-FULL_SCALE, 0.0, FULL_SCALE)):
            raise MeasureError("linearity needs frames at -FS, 0 and +FS")
        line = (by_ratio[-FULL_SCALE] + by_ratio[FULL_SCALE]) / 2
        span = (by_ratio[FULL_SCALE] - by_ratio[-FULL_SCALE]) / 2
        lines.append(f"nonlinearity_pct_fs = {abs(by_ratio[0.0] - line) / span * 100:.4f}")
        lines.append(f"gain_error_pct = {(span / (PW_GAIN_CLOCKS * FULL_SCALE) - 1) * 100:.4f}")
    elif kind == "offset":
        (key, ratio), = expect.items()
        lines.append(f"zero_error_pct_fs = {error_pct_fs(need_width(records, key), ratio):.4f}")
    elif kind == "selftest":
        if len(expect) != 4:
            raise MeasureError("selftest needs four code frames")
        for code, key in enumerate(sorted(expect, key=expect.get)):
            error = error_pct_fs(need_width(records, key), expect[key])
            lines.append(f"code{code}_error_pct_fs = {abs(error):.4f}")
    elif kind == "parasitic":
        # The first frame with a ratio has no parasitic; every later one is judged against it. Frames
        # without a ratio are only measured.
        judged = sorted(key for key, ratio in expect.items() if np.isfinite(ratio))
        if len(judged) < 2:
            raise MeasureError("parasitic needs a frame at 0 pF and at least one with parasitics")
        base, *others = judged
        reference = error_pct_fs(need_width(records, base), expect[base])
        shifts = [error_pct_fs(need_width(records, key), expect[key]) - reference for key in others]
        for key, shift in zip(others, shifts):
            lines.append(f"shift_pct_fs_frame{key[1]} = {shift:.4f}")
        lines.append(f"shift_pct_fs = {abs(worst(shifts)):.4f}")
        for key in sorted(expect):
            if "servo_na" in records[key]:
                lines.append(f"servo_current_na_frame{key[1]} = {records[key]['servo_na']:.3f}")
    elif kind == "startup":
        keys = sorted(expect)
        settled = need_width(records, keys[-1])
        counts = []
        for segment in sorted({key[0] for key in keys}):
            widths = [records[key]["width"] for key in keys if key[0] == segment]
            counts.append(settle_frames(widths, settled))
            lines.append(f"settle_frames_segment{segment} = {counts[-1]}")
        lines.append(f"settle_frames = {max(counts)}")
    elif kind != "none":
        raise MeasureError(f"unknown figure kind {kind!r}")
    servo = [records[key]["servo_error_pct"] for key in sorted(expect) if "servo_error_pct" in records[key]]
    if servo:
        lines.append(f"servo_error_pct = {worst(servo):.4f}")
        lines.append(f"servo_equilibrium_pct = {servo[-1]:.4f}")
    return lines


def parse_frame(item):
    """[SEGMENT:]INDEX=RATIO, or [SEGMENT:]INDEX for a frame that only has to be measured."""
    try:
        place, _, ratio = item.partition("=")
        segment, _, index = place.rpartition(":")
        return (int(segment or 0), int(index)), (float(ratio) if ratio else np.nan)
    except ValueError:
        raise MeasureError(f"bad --frame {item!r}: use [SEGMENT:]INDEX=RATIO") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ingcap.pulse")
    parser.add_argument("file")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--frame", action="append", default=[], help="[SEGMENT:]INDEX=RATIO")
    parser.add_argument("--figures", default="none")
    parser.add_argument("--columns", default="pw,sync", help="the file's vectors in order, from " + ",".join(COLUMNS))
    parser.add_argument("--view", choices=("cosim", "transistor"), required=True,
                        help="cosim runs must record vdd and unknown")
    parser.add_argument("--csum", type=float, help="C1 + C2 in farads, for the servo error")
    parser.add_argument("--split", type=float, action="append", default=[], help="a second reset, in seconds")
    args = parser.parse_args(argv)
    try:
        expect = dict(parse_frame(item) for item in args.frame)
        if not expect:
            raise MeasureError("no --frame given")
        columns = tuple(args.columns.split(","))
        if args.view == "cosim" and not {"vdd", "unknown"} <= set(columns):
            raise MeasureError("a co-simulated run must record vdd and unknown")
        records, clock = measure(args.file, args.vdd, expect, columns, args.split, args.csum)
        lines = [f"clock_ns = {clock * 1e9:.4f}"]
        for (segment, index), record in sorted(records.items()):
            name = f"frame{index}" if not args.split else f"segment{segment}_frame{index}"
            lines.append(f"{name}_pulses = {record['count']}")
            if np.isfinite(record["width"]):
                lines.append(f"{name}_width_clocks = {record['width']:.5f}")
                lines.append(f"{name}_ratio = {ratio_from_width(record['width']):.6f}")
            if "servo_error_pct" in record:
                lines.append(f"{name}_servo_error_pct = {record['servo_error_pct']:.4f}")
        lines += figures(args.figures, records, expect)
    except MeasureError as error:
        print(f"pulse: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
