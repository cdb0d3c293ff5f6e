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
| RSTN | in | asynchronous reset, active low; the first frame after release calibrates |
| TEST, CODE1, CODE0 | in | self-test enable and code, sampled at frame start |
| PLATE | out | sensor plate drive, 0 to VDD |
| SNS1, SNS2 | in | sense nodes |
| PW | out | conversion pulse |
| SYNC | out | high for the first clock of each frame |

## Simulation views

Every whole-circuit bench but power co-simulates the sequencer: its synthesized netlist runs in Icarus on
the kit's functional models through ngspice's d_cosim (benches/include/sequencer_cosim.spice). Each input
enters through a kit buffer and each output leaves through one, both at transistor level, so no bridge
touches an analog node, and d_cosim delays every output by 100 ns, which moves all controls and both PW
edges together. The bench clock reaches the logic through a kit buffer on VDD from time zero, and a run
fails when any sequencer output is unknown once VDD passes 90%. The power bench holds every cell at
transistor level and a second, co-simulated copy of the converter on its own supply; both convert -FS and
+FS, and the row view_agreement holds their readings within 0.2% FS. Every gate-level run fails when SYNC
edges are not 64 clocks apart. RSTN is held low for 70 us from the start of the supply ramp, the power-on
time the biases need.

## Results

Figures come from the schematic (no block is drawn yet); signoff/pending lists each row not yet met with
its figure. The runs are `signoff sim signoff/ingcap.toml BENCH --corner C` on commit fcae703 of
2026-12-22, the commit before this table.

| row | limit | figure | met | bench, corner |
|---|---|---|---|---|
| function_typical | at most 5% FS at tt | 8.70% FS (frame 1 after calibration reads -0.1468 at r = -1/8) | no | convert, tt |
| function | at most 5% FS | 8.70% FS at tt, 0.45% at slow_cold | no | convert, tt and slow_cold |
| single_pulse | 0 frames | 0 at tt and slow_cold, including r = 0.32 | yes | convert, tt and slow_cold |
| selftest_code0..3 | at most 5% FS | 1.56, 0.56, 1.13, 4.54 at tt; 0.36, 0.14, 0.77, 1.46 at slow_cold; 4.53, 1.62, 1.81, 7.56 at fast_hot | code 3 no | selftest, three corners |
| nonlinearity | at most 0.5% FS | 16.6% FS at tt | no | linearity, tt |
| parasitic_shift | at most 0.5% FS | 72% FS at tt | no | parasitic, tt |
| offset | 3 sigma at most 3% FS | 7.4% FS (sigma 2.48), 20 samples | no | offset, tt with mismatch |
| startup | at most 3 frames | 4 frames | no | startup, tt |
| power | at most 15 uW | 9.52 uW | yes | power, tt, gate-level sequencer |
| view_agreement | at most 0.2% FS | no value: no pulse at -FS in either view; 0.36% FS at +FS | no | power, tt |
| servo equilibrium (no row) | within 1% | -1.4% at tt, -0.8% at slow_cold, -3.1% at fast_hot (last frame of the run) | no | convert, three corners |
| zero error of the demo frame (no row) | none | -1.51% FS, PW 13.849 clocks | none | offset without mismatch, tt |

The noise and stability figures were not rerun: the charge amplifier did not change. The last measured
were noise 3.89 to 5.69 fF rms (at most 2, not met) and phase margins of 86.96 and 85.15 degrees.

The view comparison outside CI, `make -j2 views`, reran the power bench at slow_cold and at tt with half
the largest time step; doc/views.md records it.

A co-simulated frame takes about 24 CPU-s at tt and a gate-level one about 6 CPU minutes. CI_TIME

## Set-up

The project needs the sign-off command `signoff` on the PATH, ngspice with its d_cosim model, Icarus Verilog,
Yosys, Python 3 with numpy and pytest, and the SKY130 kit under PDK_ROOT (default /opt/pdk). Only a last line of SIGNOFF PASS from `signoff run` means
signed off; SIGNOFF OPEN means every failing item is on the pending list.

    make demo     # one calibration frame and one conversion of r = 0 at 5 pF, tt: prints the pulse width and ratio
    make check    # builds the sequencer netlist, runs pytest, then signoff run on every configuration in signoff/

`make plot` redraws doc/conversion.png (the integrator output and PW of the demo frame) with
scripts/plot_conversion.py, which needs matplotlib.

![integrator output and PW](doc/conversion.png)

The plot shows frame 1 of the offset bench without mismatch at tt (r = 0, schematic, commit fcae703); the run
stops after the PW fall.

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
