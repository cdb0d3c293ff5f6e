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
| top | top/ingcap.spice | the converter with estimated wire loads |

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
enters through a kit buffer and each output leaves through one, both at transistor level, so no bridge
touches an analog node, and d_cosim delays every output by 100 ns, which moves all controls and both PW
edges together. The bench clock reaches the logic through a kit buffer on VDD from time zero, and a run
fails when any sequencer output is unknown once VDD passes 90%. The power bench holds every cell at
transistor level and a second, co-simulated copy of the converter on its own supply; both convert -FS and
+FS, and the row view_agreement asks for their readings to agree within 0.2% FS (not met yet). Every gate-level run fails when SYNC
edges are not 64 clocks apart. RSTN is held low for 70 us from the start of the supply ramp, the power-on
time the biases need.

## Results

Figures come from the schematic (no block is drawn yet); signoff/pending lists each row not yet met with
its figure. Unless a row says otherwise they are from `signoff run signoff/ingcap.toml` in `.ci/run` on a
clean clone of commit 993439a (2026-12-23), whose results this table records, at the corners named. An
earlier CI run of commit 9734053, before the project's own row servo_update_charge was added, gave the same
figure for every other row.

| row | limit | tt | slow_cold | fast_hot | met |
|---|---|---|---|---|---|
| function_typical | at most 5% FS | 8.70 | | | no |
| function | at most 5% FS | 8.70 | 0.45 | 8.52 | no |
| single_pulse | 0 frames | 0 | 0 | 0 | yes |
| selftest_code0 | at most 5% FS | 1.56 | 0.36 | 4.53 | yes |
| selftest_code1 | at most 5% FS | 0.56 | 0.14 | 1.62 | yes |
| selftest_code2 | at most 5% FS | 1.13 | 0.77 | 1.81 | yes |
| selftest_code3 | at most 5% FS | 4.54 | 1.46 | 7.56 | no |
| nonlinearity | at most 0.5% FS | 16.6 | 2.9 | 16.2 | no |
| parasitic_shift | at most 0.5% FS | 72 | 93 | 109 | no |
| offset | 3 sigma at most 3% FS | 6.2 (20 samples, from -8.7 to +6.2 about the mean) | | | no |
| noise | at most 2 fF rms (.noise estimate) | 4.67 | 5.72 | 3.91 | no |
| stability_diff | at least 60 deg | 86.95 to 87.00 over the corners | | | yes |
| stability_cm | at least 45 deg | 85.15 to 85.24 over the corners | | | yes |
| startup | at most 3 frames | 4 | 3 | 4 | no |
| servo_update_charge | at most 0.3 fC | 0.087 | 0.222 | 0.163 | yes |
| power | at most 15 uW | 9.52 | | | yes |
| power_stretch | at most 8 uW | 9.52 | | | no (stretch) |
| view_agreement | at most 0.2% FS | no value (no pulse at -FS in either view; 0.36% FS at +FS) | | | no |

The servo's equilibrium error, I_S against Vex (C1 + C2)/(20 T), is printed by the convert and parasitic
benches for each frame. In the convert run it is -13.1, -11.4, -5.8, -2.9, -1.8 and -1.4% in frames 1 to 6
at tt, -25.1% in frame 1 and within -0.15% from frame 3 at slow_cold, and -11.7 to -3.1% in frames 2 to 6 at
fast_hot. It should stay within 1%, and doc/design_notes.md (Servo slow to settle after the calibration
frame) records the attempts so far. The zero error of the demo frame (`make demo`, the offset bench without
mismatch at tt, a separate run of commit fcae703) is -1.51% FS, PW 13.849 clocks.

The view comparison outside CI, `make -j2 views`, reran the power bench at slow_cold and at tt with half
the largest time step; doc/views.md records it.

The CI run above took 1588 s of wall time on 8 cores, with 5230 CPU-s (87 minutes) in `make check`, nearly
all of it ngspice, against a budget of 150 CPU minutes. The power bench, with its gate-level sequencer, is
the longest single run at about 35 CPU minutes. The offset bench without mismatch at tt (commit fcae703), about
2.1 co-simulated frames after its power-on time, took 55 CPU-s.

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
