Written by `python3 make_cases.py` in this folder; `tests/test_pulse.py` reads them. The clock is 1.5625 us and a frame 64 clocks.

| file | what it holds |
|---|---|
| known.txt | frame 0: a pulse of 24 clocks from 38 T; frame 1: 4 clocks from 43 T |
| swapped.txt | frame 0 as known; frame 1 starts with PW high, falls at 43 T and rises at 47 T |
| double.txt | frame 0 with two pulses (a glitch at 40 T); frame 1 as known |
| truncated.txt | known.txt cut in the middle of a line |
| garbled.txt | a value that is not a number |
