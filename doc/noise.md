# Noise estimate

The noise row is a .noise estimate on the schematic: each term of the budget is a small-signal noise
run of one block in the state where the term acts, referred to fF rms of C1 - C2 at 10 pF parasitic by
ingcap/noise.py. It does not model switch kT/C other than the reset and auto-zero terms, the sample
capacitors' kT/C in the servo, junction leakage shot noise, or any noise that a transient would show and
an operating point would not (the comparator's regeneration, the update's charge). The row is met at
all three corners; the OTA and comparator terms are over their shares of the budget and the others under.

## The held mirror gate

The mirror gates sit on their own node vm with 5 pF to VSS. A latch in the ramp generator, set by UPD
or RSTH and cleared by UP, DN or SRV, joins vm to the integrator output vh through a minimum lvt switch
from the end of each update until the next ramp or servo window; vm is then held through the ramps and
the next servo window, so the window measures the current the ramps used. The settling and calibration
frames have no ramps, and SRV opens the join in their windows too (doc/design_notes.md). The integrator's reference vr is held too: 16 pF, moved once a
frame (in UP) by 3% of its distance from the diode node vd through a 0.5 pF flying capacitor, and tied to
vd from each preset to the first ramp. The bias chain's noise therefore reaches neither the ramps nor vm.

The changes that carry the noise down, each checked on the block bench: each mirror unit is two W = 1,
L = 16 devices in series (gm/I 9.6 per volt at tt instead of 20.7), and so are vr's diode and the servo
amplifier's loads; the amplifier's tail is two units (200 nA), so that it settles vm in the join; the
hold capacitor is 1.75 pF, for an update gain near 0.7 at the lower gm/I. biasgen is unchanged.

## How each term is taken

| term | state (benches/noise.sp) | weighting (ingcap/noise.py) |
|---|---|---|
| OTA | charge amplifier in EX, 10 pF parasitic | CDS over 29 clocks, 4 sin^2(pi f 29 T) |
| reset | charge amplifier in reset | whole band |
| comparator | auto-zeroing: the first stage's stored sample at xp, xn, and the second stage's at a2 - a against b2 - b; deciding: the second-stage outputs e, d, with DC-only paths holding each stage's gates on its outputs as the auto-zero leaves them | each auto-zero sample whole, the second one divided by the first stage's gain, both by the coupling; the decision noise over the chain's own response, divided by its gain at 1 Hz and by the square root of 2, because the two crossings take independent samples of it while the stored samples act on both alike |
| ramp | rampgen with RSTH low and UP high, so the join is open; vm, vh, x and vr on DC-only 1e12 H paths, the held value set by Newton steps so that 2 I_R = vdd (C1 + C2)/(20 T) at 4 pF | the exact weight of the two crossings, -1 in A, +1 in B up to the B crossing, +1/2 after it, -1/2 in C up to the C crossing; the largest of r = -1/4, 0, +1/4, from 1 Hz |
| held | rampgen with every control low and the gate latch held set (vm joined to vh), same DC-only paths: the noise of vm, which the join samples as it opens | vm through the servo's frame-rate high-pass (1 - z^-1)/(1 - (1 - g) z^-1), plus the diode node vd's noise as white samples through the flying capacitor's low-pass alpha/(1 - (1 - alpha) z^-1) and the same high-pass; the larger of g = 0.6 and 0.9, times the mirror's gm/I and 1 pF |

The servo measures in its next window the value the ramps used and removes g of it at the update, so
slow noise on vm is followed and white noise sampled once a frame is raised by 2/(2 - g). alpha comes
from the bench's capacitors (0.031). The post script prints the three devices that make most of the
ramp, held and decision terms.

## Results

Run `signoff sim signoff/ingcap.toml noise --corner tt,slow_cold,fast_hot -j 3 --out build/runs/noise_new`
on 2026-12-24, schematic, with the working tree's cells that became the commit of this note (held gate as
above, the offset-storing comparator, biasgen as in commit f028085). fF rms. The clean-clone CI run of
05f2b30, whose OTA term takes a CDS interval of 29 clocks since the auto-zero now ends at clock 19, reads the
same figures to two decimals.

| term | budget | tt | slow_cold | fast_hot | main contributors (tt) |
|---|---|---|---|---|---|
| OTA | 1.0 | 1.08 | 1.12 | 1.07 | folded sinks XM5, XM6, then XM3, XM4 and the input pair |
| reset | 0.6 | 0.60 | 0.63 | 0.60 | |
| ramp | 0.9 | 0.64 | 0.66 | 0.62 | mirror units XNR1A, XNQ1A and the PMOS XPR1, 16% each |
| comparator | 0.9 | 1.00 | 1.03 | 1.01 | first-stage auto-zero sample 0.90, second-stage sample 0.28, decision 0.35 (noise bandwidth 106 kHz) |
| held | 0.7 | 0.65 | 0.62 | 0.65 | servo amplifier XO2 18%, XO1 17%, load XO4A 16%; vm 67 uV, reference 8 uV |
| input_noise_ff | 2.0 | 1.83 | 1.88 | 1.83 | |

The OTA contributors come from an own unweighted .noise run at tt. The comparator term was 1.61, 1.66 and
1.98 fF by the bench's earlier method, which left its deciding copy at an operating point set by leakage
(gates near ground, second-stage gain 4.6 against about 50 at fast_hot), stopped at the first stage and
integrated the decision noise without the two crossings' averaging. Its auto-zero sample is mostly the
first stage's white channel noise; larger coupling capacitors lower it (0.66 fF at 2 pF) but load the
amplifier's outputs and slow its EX settling, which had eight time constants in the 5.5 T of excitation the
frame then gave (4.5 T now), and were not taken.
A C_F of 10 pF brought the OTA term from 1.07 to 0.98 fF at tt (own run) but raised the slow_cold
nonlinearity at 10 pF from 0.42 to 0.72% FS (own runs of the linearity deck), so C_F stays 12 pF. The first
build read 6.13, 6.26 and 5.94 fF in this bench (ramp 4.57, 4.71, 4.06; held 3.55, 3.55, 3.67).

The servo with the held gate, from the same cells:

| bench | command | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| block_rampgen | `signoff sim signoff/ingcap.toml block_rampgen --corner tt,slow_cold,fast_hot -j 2 --out build/work_noise2/rampgen_s4f` | update charge 0.094 fC, gain 0.72 | 0.191 fC, 0.71 | 0.128 fC, 0.70 |
| convert | `signoff sim signoff/ingcap.toml convert --corner tt -j 1 --out build/work_noise2/convert_tt` (and slow_cold) | worst 0.65% FS, zero 0.008% FS, servo -0.30 to +0.03% | worst 0.48% FS, zero +0.48% FS, servo -0.59 to +0.01% in frames 1 to 6, -1.04% in frame 7 | |
| startup | `signoff sim signoff/ingcap.toml startup --corner tt -j 1 --out build/work_noise2/startup_tt` | 3 frames | | |

On the block bench vm drifts at most 1.6 uV over 52 clocks of hold at fast_hot, vm sits 0.03 to 0.08 mV
below vh after the join opens (the switch's charge, the same every frame), the servo to ramp ratio is
within 0.005%, and the preset gives 219, 217 and 222 nA against 219, 217 and 223 nA held. The floor now
holds 58, 50 and 71 nA after two windows without plate charge, against 165, 193 and 146 nA before:
the replica acts on vh at once, but vm takes vh only 7.5 clocks after each update. At slow_cold the
zero input reads 0.048 T high in the final run, where runs with vr a plain diode or without the tie
read it 0.047 T low (0.06 T low before); not traced. In the slow_cold convert run the servo error of frame 7, after the
-FS frame, is -1.04%, just outside the 1% the plan asks; not traced.

## Attempts

| attempt | figure | cause and fix |
|---|---|---|
| held gate alone on the first build's integrator (tail 40 nA) | update gain 0.42, 0.26, 0.73 | vm's 5 pF and the gates load the amplifier: at tt x sat 1.2 mV off vr after the join closed and vm took 57% of a +20 mV update by the ramp start. Tail raised to two units |
| floor replica on vm | floor 635 nA at fast_hot | the replica saw its own lift only at the next join and overshot; back on vh |
| stacked units, vr a unit diode, 0.84 pF samples | update charge 0.56 fC at tt | the loads' diode o1 sat 117 mV below vh and held x 0.57 mV off vr; loads made mirror units |
| the same, slow_cold | 2.8 fC | a regular NMOS XU3 did not bring t to x at 0.76 V within UPD; XT3, XU3, XWH lvt |
| the same, slow_cold | 0.66 fC | with ideal switches the sample T-gates alone gave 0.45 fC: their charge grows with the sample capacitance; samples back to 0.42 pF, hold 1.55 then 1.75 pF |
| XMNREF and XMNP each four strings of four units | held 1.00 fF with vr a diode | the first build's unit XMNP sinks 4 to 9% more at its 1.3 V drain; no square composite (2x2 to 4x4, XMPREF too) kept the PMOS unit copies within 2% at every corner (best +2.9% at slow_cold). biasgen left as it was |
| vr held, tied to vd in preset only, 110 nA charging 16.5 pF | convert slow_cold worst 4.49% FS, servo -5.6% in frame 1 then +3.3% | vr was still 75 mV below vd when the preset ended and came back at 3% a frame; five times the current at the same density while tied |
| the same with the boost | servo -2.3% in frame 1 at slow_cold | vr, held through the settling and calibration frames, gathered their large updates' kicks; now tied to vd until the first ramp |
| block bench with the final cell | timestep too small at sample edges, corner by corner | floating inner nodes of the gate stacks; controls through 1 kohm, a 10 ns RSTH edge and rshunt = 1e16 ohm |
