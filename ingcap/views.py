"""The power bench: the co-simulated whole circuit and the logic bench, run side by side."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from ingcap import logic, pulse

WHOLE = ("power.txt", ("pw", "sync", "vdd", "unknown", "isup"))
LOGIC = "logic.txt"
DECKS = ("benches/power.sp", "benches/logic.sp")

ROOT = Path(__file__).resolve().parent.parent
INCLUDE = re.compile(r"^\.include\s+\"?([^\s\"]+)\"?\s*$", re.IGNORECASE)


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
    """Run the decks side by side in the folder; fail when any ngspice run fails or prints an error.

    Returns the CPU seconds of each run by the deck's name."""
    folder = Path(folder)
    runs = []
    for deck in decks:
        name = Path(deck).stem
        (folder / f"{name}.sp").write_text(compose(deck, netlist, header, root))
        log = open(folder / f"{name}.log", "w")
        runs.append((name, log, subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                                                 stdout=log, stderr=subprocess.STDOUT)))
    failures, seconds = [], {}
    for name, log, process in runs:
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = code = os.waitstatus_to_exitcode(status)
        log.close()
        seconds[name] = usage.ru_utime + usage.ru_stime
        errors = [line for line in (folder / f"{name}.log").read_text().splitlines()
                  if line.lstrip().lower().startswith("error")]
        if code != 0 or errors:
            failures.append(f"{name}: exit {code}" + (f", {errors[0].strip()}" if errors else ""))
    if failures:
        raise pulse.MeasureError("; ".join(failures))
    return seconds


def whole_circuit(path, vdd, clock=logic.CLOCK):
    """Supply power in uW over the converting frame (the second SYNC rise to the third), and that frame's PW in clocks."""
    time, vectors = pulse.read_wrdata(path, WHOLE[1])
    pulse.check_known(time, vectors, vdd)
    # Outputs read high while still unknown during the supply ramp: count SYNC from the supply's 90%.
    up = time[np.argmax(vectors["vdd"] >= pulse.SUPPLY_UP * vdd)]
    rises, _ = pulse.crossings(time, vectors["sync"], vdd / 2)
    begin, end = logic.frames(rises[rises > up], clock, "co-simulated whole-circuit")[1:3]
    power = -vectors["vdd"] * vectors["isup"]
    rise, fall = (edges[(edges > begin) & (edges < end)] for edges in pulse.crossings(time, vectors["pw"], vdd / 2))
    if len(rise) != 1 or len(fall) != 1 or fall[0] < rise[0]:
        raise pulse.MeasureError(f"{path}: {len(rise)} PW rises and {len(fall)} falls in the converting frame, not one pulse")
    return logic.average(time, power, begin, end) * 1e6, (fall[0] - rise[0]) / clock


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ingcap.views")
    parser.add_argument("folder")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--run", action="store_true",
                        help=f"run {' and '.join(DECKS)} first on $SIGNOFF_NETLIST and $SIGNOFF_HEADER")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    seconds = {}
    try:
        if args.run:
            netlist, header = (os.environ.get(name) for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER"))
            if not netlist or not header:
                raise pulse.MeasureError("--run needs SIGNOFF_NETLIST and SIGNOFF_HEADER")
            seconds = simulate([ROOT / deck for deck in DECKS], folder, netlist, header)
        whole, width = whole_circuit(folder / WHOLE[0], args.vdd)
        found = logic.measure(folder / LOGIC, args.vdd)
    except pulse.MeasureError as error:
        print(f"views: {error}", file=sys.stderr)
        return 1
    core = found["core_supply_uw"] + found["core_input_uw"]
    print(f"power_uw = {whole + core:.4f}")
    print(f"whole_circuit_power_uw = {whole:.4f}")
    print(f"whole_circuit_pw_clocks = {width:.5f}")
    print("\n".join(logic.lines(found)))
    for name, cpu in seconds.items():
        print(f"{name}_deck_cpu_s = {cpu:.0f}")
    print(logic.worst_note(found), file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
