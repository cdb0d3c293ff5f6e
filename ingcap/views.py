"""Pulse widths of the power bench's two sequencer views, and their difference in % FS."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from ingcap import pulse

GATES = ("power_gates.txt", ("pw", "sync"))
COSIM = ("power_cosim.txt", ("pw", "sync", "vdd", "unknown"))


ROOT = Path(__file__).resolve().parent.parent
INCLUDE = re.compile(r"^\.include\s+\"?([^\s\"]+)\"?\s*$", re.IGNORECASE)
FIGURE = re.compile(r"^(power_uw|frame_us) = (\S+)$")


def deck_text(path, root=ROOT):
    """A deck with the project's includes written in, $ROOT made absolute and .end dropped."""
    lines = []
    for line in Path(path).read_text().splitlines():
        match = INCLUDE.match(line.strip())
        if match and not match.group(1).startswith(("/", "$")) and (root / match.group(1)).is_file():
            lines.append(f"* {line.strip()}")
            lines.extend(deck_text(root / match.group(1), root).splitlines())
        elif line.strip().lower() == ".end":
            break
        else:
            lines.append(line.replace("$ROOT", str(root)))
    return "\n".join(lines) + "\n"


def compose(deck, netlist, header, root=ROOT):
    """The bench deck, then signoff's cells and header; the header comes last so that its parameters win."""
    return deck_text(deck, root) + f".include {netlist}\n.include {header}\n.end\n"


def simulate(decks, folder, netlist, header, root=ROOT):
    """Run the decks side by side in the folder; fail when any ngspice run fails or prints an error."""
    folder = Path(folder)
    runs = []
    for deck in decks:
        name = Path(deck).stem
        (folder / f"{name}.sp").write_text(compose(deck, netlist, header, root))
        log = open(folder / f"{name}.log", "w")
        runs.append((name, log, subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                                                 stdout=log, stderr=subprocess.STDOUT)))
    failures = []
    for name, log, process in runs:
        code = process.wait()
        log.close()
        errors = [line for line in (folder / f"{name}.log").read_text().splitlines()
                  if line.lstrip().lower().startswith("error")]
        if code != 0 or errors:
            failures.append(f"{name}: exit {code}" + (f", {errors[0].strip()}" if errors else ""))
    if failures:
        raise pulse.MeasureError("; ".join(failures))
    return [folder / f"{Path(deck).stem}.log" for deck in decks]


def figures(log):
    found = dict(match.groups() for match in map(FIGURE.match, Path(log).read_text().splitlines()) if match)
    if set(found) != {"power_uw", "frame_us"}:
        raise pulse.MeasureError(f"{log}: no power_uw and frame_us")
    return found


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
    parser.add_argument("--run", nargs=2, metavar=("GATES", "COSIM"),
                        help="run the two decks first on $SIGNOFF_NETLIST and $SIGNOFF_HEADER")
    args = parser.parse_args(argv)
    try:
        expect = dict(pulse.parse_frame(item) for item in args.frame)
        if not expect:
            raise pulse.MeasureError("no --frame given")
        if args.run:
            netlist, header = (os.environ.get(name) for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER"))
            if not netlist or not header:
                raise pulse.MeasureError("--run needs SIGNOFF_NETLIST and SIGNOFF_HEADER")
            logs = simulate([ROOT / deck for deck in args.run], args.folder, netlist, header)
            for name, value in figures(logs[0]).items():
                print(f"{name} = {value}")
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
