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

## Results

Figures come from `signoff` runs of the schematic (no block is drawn yet) unless a row says otherwise. The
full table, with every row and corner, is what the last CI run printed; signoff/pending lists each row not
yet met with its figure.

| row | limit | figure | met | run, corner, view |
|---|---|---|---|---|
| function_typical | five inputs within the row at tt | no value: frames without one pulse | no | last CI run (signoff run signoff/ingcap.toml), convert, tt, schematic |
| single_pulse | 0 frames without one pulse | 2 to 5 frames | no | same run, convert, three corners, schematic |
| nonlinearity, parasitic_shift, selftest_code0..3, startup | see the limits | no value at one or two corners | no | same run, schematic |
| offset | see the limits | 4 of 20 mismatch samples without a pulse | no | same run, offset, tt with mismatch, schematic |
| noise | at most 2 fF rms | 3.89 to 5.69 fF rms, worst at slow_cold (.noise estimate) | no | same run, noise, three corners, schematic |
| power | at most 15 uW | 9.68 uW | yes | same run, power, tt, schematic |
| power_stretch | at most 8 uW | 9.68 uW | no (stretch) | same run, power, tt, schematic |
| stability_diff, stability_cm | see the limits | 86.96 and 85.15 degrees | yes | signoff sim stability, tt, schematic |
| zero error of the demo frame | (none) | -1.87% FS, PW 13.81 clocks | (none) | make demo, offset bench without mismatch, tt, schematic |

One whole-circuit frame takes about 4.5 CPU minutes at tt (about 190 s of it the sequencer's standard cells).
The whole CI run took 6350 s on 8 cores, against an aim of 30 minutes.

## Set-up

The project needs the sign-off command `signoff` on the PATH, ngspice with its d_cosim model, Icarus Verilog,
Yosys, Python 3 with numpy and pytest, and the SKY130 kit under PDK_ROOT (default /opt/pdk). Only a last line of SIGNOFF PASS from `signoff run` means
signed off; SIGNOFF OPEN means every failing item is on the pending list.

    make demo     # one calibration frame and one conversion of r = 0 at 5 pF, tt: prints the pulse width and ratio
    make check    # builds the sequencer netlist, runs pytest, then signoff run on every configuration in signoff/

`make plot` redraws doc/conversion.png (the integrator output and PW of the demo frame) with
scripts/plot_conversion.py, which needs matplotlib.

![integrator output and PW](doc/conversion.png)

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
