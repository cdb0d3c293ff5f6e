"""Plot the integrator output and PW of a conversion: python3 -m scripts.plot_conversion OFFSET.txt OUT.png"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from ingcap import pulse


def main(source, target):
    time, vectors = pulse.read_wrdata(source, ("pw", "sync", "vdd", "unknown", "vod"))
    segments, clock = pulse.frame_starts(time, vectors["sync"], vectors["sync"].max() / 2)
    begin = segments[0][1]
    end = min(begin + pulse.CLOCKS_PER_FRAME * clock, time[-1])
    inside = (time >= begin) & (time <= end)
    clocks = (time[inside] - begin) / clock

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4), height_ratios=(3, 1))
    top.plot(clocks, vectors["vod"][inside] * 1e3, color="tab:blue")
    top.axhline(0, color="gray", linewidth=0.5)
    top.set_ylabel("OUTP - OUTN (mV)")
    for edge, name in ((24.5, "A"), (31.5, "B"), (45.5, "C"), (59.5, "")):
        top.axvline(edge, color="gray", linestyle=":", linewidth=0.8)
        top.text(edge + 0.5, top.get_ylim()[1] * 0.85, name)
    bottom.plot(clocks, vectors["pw"][inside], color="tab:red")
    bottom.set_ylabel("PW (V)")
    bottom.set_xlabel("clock in frame")
    bottom.set_xlim(0, 64)
    figure.tight_layout()
    figure.savefig(target, dpi=110)


if __name__ == "__main__":
    main(*sys.argv[1:3])
