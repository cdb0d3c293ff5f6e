Written by `python3 make_cases.py` in this folder; `tests/test_views.py` reads them. The clock is 1.5625 us and a frame 64 clocks.

| file | what it holds |
|---|---|
| power_gates.txt | PW and SYNC of the gate-level view: 4 clocks in frame 1 and 24 clocks in frame 2 |
| power_cosim.txt | PW, SYNC, VDD and the unknown flag of the co-simulated view: 4.02 and 23.99 clocks |
| nounknown/ | both views as power_gates.txt, so the co-simulated file lacks VDD and the unknown flag |
| nopulse/ | as power_gates.txt and power_cosim.txt, with no pulse in frame 1 of the gate-level view |

The decks in run/ were written by hand for the runner's tests.

| file | what it holds |
|---|---|
| run/deck.sp | a divider that prints power_uw and frame_us, with its resistors in run/inc/a.spice |
| run/bad.sp | a deck that reads a node that does not exist, so ngspice prints an error |
