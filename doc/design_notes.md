# Design notes

Each entry is a failure met while designing, with its cause and the fix.

## Comparator coupling capacitors were 0.1 pF
The comparator's AC-coupling capacitors were drawn 6.92 um square, which is 0.1 pF, against the 1 pF that the
noise budget and the comment asked for. The side had been computed for 100 fF. The charge amplifier's block
bench caught it when it read the comparator as its load. Both are now 22.2 um square (1 pF).

## Wide single-finger mirrors missed their ratio
A mirror output drawn as one finger of W = k um carried 20 to 45% off k unit currents, because narrow and wide
devices fall in different model bins. Currents that set ratios are now built from unit fingers.

## Bias line kicked by the common-mode refresh
The charge amplifier's common-mode refresh capacitors land on VBN at each reset edge. With only gate
capacitance on it, VBN jumped 9 mV for about 1 us at every reset and 180 mV at the first one, and VBP followed.
VBN and VBP now carry 1.8 pF each in the bias generator.

## A time-derivative source made a useless bench sensor
The first bench sensor was a B-source with I = ddt(C(t) V). ngspice diverged on it at the first edge
(1e52 V). The sensor now uses charge-form capacitors (Q = C(t) V), which conserve charge when the ratio or
the parasitic steps; a floating-node test gave the expected voltage to five digits.

## Noise bench missed the charge amplifier's file
The noise bench used only the split amplifier (chargeamp_ota and chargeamp_fb through the shared
configuration include). The sign-off command brings a cell's file into a run only for an instance of the
cell itself, so the run stopped on an unknown subcircuit. The bench now also holds one whole chargeamp in
reset, which also gives the amplifier's supply current.

## Kit flip-flops miscounted in ngspice
With the sequencer as its sky130_fd_sc_hd netlist, frames came out 49 to 163 clocks long instead of 64, and
which frame went wrong changed with the maximum time step (20, 50 and 200 ns failed, 100 ns passed). The
synthesized netlist is correct in Icarus with the kit's Verilog models, so this is numerical. The kit's cell
netlists carry no junction or wiring capacitance, and their internal latch nodes hold only gate charge, so a
step that the error control accepts can carry a latch through both clock phases at once. Breakpoints every
200 ps along each clock edge, KLU, gear integration alone, reltol 1e-4 and trtol 1 did not cure it. A 10 fF
shunt on every node (ngspice's cshunt) did in a trial, and so did 10 ns clock edges. Neither was kept: the
sign-off configuration sets no shunt, and the staggered clock edges of the next note are the cure. Every
transistor-view measurement fails when SYNC edges are not one frame apart, so a miscount cannot pass unseen.

## Repeated PWL clock lost its breakpoints
The first cure tried for the miscounting flip-flops was a clock PWL with a point every 200 ps along each edge,
repeated with r=0. ngspice honoured those points in some periods only (periods 20 and 70 of a test had
none), so some edges were still taken in one 0.7 ns step, and three counter bits flipped inside it. The bench
clock is now ten series PULSE sources of 200 ps edges, staggered by 200 ps; PULSE corners are breakpoints in
every period. With it the sequencer counted 64-clock frames at 20 and 100 ns maximum steps.

## Hold node started far from its preset
In the first whole-circuit frame the held gate sat at 0.25 V at reset release instead of about 0.56 V. The
servo OTA, a follower during preset, has a 40 nA tail and slewed the 2.5 pF of mirror gates at 16 mV/us, so
the first calibration window ran with a current that climbed through the window, drove the amplifier to its
rails, and the updates that followed were garbage. The OTA tail is now boosted tenfold while RSTH is high.

## Sample kicks moved the hold node
The servo's local reference vr carries one plate of two sample capacitors, and the OTA makes the hold node
follow vr. With 0.5 pF on vr, each sample's charge moved vr, and so the servo current, by several percent for
about a microsecond, partly inside the measured window. vr now carries 4 pF.

## Servo OTA without tail headroom
The first servo integrator had an NMOS input pair with its inputs at VBN (0.56 V). Its common source sat at
0.05 to 0.1 V, so the tail had no headroom: the OTA was dead while the biases came up and marginal after. The
hold node stayed at 0 V through reset. The pair is now PMOS (pfet_01v8_lvt) with an NMOS mirror load, which
leaves 0.8 V for the tail; the block bench then gave an update of -0.056 V of hold node per volt of
Vod(15) - Vod(5) and a loop gain of 1.16 a window at tt.

## Servo samples float away in the whole circuit (open)
In the whole circuit at tt the servo update moves the hold node the wrong way: a Vod(15) - Vod(5) of
+1.5 V raised it by 40 mV, where the block bench, with ideal sources for OUTP and OUTN, moved it down. Each
sample is a series pair of capacitors whose plates float between the sample and the update. In the whole
circuit the floating pair's common level jumped about 1 V at the plate edge (the A pair's lower plate went
from 0.41 V to 1.41 V at clock 70 of the run), and the charge that the pair delivers at the update follows
that level. The ramp current therefore settles 20% low and the conversion gain 25% high. The fix is to give
every sample plate a defined potential between sample and update (sample each output against a held
reference plate, or move the update to directly after the second sample); it is not made yet, and the
function, self-test, linearity, parasitic and start-up rows stay pending on it. The last CI run shows it as
frames with no pulse at every corner. The fix planned is a differential sample: one capacitor samples
(OUTN, OUTP) at 5, another (OUTP, OUTN) at 15, and the update puts both on the hold integrator's input x
with their other plates on vr. Each capacitor then carries only its sampled difference, whatever its plates'
common level does while it floats. With the 2.85 pF hold capacitor, about 0.16 pF a sample keeps the loop
gain of 1.16 a window.

## Biases settle slowly after power-up
With 100 nA of bias and 1.8 pF of decoupling on VBN, VBP and VCM, VCM reached 0.8 V only about 50 us after
the supply. The benches release RSTN 10 us after the supply ramp, so the calibration frame starts with the
amplifier's common mode and the servo reference still moving. Either the reset must be held longer (a
power-on time for the datasheet) or the bias needs a start-up boost; neither is done yet.

## Co-simulated outputs stepped back behind Icarus
With the sequencer co-simulated through d_cosim at its default output delay of 1 ns, the offset bench at tt
printed four 'time reversal' errors of the Icarus shim at 208.58 us, where CMP falls in phase C. An output
that Icarus makes more than the delay before the end of an accepted analog step makes d_cosim cut the step,
and ngspice then steps again from the step's start, behind the time Icarus has reached. The d_cosim model now
delays every output by 100 ns, the benches' largest time step, so no output falls that far back. Every
control and both PW edges move together, so the frame and the pulse width are unchanged, and the run got
no error and took 56 CPU-s for 230 us.

## Over-range frame without a pulse
In the first co-simulated convert run at tt the frame at r = 0.32 gave no pulse. At that input the pedestal
takes the integrator only 10 to 20 mV below zero in phase A, so the comparator may not fall before B and
has no rise in B to set PW. PW now sets on the first rise of CMP and UP, which is the first CMP rise in B or
the start of B when CMP is already high, and the over-range frame then gave one pulse of 28.5 clocks,
clipped at the start of B.
