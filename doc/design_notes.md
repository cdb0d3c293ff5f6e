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

## Servo samples floated away at the plate edge
In the whole circuit at tt the servo update moved the hold node the wrong way: a Vod(15) - Vod(5) of
+1.5 V raised it by 40 mV, where the block bench, with ideal sources for OUTP and OUTN, moved it down, and
the ramp current came out 20% low. Each sample was a series pair whose top plate was let go at the end of
its sample, so pair A, sampled at 5, floated across the plate edge with about 3 fF of junction and overlap
to the rest of the circuit. At the plate edge the anti-phase plate puts its charge on INN with no sensor
charge against it (both sense nodes are on INP), INN jumps by 1.1 V, and OUTP, which follows INN through
C_F, overshoots to 2.06 V, 0.26 V above VDD, for 50 ns. The lvt PMOS of pair A's sample switch, its gate
at VDD, conducts there (0.29 uA at the peak, 3.5 fC in 30 ns with the same OUTP in the block bench) and
lifts the floating pair by 1.2 V (ap from 0.68 to 1.89 V, ar from 0.41 to 1.61 V). Above VDD the pair's
PMOS join switch leaks from ap to an and the sample switch leaks back, so the pair no longer holds its
sample: 1.5 fC per update in the block bench, against about 1 fC for 1% of I_S.

The top plates of the two x-side capacitors are now one node t, held on vr from the sample to the update
and changed over to x at UPD by an equal switch, without overlap, so no sample plate floats as a pair:
each bottom plate is held by its 0.42 pF to a driven node. The other capacitor of each pair stays on vr,
so the common-mode part of each sample's kick cancels on vr. The sample switches are transmission gates
with an lvt NMOS and a regular PMOS T whose middle node sits on VCM when off, so the overshoot reaches no
held plate; a lone regular PMOS at L = 0.15 would still leak 33 nA at 0.2 V over VDD at fast_hot, and a
minimum lvt NMOS alone is 0.9 MOhm at 0.9 V at slow_cold. The joins are two-finger lvt NMOS (a regular one
did not finish the join at 0.85 V at slow_cold) with a one-finger dummy on each plate, and they close a
few ns after t reaches x. The servo OTA's input pair is now L = 8: its load diode sits 30 to 45 mV from
vh, and that drain difference held x 0.4 mV off vr at slow_cold, which each update turns into C times
0.4 mV. The flying-capacitor sample planned earlier was not built: its top plates carry their junction
charge from the output level (0.8 V) to x (0.56 V), about 0.2 fC a plate at every update, and the two
plates' errors add, while the held pair cancels them inside each pair and between the pairs.

The block bench now drives OUTP and OUTN with the whole circuit's plate-edge overshoot and measures the
charge that a Vod(15) = Vod(5) update puts on the hold capacitor (row servo_update_charge, CI run of
commit 993439a): at most 0.09 fC at tt, 0.22 at slow_cold and 0.16 at fast_hot, the last in a window whose output common mode at 15 sits 20 mV above the earlier
windows'. The update gain is -0.057 V of vh per volt of Vod(15) - Vod(5) at tt (-0.054 and -0.064), and
the loop gain 0.69 a window (0.76 and 0.63). The 1.16 read before took the hold node's drift after the
preset as part of the update; the bench now refers the +20 mV update to the zero update before it. With
2 ns control edges the bench's transient stopped at ss, 0 C ("timestep too small"), so its controls have
10 ns edges.

In the whole circuit at tt the held plates now ride through the plate edge, moving only with vr (8 mV).
With RSTN still released 10 us after the supply, the calibration frame ran while the biases settled (VCM
0.3 V at its first sample; the next two notes take this up), so its three
updates are garbage and frame 1 starts with I_S 28% low; from there each frame removes half or more of
the error: 165, 190, 210, 221, 225 and 227 nA in frames 1 to 6 against Vex (C1 + C2)/(20 T) = 230.4 nA,
with Vod(15) - Vod(5) down to -1 mV in frame 6. The servo then settles about 1.5% low (227 nA where
the sampled difference is zero), and the update accounts for only 0.1% of it; the rest lies in the
charge the amplifier collects between the samples and is not traced yet.

## PW flop misses comparator edges
With the sequencer at transistor level, ngspice crosses a comparator edge in one step of 40 to 60 ns
(CMP goes from 0 to 1.77 V in one step and then rings between 1.78 and 1.82 V from step to step). The PW
flop, clocked by CMP, then captures the wrong value: in the offset bench at tt with the servo above, a CMP
rise at clock 51.6 of the calibration frame set PW with its D input low, and the CMP rise at clock 40.1 of
frame 1 left PW low with D high, so the bench's post script found no pulse in frame 1. A 650 us run of the
same deck gave one sound pulse, in frame 3 (14.06 clocks), a wrong one in frame 2 and none in 1, 4, 5 and
6; a run with a 10 fF shunt on every node missed frame 1 as well. The staggered PULSE edges cure only the
CLK domain. These runs had the sequencer at transistor level in the offset bench; only the power bench now
does, and its gate-level view is compared with the co-simulated one at -FS and +FS.

After the calibration rework the power bench at tt again gave no gate-level pulse at +FS (frame 2), while the
co-simulated view read 24.03 clocks. CMP carried only 10 fF of wire, so an edge moves about 20 fC, close to
ngspice's default charge tolerance of 10 fC, which is the likely reason it was taken in one step. CMP now
carries a 0.2 pF MIM capacitor in the top level, which slows its edges to a few ns; both edges are delayed
alike, so PW does not move. The next power run gave one pulse in every frame of both views (doc/views.md).

## Calibration frame ran on settling biases
With RSTN released 10 us after the supply ramp, the calibration frame started with VCM at 0.04 V, so its
servo updates were garbage and frame 1 began with I_S 22 to 28% low. In the convert bench VCM settles about
50 us after the start of the ramp at tt and 65 us at slow_cold (VBN and VBP first, then VCM from its 100 nA
source into 1.8 pF). Every whole-circuit bench now holds RSTN low for 70 us, which the datasheet will state
as the power-on time; a bias start-up path would shorten it.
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

## Servo slow to settle after the calibration frame
With the held-top-plate sample and the 70 us power-on time, the convert bench at tt (first run after both)
read frame 1 (r = -1/8) at -0.1468, 8.7% FS off, because I_S was 13% low after the calibration frame. The
converting frames then removed about half of the error each (-11.4, -5.8, -2.9, -1.8 and -1.4% in frames 2
to 6) and settled about 1.3% low. At slow_cold the first converting update corrected the -25% left by the
calibration frame to -0.8% at once, and the frames read within 0.45% FS. The calibration windows themselves
are erratic: at tt they gave +27, +1.3 and -18% in turn, a jump of 20% from a window whose sampled
difference was near zero. Three further attempts were made and reverted:
- Sample capacitors from 0.42 to 0.67 pF, for a loop gain near 1: frame 1 at tt still -11%, while slow_cold
  overshot from -24 to +26%.
- Two calibration frames after reset: worse at every corner (tt -7 then -9%, slow_cold -25% after six
  windows), so the calibration windows settle to another point than a converting frame's window.
- The mirror stopped around each calibration update, as in a converting frame: frame 1 at tt -4%, but its own
  update took it to -8.8%, and slow_cold read -26%.

What the runs show, for the next attempt. The held gate does not hold between updates: vh follows vr,
which moves 10 to 17 mV within a window because it is fed from VBP, and VBP dips 33 mV at the reset release
and at plate edges; 10 mV on vh is about 10% of the mirror current. The summing nodes' common mode sits
0.2 V below VCM at the start of the calibration frame and reaches VCM only by its third window, because the
common-mode refresh capacitors are not refreshed through the long power-on reset. VCM itself dips 80 mV at
each reset release. A vr that no bias kick reaches (or a hold referred to VSS), a common-mode refresh during
reset and a stiffer VCM come next.

The fourth attempt traced the run with the servo's nodes probed (the convert deck at tt, stopped after four
frames) and found four causes, each in a note below; the first converting frame now starts within 0.7% of
I_S at every corner. The sampled difference Vod(15) - Vod(5) against the servo error showed that the calibration
windows balanced 28 to 57% away from a converting frame's window: the plate rose inside the reset between
windows, all 7.2 pC landed on INP, and the amplifier, slewing in unity feedback, had not recovered when the
next window sampled (INP 0.81 V, INN 0.70 V at its first sample). With the four fixes the convert bench in CI (commit 5034649) gives 0.12, 0.05 and 0.05% at tt in the first
three converting frames, -0.64, 1.09 and -0.78% at slow_cold, and -0.13, -0.76 and -0.28% at fast_hot.

## Calibration windows unlike a converting window
The calibration frame ran three 16-clock windows with the plate rising in the reset between them. Moving
the rise out of the reset but 0.5 clock before it was worse (the amplifier needs about five clocks to
recover from a plate step, and the reset then caught it halfway). Each calibration window is now timed as
a converting frame's window from clock 0: reset for two clocks, first sample three clocks after the
release, plate fall half a clock later, second sample ten clocks after the first, mirror off, update during
a reset, and the plate rise half a clock after that reset. Two such windows fit a frame, at clocks 12 and 36,
and the reset before the second window, and the one before the next frame, start 3.5 clocks after the plate
rise so that the amplifier has recovered when they close. At slow_cold a two-clock reset there left Vod
0.39 V off at the next first sample.

## Common mode unrefreshed after a long reset
Through the power-on reset the amplifier stays in reset, and its common-mode refresh capacitors sit across
the sense capacitors without being refreshed, so the summing nodes came out 0.2 V below VCM. Each refresh
at a reset release then kicked VCM by 70 mV, VBN by 23 mV and VBP by 28 mV, and vr and the held gate with
them, so the first windows ran on moving biases. A settling frame without SYNC now follows the reset
release and every TEST edge: the reset toggles every clock up to clock 35 (18 refreshes, the biases settle),
the rampgen preset lasts to clock 30 so that the sample capacitors track the refreshed reset level instead
of the power-on one, and one servo window runs at clock 36. The calibration frame follows, so three
updates precede the first converting frame. Larger decoupling (7.2 pF on VCM, VBN and VBP) was tried
first and made it worse: VCM, charged from 100 nA, was still at 0.50 V in the first window.

## Off lvt PMOS switches leaked into the summing nodes
With calibration fixed, the servo still settled 1.2% low at tt and 3.1% low at fast_hot, a charge of about
100 fC per window that was not the sampled difference. The summed device currents of the run showed it: an
lvt PMOS switch held off with its gate at VDD and its terminals near 0.8 V drew about 1.5 nA in these models
(24 fC in a window for a 2 um sense switch), and the sense, reset and refresh switches do not load INP and
INN alike while both sense nodes are on INP. Those PMOS devices are standard Vt now; their NMOS partners,
lvt where they were, carry the switch at 1.62 V. The equilibrium moved from -1.24 to +0.16% at tt with an
ideal vr, and the servo's own ramp and steering switches, which must pass current near 0.8 V, stay lvt and
load INP and INN equally.

## Held gate followed a soft reference
The servo integrator holds its charge against vr, so vh follows vr, and the samples kick vr by 2 to 3 mV at
each sample in a converting frame (10 mV in the first window after power-on). With vr a 55 nA diode,
the kicks decayed over several clocks inside the window and, at slow_cold, shifted I_S by 7% from one frame
to the next. A 220 nA diode held the first converting frames within 0.5% at every corner but raised the
noise estimate from 4.67 to 7.0 fF rms at tt (the ramp and held-current terms, which see vr through the
servo amplifier); a 16 pF decoupling capacitor with it gave 6.6 fF. The vr diode now runs at 110 nA (two
fingers of the unit, 0.1 uW more) with 8 pF: the first three converting frames stay within 0.75% at
slow_cold and fast_hot (the deck with probes), and the noise estimate is 5.28 fF.


## Parasitic step moved charge onto floating sense nodes
The bench sensor's parasitics were charge-form capacitors to ground, so the parasitic bench's step from 0
to 10 pF, made at clock 62 while the sense nodes float near 0.8 V, kept each node's charge and pulled it
down by about half a volt (estimated from the node's 5 pF). The next reset could not restore that in two
clocks, the servo window of frame 2 sampled a recovering amplifier, and its update took I_S to three times
its value (frame 3 at tt: 700 nA against 230 nA). A real parasitic does not step while the converter runs.
The parasitics' far plates now sit at 0.8 V in the bench sensor, so the step moves almost no charge, while
every change of a sense node's voltage moves the same charge as into a grounded capacitor. The parasitic
bench then read +FS within 0.13% FS of its 0 pF value at tt and fast_hot, with the servo within 0.4%.
Later, at slow_cold, where V_CM is 0.84 V, the fixed 0.8 V still moved about 0.4 pC (10 pF times 40 mV, estimated) onto a floating sense node at
each 10 pF step. In the CI run of eed7960 the first window with 0 and 10 pF apart, after the frame with 10 pF
on both, read a servo error of 0.86% there. The far plates now hold V_CM as it stands when RSTN rises,
sampled by an ideal switch inside the bench sensor onto 1 uF; the CI run of 4271114 read that window at
0.30% at slow_cold, and parasitic_shift 0.16, 0.43 and 0.21% FS at tt, slow_cold and fast_hot.

## Gate-level view placed CMP edges by the step size
Case: in the power bench at tt the gate-level view's pulse was 0.022 clocks shorter than the co-simulated
one at both -FS and +FS (CI run of 5034649). Probing that deck (own ngspice run, tt, 74 CPU minutes) showed
the gate-level pw_f flop setting 40 ns before CMP crossed vdd/2 at -FS and 25 ns before at +FS, each inside
one 27 to 29 ns step. With the gate-level view alone in a deck, ngspice crossed each CMP edge in one 100 ns
step: -FS read 4.000 clocks and +FS gave no pulse. Cause: ngspice's step control does not see a CMP edge
coming. The comparator alone, with its 0.2 pF load and a slow input ramp, had each edge taken in one 100 ns
step and crossings up to 110 ns early against a 2 ns step run; trtol=1, reltol=1e-4 or an adc_bridge on CMP
brought the step at the crossing to 3 to 10 ns, gear to 25 to 46 ns. The co-simulated view is not affected,
because the adc_bridge at its CMP input cell places each crossing: it read 3.976 and 24.017 clocks at tt
alone, 3.984 and 24.021 with a 50 ns step. Gear did not cure the gate-level view (3.939 and 24.041 clocks)
and made a co-simulated run 1.77 times slower. An adc_bridge on xdut.cmp in a gate-level-only deck still
gave no +FS pulse in its one run.

A second look at the comparator alone (own ngspice runs, tt, 2 mV/us input ramp, 1 ns max-step run as
reference) put the error in the comparator's own crossing rather than in the step across the edge: at
reltol 1e-3 and a 100 ns step its output crossed 36 ns early rising and 12 ns early falling, and neither an
adc_bridge nor a step-forcing element on CMP changed that. reltol 1e-4 brought both crossings within 2 ns
of the reference at 3% more steps; trtol=1, vntol, chgtol and abstol did not. At reltol 1e-4 the
gate-level view gave one pulse in every frame and the co-simulated view moved by 0.0005 clocks when the
step was halved, but the gate-level pulse was still 0.036 and 0.028 clocks short at -FS and +FS (0.36% FS,
doc/views.md). reltol 1e-4 doubled the CPU time of a co-simulated offset run (475 against 236 CPU-s) and
moved its reading by 0.004 clocks, and the gate-level power deck at 1e-4 ran past its 110-minute time-out
in a clean-clone CI run (next note). Fix: not found yet; the power decks run at reltol 1e-3 and the row
stays pending.

## Shorter power-on time left slow_cold unsettled
Case: to save CPU, RSTN was released 29.4 us after the start of the supply ramp instead of 70 us. The
startup bench then needed 5 frames at slow_cold (3 at tt and fast_hot), against 3 allowed. Cause: the
biases settle about 50 to 65 us after the ramp, and at slow_cold the servo, already slow there, had not
recovered from calibrating on moving biases by frame 3. Fix: the 70 us power-on time stays.

## Power bench ran past its time-out in CI
Case: the CI run of 79b15c7 stopped the power bench after 90 minutes, so the power row had no figure and
sign-off failed. Cause: one deck held both the gate-level and the co-simulated converter, so every step of
the slower view was also taken by the faster one; the deck took 74 CPU minutes on a quiet machine, and CI
ran it beside the other benches. Fix: the gate-level deck and its co-simulated twin are separate decks that
the power bench's command runs side by side, at reltol 1e-3. In own runs with four at once the gate-level
deck took 83 CPU minutes at reltol 1e-3 and 118 at 1e-4; at 1e-4 it also ran past the bench's 110-minute
time-out in `.ci/run` on a clean clone of 726c8d0, so reltol 1e-4 left the power decks. No CI run of the
decks at 1e-3 is recorded yet.

## No pulse where the comparator never rose in B
Case: by the logic of the first build a frame far below -FS gave no pulse at all, since the integrator
never crosses zero in B and PW sets only on a CMP rise there. A missing pulse reads as nothing rather than
as a negative over-range. Fix: a frame whose PW has not set by the end of B gives one clock of PW from
there (clock 45.5 to 46.5), which reads as r = -0.325, beyond -FS. The flop that makes it loads only while
PW is low and can no longer set, so its OR with PW cannot glitch. The convert bench converts r = -0.4 in
its last frame, and the row overrange_clip counts over-range frames that read inside full scale.

## Zero error at slow_cold from an unsettled reset
Case: with no mismatch every slow_cold reading sat about 0.30 T low whatever r was (offset bench at
slow_cold: 13.699 clocks at r = 0, -3.01% FS). Trace, in own runs of the offset deck at slow_cold with the
comparator and integrator nodes probed:
- The comparator's delays were equal: CMP rose 1.159 T after its coupled input crossed zero and fell
  1.153 T after, so its delay difference accounts for 0.006 T.
- The amplifier's reset before EX did not settle. Vod fell from 224 mV at clock 16 (the servo window's
  level) to 37 mV at clock 18 and was still moving at 18 mV/us when AZ and the reset ended, with 36 mV
  across the reset switches. At 1.62 V and 0 C the 0.5 um lvt NMOS reset switch, its source at 0.85 V,
  and the standard-Vt PMOS beside it are both near threshold: about 170 kohm together, against about
  2 kohm at tt, where the same reset settles within half a clock.
- The comparator's AZ switches lagged the moving output by 1.6 mV, and Vod moved 1.7 mV more after the
  release, so the stored zero sat 3.1 mV of comparator input above the integrator's zero: 2 x 3.1 mV over
  21 mV a clock is 0.29 T.
Fix: the NMOS reset switches are w = 4 (two fingers). The reset now settles within half a clock at
slow_cold, the comparator's input sits 2 uV from zero when AZ ends, and the same deck read 13.943 clocks
(-0.57% FS). What is left comes from the ramp: integrating the four steering switches' currents gives zero
crossings 13.931 clocks apart, because the current in A is 0.4% and in C 0.14% above the current in B. The
held gate vh drifts 0.5 mV down through A after the update, following vr, which recovers from the update
with a time constant of about two clocks. The held mirror gate of the next note removed that drift; with it and the
offset-storing comparator the slow_cold convert run read its zero input 0.48% FS high (0.048 T), and runs of
intermediate versions of the ramp generator read it 0.47% FS low, so the sign follows the servo's version.
Not traced further; the zero_error row holds it under 0.5% FS.

## Ramp current followed the bias chain's noise
Case: the noise estimate read 5.3 to 6.3 fF against 2, mostly the ramp and held-current terms: the mirror
gate vh followed vr through the servo integrator, and vr followed VBP's chain, in a converting frame as in
preset. Fix: the mirror gates sit on their own node vm with 5 pF to VSS, joined to vh only from the update to
the start of the ramp; vr is held on 16 pF and nudged once a frame towards its diode through a flying
capacitor; the mirror units, vr's diode and the servo amplifier's loads are pairs of long devices in
series (gm/I near 10 per volt). The first try changed all of that at once, with a boosted amplifier tail
during the join, and broke the update (33 fC per window, gain of the wrong sign); the second added one change
at a time on the block bench, and its failures (an amplifier too weak to settle vm, a floor replica on vm
that overshot, a standard-Vt update switch that did not finish at slow_cold, vr left to gather the
calibration frame's kicks) are listed with their figures in doc/noise.md.

## Offset storage around a latching first stage
Case: with the first build's first stage (diode loads and an equal cross-coupled pair) zeroed with its gates
on its own outputs, the whole comparator's offset sigma over mismatch grew from 2.2 to 2.8% FS. That stage
trips out of a latched state, where the mismatch between its cross pair and its diodes sets the threshold,
not the balanced point stored in AZ. Fix: a linear first stage (gain about 6.5) and a second stage zeroed
the same way through its own 0.2 pF pair, then pull-downs, a set-reset latch and the CMP inverter.

## Load ratio drawn as devices of different finger counts
Case: the comparator's first-stage loads, 5 diode and 4 cross fingers per side, drawn as one nf=5 and one
nf=4 device, made the stage bistable (plus and minus 7 mV in a DC sweep), and nf=5 against nf=3 gave a gain of
58. Cause: devices of different total width fall in different model bins. Fix: single-finger unit instances.

## Comparator auto-zero kicked by its own latched state
Case: with no mismatch the comparator's block bench read its rise 40 ns late against its fall at tt and
81 ns at slow_cold (-0.26 and -0.52% FS). Cause: at the start of AZ the second stage's latched output decays
and kicks the first stage's outputs through the 0.2 pF pair just as their equalizer lets go; the first
stage's loop (time constant 0.6 us) was left 0.24 mV from balance at the end of AZ. Fix: the input gates join
their outputs only after both equalizers (on a, b and on e, d) have let go, and leave one gate delay after
AZ falls, so the coupling capacitors keep the previous frame's sample and each auto-zero starts near its
settled point. The remaining 10 ns of apparent latch asymmetry was the block bench's 20 ns time step, which
is now 8 ns. The calibration frame's closing reset also runs an auto-zero at clocks 60 to 62, so the first
converting frame does not start from the power-on state (block bench frame 0: sigma 0.39% FS, was 1.30).

## Noise bench read the comparator at a leakage-set operating point
Case: the deciding copy of the comparator in the noise bench had its gates floating, so junction leakage
set them near ground instead of at the auto-zeroed level: at fast_hot the second stage's gain read 4.6
against about 50. The bench also stopped at the first stage's outputs and counted the decision noise as if
both crossings shared it. Fix: DC-only 1e12 H paths hold each stage's gates on its outputs, the decision
noise is taken at the second stage's outputs over the chain's own response and divided by the square root
of 2, and the second stage's auto-zero sample is a term of its own. The comparator term went from 1.61 to
1.00 fF at tt.

## PW edges on the time-step grid
Case: with the offset-storing comparator the whole-circuit readings moved with the largest time step: the
offset deck without mismatch read +0.008% FS at 100 ns, +0.33 at 50 ns and +0.14 at 20 and 10 ns, and the
20 offset samples bunched at 0 and about +-0.6% FS. Cause: the comparator's latch and its minimum-length CMP
driver turned CMP over within a few ns, and the step control, which does not see nodes carrying less than
its charge tolerance, crossed the edge in one step; the co-simulated sequencer took the edge at the step's
end. Fix: CMP's driver is a pair of long devices (PMOS 1/2, NMOS 0.42/2), whose edges into the 0.2 pF of CMP
last tens of ns; the deck without mismatch then read -0.068% FS at 100 ns and -0.044 at 20 ns. The driver
costs 13% of CPU time on every whole-circuit run and adds 10 ns of rise against fall delay at tt (30 ns at
slow_cold). With mismatch a sample still moves by about 0.2% FS between 100 and 20 ns (doc/offset.md).

## Comparator latch tripped a time step early
Case: the convert run at tt read frame 3 (r = 1/8) at 19.057 clocks and frame 6 (r = -1/4) at 4.057, 0.6% FS
above the other frames' level, while the same deck read 18.993 and 3.993 with a 99 ns step cap and 18.995 and
4.019 at reltol 1e-4. Probed in frame 3, CMP rose 94 ns early: at the step before, o stood at 1.20 V, 0.3 V
above the set-reset latch's threshold, and the next step found the latch already set. Device bypass
(`.option bypass=1`) gave three such early edges in one convert run. Cause: o and ob, the slow high-impedance
nodes ahead of the latch, carry a few fF, below ngspice's charge tolerance of 10 fC, so the step control does
not follow them near the trip. Tried (own runs, convert at tt against the reltol 1e-4 run):
1. A charge tolerance of 1e-15 or 1e-16 in the deck: widths within 0.023 and 0.011 clocks, at 1.6 and 2.1
   times the CPU time.
2. 20 fF MIM on o, ob, q and qb: widths within 0.01 clocks at the old CPU time, but the comparator's delay grew
   from 1.47 to 1.84 us and comparator_offset rose from -0.87..+0.74 to -1.66..+1.52% FS (CI run of e31882f),
   over its 1% share; whole-circuit offset 2.27% FS, was 1.98. 10 fF on o and ob gave -1.35..+1.17.
3. 20 or 50 fF on q and qb alone: comparator_offset met (-0.89..+0.72 and -0.92..+0.73), but widths still up
   to 0.034 and 0.055 clocks off (the 20 fF width run with ideal capacitors, the others with MIM).
4. Output-stage sources XMS1 and XMS2 at 4 times the area with the 20 fF loads: comparator_offset
   -2.52..+1.07, a nominal rise less fall delay of -125 ns.
5. Output stage at four times the current (four source units, twenty sink copies a side) with 20 fF on o
   and ob: the convert run at tt read every frame within 0.0005 clocks of its ideal width at trtol 7 (next
   note), and comparator_offset was -0.79..+0.66% FS. But e and d drive twenty copies each, the delay grew
   from 1.28-1.77 to 1.75-2.57 us over the samples, and the first converting frame of the linearity run at
   slow_cold clipped at 28.5 clocks: CMP fell only after the start of B and PW ran from there.
6. Twenty sinks of w=0.5 l=1, for the old gate load: comparator_offset -1.72..+1.55. Quarter-length sinks:
   the comparator never tripped. Twice the current (two source units, ten copies) with 10 fF:
   comparator_offset -0.74..+0.63 and delay 1.47-2.10 us, but its linearity runs still moved by up to 0.07
   clocks between charge tolerances of 1e-14 and 1e-15.
Fix: a charge tolerance of 1e-15 with trtol 7 in the whole-circuit decks (next note); the comparator stays
as it was.

Reference runs at reltol 1e-4 and a charge tolerance of 1e-16 (trtol 1, 15 to 34 CPU minutes each, own
ngspice runs) against the decks' old settings (trtol 1, 1e-14) and the new ones (trtol 7, 1e-15), widths in
clocks:

| run | reference | old settings | new settings |
|---|---|---|---|
| convert tt, frames 1-7 | 8.9948 14.0064 19.0010 23.9947 28.5003 4.0179 0.9994 | 8.9933 13.9932 19.0567 23.9932 28.5000 4.0571 1.0001 | 9.0004 14.0005 19.0009 24.0005 28.5004 4.0005 0.9995 |
| linearity tt | 24.0451 14.0244 4.0275 | 24.0571 14.0571 4.0571 | 24.0661 14.0005 4.0005 |
| linearity slow_cold | 24.0284 14.0062 4.1780 | 24.0345 14.0337 4.1863 | 24.0529 13.9855 4.1979 |
| linearity fast_hot | 24.1155 14.0244 4.0322 | 24.0649 14.0597 4.0603 | 24.1302 14.0000 4.0510 |
| offset, sample 19 | 14.0511 | 14.0571 | 14.0192 |

The new settings stay within 0.032 clocks of the reference, the old ones within 0.056. Neither resolves the
0.5% FS (0.05 clock) nonlinearity limit with margin: by the reference, nonlinearity is 0.12% FS at tt, 0.98
at slow_cold and 0.49 at fast_hot, where the old settings printed 0.00, 0.77 and 0.03.

## Whole-circuit benches over the CPU budget
Case: `make check` took 228 CPU minutes against 150. Each clock edge costs about 24 time points in its first
100 ns (the source's two corners, ringing of the clock buffer's output, then steps growing from 15 ps), so the
bench clock takes 30 of the 43 points of an average half clock in a converting run. Attempts, each on the
convert deck at tt against 385 CPU-s (own ngspice runs):
1. Device bypass: 285 CPU-s, but CMP edges came a step early (previous note). Not taken.
2. Clock edges without breakpoints (a tanh of a sine through the same kit buffer): 240 CPU-s, but the clock
   edges were taken up to tens of ns late and widths moved by up to 0.21 clocks. With 1 pF at the clock
   buffer's input, so that the step control follows the edge: 452 CPU-s, widths still up to 0.05 clocks off.
   Not taken.
3. Clock source edges of 10 ns: 400 CPU-s. A step cap of 200 ns with a 200 ns co-simulation delay: 387
   CPU-s (on the deck with 20 fF comparator loads of the previous note, against about 385). trtol 30 or 70 at
   reltol 1e-4 took the same time points as trtol 7. None taken.
Taken: device bypass in the logic bench, 17% less CPU with its figures unchanged (doc/views.md), and the
comparator block bench's mismatch samples stop after frame 1, which holds the row's figure (half the CPU
time of a sample). With both, the CI run of c362531 took 205 CPU minutes; that of e31882f, which also had
the 20 fF comparator loads of the previous note, took 163, since a latch that trips early costs rejected
steps too. The rest stays open: the budget allows about 40 CPU-s a whole-circuit frame, and the clock alone
costs about 37.

Cause found later: ngspice lowers trtol from 7 to 1 for the whole circuit as soon as it holds an XSPICE
device ("Reducing trtol to 1 for xspice 'A' devices"), and `.options trtol` is overridden too, which is why
attempt 3 changed nothing; the control variable xtrtol sets the value kept. Convert deck at tt, own ngspice
runs side by side:
4. `set xtrtol=7`: 251 CPU-s against 517, but frames 2 and 6 read 0.065 and 0.047 clocks long (the step
   noise of the previous note). With a charge tolerance of 1e-15 as well: 362 CPU-s, widths as in the table
   of the previous note. With device bypass on top: 260 CPU-s, frames off by up to 0.08 clocks.
5. A step cap of 200 ns with a 200 ns co-simulation delay, on attempt 4: 400 CPU-s. KLU: the transient
   stalled (6178 points in 558,000 iterations). The bench clock from an XSPICE oscillator through a
   dac_bridge into the same kit buffer: 5% fewer time points. None taken.
6. xtrtol 7 in the logic bench: a flop of the transistor view took its clock edge one clock late (RST 1564 ns
   off the co-simulated view), so the logic bench keeps trtol 1.
Taken: attempt 4 with the charge tolerance of 1e-15 in every whole-circuit deck, 30% less CPU time and closer
to the reference than before.

The CI run of 26ebd49 with attempt 4 still took 165 CPU minutes. The same offset deck (nominal devices, tt)
took 110 to 124 CPU-s alone, 128 to 134 two at a time, 129 to 144 four at a time and 137 to 158 eight at a
time, so a full machine adds about a third to the user time and the host's own load moves it by a tenth.
Further attempts, own runs:
7. The benches that judge a conversion start the bench clock eight clocks before RSTN rises (`clock_late`
   in benches/include/harness.spice); while RSTN is low no sequencer output moves with the clock. An offset
   sample took 13324 time points against 14647 and read 13.9992 clocks against 14.0005. The startup bench
   keeps the clock from time zero, so the power-up with a running clock is still simulated.
8. `set xtrtol=14` on attempt 7: an offset sample took 83 CPU-s against 117 side by side, the convert deck
   at tt 222 against 316. Against the reference runs of the table above, the convert widths at tt lie within
   0.017 clocks (trtol 7 on attempt 7: 0.017) and the linearity widths within 0.059 at slow_cold (trtol 7:
   0.050); neither setting resolves the step noise of the next note.
9. `set xtrtol=3` in the logic bench: 859 CPU-s against about 1140, view_edges 4.54 ns and view_pw 2.01 ns
   (were 2.90 and 1.10).
Taken: attempt 7 in every whole-circuit deck but the startup bench, attempt 8 in all of them, and attempt 9.
(Later the decks that judge a width went back to trtol 7 for accuracy; see the last note.)
With these and the 50 ns step cap of the next note, the clean-clone CI run of d1aeec6 took 7847 CPU-s (131
minutes) and 1108 s of wall time on 8 cores.

## Widths snap to the time grid at the comparator's edge
Case: with trtol 14 the parasitic run at fast_hot read 24.06474 clocks in three of its four frames and
24.00074 in the other, and every +FS width of the linearity and parasitic runs at the three corners read
either 24.0005 to 24.0007 or 24.0647 clocks. Cause: CMP falls from VDD to 0.15 V within one accepted 100 ns
step, and the co-simulated sequencer takes the edge at that step's end (own run of the parasitic deck at
fast_hot with r = 0.2475 and CMP saved: the whole edge lies in the step from 666.202 to 666.302 us). The
comparator's slow approach to its trip point gives the step control nothing to see, as the comparator note
above found, so PW falls on a point of the step grid: the doubling tail after a clock edge or the 100 ns cap
between edges. That run read 23.93674 clocks in all four frames, 57 ns past the ideal 23.9; with a 50 ns step
cap the +FS frames at fast_hot read 24.0645, 24.0328, 23.9688 and 24.0008, on a 50 ns grid, for 28% more
time points. With trtol 1 (2.7 times the time points) the r = 0.2475 frames read 23.956, 23.930, 23.884 and
23.884: the frames do differ by up to 0.07 clocks, which trtol 14 hides. Gear moved the widths to 23.968,
23.928, 23.861 and 23.866 at 1.2 times the points. So each width carries a quantisation of up to one time step
(0.064 clocks, 0.64% FS), which is the step noise of the earlier notes. In the clean-clone CI run of e0ee3fa
the r = 0 frame of the convert bench read 14.0648 clocks at slow_cold and fast_hot, so zero_error, met
before, read 0.65% FS against 0.5, and the startup widths at fast_hot alternated between 24.0648 and
23.9368, five frames. Fix for now: the convert, linearity and startup benches cap the step at 50 ns. In own
runs the convert bench then read a zero error of 0.31% FS at slow_cold and 0.003 at fast_hot, and startup
took 3 frames at slow_cold and 4 at fast_hot, its widths still 0.13 clocks apart. The cause stays: a step
cap near the crossing alone, or a crossing the step control can see, would remove it without the cost of a
small cap everywhere, and nonlinearity, parasitic_shift and startup stay pending until then.

Fix, later: the six whole-circuit benches that judge a width place time points themselves while the
comparator turns over (benches/include/refine.spice). A B source reads the comparator's output-stage nodes o
and ob and the ramp controls, and while a ramp runs and o or ob lies between 15% and 90% of VDD, a digital
NAND that feeds itself back through its 10 ns delay toggles, and a dac_bridge of zero swing turns each toggle
into a breakpoint. Nothing of it loads the circuit. The 50 ns cap went back to 100 ns. Own runs of the convert
deck at tt, frames 1 to 6 in clocks:

| settings | widths | wall time |
|---|---|---|
| 50 ns cap, no refiner | 9.0234 14.001 19.001 24.001 28.501 4.0329 | 157 s |
| refiner at 10 ns, 100 ns cap | 8.9968 13.996 19.000 23.982 28.501 4.0182 | 143 s |
| refiner at 5 ns, 100 ns cap | 8.9969 13.996 18.999 23.990 28.501 4.0219 | 171 s |
| refiner at 10 ns, 25 ns cap | 8.9974 14.007 19.000 23.988 28.500 4.0242 | 243 s |

The three refined runs agree within 0.011 clocks (0.11% FS), where the capped run stood up to 0.027 clocks
off, and the widths no longer fall on a grid. The first two rows ran side by side; the last two ran beside
each other on a loaded machine, so their times are not comparable with the first two.

## Sense nodes unsettled at slow_cold
Case: at slow_cold parasitic_shift read 3.49% FS with 10 pF on both sense nodes, and nonlinearity 1.31%
(CI run of 629e82f), while tt read 0 and 0.16. Own run of the parasitic deck at slow_cold with the integrator and
sense nodes saved: after the excitation edge at clock 18.5 the summing nodes settled with a time constant of
about 2.4 us at 10 pF (1 us at 0 pF), INP - INN was still 0.91 mV at clock 23.9 and SNS1 - SNS2 2.8 mV, and
the integrator held 0.1176 V at clock 24.5 against 0.1202 V at 0 pF, 2.2% low. The ac loop of the charge
amplifier is not the limit: the stability bench gives 608 kHz of loop bandwidth in that configuration, a
0.26 us time constant. Cause: the sense crossbar. At ss, 0 C and 1.62 V its standard-Vt NMOS and PMOS both sit near
threshold with their terminals near 0.84 V, and the gate pair measured 126 kohm (own operating point), so each
sense node, 12.5 pF with 10 pF of parasitic and the self-test bank, settled through 1.6 us. The charge left on
the sense node when it opened at clock 24 was lost to the integrator. The sense nodes also carried that
residue into the next frame's servo window, the likely source of the servo errors that alternated from frame
to frame in the first build; they no longer alternate with the fix. Fix: the crossbar's NMOS devices are lvt,
as the reset switches already were (18 kohm with the PMOS at the same point); the PMOS devices stay standard
Vt for their leakage. Own runs: the integrator then held 0.1203 V at 10 pF, parasitic_shift read 0.43% FS at
slow_cold and 0.35 at fast_hot, nonlinearity 0.003 and 0.41, and the convert bench's servo errors at slow_cold
stayed between 0.04 and 0.38% in every frame (all with the refiner of the previous note).

## Self-test code 11 started from the servo's floor
Case: in the selftest bench, which raises TEST after a frame with TEST low and no sensor, code 11 read
1.29% FS at tt and 2.22 at slow_cold (CI run of d1aeec6), the largest self-test errors. Cause: with no
sensor the servo drives I_S to its floor, and the held gate was preset only at RSTN, so after the TEST edge
the settling and calibration frames' three updates started from the floor. Fix: the sequencer raises RSTH
again at the start of the settling frame that a TEST edge brings, until clock 30 as after RSTN. Own selftest
runs and the CI run of 629e82f then read code 11 at 0.007% FS at tt and slow_cold; at fast_hot it stayed at
1.29 (24.1287 clocks, two steps of the 100 ns grid above 24).

## Noise over 2 fF at 1.62 V crossings
Case: `make crossings` read 2.11, 2.13 and 2.06 fF at ff 70 C 1.62 V, ss 70 C 1.62 V and ss 0 C 1.62 V
with res and cap low (doc/crossings.md); slow_cold, also 1.62 V, reads 1.88. Cause: the signal scales with
the excitation, which is VDD, so every voltage-noise term grows as the supply falls; at ss 70 C 1.62 V the OTA
term is 1.31 fF and the comparator's 1.17 against shares of 1.0 and 0.9. Fix: not made yet (signoff/pending,
crossing_noise).

## Ramp generator bench stopped at crossings
Case: the block_rampgen bench stopped with 'timestep too small' at 171.875 us, the SMP2 edge of its third
calibration window, at four of the five crossings; removing the join dummies, tried as a planted fault, gave
the same stop at slow_cold and fast_hot. Cause: numerical, in the bench's reltol of 1e-5: the same deck at
ss 0 C 1.98 V with reltol 1e-4 ran through and read 0.096 fC. Fix, later: the bench's emulated amplifier outputs
and its supply come through 100 and 0.5 ohm instead of ideal sources, with its calibration frame as the
sequencer runs it (note on the first converting frame's servo update, below); at reltol 1e-5 it then ran at
all five crossings and read 0.097 to 0.161 fC and update gains of 0.65 to 0.78 (own run on the sources of
eed7960).

## Planted circuit fault candidates that were not caught
Case: two slips tried before the comparator's cross-coupled fingers. The charge amplifier's cascodes drawn
at w = 100 instead of 10 took the stability bench's margins only to 77.0 and 74.7 deg against 60 and 45
(own run, three corners), so no row failed. The ramp generator's join dummies left out moved the update
charge to 1.09 fC at tt but stopped the bench at slow_cold and fast_hot, and a crash is no catch. Fix: the
planted fault is the comparator's six cross-coupled fingers a side, which read comparator_offset -1.38% FS
against 1 at tt (own run of block_comparator, 20 samples) and fails its row in CI.

## First converting frame's servo update at fast_hot
Case: in the CI run of 2c5739f the convert bench's servo error at fast_hot read -0.24% in the first
converting frame's window and -0.73% in the second's, although an update with g near 0.7 should have taken
the first -0.24% to about -0.07%; the parasitic bench showed the same (-0.14 then -0.58%). An own linearity
run at fast_hot with the integrator saved read the first frame's ramp slope 0.9% below the later frames',
which reads +FS 0.9% FS high and gives most of the 0.41% FS nonlinearity there. Cause: the ramp generator's
gate latch joins the mirror gate vm to the hold node vh from each update until the next ramp (UP or DN).
The calibration frame has no ramps, so its second window and the first converting frame's window run with vm
joined, while every later window runs with vm floating, as an own run of the convert deck at fast_hot with
the latch's join gate saved showed (joined from the calibration update to clock 24.5 of frame 1). The two
states settle to different equilibria, and the first converting update steps from one to the other.
Attempts, own runs at fast_hot unless named:
1. SRV as a third clear input of the latch, so that vm floats in every window: the servo errors of the
   convert run read -0.00, -0.10, +0.17 and then +0.25% in every frame, and nonlinearity 0.33% FS (0.28 at
   tt); but the ramp generator's block bench stopped with 'timestep too small' at an SMP2 edge at tt. Its
   calibration frame held SRV high across three windows and their updates, an older sequencer's timing, so
   SRV cleared the latch while UPD set it.
2. The clear taken from SMP1, which never meets UPD, through a NOR of UP, DN and SMP1: the block bench still
   stopped at tt and fast_hot, and the convert run read -0.42% in frames 1 and 2: vm joined from SRV to SMP1
   still set the first window apart.
3. Attempt 1's latch, with the block bench's calibration frame rewritten as the sequencer runs it (two windows
   at clocks 12 and 36, each with its own SRV) and its output and supply sources given 100 and 0.5 ohm: the
   bench ran at the three corners (update gain 0.72, 0.70 and 0.71, update charge 0.104, 0.125 and 0.221 fC
   at tt, fast_hot and slow_cold; 0.191 at slow_cold before, from the window after preset) and at all five
   crossings, where it had stopped at four.
Taken: attempt 3. The CI run of eed7960 read nonlinearity 0.28, 0.01 and 0.33% FS and parasitic_shift 0.16,
0.46 and 0.11% FS at tt, slow_cold and fast_hot (0.28, 0.00, 0.41 and 0.40, 0.43, 0.35 before), and the
fast_hot convert run's servo error no longer steps after frame 1; it settles at +0.25%, where it sat near
+0.06% before, so the -FS frame reads 0.51% FS long and function reads 0.51 there (0.35 before).

## Widths move with the step control by up to 0.03 clocks
Case: with the bench sensor's far plates at V_CM instead of 0.8 V, the convert bench at tt read its r = 0
frame at 14.0326 clocks (zero_error 0.33% FS, CI run of 4271114) against 14.0007 before (CI run of eed7960),
though a constant 5 pF parasitic acts the same whatever its far plate's DC level. Reference runs of the
convert deck at tt (reltol 1e-4, charge tolerance 1e-16, trtol 1, with the refiner) read frames 1 to 6 at
8.9998, 14.006, 19.001, 23.995, 28.500 and 4.0132 clocks with the far plates at V_CM and 9.0016, 14.003,
19.001, 23.996, 28.500 and 4.0168 at 0.8 V: the circuit is the same, and the CI decks' settings (trtol 14,
charge tolerance 1e-15) put the r = 0 frame 0.027 clocks off in one case and 0.002 in the other. Cause: the
step control weighs each capacitor's error against its own charge, and a parasitic whose plates sit near
one voltage holds almost none, so its DC level changes the time points taken. Tried on the convert deck at
tt, runs side by side: a charge tolerance of 1e-16 at trtol 14 read 8.9995, 14.021, 18.995, 23.989, 28.500
and 4.0195 clocks (within 0.015 of the reference) in 425 s of wall time; trtol 7 at 1e-15 read 9.0008,
13.997, 18.996, 23.989, 28.500 and 4.0161 (within 0.009) in 455 s; the deck as it was took 364 s. Fix: the six
decks that judge a width run at trtol 7, as before attempt 8 of the CPU note above; the power deck keeps 14.
The CI run of 97b5f3a then read zero_error 0.03, 0.01 and 0.05% FS, nonlinearity 0.05, 0.05 and 0.11% FS
at tt, slow_cold and fast_hot, and offset 1.55% FS (sigma 0.50 against 0.65 at trtol 14), in 116 CPU minutes
against 97. Two more clean-clone runs of the same sources took 7602 and 8582 CPU-s as the host's load varied,
too near the 9000 s budget, so the offset, self-test and startup decks went back to trtol 14: their rows
have room for the 0.03 clocks (offset 2.05% FS against 3, self-test at most 0.54 against 5).


## Parasitic shift from the servo's standing error
Case: read settled, the fourth frame at each setting, +FS moved 0.55% FS at fast_hot as both sense nodes
went from 0 to 10 pF (own run of the parasitic bench on f482f94), and 0.68, 0.56 and 0.44% FS at ff 70 C
1.62 V, the same with res and cap low, and ss 70 C 1.62 V (own run of its crossings line). The earlier bench
read each setting in the single frame after its step and had shown 0.14 at fast_hot. Own runs of a copy of
the parasitic deck with a fixed parasitic and the summing nodes saved, at fast_hot, fourth converting frame:
r = 0 read 14.022 clocks at 10 pF against 13.995 at 0 pF, and +FS 24.008 against 23.954.
Cause: two paths, both through the charge that the 10 pF take whenever INP or INN moves.
- Offset. The amplifier carries I_S through the servo window with a standing input error of 28 mV. From the
  mirror's stop at clock 15.5 to the reset's end at 18 the error decays, at 10 pF with a time constant of
  about 1.1 us at the end of the reset (0.3 us at 0 pF), and 0.13 mV was left at clock 17.95 (0.007 mV at
  0 pF). The comparator's auto-zero stored that residue, and after the release the parasitic handed its share
  to C_F: the integrator held 0.19 mV at r = 0 where it held 0.00 at 0 pF.
- Gain. INP carries both sense nodes in the servo window, and it stood 0.39 mV lower at the second sample
  than at the first at 10 pF (0.21 mV at 0 pF): the amplifier is still recovering from the plate fall,
  slew-limited by its top sources, and the output common mode is 44 mV higher at the second sample, since
  C_C sits 11% low at the cap corner. I_S settled 0.22% lower at 10 pF.
Attempts, own runs of that deck at fast_hot, fourth converting frame at 0 and 10 pF:
1. I_S fed forward to the outputs: two more mirror units a side, sourcing into OUTP and sinking from OUTN
   while SRV is high, so that the amplifier carries only its load current in the window. r = 0 moved
   -0.04% FS, but the feedforward opposes the amplifier's slew after the plate fall, the second sample came
   before it had recovered, I_S read 1.0% lower at 10 pF, and +FS moved 1.02% FS.
2. Attempt 1 with the amplifier's top sources at 8 units instead of 5: +FS moved 0.24% FS, for about
   0.66 uA more supply current.
3. The reset after the window one clock longer, to clock 19 with the comparator's auto-zero, and the plate
   rise at 19.5, which leaves the excitation 4.5 T before the sense nodes open at 24: the error decays for
   3.5 T instead of 2.5 T. +FS moved 0.23% FS at fast_hot (r = 0 0.04), 0.12 at ff 70 C 1.62 V with res and
   cap low, and 0.10, -0.06, 0.07 and -0.01 at tt, slow_cold, tt 70 C 1.62 V and ss 70 C 1.62 V with res and
   cap high.
Taken: attempt 3, which needs no current. The parasitic bench then read 0.09, -0.08 and 0.25% FS at tt,
slow_cold and fast_hot, and 0.13, 0.13 and 0.02 at the three crossings above (the CI run of 05f2b30 and a
run of `make crossings` on its sources); own runs on the sources of d7c4b75 at fast_hot read -0.08 with 10 pF on SNS1 alone
and 0.29 on SNS2 alone, and a step from 0 to 0 pF read 0.03, the bench's own scatter. The gain path is what is
left at fast_hot: I_S still settles 0.22% lower at 10 pF, which accounts for the whole difference between the
+FS and r = 0 shifts, so the shorter excitation adds no measurable error. The longer reset also settles each
sample's own amplifier offset further before the auto-zero ends: the offset row went from 2.05 to 0.95% FS of
3 sigma (sigma 0.65 to 0.32, CI runs of 2835bab and 05f2b30).

## Crossings target stopped at its first miss
Case: `make crossings` on 05f2b30 stopped after its first line, because the noise bench misses its row at
three 1.62 V crossings and `signoff sim` then exits non-zero, so the convert and parasitic lines never ran.
Fix: the recipe runs every line, notes each failure and exits non-zero at the end; the two lines of that run
were made by hand with the same commands (doc/crossings.md).
