# Servo equilibrium

The servo matches the ramp current to the sensor's summed charge. Each converting frame runs one window
(samples at clocks 5 and 15 around the plate fall at 5.5) and one update in the reset at 16; the settling and
calibration frames run three windows before the first converting frame. The convert and parasitic benches
print the servo error of every frame: I_S against Vex (C1 + C2)/(20 T), with Vex the measured plate swing,
taken in the frame's window before its update. The architecture holds it within 1% from the first converting
frame at every corner and crossing.

## Results

Schematic, from the clean-clone CI run of 2c5739f (2026-12-24) at the corners, and from `make crossings` on
the same sources at the two convert crossings. Servo error in % of I_S, frame by frame.

| run | corner | frame 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| convert (5 pF) | tt | -0.15 | -0.24 | 0.02 | 0.07 | 0.08 | 0.08 | 0.07 |
| convert (5 pF) | slow_cold | 0.38 | 0.03 | 0.10 | 0.12 | 0.12 | 0.12 | 0.10 |
| convert (5 pF) | fast_hot | -0.24 | -0.73 | 0.04 | 0.07 | 0.06 | 0.06 | 0.05 |
| convert (5 pF) | ss_70c_1v62 | 0.73 | 0.15 | 0.27 | 0.24 | 0.22 | 0.22 | 0.22 |
| convert (5 pF) | ss_0c_1v62_rclow | 0.15 | -0.08 | 0.11 | 0.15 | 0.15 | 0.15 | 0.13 |
| parasitic (0/0, 10/10, 0/10, 10/0 pF) | tt | -0.13 | -0.24 | 0.31 | -0.12 | | | |
| parasitic | slow_cold | 0.35 | 0.01 | 0.84 | -0.31 | | | |
| parasitic | fast_hot | -0.14 | -0.58 | -0.10 | 0.16 | | | |

Every figure is within 1%. The update gain, from the ramp generator's block bench in the same CI run, is 0.72
at tt, 0.71 at slow_cold and 0.70 at fast_hot; the bench stops on a numerical failure at four of the five
crossings, so g is known there only at ff_70c_1v62 (0.67, `make crossings` on the same sources).

The step from frame 1 to frame 2 at fast_hot (-0.24 to -0.73%, and -0.14 to -0.58% in the parasitic run) is
the first converting update moving the wrong way: the first converting window still runs with the mirror
gate joined to the hold node, as the calibration windows do, and the later ones with it floating
(doc/design_notes.md). It stays open in signoff/pending.

Before the sense crossbar's NMOS became lvt (CI run of 629e82f) the parasitic run at slow_cold read 1.53% in
the frame with 0 and 10 pF apart, and the errors alternated in sign from frame to frame.
