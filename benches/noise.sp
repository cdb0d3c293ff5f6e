* ingcap input-referred noise, an estimate from .noise runs of each block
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
* With AZ low the inputs have no DC path but the open switches' leakage to VCM, which sets the operating point.
XBC VDD 0 ibc vcmc vbnc vbpc vcnc vcpc biasgen
IBC VDD ibc 100n
XCAZ VDD 0 azp azn VDD azo vcmc vbnc vbpc comparator
EAZP azp 0 vcmc 0 1
EAZN azn 0 vcmc 0 1
XCDC VDD 0 dcp dcn 0 dco vcmc vbnc vbpc comparator
VDCP dcp dcq DC 0 AC 1
EDCP dcq 0 vcmc 0 1
EDCN dcn 0 vcmc 0 1

* RAMP GENERATOR: ramp branch charging, hold node preset
* The summing nodes sit on noiseless 1 ohm resistors, so their voltage is the current in amperes.
XBR VDD 0 ibr vcmr vbnr vbpr vcnr vcpr biasgen
IBR VDD ibr 100n
XRG VDD 0 rgp rgn rgop rgon 0 0 0 0 VDD 0 VDD vcmr vbnr vbpr vcnr vcpr rampgen
ERGP rgpr 0 vcmr 0 1
ERGN rgnr 0 vcmr 0 1
RRGP rgp rgpr 1 noisy=0
RRGN rgn rgnr 1 noisy=0
ERGOP rgop 0 vcmr 0 1
ERGON rgon 0 vcmr 0 1

.control
set num_threads=1
op
let supply_ua = -i(vsup)*1e6
echo "amplifier_supply_ua = $&supply_ua"
let ramp_current = v(rgp)-v(rgpr)-(v(rgn)-v(rgnr))
wrdata noise_ramp_dc.txt ramp_current
* Each run leaves its totals plot current; its spectra are in the plot before.
noise v(xex.bp,xex.bn) VREF dec 20 1 1e9
setplot noise1
wrdata noise_ota.txt onoise_spectrum
noise v(xrst.bp,xrst.bn) VREF dec 20 1 1e9
setplot noise3
wrdata noise_reset.txt onoise_spectrum
noise v(xcaz.xp,xcaz.xn) VREF dec 20 1 1e9
setplot noise5
wrdata noise_az.txt onoise_spectrum
noise v(xcdc.a,xcdc.b) VDCP dec 20 1 1e9
setplot noise7
wrdata noise_decide.txt inoise_spectrum
noise v(rgp,rgn) VREF dec 20 1 1e9
setplot noise9
wrdata noise_ramp.txt onoise_spectrum
ac lin 1 1k 1k
let coupling = mag(v(xcdc.xp)-v(xcdc.xn))
wrdata noise_coupling.txt coupling
.endc
.end
