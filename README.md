# ingcap

ingcap is a differential capacitance-to-pulse-width converter IP for SKY130. It turns the ratio
r = (C1 - C2)/(C1 + C2) of a two-element sensor on a shared driven plate into one pulse per 64-clock frame
at 640 kHz (10 kS/s), with PW = T (14 + 40 r) and full scale |r| = 0.25. A self-test bank of MIM units lets a
production tester check the channel with no sensor attached. The budget is 15 uW at 1.8 V.

The conversion is ratiometric in time. One plate step puts the differential charge on a fully differential
integrator, a summed-charge pedestal makes it one-signed, and a ramp current that a servo has matched to the
sensor's own summed charge discharges, charges and discharges it again. PW runs from the comparator's first
rise in phase B to its first fall in phase C, so supply, feedback capacitance, parasitic, comparator delay and
hysteresis cancel.

```
            PLATE ──────────────┐
   sensor   SNS1 ─┐  excite   ┌─┴──────────┐ OUTP  ┌────────────┐
   C1, C2   SNS2 ─┼─ crossbar ┤ chargeamp  ├───────┤ comparator ├── CMP ──┐
            testbank ─┘  INP/INN ┤ C_F, C_C, ├ OUTN  └────────────┘        │
                            ▲    │ CMFB, CDS │                             │
                            │    └───────────┘                    ┌────────┴──┐
                         rampgen: held mirror, servo  ◄── controls ┤ sequencer ├── PW, SYNC
                         biasgen: IBIAS, VCM                       └───────────┘
```

| block | file | what it is |
|---|---|---|
| excite | cells/excite.spice | transmission-gate plate and anti-phase drivers, sense crossbar |
| chargeamp | cells/chargeamp.spice | folded-cascode OTA, C_F = 12 pF pair, C_C = 2 pF pair, switched-capacitor CMFB on the summing nodes, CDS reset |
| rampgen | cells/rampgen.spice | held cascoded mirror (servo x2, ramp x1), two-sample servo integrator, preset and floor |
| comparator | cells/comparator.spice | two-stage comparator with hysteresis, auto-zeroed AC-coupled inputs |
| testbank | cells/testbank.spice | 2 x 15 cap_mim_m3_1 units of 166.7 fF, codes 00 to 11 |
| biasgen | cells/biasgen.spice | bias mirrors from the 100 nA IBIAS, cascode gates, V_CM |
| sequencer | rtl/sequencer.sv | frame counter, calibration frames, PW flops; synthesized to sky130_fd_sc_hd |
| top | top/ingcap.spice | the converter with the sequencer's kit input and output cells and estimated wire loads |

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| CLK | in | 640 kHz clock |
| IBIAS | in | 100 nA bias current into the pin |
| RSTN | in | asynchronous reset, active low; a settling frame and a calibration frame follow the release |
| TEST, CODE1, CODE0 | in | self-test enable and code, sampled at frame start; a TEST edge brings a settling and a calibration frame |
| PLATE | out | sensor plate drive, 0 to VDD |
| SNS1, SNS2 | in | sense nodes |
| PW | out | conversion pulse |
| SYNC | out | high for the first clock of each frame but the settling frame |

## Frames

A frame is 64 clocks. After RSTN rises, and after every change of TEST, a settling frame and a calibration
frame run before the converting frames, and PW stays low in both. TEST and CODE pass a two-flop
synchroniser and are sampled at the frame start, so they must change at least two clocks before it.

| frame | SYNC | clocks |
|---|---|---|
| settling | none | reset toggles every clock to 35 (common-mode refresh), rampgen preset to 30, one servo window at 36 |
| calibration | yes | reset toggles to 11, servo windows at 12 and 36, each timed as a converting frame's window |
| converting | yes | reset 0-2, servo samples at 5 and 15 around the plate fall at 5.5, excitation from 18.5, ramps 24-59, PW from the first CMP rise in B (31-45) to the first CMP fall in C (45-59) |

Both sense nodes stay on INP in the settling and calibration frames, every plate edge falls outside a reset,
and each servo update is made during a reset.

## Simulation views

Every whole-circuit bench but power co-simulates the sequencer: its synthesized netlist runs in Icarus on
the kit's functional models through ngspice's d_cosim (benches/include/sequencer_cosim.spice). Each input
enters through a kit buffer and each output leaves through one, both in the top at transistor level and so
the same for both views, and no bridge touches an analog node, and d_cosim delays every output by 100 ns, which moves all controls and both PW
edges together. The bench clock reaches the logic through a kit buffer on VDD from time zero, and a run
fails when any sequencer output is unknown once VDD passes 90%. The power bench runs two decks side by
side on the same rig (benches/include/power_rig.spice): benches/power.sp with every cell at transistor
level, which gives the power figure, and its co-simulated twin benches/power_cosim.sp. Both convert -FS
and +FS, and the row view_agreement asks for their readings to agree within 0.2% FS. Every gate-level run
fails when SYNC edges are not 64 clocks apart. RSTN is held low for 70 us from the start of the supply ramp, the power-on
time the biases need.

## Results

Figures come from the schematic (no block is drawn yet); signoff/pending lists each row not yet met with
its figure. Unless a row says otherwise they are from `signoff run signoff/ingcap.toml` in `.ci/run` on a
clean clone of commit 5034649 (2026-12-23), at the corners named.

| row | limit | tt | slow_cold | fast_hot | met |
|---|---|---|---|---|---|
| function_typical | at most 5% FS | 0.17 | | | yes |
| function | at most 5% FS | 0.17 | 3.17 | 0.79 | yes |
| single_pulse | 0 frames | 0 | 0 | 0 | yes |
| selftest_code0 | at most 5% FS | 0.05 | 3.37 | 0.38 | yes |
| selftest_code1 | at most 5% FS | 0.03 | 3.19 | 0.23 | yes |
| selftest_code2 | at most 5% FS | 0.09 | 3.15 | 0.20 | yes |
| selftest_code3 | at most 5% FS | 0.58 | 1.89 | 1.19 | yes |
| nonlinearity | at most 0.5% FS | 0.013 | 0.96 | 0.33 | no |
| parasitic_shift | at most 0.5% FS | 0.25 | 2.72 | 0.06 | no |
| offset | 3 sigma at most 3% FS | 4.80 (20 samples: mean -0.32, sigma 1.71, mean - 3 sigma -5.45) | | | no |
| noise | at most 2 fF rms (.noise estimate) | 5.28 | 6.14 | 4.69 | no |
| stability_diff | at least 60 deg | 87.00 | 86.95 | 86.96 | yes |
| stability_cm | at least 45 deg | 85.24 | 85.19 | 85.15 | yes |
| startup | at most 3 frames | 3 | 3 | 3 | yes |
| servo_update_charge | at most 0.3 fC | 0.082 | 0.208 | 0.090 | yes |
| power | at most 15 uW | 9.31 | | | yes |
| power_stretch | at most 8 uW | 9.31 | | | no (stretch) |
| view_agreement | at most 0.2% FS | 0.36 (own run of the split decks at reltol 1e-4, doc/views.md) | | | no |

The servo's equilibrium error, I_S against Vex (C1 + C2)/(20 T), is printed by the convert and parasitic
benches for each frame (servo_equilibrium_pct is the last frame's). In the convert run it stays within
0.13% at tt from the first converting frame, settles to 0.03% at slow_cold after -0.64, +1.09 and -0.78%
in frames 1 to 3, and stays within 0.76% at fast_hot. In the parasitic run it is 0.15 and 0.19% at tt, but
2.18% at slow_cold with 10 pF. At slow_cold every reading sits about 0.007 low in r (3% FS of PW) whatever
the input, an offset rather than a gain error, which is not traced yet. The zero error of the demo frame
(`make demo`, the offset bench without mismatch at tt) is -0.11% FS, PW 13.989 clocks.

The view comparison outside CI, `make -j2 views`, reran the power bench at slow_cold and at tt with half
the largest time step; doc/views.md records it.

The CI run above took 4138 s of wall time on 8 cores, with 9527 CPU-s (159 minutes) of user time in `make
check`, nearly all of it ngspice, over the budget of 150 CPU minutes. Its power deck held both views, took
74 CPU minutes in an own run on a quiet machine, and in a later CI run (of 79b15c7) ran past its 90-minute
time-out. The power bench now runs the gate-level deck and its co-simulated twin side by side at reltol 1e-3;
in own runs, four at once, they took 83 and 8 CPU minutes, where a co-simulated offset run took 236 CPU-s
against 117 on a quiet machine. At reltol 1e-4 the gate-level deck ran past its 110-minute time-out in
`.ci/run` on a clean clone of 726c8d0 (make check 16983 CPU-s of user time, 6603 s wall), so no CI run of the
split decks has finished yet. A power-on time of 29.4 us was tried and failed startup at slow_cold
(doc/design_notes.md), so 70 us stays; signoff/pending lists the overrun.

## Set-up

The project needs the sign-off command `signoff` on the PATH, ngspice with its d_cosim model, Icarus Verilog,
Yosys, Python 3 with numpy and pytest, and the SKY130 kit under PDK_ROOT (default /opt/pdk). Only a last line of SIGNOFF PASS from `signoff run` means
signed off; SIGNOFF OPEN means every failing item is on the pending list.

    make demo     # settling and calibration frames, then one conversion of r = 0 at 5 pF, tt: prints the pulse width and ratio
    make check    # builds the sequencer netlist, runs pytest, then signoff run on every configuration in signoff/

`make plot` redraws doc/conversion.png (the integrator output and PW of the demo frame) with
scripts/plot_conversion.py, which needs matplotlib.

![integrator output and PW](doc/conversion.png)

The plot shows frame 1 of the offset bench without mismatch at tt (r = 0, schematic, `make plot` on commit
b3d38a8), PW 13.989 clocks; the run stops after the PW fall.

## Layout of the repository

| path | contents |
|---|---|
| cells/ | the analog leaf blocks, one subcircuit a file |
| top/ | the top-level subcircuit |
| rtl/ | the sequencer and its Yosys script |
| ingcap/ | Python: pulse-width measurement, noise figures, netlist converter |
| benches/ | ngspice decks, one for each figure, and their shared includes |
| signoff/ | the configuration, the copy of the locked limits, and the pending list |
| tests/ | pytest tests and their inputs in tests/cases/ |
| doc/ | design review, design notes, datasheet figures |
