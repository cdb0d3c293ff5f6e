# Sequencer views compared

The power bench runs two decks side by side on one rig (benches/include/power_rig.spice): benches/power.sp
with the sequencer's standard cells at transistor level, and benches/power_cosim.sp with the same
synthesized netlist co-simulated in Icarus. After the settling and calibration frames, frame 1 converts -FS
and frame 2 +FS. `python3 -m ingcap.views` composes both decks on signoff's header and cells, runs them
and compares the widths; `make -j2 views` reruns the bench at slow_cold and at tt with the largest time step
halved to 50 ns.

## Results

The runs below are own ngspice runs of the decks that `ingcap.views` composes, at tt on signoff's tt
header, with the schematic of every block (2026-12-23, on the sources of commit 8e15aa3, before the sequencer's
cells moved into the top, with the options named). The slow_cold and 50 ns runs of `make views` were not
made with these decks yet.

| decks | gate level, -FS | co-simulated, -FS | gate level, +FS | co-simulated, +FS | largest difference |
|---|---|---|---|---|---|
| reltol 1e-3, 100 ns (the bench) | 4.000 clocks | 3.976 clocks | no pulse | 24.017 clocks | none |
| reltol 1e-4, 100 ns | 3.943 clocks | 3.979 clocks | 23.988 clocks | 24.015 clocks | 0.36% FS |
| reltol 1e-4, 50 ns | not run | 3.978 clocks | not run | 24.016 clocks | |
| reltol 1e-4, 100 ns, clock edge in 5 steps of 0.4 ns | 3.943 clocks | | 23.970 clocks | | |

The views did not agree within 0.2% FS in these runs. In them the gate-level sequencer drove the switch
gates, the plate drivers and PW from its flops' outputs (drive strength 1), and took CMP straight into its
flops, while the co-simulated one met kit buffers (buf_1 and buf_2) on every pin. The buffers now sit in the
top for both views, which left the co-simulated view unchanged (`make demo`: 13.989 clocks before and
after). No gate-level run with the buffers is recorded here yet: the one made, at reltol 1e-4 in `.ci/run` on a
clean clone of 726c8d0, ran past the bench's 110-minute time-out, and its co-simulated twin read 3.979 and
24.015 clocks as before. The bench now runs at reltol 1e-3, where the gate-level view without the buffers
lost its +FS pulse, and the row view_agreement stays in signoff/pending.

- The co-simulated view is steady: halving the time step moved it by 0.0005 clocks (0.005% FS), and
  tightening reltol from 1e-3 to 1e-4 by 0.003 clocks.
- The gate-level view alone lost its +FS pulse at reltol 1e-3, the miss that the design notes trace to
  ngspice's handling of CMP edges. At reltol 1e-4 it gives one pulse in every frame, 0.036 clocks short at
  -FS and 0.028 at +FS, and a coarser clock edge moved its +FS reading by 0.018 clocks. Its error is an
  offset of the width rather than a gain error, and its cause is not traced yet.
- In the earlier deck that held both views on one time axis (CI run of 5034649), the gate-level view read
  3.951 and 23.999 clocks against 3.973 and 24.020, 0.22% FS.
- Power over frame 1 of the gate-level deck: 9.31 uW at reltol 1e-3 and 1e-4.
- CPU on this machine with four runs at once: gate-level deck 83 CPU minutes at reltol 1e-3 and 118 at 1e-4,
  co-simulated deck 8 and 11.
