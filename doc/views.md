# Sequencer views compared

The power bench runs two decks side by side, each its own ngspice process, through `python3 -m ingcap.views
$SIGNOFF_DIR --run`, which composes both on signoff's header and cells.

| deck | what it holds | what it counts in power |
|---|---|---|
| benches/power.sp | the whole circuit with the sequencer co-simulated, r = 0 at 5 pF, TEST low, RSTN released 70 us after the supply ramp, the bench clock started eight clocks before; settling, calibration and one converting frame | VDD supply power over the converting frame (SYNC rise to the next): every analog block, the bias current into IBIAS, and the sequencer's kit input and output cells; the co-simulated core draws nothing |
| benches/logic.sp | the synthesized sequencer twice on one bench clock, RSTN, TEST, CODE and CMP: its kit cells at transistor level (build/seq/sequencer_gates.spice) and co-simulated in Icarus; RSTN released four clocks after a 3 us supply ramp; settling, calibration and one converting frame | the transistor core's own supply over its converting frame, plus the charge its input pins take from the input cells (the transistor view's input-cell supply less the co-simulated view's) |

power_uw is the sum: whole_circuit_power_uw plus logic_core_power_uw, itself logic_core_supply_power_uw plus
logic_core_input_power_uw. The output cells' inputs are charged by the core in the logic bench and by ideal
bridges in the whole circuit, so nothing is counted twice.

In the logic bench each view has its own kit input cells (clkbuf_1 for CLK, buf_1 for the others) and kit
output cells (buf_1 or buf_2 per pin, as in top/ingcap.spice). The clock is the staggered bench clock that the
transistor flops need. CMP is a PWL source through 2 kohm into 0.2 pF, with 4 ns edges: high in clocks
20.3-40.6 of the settling frame and 38.2-52.3 of the calibration frame, where PW must stay low, and 38.27-52.41
of the converting frame, a pulse of 14.14 clocks.

`python3 -m ingcap.logic` reads the logic bench's file (wrdata with vector names). Once VDD passes 90% it takes
every output edge of both views at VDD/2, removes the co-simulation's fixed 100 ns from its edges, and pairs
the edges of each output in order. It prints the largest time difference over all outputs
(logic_edge_error_ns, row view_edges, at most 20 ns) and the largest difference of a PW width
(logic_pw_error_ns, row view_pw, at most 10 ns, 0.064% FS). The run fails when an output has a different
number of edges or a different level in the two views, when the co-simulated view has an unknown output, when
SYNC of the transistor view is not 64 clocks from one rise to the next, or when PW rises before the converting
frame in either view.

`make views` reruns the power bench at slow_cold and at tt with the largest time step halved to 50 ns.

## Results

Power bench at tt, schematic of every block, from the clean-clone CI run of 629e82f (2026-12-24).

| figure | value |
|---|---|
| power_uw | 9.972 |
| whole_circuit_power_uw | 9.235 |
| logic_core_supply_power_uw | 0.626 |
| logic_core_input_power_uw | 0.110 |
| whole_circuit_pw_clocks | 14.000 |
| logic_edge_error_ns | 3.53 |
| logic_pw_error_ns | 1.00 |
| PW width, transistor and co-simulated | 22093.86 and 22094.86 ns |
| CPU, power.sp and logic.sp | 99 and 878 CPU-s |

- In the CI run of 26ebd49, at trtol 1, every edge of the co-simulated view, less its 100 ns, came 1.4 to
  2.9 ns after the transistor view's, over 129 edges: the functional models' unit delay of 1 ns a cell.
  The logic bench now runs at trtol 3 (`set xtrtol=3`; XSPICE devices would set 1), which took 859 against
  about 1140 CPU-s in an own run and moved the largest edge difference to 4.54 ns and the PW difference to
  2.01 ns (CI run of d1aeec6); at trtol 7 a transistor-view flop took its clock edge one clock late. With the
  TEST-edge preset in the sequencer (629e82f) they read 3.53 and 1.00 ns.
- The transistor view's PW of 14.1401 clocks (22093.86 ns) is 0.11 ns longer than the CMP pulse of 14.14 clocks.
- In an own run the logic bench took 36600 time points for 311 us. KLU took a third less CPU time than
  ngspice's default solver at the same time steps (92 against 141 CPU-s for its first 20 us). KLU failed in a
  whole-circuit deck with the co-simulated sequencer (own run of the offset deck), so it stays in the logic
  bench alone.
- Device bypass (`.options bypass=1`) cut the logic bench from about 1160 to 960 CPU-s (own runs at tt on the
  sources of the commit of this note; the 1160 is the power bench's 1369 CPU-s less about 210 for its
  whole-circuit deck). logic_edge_error_ns read 2.897 against 2.896, logic_pw_error_ns 1.101
  against 1.103, and power_uw 9.9888 in both. In the whole-circuit decks bypass is not used: it made the
  comparator trip a time step early (doc/design_notes.md).

`make views` (slow_cold, and tt with a 50 ns step) was not run with this bench yet.

## Earlier whole-circuit comparisons

Before the logic bench, the power bench ran a whole-circuit deck with the transistor view beside its
co-simulated twin at -FS and +FS. At reltol 1e-3 the transistor view lost its +FS pulse; at 1e-4 it read
0.036 and 0.028 clocks short of the co-simulated view (0.36% FS) and took 118 CPU minutes, against 83 at
1e-3. Its power over a -FS frame was 9.31 uW. These decks had the sequencer's flops drive the switch gates
directly; the kit output cells now sit in the top for both views.
