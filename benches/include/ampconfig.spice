* Charge amplifier in one configuration, split at the loop breaks, for the loop-gain and noise benches
* With vd, id, vc and ic at zero the breaks are plain wires.
.param vd=0 id=0 vc=0 ic=0

.subckt ampconfig VDD rst=0 s1p=0 s2p=0 s2n=0 cp=1e-18
* BIAS
XB VDD 0 ibias VCM VBN VBP VCN VCP biasgen
IB VDD ibias 100n
* SENSE CROSSBAR AND SENSOR (plate at AC ground through its driver)
XE VDD 0 VDD s1p 0 s2p s2n plate plateb sns1 sns2 inp inn excite
VS1P s1p 0 {s1p*vdd}
VS2P s2p 0 {s2p*vdd}
VS2N s2n 0 {s2n*vdd}
C1 plate sns1 2.5p
C2 plate sns2 1.5p
CP1 sns1 0 {cp}
CP2 sns2 0 {cp}
CT1 sns1 0 2.5p
CT2 sns2 0 2.5p
* AMPLIFIER, SPLIT AT THE LOOP BREAKS
XO vdda 0 inp inn ap an cmo VBN VBP VCN VCP chargeamp_ota
XF vdda 0 inp inn bp bn plateb rst VCM cmf VBN chargeamp_fb
VAM VDD vdda 0
VRST rst 0 {rst*vdd}
* LOAD: comparator coupling cap and rampgen sample caps
CLP bp 0 1.3p
CLN bn 0 1.3p
* INJECTION
VDP bp ap DC 0 AC {vd}
VDN bn an DC 0 AC {vd} 180
IDP 0 bp DC 0 AC {id}
IDN 0 bn DC 0 AC {id} 180
VC cmo cmf DC 0 AC {vc}
IC 0 cmo DC 0 AC {ic}
* DC PATHS FOR THE OPERATING POINT ONLY
* 1e12 H: a short for the operating point, over 6e12 ohm from 1 Hz up, so it loads nothing at AC.
* (1e12 ohm resistors lose to junction leakage at 70 C and let the outputs drift to a rail.)
* Across C_F, so the outputs sit as in reset; CMS at the input common mode plus VBN - VCM,
* as the refresh leaves it; the sense nodes at VCM.
LFP bp inn 1e12
LFN bn inp 1e12
LCM cmf cmr 1e12
BCM cmr 0 V = (v(inp)+v(inn))/2 + v(VBN) - v(VCM)
LS1 sns1 VCM 1e12
LS2 sns2 VCM 1e12
.ends ampconfig
