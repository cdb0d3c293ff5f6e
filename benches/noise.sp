* ingcap input-referred noise, an estimate from .noise runs of each term in the state where it acts
.include benches/include/ampconfig.spice

* CHARGE AMPLIFIER: EX with 10 pF parasitic, and in reset
VDD VDD 0 {vdd}
* Reference source for the output-noise runs, which need one with an AC value.
VREF ref 0 DC 0 AC 1
RREF ref 0 1k noisy=0
XEX VDD ampconfig rst=0 s1p=1 s2p=0 s2n=1 cp=10p
XRST VDD ampconfig rst=1 s1p=1 s2p=1 s2n=0 cp=10p

* WHOLE BLOCK IN RESET, FOR ITS SUPPLY CURRENT
* Only a whole chargeamp instance brings its file, and with it the parts that ampconfig uses, into the run.
XBS VDD 0 ibs vcms vbns vbps vcns vcps biasgen
IBS VDD ibs 100n
XSUP vdds 0 sp sn sop son 0 VDD vcms vbns vbps vcns vcps chargeamp
VSUP vdds 0 {vdd}
LSUP xsup.cms smr 1e12
BSUP smr 0 V = (v(sp)+v(sn))/2 + v(vbns) - v(vcms)

* COMPARATOR: auto-zeroing, and deciding
XBC VDD 0 ibc vcmc vbnc vbpc vcnc vcpc biasgen
IBC VDD ibc 100n
XCAZ VDD 0 azp azn VDD azo vcmc vbnc vbpc comparator
EAZP azp 0 vcmc 0 1
EAZN azn 0 vcmc 0 1
* What the second stage stores in AZ against the first stage's output.
ES2 s2 0 VOL='v(xcaz.a2)-v(xcaz.a)-v(xcaz.b2)+v(xcaz.b)'
XCDC VDD 0 dcp dcn 0 dco vcmc vbnc vbpc comparator
VDCP dcp dcq DC 0 AC 1
EDCP dcq 0 vcmc 0 1
EDCN dcn 0 vcmc 0 1
* Deciding at the auto-zeroed point: with AZ low the gates float, and leakage alone would set them
* tens of mV from ground, so DC-only paths hold each gate on its own stage's output.
LDP xcdc.xp xcdc.a 1e12
LDN xcdc.xn xcdc.b 1e12
LD2P xcdc.a2 xcdc.e 1e12
LD2N xcdc.b2 xcdc.d 1e12

* RAMP GENERATOR, RAMP STATE: ramp branch charging, mirror gate vm held
* The summing nodes sit on noiseless 1 ohm resistors, so their voltage is the current in amperes.
* DC-only paths (1e12 H) give the held gate vm, the integrator output vh, its input x and the held
* reference vr their levels; at 1 Hz and above they are open, so vm floats on its hold capacitor as
* in a ramp.
XBR VDD 0 ibr vcmr vbnr vbpr vcnr vcpr biasgen
IBR VDD ibr 100n
XRG VDD 0 rgp rgn rgop rgon 0 0 0 0 VDD 0 0 vcmr vbnr vbpr vcnr vcpr rampgen
ERGP rgpr 0 vcmr 0 1
ERGN rgnr 0 vcmr 0 1
RRGP rgp rgpr 1 noisy=0
RRGN rgn rgnr 1 noisy=0
ERGOP rgop 0 vcmr 0 1
ERGON rgon 0 vcmr 0 1
VHOLD hold 0 0.72
LRGM xrg.vm hold 1e12
LRGH xrg.vh hold 1e12
LRGX xrg.x xrg.vr 1e12
LRGV xrg.vr xrg.vd 1e12

* RAMP GENERATOR, JOINED STATE: between the update and the ramp, servo and ramps off, vm on vh
* The latches are bistable with every control low: DC-only paths hold the gate latch set, as after
* an update.
LRTQ xrt.jq VDD 1e12
* The reference tie latch, too: cleared by the first ramp after a preset.
LRTR xrt.rl 0 1e12
XRT VDD 0 rtp rtn rtop rton 0 0 0 0 0 0 0 vcmr vbnr vbpr vcnr vcpr rampgen
ERTP rtp 0 vcmr 0 1
ERTN rtn 0 vcmr 0 1
ERTOP rtop 0 vcmr 0 1
ERTON rton 0 vcmr 0 1
LRTH xrt.vh hold 1e12
LRTX xrt.x xrt.vr 1e12
* vr takes 3% of vd - vr a frame through a flying capacitor: open here, and the diode node vd's own
* noise is run below and filtered at the frame rate in the post script.
LRTV xrt.vr xrt.vd 1e12

.control
set num_threads=1
set filetype=ascii
op
let supply_ua = -i(vsup)*1e6
echo "amplifier_supply_ua = $&supply_ua"
* HELD VALUE
* Newton steps on the held gate to the servo's target, 2 I_R = vdd (C1 + C2)/(20 T) with
* C1 + C2 = 4 pF, as the servo leaves it in a converting frame.
let itarget = v(vdd) * 4e-12 / (20 * 1.5625e-6)
set itv = "$&itarget"
set vholdv = 0.72
repeat 6
  alter vhold dc = $vholdv
  op
  let ia = v(rgp)-v(rgpr)-(v(rgn)-v(rgnr))
  set iav = "$&ia"
  alter vhold dc = $vholdv + 1m
  op
  let ib = v(rgp)-v(rgpr)-(v(rgn)-v(rgnr))
  let gm = (ib - $iav) / 1m
  let vn = $vholdv + ($itv - $iav) / gm
  set vholdv = "$&vn"
  set gmv = "$&gm"
end
alter vhold dc = $vholdv
op
let ramp_current = v(rgp)-v(rgpr)-(v(rgn)-v(rgnr))
let gm = $gmv
let vm = v(xrg.vm)
let vmt = v(xrt.vm)
let joined = v(xrt.jn) / v(vdd)
let opened = v(xrg.jn) / v(vdd)
if joined < 0.9
  echo "ERROR: the joined state's gate latch is not set"
  quit 1
end
if opened > 0.1
  echo "ERROR: the ramp state's join is closed"
  quit 1
end
wrdata noise_ramp_dc.txt ramp_current
wrdata noise_ramp_gm.txt gm
* the fraction of vd - vr that the flying capacitor moves vr a frame
let cfly = @c.xrt.xcf.c1[capacitance]
let chold = @c.xrt.xcv.c1[capacitance]
let alpha = cfly / (cfly + chold)
wrdata noise_ref_alpha.txt alpha
echo "held_gate_v = $&vm"
echo "held_gate_tracking_v = $&vmt"
* Each run leaves its totals plot current; its spectra are in the plot before.
noise v(xex.bp,xex.bn) VREF dec 20 1 1e9
setplot previous
wrdata noise_ota.txt onoise_spectrum
noise v(xrst.bp,xrst.bn) VREF dec 20 1 1e9
setplot previous
wrdata noise_reset.txt onoise_spectrum
noise v(xcaz.xp,xcaz.xn) VREF dec 20 1 1e9
setplot previous
wrdata noise_az.txt onoise_spectrum
noise v(s2) VREF dec 20 1 1e9
setplot previous
wrdata noise_az2.txt onoise_spectrum
* second-stage output: the chain's own response sets its noise bandwidth
noise v(xcdc.e,xcdc.d) VDCP dec 20 1 1e9 1
setplot previous
wrdata noise_decide.txt onoise_spectrum inoise_spectrum
write noise_decide.raw
noise v(rgp,rgn) VREF dec 20 1 1e9 1
setplot previous
wrdata noise_ramp.txt onoise_spectrum
write noise_ramp.raw
noise v(xrt.vm) VREF dec 20 1 1e9 1
setplot previous
wrdata noise_held.txt onoise_spectrum
write noise_held.raw
* REFERENCE: the diode node that the flying capacitor samples
noise v(xrt.vd) VREF dec 20 1 1e9
setplot previous
wrdata noise_ref.txt onoise_spectrum
ac lin 1 1k 1k
let coupling = mag(v(xcdc.xp)-v(xcdc.xn))
wrdata noise_coupling.txt coupling
let first_gain = mag(v(xcdc.a)-v(xcdc.b))/mag(v(xcdc.xp)-v(xcdc.xn))
wrdata noise_first_gain.txt first_gain
.endc
.end
