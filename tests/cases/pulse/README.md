Written by `python3 make_cases.py` in this folder; `tests/test_pulse.py` reads them. The clock is 1.5625 us and a frame 64 clocks.

| file | what it holds |
|---|---|
| known.txt | frame 0: a pulse of 24 clocks from 38 T; frame 1: 4 clocks from 43 T |
| swapped.txt | frame 0 as known; frame 1 starts with PW high, falls at 43 T and rises at 47 T |
| double.txt | frame 0 with two pulses (a glitch at 40 T); frame 1 as known |
| truncated.txt | known.txt cut in the middle of a line |
| garbled.txt | a value that is not a number |
| open.txt | known.txt stopped at clock 48 of frame 1, after its PW fall, with no SYNC to close the frame |
| short.txt | known.txt stopped at clock 45 of frame 1, with PW still high |
| cosim.txt | known.txt with VDD (1.8 V reached in 10 us) and an unknown-output flag that falls at 8 us |
| unknown_late.txt | as cosim.txt, with the flag falling at 9.5 us, after VDD passed 90% |
| servo.txt | known.txt with the plate falling 1.8 V at 5.5 T and both servo branches at 1.01 Vex (C1 + C2)/(20 T), C1 + C2 = 4 pF |
| overrange.txt | frame 0: 28.5 clocks from 31.5 T (clipped +0.32); frame 1: 1 clock from 45.5 T (r = -0.4); frame 2: 14.2 clocks from 38 T (r = 0, +2% FS) |
