# Servo equilibrium

The servo matches the ramp current to the sensor's summed charge. Each converting frame runs one window
(samples at clocks 5 and 15 around the plate fall at 5.5) and one update in the reset at 16; the settling and
calibration frames run three windows before the first converting frame. The convert and parasitic benches
print the servo error of every frame: I_S against Vex (C1 + C2)/(20 T), with Vex the measured plate swing,
taken in the frame's window before its update. The architecture holds it within 1% from the first converting
frame at every corner and crossing.

## Results

Schematic, from the clean-clone CI run of 97b5f3a (2026-12-25) at the corners. Servo error in % of I_S,
frame by frame.

| run | corner | frame 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| convert (5 pF) | tt | -0.09 | -0.09 | 0.07 | 0.07 | 0.07 | 0.07 | 0.07 |
| convert (5 pF) | slow_cold | 0.50 | 0.13 | 0.14 | 0.14 | 0.14 | 0.14 | 0.11 |
| convert (5 pF) | fast_hot | -0.05 | -0.12 | 0.13 | 0.21 | 0.22 | 0.22 | 0.21 |
| parasitic (0/0, 10/10, 0/10, 10/0 pF) | tt | -0.07 | -0.06 | 0.28 | -0.04 | | | |
| parasitic | slow_cold | 0.46 | 0.13 | 0.30 | 0.08 | | | |
| parasitic | fast_hot | 0.05 | -0.05 | 0.37 | -0.04 | | | |

Every figure is within 1%. The update gain from the ramp generator's block bench is 0.72 at tt, 0.71 at
slow_cold and 0.70 at fast_hot in the same CI run, and at the five crossings (own run of the block bench on
the sources of eed7960, whose ramp generator this commit keeps, `signoff sim signoff/crossings/ingcap.toml
block_rampgen`) 0.78 at ss_0c_1v98, 0.67 at ff_70c_1v62, 0.65 at ss_70c_1v62, 0.73 at ss_0c_1v62_rclow and
0.70 at ff_70c_1v98_rchigh: within 0.6 to 0.9 everywhere. The convert bench on the sources of eed7960 read at
most 0.85% at ss_70c_1v62 (its first converting frame; 0.21 to 0.31% after) and 0.19% at ss_0c_1v62_rclow
(doc/crossings.md).

The gate latch that joins the mirror gate vm to the hold node clears at SRV as well as at the ramps, so vm
floats in every window. Before (CI run of 2c5739f) the calibration windows and the first converting window
ran with vm joined and the later windows with it floating: at fast_hot the convert run read -0.24% in frame
1 and -0.73% in frame 2, the first converting update moving I_S the wrong way, and the first frame's ramp
read 0.9% below the later frames' with 10 pF (doc/design_notes.md).

Before the sense crossbar's NMOS became lvt (CI run of 629e82f) the parasitic run at slow_cold read 1.53% in
the frame with 0 and 10 pF apart, and the errors alternated in sign from frame to frame. In the CI run of
eed7960 the same frame read 0.86%: the bench sensor's far plates sat at 0.8 V, 40 mV below V_CM at
slow_cold, so each 10 pF step moved about 0.4 pC (estimated) onto a floating sense node. They now hold V_CM sampled when RSTN
rises, and that frame reads 0.30% (CI runs of 4271114 and 97b5f3a).
