"""Pulse widths of the power bench's two sequencer views, and their difference in % FS."""

import argparse
import sys
from pathlib import Path

import numpy as np

from ingcap import pulse

GATES = ("power_gates.txt", ("pw", "sync"))
COSIM = ("power_cosim.txt", ("pw", "sync", "vdd", "unknown"))


def compare(folder, vdd, expect):
    """Records of both views, and the largest difference of their errors in % FS, or None when a frame of
    either view has other than one pulse."""
    folder = Path(folder)
    views = {}
    for name, (file, columns) in (("gates", GATES), ("cosim", COSIM)):
        views[name], _ = pulse.measure(folder / file, vdd, expect, columns)
    differences = []
    for key, ratio in expect.items():
        widths = [views[name][key]["width"] for name in ("gates", "cosim")]
        if not all(np.isfinite(widths)):
            return views, None
        errors = [pulse.error_pct_fs(width, ratio) for width in widths]
        differences.append(errors[1] - errors[0])
    return views, pulse.worst(differences)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ingcap.views")
    parser.add_argument("folder")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--frame", action="append", default=[], help="INDEX=RATIO")
    args = parser.parse_args(argv)
    try:
        expect = dict(pulse.parse_frame(item) for item in args.frame)
        if not expect:
            raise pulse.MeasureError("no --frame given")
        views, difference = compare(args.folder, args.vdd, expect)
    except pulse.MeasureError as error:
        print(f"views: {error}", file=sys.stderr)
        return 1
    for name, records in views.items():
        for (_, index), record in sorted(records.items()):
            print(f"{name}_frame{index}_pulses = {record['count']}")
            if np.isfinite(record["width"]):
                print(f"{name}_frame{index}_width_clocks = {record['width']:.5f}")
    if difference is None:
        # Leave the figure out, so that its row is not measured and fails, and the power figure stands.
        print("views: a frame of one view has other than one pulse; no difference", file=sys.stderr)
    else:
        print(f"view_difference_pct_fs = {abs(difference):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
