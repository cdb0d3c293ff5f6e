Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete cases by hand.
A second reading of the plan against the specification added case 11. Each finding below names the failing
case, its severity, the fix taken and the bench that covers it. Where a covering bench's row is still unmet,
signoff/pending says so.

.. list-table::
   :header-rows: 1
   :widths: 4 36 14 30 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Moving both sense nodes between summing nodes while the servo current flows carries the amplifier's
       standing input error (I_S/gm, 26 to 74 mV) onto 9 to 29 pF of sensor and parasitic; the +FS reading
       moves 6 to 10% FS as the parasitic goes from 0 to 10 pF.
     - blocks the parasitic row
     - One plate edge a frame in the servo window with both sense nodes fixed on INP; the mirror runs from
       before the edge to after the second sample, and the servo acts on the difference of two output samples
       10 T apart. Sense nodes move only in reset.
     - parasitic bench (0 and 10 pF), which prints the servo current for each
   * - 2
     - A servo sample on the edge where I_S stops holds the amplifier's lag, so the servo settles 5 to 13%
       high and moves codes 00 and 11 and +FS by 8 to 13% FS.
     - blocks self-test and function rows
     - Both samples are taken in steady state; the mirror stops half a clock after the second sample.
     - selftest and convert benches
   * - 3
     - 3.5 T from the plate edge to opening the sense nodes is 3 loop time constants at fast_hot with 10 pF;
       0.2 to 0.3% FS of shift remains.
     - margin of the parasitic row
     - 5.5 T (8 time constants), with its own budget line.
     - parasitic bench at fast_hot; stability bench (settling time constant)
   * - 4
     - A TEST edge changes the capacitance the servo is matched to, and with TEST low and no sensor the servo
       drives I_S to zero.
     - tester procedure
     - The first frame after reset release and after a TEST edge only calibrates (three servo windows). The
       hold node is preset in reset and has a floor.
     - selftest bench (TEST raised after a frame with TEST low and no sensor), startup bench
   * - 5
     - PW as CMP gated by the B and C windows gives two pulses near r = +1/3 when a late comparator fall lands
       in B.
     - over-range output
     - PW is set by the first CMP rise in B and cleared by the first CMP fall in C.
     - convert bench, over-range frame at r = 0.32 with pulse counting
   * - 6
     - A reset in phases A to C could drop the plate while a sense node floats; in code 11 at fast_hot SNS1 would
       go 1.35 V below ground.
     - reliability
     - Reset values are plate high and both sense nodes on INP, asserted asynchronously together.
     - startup bench (reset in phase B); the sequencer bench (not built yet) asserts the plate rule
   * - 7
     - The sequencer was booked at 1.0 uW; 24 flops with their clock need about 1.4 uW.
     - power budget
     - Booked at 1.4 uW; one plate edge a frame frees 0.3 uW.
     - power bench
   * - 8
     - About 150 simulated frames at 1 to 3 CPU minutes each exceed the CI time.
     - CI time
     - One transient a corner for each whole-circuit bench, stepping its input at frame starts behind one
       calibration frame.
     - CI time recorded in the README
   * - 9
     - The noise budget had no line for the held servo current; a 1 pF hold capacitor alone gives 1.9 fF rms.
     - noise budget
     - A 0.6 fF line and a hold capacitor of at least 2.5 pF.
     - noise bench, which prints the held-current term
   * - 10
     - Servo update offset was booked as offset, but PW(r = 0) is 14 T whatever I_R is, so it is a gain error.
     - budget
     - Moved to the self-test and function budget.
     - selftest and convert benches
   * - 11
     - The noise bench added only the amplifier and the held current. Reset sampling, ramp current and
       comparator noise changed no figure, so 1.8 fF and 0.6 fF read 1.90 fF while the converter has 2.14 fF.
     - noise row could pass falsely
     - The noise figure is the root sum of squares of all five budget terms, each from its own .noise run and
       referred to fF of C1 - C2.
     - noise bench, which prints each term
