# Crossings

`make crossings` runs the shortest bench of each block at five crossings of process, supply, temperature
and the resistor and capacitor corners, with nominal devices, then the convert bench at the two that came
out worst and the parasitic bench at the hot low-supply crossings. The crossings are corners of
signoff/crossings/ingcap.toml, which includes the sign-off configuration; CI does not run them. Every run
goes ahead when an earlier one misses a row, and the target then fails. Figures are from the schematic, in
the run of `make crossings` on the sources of 05f2b30 (2026-12-25); its convert and parasitic lines were run
by hand with the same commands, after the first line's noise misses had stopped the recipe as it then was.
The blocks without a bench of their own (bias generator, excitation, test bank) act in the noise, stability,
convert and parasitic benches.

| crossing | process | VDD | temp | res, cap |
|---|---|---|---|---|
| ss_0c_1v98 | ss | 1.98 V | 0 C | typical |
| ff_70c_1v62 | ff | 1.62 V | 70 C | typical |
| ss_70c_1v62 | ss | 1.62 V | 70 C | typical |
| ss_0c_1v62_rclow | ss | 1.62 V | 0 C | low |
| ff_70c_1v98_rchigh | ff | 1.98 V | 70 C | high |
| ff_70c_1v62_rclow | ff | 1.62 V | 70 C | low (parasitic bench only) |

## Block benches

| bench | figure | limit | ss_0c_1v98 | ff_70c_1v62 | ss_70c_1v62 | ss_0c_1v62_rclow | ff_70c_1v98_rchigh |
|---|---|---|---|---|---|---|---|
| stability | differential phase margin | at least 60 deg | 86.64 | 87.26 | 86.85 | 86.48 | 87.41 |
| stability | common-mode phase margin | at least 45 deg | 84.79 | 85.51 | 85.05 | 84.64 | 85.74 |
| noise | input noise (.noise estimate) | at most 2 fF rms | 1.62 | **2.11** | **2.13** | **2.08** | 1.66 |
| block_rampgen | update charge | at most 0.3 fC | 0.097 | -0.156 | 0.161 | 0.155 | -0.133 |
| block_rampgen | update gain | 0.6 to 0.9 | 0.78 | 0.67 | 0.65 | 0.73 | 0.70 |
| block_comparator | PW error of the nominal comparator | within 1% FS (3 sigma) | -0.048 | -0.089 | -0.088 | -0.073 | -0.015 |

Noise misses at all three 1.62 V crossings. At ss_70c_1v62 its terms are OTA 1.31, reset 0.73, comparator
1.17, ramp 0.69 and held current 0.66 fF: the signal scales with the excitation, which is VDD, so every
voltage-noise term grows as the supply falls, and at 70 C kT grows too. slow_cold (1.62 V at 0 C) reads
1.88 fF in CI. Not mended yet; it stands in signoff/pending.

The comparator bench runs its nominal device only here (`--samples 0`), so its figure is the PW error of
one nominal comparator, not the 3-sigma row. Its auto-zero now ends at clock 19, as in the frame; with the
end at 18 (run on 2c5739f) it read -0.129, -0.161 and -0.047 at ss_70c_1v62, ss_0c_1v62_rclow and
ff_70c_1v98_rchigh, and the same elsewhere.

## Convert bench

The convert bench runs at ss_70c_1v62, where the noise is highest, and at ss_0c_1v62_rclow, where both phase
margins are lowest and the supply is lowest with the cold slow devices.

| figure | limit | ss_70c_1v62 | ss_0c_1v62_rclow |
|---|---|---|---|
| worst error of the five in-range frames | at most 5% FS | 0.37 | 0.32 |
| zero error | at most 0.5% FS | 0.04 | 0.07 |
| frames without exactly one pulse | 0 | 0 | 0 |
| over-range frames read inside full scale | 0 | 0 | 0 |
| largest servo error from the first converting frame | within 1% | 0.82 | 0.15 |

The largest servo error, 0.82% at ss_70c_1v62, is that of the first converting frame, measured before its
update; the frames after it read 0.22 to 0.31%.

## Parasitic bench

The parasitic bench runs at the three 1.62 V crossings at 70 C, where a settled reading of the parasitic
shift came out worst: +FS with 0 pF on both sense nodes in frames 1 to 4 and 10 pF in frames 5 to 8, frame 8
against frame 4.

| figure | limit | ff_70c_1v62 | ff_70c_1v62_rclow | ss_70c_1v62 |
|---|---|---|---|---|
| parasitic shift | at most 0.5% FS | 0.13 | 0.13 | 0.02 |
| largest servo error from the first converting frame | within 1% | 0.63 | 0.46 | 0.81 |

Before the reset after the servo window was lengthened to clock 19 (run on f482f94) the same bench read
0.68, 0.56 and 0.44% FS there (doc/design_notes.md). In each run the largest servo error is that of frame 1
or 2; frames 3 to 8 read within 0.43%.
