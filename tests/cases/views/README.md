Written by `python3 make_cases.py` in this folder; `tests/test_views.py` reads them with the logic bench's
files in tests/cases/logic/. The clock is 1.5625 us and a frame 64 clocks. Each file holds PW, SYNC, VDD,
the unknown flag and the supply current of the co-simulated whole circuit: SYNC reads high during the supply
ramp while the outputs are unknown, then rises at the calibration frame, the converting frame and the next.

| file | what it holds |
|---|---|
| power.txt | 5 uA in the converting frame and 20 uA outside it (9 uW at 1.8 V), a PW of 14 clocks |
| nopulse.txt | as power.txt, with no PW pulse |
| unknown.txt | as power.txt, with an output unknown at 300 us |

The decks in run/ were written by hand for the runner's tests.

| file | what it holds |
|---|---|
| run/deck.sp | a divider that prints power_uw and frame_us, with its resistors in run/inc/a.spice |
| run/bad.sp | a deck that reads a node that does not exist, so ngspice prints an error |
