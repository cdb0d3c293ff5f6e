# Sequencer views compared

The power bench holds the converter twice, once with the sequencer's standard cells at transistor level and
once with the same synthesized netlist co-simulated in Icarus, each on its own supply, clock and sensor.
After the settling and calibration frames, frame 1 converts -FS and frame 2 +FS. `make -j2 views` reruns
the bench at slow_cold and at tt with the largest time step halved to 50 ns. The runs below were made on
commit b3d38a8 (2026-12-23) with the schematic of every block; the tt run at 100 ns is `signoff sim
signoff/ingcap.toml power --corner tt`, the run CI makes, and the other two are `make views`.

| run | gate level, -FS | co-simulated, -FS | gate level, +FS | co-simulated, +FS | largest difference |
|---|---|---|---|---|---|
| tt, 100 ns | 3.951 clocks | 3.973 clocks | 23.999 clocks | 24.020 clocks | 0.22% FS |
| tt, 50 ns | 3.964 clocks | 3.975 clocks | 24.000 clocks | 24.020 clocks | 0.20% FS |
| slow_cold, 100 ns | 3.709 clocks | 3.742 clocks | 23.732 clocks | 23.756 clocks | 0.33% FS |

The views do not agree within 0.2% FS yet, and the row view_agreement stands in signoff/pending.

- Both views now give one pulse in every frame. Before CMP carried 0.2 pF, the gate-level view gave no pulse
  at +FS, the miss that the design notes (PW flop misses comparator edges) trace to ngspice crossing a CMP
  edge in one step, so that a CMP-clocked flop captures a wrong value.
- The gate-level pulse is shorter at both ends of the range by about the same amount (0.022 and 0.021
  clocks at tt, 0.033 and 0.023 at slow_cold), so the views differ by a width offset rather than by gain,
  which a servo difference would give. The servo current of the gate-level view is not recorded in this
  bench. The offset's cause is not traced yet; the
  gate-level sequencer's supply current on the shared VDD, which reaches the comparator at its crossings, is
  the first suspect.
- Halving the time step moved the gate-level readings by 0.013 clocks (0.13% FS) at -FS and 0.002 clocks at
  +FS, and the co-simulated ones by 0.002 clocks or less. The co-simulated view, the tolerance's yardstick,
  is therefore steady well inside 0.2% FS.
- The power figure of the same runs is 9.31 uW at tt (both time steps) and 7.99 uW at slow_cold.
