# Crossings

`make crossings` runs the shortest bench of each block at five crossings of process, supply, temperature
and the resistor and capacitor corners, with nominal devices, and then the convert bench at the two that
came out worst. The crossings are corners of signoff/crossings/ingcap.toml, which includes the sign-off
configuration; CI does not run them. Figures are from the schematic, in the run of `make crossings` on the
sources of 2c5739f (2026-12-24), which has the sense crossbar's lvt NMOS and the benches' time-step refiner;
the ramp generator's bench and the convert bench ran again on the sources of eed7960 (2026-12-25), whose
ramp generator and ramp generator bench changed, with the same commands.
The blocks without a bench of their own (bias generator, excitation,
test bank) act in the noise, stability and convert benches.

| crossing | process | VDD | temp | res, cap |
|---|---|---|---|---|
| ss_0c_1v98 | ss | 1.98 V | 0 C | typical |
| ff_70c_1v62 | ff | 1.62 V | 70 C | typical |
| ss_70c_1v62 | ss | 1.62 V | 70 C | typical |
| ss_0c_1v62_rclow | ss | 1.62 V | 0 C | low |
| ff_70c_1v98_rchigh | ff | 1.98 V | 70 C | high |

## Block benches

| bench | figure | limit | ss_0c_1v98 | ff_70c_1v62 | ss_70c_1v62 | ss_0c_1v62_rclow | ff_70c_1v98_rchigh |
|---|---|---|---|---|---|---|---|
| stability | differential phase margin | at least 60 deg | 86.64 | 87.26 | 86.85 | 86.48 | 87.41 |
| stability | common-mode phase margin | at least 45 deg | 84.79 | 85.51 | 85.05 | 84.64 | 85.74 |
| noise | input noise (.noise estimate) | at most 2 fF rms | 1.62 | **2.12** | **2.13** | **2.08** | 1.66 |
| block_rampgen | update charge | at most 0.3 fC | 0.097 | -0.156 | 0.161 | 0.155 | -0.133 |
| block_rampgen | update gain | 0.6 to 0.9 | 0.78 | 0.67 | 0.65 | 0.73 | 0.70 |
| block_comparator | PW error of the nominal comparator | within 1% FS (3 sigma) | -0.048 | -0.089 | -0.129 | -0.161 | -0.047 |

Noise misses at all three 1.62 V crossings. At ss_70c_1v62 its terms are OTA 1.31, reset 0.73, comparator
1.17, ramp 0.69 and held current 0.66 fF: the signal scales with the excitation, which is VDD, so every
voltage-noise term grows as the supply falls, and at 70 C kT grows too. slow_cold (1.62 V at 0 C) reads
1.88 fF in CI. Not mended yet; it stands in signoff/pending.

The ramp generator's block bench stopped with 'timestep too small' at an SMP2 edge at four crossings in the
run on 2c5739f. With its emulated amplifier outputs and supply behind 100 and 0.5 ohm, and its calibration
frame as the sequencer runs it (doc/design_notes.md), it runs at all five.

The comparator bench runs its nominal device only here (`--samples 0`), so its figure is the PW error of
one nominal comparator, not the 3-sigma row.

## Convert bench

The convert bench ran at ss_70c_1v62, where the noise is highest, and at ss_0c_1v62_rclow, where both phase
margins are lowest and the supply is lowest with the cold slow devices.

| figure | limit | ss_70c_1v62 | ss_0c_1v62_rclow |
|---|---|---|---|
| worst error of the five in-range frames | at most 5% FS | 0.33 | 0.32 |
| zero error | at most 0.5% FS | 0.05 | 0.08 |
| frames without exactly one pulse | 0 | 0 | 0 |
| over-range frames read inside full scale | 0 | 0 | 0 |
| largest servo error from the first converting frame | within 1% | 0.85 | 0.19 |

The run of e0ee3fa, before the sense crossbar's NMOS were lvt, read the +FS frame at ss_0c_1v62_rclow at
23.779 clocks (-2.2% FS) and a servo error of -1.17% in the frame at r = -0.4; the run on eed7960 reads
23.968 clocks and 0.16%. The largest servo error, 0.85% at ss_70c_1v62, is that of the first converting
frame, measured before its update; the frames after it read 0.21 to 0.31%.
