Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete cases by hand.
The changes after the first build (the co-simulated sequencer, the servo update judged as charge and the drawn
amplifier's own configuration) and after the converting first cut (the logic bench, the comparator's own
auto-zero, the noise terms and the servo's update rule) had the same review. Numbers 1 to 20 are the findings
of those reviews as the ingcap design review numbers them. P1 to P6 came from the project's own readings: a
second reading of the plan against the specification gave P1, a hand trace of the settling frame and the new
calibration windows, with a short Icarus run that asserted RSTN and toggled TEST and CODE at random, gave P2
to P5, and settled parasitic readings gave P6. Each finding below names the failing case, its severity, the
fix taken and the bench that covers it. Where a covering bench's row is still unmet, signoff/pending says so.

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
     - parasitic bench (+FS settled at 0 and at 10 pF on both sense nodes), which prints the servo current
       for each frame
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
     - 4.5 T, since the reset before it grew for P6. The sense crossbar's settling was the longer time
       constant: its standard-Vt NMOS left 126 kohm at slow_cold and 3.49% FS of shift, so those devices
       are lvt (doc/design_notes.md).
     - parasitic bench at every corner (0.10, 0.38 and 0.14% FS in the CI run of 2835bab); stability
       bench (loop bandwidth per configuration)
   * - 4
     - A TEST edge changes the capacitance the servo is matched to, and with TEST low and no sensor the servo
       drives I_S to zero.
     - tester procedure
     - The first frame after reset release and after a TEST edge only calibrates (three servo windows). The
       hold node is preset in reset and again at every TEST edge, and has a floor.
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
   * - P1
     - The noise bench added only the amplifier and the held current. Reset sampling, ramp current and
       comparator noise changed no figure, so 1.8 fF and 0.6 fF read 1.90 fF while the converter has 2.14 fF.
     - noise row could pass falsely
     - The noise figure is the root sum of squares of all five budget terms, each from its own .noise run and
       referred to fF of C1 - C2.
     - noise bench, which prints each term
   * - 11
     - A servo sample capacitor whose plates float across the plate edge also delivers its floating plate's
       parasitic times the 1 V jump seen there, 2 to 5 fC per update against about 1 fC for 1% of I_S, so
       I_S settles 2 to 5% off and codes 00 and 11 and +FS move 2 to 5% FS.
     - blocks function and self-test rows
     - The update is judged as charge, below 0.3 fC per window besides the sampled difference. Floating top
       plates go to the hold integrator's input and bottom plates to vr.
     - block_rampgen bench (update charge per window); convert and parasitic benches (servo equilibrium error)
   * - 12
     - A phase margin fitted to a closed-loop response of the extracted amplifier contains the feedforward
       zero of C_F and reads 35 to 63 degrees for a loop that has 87.
     - blocks the drawn cell's stability rows
     - The drawn cell brings its loop breaks out as pin pairs, joined in the top level, and its bench uses
       Tian's method between them.
     - the drawn cell's stability bench (not built yet, listed in signoff/pending)
   * - 13
     - Comparing the two sequencer views at r = 0 hides a servo difference, because PW(0) is 14 T whatever
       the ramp current is.
     - hides a view difference
     - The views are compared edge by edge in the logic bench, which drives both with one CMP: every output
       edge within 20 ns and every PW width within 10 ns, so a view difference in any control shows at any
       r. The transistor-view run fails when SYNC edges are not 64 clocks apart.
     - logic bench in the power bench at tt (rows view_edges and view_pw); make views at slow_cold
   * - 14
     - About 145 whole-circuit frames with the sequencer at transistor level need 190 to 215 CPU minutes.
     - CI time
     - Every whole-circuit bench co-simulates the sequencer, whose transistor view runs only in the logic
       bench, and every run stops after the last PW edge it needs.
     - CPU time printed by .ci/run
   * - 15
     - In co-simulation the flops stay unknown until the first clock edge at 15 us, while in silicon the
       asynchronous reset acts from about 0.6 V of supply.
     - start-up and every first frame
     - The bench clock runs through a kit buffer on VDD, from time zero in the startup bench and from eight
       clocks before RSTN rises in the benches that judge a conversion, and a co-simulated run fails when
       any sequencer output is unknown once VDD passes 90%.
     - every co-simulated whole-circuit run; the startup bench for the power-up with a running clock
   * - P2
     - With a settling frame before calibration, the start-up row (at most 3 frames) is met only if the first
       converting frame is already within 1% FS of its settled width, that is the servo within about 1% after
       three windows.
     - blocks the start-up row
     - Calibration windows timed as a converting window, common-mode refresh and preset in the settling frame,
       standard-Vt PMOS on the summing nodes and a stiffer vr, so the first converting frame starts within
       0.7% of I_S (convert bench, every corner).
     - startup bench (settle_frames counts the settling frame); convert bench (servo error per frame)
   * - P3
     - TEST changing inside the setup window of the frame-start edge can load the bank state and the frame
       kind from different samples, so a frame converts with the bank switched and no calibration.
     - wrong self-test reading
     - TEST and CODE pass a two-flop synchroniser, and the frame kind and the bank state take the same
       frame-start sample.
     - selftest bench, which runs the synchronised path (TEST and CODE change two clocks ahead); the
       setup race itself is not simulated
   * - P4
     - The comparator's auto-zero at clocks 16 and 17 falls inside the first calibration window, between its
       samples, and loads and kicks the outputs as a converting window never sees.
     - calibration offset
     - Auto-zero only in converting frames.
     - convert bench (servo error per frame)
   * - P5
     - The bank's bottom plates switch on the frame-start edge, on which the sense nodes that floated through
       phase C reconnect; if the bank edge wins, a floating sense node jumps about 1.3 V.
     - junction forward bias
     - The bank state is loaded half a clock into the frame, when every frame kind is in reset with both sense
       nodes on INP.
     - selftest bench, which runs the new timing; the edge race itself is not simulated
   * - P6
     - The servo's 28 mV standing input error, 2.5 T to decay before the reset ends, leaves 0.13 mV at
       10 pF: +FS moves 0.55% FS at fast_hot.
     - parasitic row
     - Reset and auto-zero to 19, plate rise 19.5.
     - parasitic bench, settled
   * - 16
     - An input swap behind the comparator's coupling capacitors at the start of C shares charge between
       the floating first-stage gates at the triangle's peak, so PW reads 0.35 to 2.1 T short.
     - function, self-test and nonlinearity
     - No swap. The comparator's first stage is auto-zeroed with its gates on its own outputs, so the
       coupling capacitors store its offset.
     - block_comparator bench (row comparator_offset, 20 mismatch samples); offset and function rows
   * - 17
     - An update gain g as low as 0.3 leaves 5.9 to 14.7% of servo error after the four updates before the
       first converting ramp, and the held gate is preset only at RSTN.
     - self-test code 11 and start-up
     - g between 0.6 and 0.9 at every corner; the held gate is preset at every TEST edge as at RSTN, from
       the start of the settling frame to clock 30. With it code 11 read 0.01% FS at tt and slow_cold
       against 1.29 and 2.22 before (own selftest runs); fast_hot stayed at 1.29, two steps of the old
       time grid, and read 0.54 once the benches refined their steps (CI run of 2835bab).
     - block_rampgen bench (update gain 0.72, 0.71 and 0.70 at the corners in the CI run of eed7960, 0.65
       to 0.78 at the five crossings); selftest and startup benches
   * - 18
     - With a swap at clock 45.0 a frame at r = -0.4 sets PW after the swap and reads near midscale; with no
       swap it gives no pulse at all.
     - a strong negative input reads near midscale or not at all
     - No swap. A frame whose PW never set in B gives one clock of PW from the end of B, which reads beyond
       -FS.
     - convert bench, frame at r = -0.4 (rows single_pulse and overrange_clip)
   * - 19
     - The bias chain's noise reaches the held gate through vr in a converting frame too, so a hold-state
       bench alone reads about 4.7 fF, and five shares of 0.9 fF exceed 2 fF.
     - noise row
     - Ramp term taken with the gate as in a converting frame and a DC-only hold path; circuit change in the
       ramp generator and the bias generator; shares 1.0, 0.6, 0.9, 0.9 and 0.7 fF.
     - noise bench, each term with its main contributors (doc/noise.md)
   * - 20
     - A logic bench of five converting frames costs 35 to 47 CPU minutes.
     - CI time
     - The logic bench runs the settling, calibration and one converting frame and stops at the frame's end.
     - power bench (which runs the logic bench); CPU time printed by .ci/run
