# Servo equilibrium

The servo matches the ramp current to the sensor's summed charge. Each converting frame runs one window
(samples at clocks 5 and 15 around the plate fall at 5.5) and one update in the reset at 16; the settling and
calibration frames run three windows before the first converting frame. The convert and parasitic benches
print the servo error of every frame: I_S against Vex (C1 + C2)/(20 T), with Vex the measured plate swing,
taken in the frame's window before its update. The architecture holds it within 1% from the first converting
frame at every corner and crossing.

## Results

Schematic, from the clean-clone CI run of 05f2b30 (2026-12-25) at the corners. Servo error in % of I_S,
frame by frame. The parasitic run has 0 pF on both sense nodes in frames 1 to 4 and 10 pF in frames 5 to 8.

| run | corner | frame 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|---|
| convert (5 pF) | tt | -0.09 | -0.11 | 0.09 | 0.07 | 0.07 | 0.08 | 0.07 | |
| convert (5 pF) | slow_cold | 0.50 | 0.13 | 0.14 | 0.14 | 0.14 | 0.14 | 0.11 | |
| convert (5 pF) | fast_hot | -0.05 | -0.13 | 0.15 | 0.22 | 0.22 | 0.22 | 0.22 | |
| parasitic | tt | -0.07 | -0.07 | 0.08 | 0.09 | 0.11 | 0.29 | 0.07 | 0.03 |
| parasitic | slow_cold | 0.46 | 0.13 | 0.12 | 0.12 | 0.11 | 0.31 | 0.20 | 0.15 |
| parasitic | fast_hot | 0.05 | -0.04 | 0.22 | 0.31 | 0.30 | 0.48 | 0.07 | 0.07 |

Every figure is within 1%. At fast_hot frame 8 reads 0.24% below frame 4, the servo's part of the parasitic
shift that is left there (doc/design_notes.md). The update gain from the ramp generator's block bench is 0.72
at tt, 0.71 at slow_cold and 0.70 at fast_hot in the same CI run, and at the five crossings (run of `make
crossings` on the sources of 05f2b30) 0.78 at ss_0c_1v98, 0.67 at ff_70c_1v62, 0.65 at ss_70c_1v62, 0.73 at
ss_0c_1v62_rclow and 0.70 at ff_70c_1v98_rchigh: within 0.6 to 0.9 everywhere. In the same run the convert
bench read at most 0.82% at ss_70c_1v62 (its first converting frame; 0.22 to 0.31% after) and 0.15% at
ss_0c_1v62_rclow, and the parasitic bench at most 0.81% at the hot 1.62 V crossings (doc/crossings.md).

The gate latch that joins the mirror gate vm to the hold node clears at SRV as well as at the ramps, so vm
floats in every window. Before (CI run of 2c5739f) the calibration windows and the first converting window
ran with vm joined and the later windows with it floating: at fast_hot the convert run read -0.24% in frame
1 and -0.73% in frame 2, the first converting update moving I_S the wrong way, and the first frame's ramp
read 0.9% below the later frames' with 10 pF (doc/design_notes.md).

Before the sense crossbar's NMOS became lvt (CI run of 629e82f) the parasitic run at slow_cold read 1.53% in
the frame with 0 and 10 pF apart, and the errors alternated in sign from frame to frame. In the CI run of
eed7960 the same frame read 0.86%: the bench sensor's far plates sat at 0.8 V, 40 mV below V_CM at
slow_cold, so each 10 pF step moved about 0.4 pC (estimated) onto a floating sense node. They now hold V_CM
sampled when RSTN rises, and with that the same frame read 0.30% (CI runs of 4271114 and 97b5f3a), in the
bench of that time, which stepped the parasitics apart and read each setting in one frame.
