Written by `python3 make_cases.py` in this folder; `tests/test_noise.py` reads them. Every spectrum is
white, so each term has a closed form.

| folder | what it holds |
|---|---|
| known/ | white densities: OTA 1e-6 V/rtHz to 1 MHz, reset 2e-8, first-stage auto-zero 3e-8 and second-stage auto-zero 6e-7 V/rtHz to 1 GHz, ramp current 4e-13 A/rtHz to 1 GHz, held gate 5e-8 V/rtHz to 1 MHz, reference diode 1e-6 V/rtHz to 1 MHz with a flying-capacitor fraction of 0.03; decision stage 1e-6 V/rtHz at its output with a flat gain of 50; ramp current 230 nA, mirror gm 2.3 uS, coupling 0.8, first-stage gain 5 |
| missing/ | known/ without noise_held.txt |
| garbled/ | known/ with a value in noise_ramp.txt that is not a number |
