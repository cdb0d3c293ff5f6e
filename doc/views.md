# Sequencer views compared

The power bench holds the converter twice, once with the sequencer's standard cells at transistor level and
once with the same synthesized netlist co-simulated in Icarus, each on its own supply, clock and sensor.
Frame 1 after the calibration frame converts -FS and frame 2 +FS. `make -j2 views` reruns the bench at
slow_cold and at tt with the largest time step halved to 50 ns. The runs below were made on commit fcae703
(2026-12-22) with the schematic of every block; the tt run at 100 ns is `signoff sim signoff/ingcap.toml power
--corner tt`, the one CI makes.

| run | gate level, -FS | co-simulated, -FS | gate level, +FS | co-simulated, +FS | +FS difference |
|---|---|---|---|---|---|
| tt, 100 ns | no pulse | no pulse | 24.621 clocks | 24.657 clocks | 0.36% FS |
| tt, 50 ns | no pulse | no pulse | 24.639 clocks | 24.663 clocks | 0.24% FS |
| slow_cold, 100 ns | 14.886 clocks | 3.947 clocks | 24.040 clocks | 23.996 clocks | 0.44% FS |

The views do not agree within 0.2% FS yet, and the row view_agreement stands in signoff/pending.

- At tt neither view gives a pulse at -FS in the first frame after calibration. The servo leaves I_S 13% low
  there, so -FS reads about -0.29, and the comparator does not answer the short excursion. Both views agree
  on this, because it is the analog part's doing.
- Halving the time step moved the gate-level +FS reading by 0.018 clocks (0.18% FS) and the co-simulated
  one by 0.006 clocks (0.06% FS). The spread of the co-simulated view, the tolerance's yardstick, is
  therefore well inside 0.2% FS, while the gate-level view alone moves by nearly the whole tolerance.
- At slow_cold the gate-level PW flop set early at -FS (14.886 clocks against 3.947). This is the miss
  described in the design notes under "PW flop misses comparator edges": ngspice crosses a comparator edge
  in one step of tens of ns, and the flop clocked by CMP captures the wrong value.
- The power figure of the same runs is 9.52 uW at tt (both time steps) and 8.34 uW at slow_cold.
