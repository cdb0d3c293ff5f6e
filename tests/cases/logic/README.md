Written by `python3 make_cases.py` in this folder; `tests/test_logic.py` and `tests/test_views.py` read them.
Each file holds the logic bench's columns under ngspice's vector names: VDD, the three supply currents, the
unknown flag and every output of both views. The clock is 1.5625 us and a frame 64 clocks. SYNC rises at
the calibration frame (10 us), two converting frames and the next frame start; RST pulses in each frame, UP,
SMP1 and PW in both converting frames. Co-simulated edges are 100 ns late plus the offsets below. The core
draws 0.5 uA in the first converting frame and 5 uA outside it, and the transistor view's input cells
0.05 uA more than the co-simulated view's.

| file | what it holds |
|---|---|
| known.txt | RST +2 ns; PW +3 and +1 ns (width -2 ns), then +1 and -4 ns (width -5 ns): edge error -4 ns, PW error -5 ns |
| swapped.txt | RST +6 ns; PW -3 and +4 ns (width +7 ns), then 0 and +1 ns: edge error +6 ns, PW error +7 ns |
| unknown.txt | as known.txt without offsets, with the unknown flag high at 50 us |
| extra_edge.txt | an extra SMP1 pulse in the co-simulated view |
| sync63.txt | the last SYNC rise 63 clocks after the one before |
| pw_in_calibration.txt | a PW pulse in the calibration frame of both views |
| garbled.txt | a row cut in half |
| no_header.txt | no line of vector names |
