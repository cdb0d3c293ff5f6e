# ingcap

ingcap is a differential capacitance-to-pulse-width converter IP for SKY130. It turns the ratio
r = (C1 - C2)/(C1 + C2) of a two-element sensor on a shared driven plate into one pulse per 64-clock frame
at 640 kHz (10 kS/s), with PW = T (14 + 40 r) and full scale |r| = 0.25. A self-test bank of MIM units lets a
production tester check the channel with no sensor attached. The budget is 15 uW at 1.8 V.

The conversion is ratiometric in time. One plate step puts the differential charge on a fully differential
integrator, a summed-charge pedestal makes it one-signed, and a ramp current that a servo has matched to the
sensor's own summed charge discharges, charges and discharges it again. PW runs from the comparator's first
rise in phase B to its first fall in phase C, so feedback capacitance, parasitic, comparator delay and
hysteresis cancel, and so does the supply while it holds still. A supply that moves while the converter runs
is not cancelled: the servo updates once a frame and the integrator's held reference follows its diode only
slowly, so a supply moving during conversion shifts the readings by several % FS.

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
| rampgen | cells/rampgen.spice | cascoded mirror (servo x2, ramp x1) on a gate held between updates, two-sample servo integrator on a held reference, preset and floor |
| comparator | cells/comparator.spice | AC-coupled two-stage comparator whose stages store their own offsets in auto-zero, set-reset latch output |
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
| settling | none | reset toggles every clock to 35 (common-mode refresh), rampgen preset to 30 (from RSTN, or from the frame start after a TEST edge), one servo window at 36 |
| calibration | yes | reset toggles to 11, servo windows at 12 and 36, each timed as a converting frame's window, comparator auto-zero at 60-61 |
| converting | yes | reset 0-2, servo samples at 5 and 15 around the plate fall at 5.5, reset and comparator auto-zero from 16 to 19, excitation from 19.5, ramps 24-59, PW from the first CMP rise in B (31-45) to the first CMP fall in C (45-59) |

Both sense nodes stay on INP in the settling and calibration frames, every plate edge falls outside a reset,
and each servo update is made during a reset. PW follows T (14 + 40 r) to full scale at every corner. Beyond
full scale it may clip at any |r| above 0.25: the comparator trips some time after each zero crossing of the
integrator, a delay that cancels in PW but uses up most of the margin that the phases leave beyond full scale
(without it clipping would start at |r| = 0.35). At slow_cold r = +0.30 and -0.30 already clip, with 0 and
with 10 pF on both sense nodes: an own run of the parasitic deck (`signoff sim signoff/ingcap.toml parasitic
--corner slow_cold --at ratio=0.3,-0.3`) read 28.5 and 1.0 clocks. A clipped frame still gives one pulse:
high, it runs from the start of B to the clear at clock 60; low, where the comparator never rises in B, it
lasts one clock from the end of B (45.5 to 46.5), which reads as r = -0.325.

## Simulation views

Every whole-circuit bench co-simulates the sequencer: its synthesized netlist runs in Icarus on the kit's
functional models through ngspice's d_cosim (benches/include/sequencer_cosim.spice). Each input enters through
a kit buffer and each output leaves through one, both in the top at transistor level, so no bridge touches an
analog node, and d_cosim delays every output by 100 ns, which moves all controls and both PW edges together.
The bench clock reaches the logic through a kit buffer on VDD, and a run fails when any sequencer output is
unknown once VDD passes 90%. RSTN is held low for 70 us from the start of the supply ramp, the power-on time
the biases need. In the startup bench the clock runs from time zero; the benches that judge a conversion
start it eight clocks before RSTN rises, since no output moves with the clock while RSTN is low.

The sequencer's transistor view (its kit cells at transistor level) runs only in the logic bench,
benches/logic.sp, beside the co-simulated view on one bench clock, RSTN, TEST, CODE and CMP. CMP there is a
piecewise-linear source with its edges at set times, and the run covers the settling, calibration and one
converting frame. The rows view_edges and view_pw hold every output edge of the transistor view within 20 ns
of the co-simulated one (less the 100 ns) and every PW width within 10 ns. The run fails when SYNC of the
transistor view is not 64 clocks from one rise to the next. doc/views.md describes the bench.

A top-level run with the transistor view needs its time step resolved at every clock and CMP edge, for
example the logic bench's clock, cut into ten 200 ps PULSE segments (benches/include/harness.spice), and
breakpoints while CMP turns over. Time steps that cross an edge let the kit's flip-flops race through it or
miss it. With a plain 640 kHz clock of 2 ns edges through 500 ohm, at tt, the default step control and a
20 ns step cap, the top level with the transistor view fails: the counter loses and gains counts and SYNC
comes at wrong intervals. With the clock edges cut into breakpoints the counter is right, but the flop that
CMP sets still misses its edge in some frames and gives the one-clock under-range pulse at +FS. With
breakpoints along every clock edge and every CMP edge the same netlist converts as the co-simulated view does.
That failure is the simulation's, not the circuit's. The logic bench's staggered clock and the CMP capacitor
in the top level exist for this reason.

The power bench runs two decks side by side: benches/power.sp, the co-simulated whole circuit converting
r = 0, and the logic bench. Its power figure is the sum of what each deck counts over its converting frame.

| deck | counted in power |
|---|---|
| benches/power.sp | the VDD supply: every analog block, the 100 nA into IBIAS and the sequencer's kit input and output cells; the co-simulated core draws nothing |
| benches/logic.sp | the transistor core's own supply, plus the charge its input pins take from the input cells |

## Results

Figures come from the schematic (no block is drawn yet) and from the CI run of 05f2b30 on a clean clone,
whose sources this commit keeps (2026-12-25), at the corners named. The last column is the worst figure as a
share of its limit (of the limit's size for a two-sided row); the aim is 60%. signoff/pending lists each row
not yet met, and the met rows still above 60%.

| row | limit | tt | slow_cold | fast_hot | met | worst of limit |
|---|---|---|---|---|---|---|
| function_typical | at most 5% FS | 0.18 | | | yes | 4% |
| function | at most 5% FS | 0.18 | 0.30 | 0.37 | yes | 7% |
| single_pulse | 0 frames | 0 | 0 | 0 | yes | |
| overrange_clip | 0 frames | 0 | 0 | 0 | yes | |
| zero_error | at most 0.5% FS | 0.04 | 0.05 | 0.01 | yes | 9% |
| selftest_code0 | at most 5% FS | 0.13 | 0.12 | 0.38 | yes | 8% |
| selftest_code1 | at most 5% FS | 0.01 | 0.03 | 0.12 | yes | 2% |
| selftest_code2 | at most 5% FS | 0.13 | 0.19 | 0.19 | yes | 4% |
| selftest_code3 | at most 5% FS | 0.45 | 0.16 | 0.40 | yes | 9% |
| nonlinearity | at most 0.5% FS | 0.09 | 0.00 | 0.15 | yes | 30% |
| parasitic_shift | at most 0.5% FS | 0.09 | 0.08 | 0.25 | yes | 50% |
| offset | 3 sigma at most 3% FS | 0.95 (20 samples: mean 0.00, sigma 0.32, -0.95 to 0.95) | | | yes | 32% |
| comparator_offset | 3 sigma within 1% FS | -0.84 to 0.71 (20 samples, comparator block) | | | yes | 84% |
| noise | at most 2 fF rms (.noise estimate) | 1.83 | 1.88 | 1.83 | yes | 94% |
| stability_diff | at least 60 deg | 86.97 | 86.96 | 87.00 | yes | 27 deg over |
| stability_cm | at least 45 deg | 85.15 | 85.19 | 85.25 | yes | 40 deg over |
| startup | at most 3 frames | 3 | 3 | 3 | yes | 100% |
| servo_update_charge | at most 0.3 fC | 0.104 | 0.221 | 0.125 | yes | 74% |
| power | at most 15 uW | 9.97 | | | yes | 66% |
| power_stretch | at most 8 uW | 9.97 | | | no (stretch) | 125% |
| view_edges | at most 20 ns | 3.53 | | | yes | 18% |
| view_pw | at most 10 ns | 1.00 | | | yes | 10% |

Power is 9.24 uW of the co-simulated whole circuit over its converting frame and 0.74 uW of the logic core
from the logic bench (0.62 uW of its own supply and 0.11 uW of charge into its input pins). The noise terms at tt
are OTA 1.08, reset 0.60, ramp 0.64, comparator 1.00 and held current 0.65 fF; doc/noise.md gives each at
every corner with its contributors. doc/offset.md breaks the offset down. The planted comparator fault
failed comparator_offset in that run (signoff's faults check). doc/crossings.md gives the block benches at
five crossings, the convert bench at two of them and the parasitic bench at three, from `make crossings`.

The parasitic bench converts +FS in eight frames, the first four with 0 pF on both sense nodes and the last
four with 10 pF on both. The step falls at clock 62 of frame 4, while the sense nodes float, and the servo
carries its part of a shift only over the frames after it, so parasitic_shift reads frame 8 against frame 4,
the fourth frame at each setting. The bench sensor's parasitics hold their far plates at V_CM, sampled when
RSTN rises, so that a parasitic step moves no charge onto a floating sense node. The shift reads +0.09,
-0.08 and +0.25% FS at tt, slow_cold and fast_hot; what is left at fast_hot is the servo, whose current
settles 0.22% lower at 10 pF (doc/design_notes.md). The deck's parameters cpar1 and cpar2 set the second
setting of each sense node. The parasitic on one node alone is not in CI, for CPU time: own runs at fast_hot
on the sources of d7c4b75 read -0.08% FS with 10 pF on SNS1 alone (`--at cpar2=0`) and +0.29 on SNS2 alone
(`--at cpar1=0`), the node that moves from INP to INN in the reset after the servo window.

The servo's equilibrium error, I_S against Vex (C1 + C2)/(20 T), is printed by the convert and parasitic
benches for each frame, measured in the frame's window before its update; doc/servo.md gives every frame.
From the first converting frame it stays within 0.11% at tt, 0.50% at slow_cold and 0.22% at fast_hot in
the convert run, and within 0.29, 0.46 and 0.48% in the parasitic run. The update gain on the ramp
generator's block bench is 0.72, 0.71 and 0.70 at the corners and 0.65 to 0.78 at the five crossings. The
mirror gate floats in every servo window, calibration windows included, since the gate latch clears at SRV;
before, the first converting window ran with it joined, its update moved I_S by about -0.5% at fast_hot, and
nonlinearity read 0.41% FS there (0.33 with the change at trtol 14, 0.11 at trtol 7).

The whole-circuit benches take time steps of up to 100 ns. ngspice lowers its truncation tolerance trtol from
7 to 1 whenever a circuit holds an XSPICE device; the convert, linearity and parasitic decks set it back to 7
(`set xtrtol=7`), the offset, self-test, startup and power decks to 14, and all take a charge tolerance of
1e-15. CMP falls within one accepted
step, and the co-simulated sequencer takes its edge at the step's end, so every width used to sit on the step
grid, up to 0.064 clocks (0.64% FS) off. The six benches that judge a width now post a breakpoint every 10 ns
while the comparator's output stage turns over (benches/include/refine.spice, which reads node voltages and
loads nothing): the convert deck at tt then gave the same widths within 0.011 clocks with the refiner at 5 or
10 ns and a step cap of 25 or 100 ns (own runs, doc/design_notes.md). The power bench, whose figure is no
width, runs without it. Against a reference run of the convert deck at tt (reltol 1e-4, charge tolerance
1e-16, trtol 1: 8.9998, 14.006, 19.001, 23.995, 28.500 and 4.0132 clocks) the CI deck at trtol 7 reads every
frame within 0.009 clocks (0.09% FS); at trtol 14 a frame strayed by up to 0.027 clocks, which the offset,
self-test and startup rows have room for. With all six at trtol 7 (CI run of 97b5f3a) offset read 1.55% FS
(sigma 0.50 against 0.65), but clean-clone runs of those sources took 6950, 7602 and 8582 CPU-s as the
host's load varied, too near the budget.

That run (`.ci/run`, empty HOME) took 891 s of wall time on 8 cores and 6552 CPU-s (109 minutes) of user
time, nearly all of it ngspice, within the budget of 150 CPU minutes. By run folder, in wall seconds of its
single-threaded runs: offset 1624 (20 samples), parasitic 1013, logic deck of the power bench 786 CPU-s,
convert 726, startup 664, linearity 516, selftest 448, block_comparator 236, noise 185, block_rampgen 132,
power deck 80 CPU-s, stability 20. The same host gave one set of sources 6950 to 8582 CPU-s over three runs,
so the figure moves by about a fifth with its load.

## Set-up

The project needs the sign-off command `signoff` on the PATH, ngspice with its d_cosim model, Icarus Verilog,
Yosys, Python 3 with numpy and pytest, and the SKY130 kit under PDK_ROOT (default /opt/pdk). Only a last line of SIGNOFF PASS from `signoff run` means
signed off; SIGNOFF OPEN means every failing item is on the pending list.

    make demo     # settling and calibration frames, then one conversion of r = 0 at 5 pF, tt: prints the pulse width and ratio
    make check    # builds the sequencer netlist, runs pytest, then signoff run on every configuration in signoff/

`make plot` redraws doc/conversion.png (the integrator output and PW of the demo frame) with
scripts/plot_conversion.py, which needs matplotlib. `make crossings` runs each block's bench at five
crossings of process, supply and temperature outside CI, the convert bench at two of them and the parasitic
bench at the hot 1.62 V crossings (doc/crossings.md).

A planted fault is a patch in tests/faults/ that signoff's faults check applies to a copy of the project.
comparator_cross_fingers.patch gives the comparator's input stage six cross-coupled fingers a side instead
of four, so that it latches with hysteresis; it must fail comparator_offset.

![integrator output and PW](doc/conversion.png)

The plot shows frame 1 of the offset bench without mismatch at tt (r = 0, schematic, `make plot` on the
sources of this commit), PW 13.995 clocks; the run stops after the PW fall.

## Layout of the repository

| path | contents |
|---|---|
| cells/ | the analog leaf blocks, one subcircuit a file |
| top/ | the top-level subcircuit |
| rtl/ | the sequencer and its Yosys script |
| ingcap/ | Python: pulse-width measurement, noise figures, netlist converter |
| benches/ | ngspice decks, one for each figure, and their shared includes |
| signoff/ | the configuration, the copy of the locked limits, the pending list, and the crossings' configuration in signoff/crossings/ |
| tests/ | pytest tests and their inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | design review, design notes, datasheet figures |
