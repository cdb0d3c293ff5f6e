* rampgen block bench: currents, ratio, update gain and update charge, preset, floor, supply
* Written by scripts/make_block_rampgen.py; edit that and rerun it.

* The amplifier's virtual grounds: INP and INN held at VCM, currents measured.
* OUTP and OUTN emulate the amplifier output as the whole circuit shows it at tt: Vod rises under
* I_S, and at the plate edge (5.5) both outputs jump, OUTP 0.26 V above VDD for 50 ns (the jump
* scales with VDD), then settle. Frames: 0 zero window from preset, 1 calibration frame of two
* zero windows at clocks 12 and 36, 2 zero window after calibration, 3 zero window with ramps (ramp currents),
* 4 Vod(15) - Vod(5) = +20 mV, 5 zero window with the output common mode at 15 20 mV above the
* earlier windows', 6 and 7 no plate charge (+0.6 V), 8 the floor. UP and DN run as in a converting
* frame; vm is joined from each update to the next SRV or ramp and held after.
* OUTP and OUTN come through 100 ohm, the amplifier's closed-loop output, and the supply through
* 0.5 ohm: with ideal sources there the step control failed at SMP2 edges (timestep too small).
* A zero window has Vod(15) = Vod(5); its update charge is what the update puts on the hold
* capacitor, read from x - vh where x has settled, before and after the update.
.param T=1.5625u
* The hold node integrates femtocoulombs: small gmin and tight tolerances, or the default gmin leaks pA.
* rshunt: the stacks of the NOR gates leave inner nodes floating, and without it the step control
* failed at some sample edges (timestep too small); at 1e16 ohm it leaks 0.08 fA from the hold nodes.
.option gmin=1e-15 reltol=1e-5 rshunt=1e16 method=gear
VDD VDD 0 {vdd}
VDDR VDDR_s 0 {vdd}
RDDR VDDR_s VDDR 0.5
IB VDD IBIAS 100n
XB VDD 0 IBIAS VCM VBN VBP VCN VCP biasgen
XRG VDDR 0 INP INN OUTP OUTN SRV SMP1 SMP2 UPD UP DN RSTH VCM VBN VBP VCN VCP rampgen
EP ip 0 VCM 0 1
EN in 0 VCM 0 1
VIP ip INP 0
VIN in INN 0
VOP OUTP_s 0 PWL(
+ 0u 0.8 3.124844u 0.8 3.125u 0.8 8.59375u 0.85005 8.595313u {0.85005+0.7395*vdd/1.8}
+ 8.596875u {0.85005+0.879*vdd/1.8} 8.598437u {0.85005+0.961*vdd/1.8} 8.601562u {0.85005+1.079*vdd/1.8} 8.604688u {0.85005+1.174*vdd/1.8} 8.609375u {0.85005+1.197*vdd/1.8}
+ 8.617188u {0.85005+1.1515*vdd/1.8} 8.625u {0.85005+1.102*vdd/1.8} 8.640625u {0.85005+1.018*vdd/1.8} 8.65625u {0.85005+0.945*vdd/1.8} 8.6875u {0.85005+0.809*vdd/1.8}
+ 8.71875u {0.85005+0.6775*vdd/1.8} 8.75u {0.85005+0.5455*vdd/1.8} 8.828125u {0.85005+0.279*vdd/1.8} 8.90625u {0.85005+0.121*vdd/1.8} 9.0625u {0.85005+-0.0005*vdd/1.8}
+ 9.21875u {0.85005+-0.06*vdd/1.8} 9.375u {0.85005+-0.08*vdd/1.8} 10.15625u {0.85005+-0.0765*vdd/1.8} 10.9375u {0.85005+-0.097*vdd/1.8} 12.5u {0.85005+-0.141*vdd/1.8}
+ 15.625u 0.79453 23.4375u 0.8429 25u 0.84431 25.02u 0.8 121.8748u 0.8
+ 121.875u 0.8 127.3438u 0.85005 127.3453u {0.85005+0.7395*vdd/1.8} 127.3469u {0.85005+0.879*vdd/1.8} 127.3484u {0.85005+0.961*vdd/1.8}
+ 127.3516u {0.85005+1.079*vdd/1.8} 127.3547u {0.85005+1.174*vdd/1.8} 127.3594u {0.85005+1.197*vdd/1.8} 127.3672u {0.85005+1.1515*vdd/1.8} 127.375u {0.85005+1.102*vdd/1.8}
+ 127.3906u {0.85005+1.018*vdd/1.8} 127.4063u {0.85005+0.945*vdd/1.8} 127.4375u {0.85005+0.809*vdd/1.8} 127.4688u {0.85005+0.6775*vdd/1.8} 127.5u {0.85005+0.5455*vdd/1.8}
+ 127.5781u {0.85005+0.279*vdd/1.8} 127.6562u {0.85005+0.121*vdd/1.8} 127.8125u {0.85005+-0.0005*vdd/1.8} 127.9688u {0.85005+-0.06*vdd/1.8} 128.125u {0.85005+-0.08*vdd/1.8}
+ 128.9062u {0.85005+-0.0765*vdd/1.8} 129.6875u {0.85005+-0.097*vdd/1.8} 131.25u {0.85005+-0.141*vdd/1.8} 134.375u 0.79453 142.1875u 0.8429
+ 143.75u 0.84431 143.77u 0.8 159.375u 0.8 164.8438u 0.85005 164.8453u {0.85005+0.7395*vdd/1.8}
+ 164.8469u {0.85005+0.879*vdd/1.8} 164.8484u {0.85005+0.961*vdd/1.8} 164.8516u {0.85005+1.079*vdd/1.8} 164.8547u {0.85005+1.174*vdd/1.8} 164.8594u {0.85005+1.197*vdd/1.8}
+ 164.8672u {0.85005+1.1515*vdd/1.8} 164.875u {0.85005+1.102*vdd/1.8} 164.8906u {0.85005+1.018*vdd/1.8} 164.9062u {0.85005+0.945*vdd/1.8} 164.9375u {0.85005+0.809*vdd/1.8}
+ 164.9688u {0.85005+0.6775*vdd/1.8} 165u {0.85005+0.5455*vdd/1.8} 165.0781u {0.85005+0.279*vdd/1.8} 165.1563u {0.85005+0.121*vdd/1.8} 165.3125u {0.85005+-0.0005*vdd/1.8}
+ 165.4688u {0.85005+-0.06*vdd/1.8} 165.625u {0.85005+-0.08*vdd/1.8} 166.4062u {0.85005+-0.0765*vdd/1.8} 167.1875u {0.85005+-0.097*vdd/1.8} 168.75u {0.85005+-0.141*vdd/1.8}
+ 171.875u 0.79453 179.6875u 0.8429 181.25u 0.84431 181.27u 0.8 203.1248u 0.8
+ 203.125u 0.8 208.5938u 0.85005 208.5953u {0.85005+0.7395*vdd/1.8} 208.5969u {0.85005+0.879*vdd/1.8} 208.5984u {0.85005+0.961*vdd/1.8}
+ 208.6016u {0.85005+1.079*vdd/1.8} 208.6047u {0.85005+1.174*vdd/1.8} 208.6094u {0.85005+1.197*vdd/1.8} 208.6172u {0.85005+1.1515*vdd/1.8} 208.625u {0.85005+1.102*vdd/1.8}
+ 208.6406u {0.85005+1.018*vdd/1.8} 208.6562u {0.85005+0.945*vdd/1.8} 208.6875u {0.85005+0.809*vdd/1.8} 208.7188u {0.85005+0.6775*vdd/1.8} 208.75u {0.85005+0.5455*vdd/1.8}
+ 208.8281u {0.85005+0.279*vdd/1.8} 208.9062u {0.85005+0.121*vdd/1.8} 209.0625u {0.85005+-0.0005*vdd/1.8} 209.2188u {0.85005+-0.06*vdd/1.8} 209.375u {0.85005+-0.08*vdd/1.8}
+ 210.1562u {0.85005+-0.0765*vdd/1.8} 210.9375u {0.85005+-0.097*vdd/1.8} 212.5u {0.85005+-0.141*vdd/1.8} 215.625u 0.79453 223.4375u 0.8429
+ 225u 0.84431 225.02u 0.8 303.1248u 0.8 303.125u 0.8 308.5938u 0.85005
+ 308.5953u {0.85005+0.7395*vdd/1.8} 308.5969u {0.85005+0.879*vdd/1.8} 308.5984u {0.85005+0.961*vdd/1.8} 308.6016u {0.85005+1.079*vdd/1.8} 308.6047u {0.85005+1.174*vdd/1.8}
+ 308.6094u {0.85005+1.197*vdd/1.8} 308.6172u {0.85005+1.1515*vdd/1.8} 308.625u {0.85005+1.102*vdd/1.8} 308.6406u {0.85005+1.018*vdd/1.8} 308.6562u {0.85005+0.945*vdd/1.8}
+ 308.6875u {0.85005+0.809*vdd/1.8} 308.7188u {0.85005+0.6775*vdd/1.8} 308.75u {0.85005+0.5455*vdd/1.8} 308.8281u {0.85005+0.279*vdd/1.8} 308.9062u {0.85005+0.121*vdd/1.8}
+ 309.0625u {0.85005+-0.0005*vdd/1.8} 309.2188u {0.85005+-0.06*vdd/1.8} 309.375u {0.85005+-0.08*vdd/1.8} 310.1562u {0.85005+-0.0765*vdd/1.8} 310.9375u {0.85005+-0.097*vdd/1.8}
+ 312.5u {0.85005+-0.141*vdd/1.8} 315.625u 0.79453 323.4375u 0.8429 325u 0.84431 325.02u 0.8
+ 403.1248u 0.8 403.125u 0.8 408.5938u 0.85005 408.5953u {0.85005+0.7395*vdd/1.8} 408.5969u {0.85005+0.879*vdd/1.8}
+ 408.5984u {0.85005+0.961*vdd/1.8} 408.6016u {0.85005+1.079*vdd/1.8} 408.6047u {0.85005+1.174*vdd/1.8} 408.6094u {0.85005+1.197*vdd/1.8} 408.6172u {0.85005+1.1515*vdd/1.8}
+ 408.625u {0.85005+1.102*vdd/1.8} 408.6406u {0.85005+1.018*vdd/1.8} 408.6563u {0.85005+0.945*vdd/1.8} 408.6875u {0.85005+0.809*vdd/1.8} 408.7188u {0.85005+0.6775*vdd/1.8}
+ 408.75u {0.85005+0.5455*vdd/1.8} 408.8281u {0.85005+0.279*vdd/1.8} 408.9062u {0.85005+0.121*vdd/1.8} 409.0625u {0.85005+-0.0005*vdd/1.8} 409.2187u {0.85005+-0.06*vdd/1.8}
+ 409.375u {0.85005+-0.08*vdd/1.8} 410.1563u {0.85005+-0.0765*vdd/1.8} 410.9375u {0.85005+-0.097*vdd/1.8} 412.5u {0.85005+-0.141*vdd/1.8} 415.625u 0.79739
+ 423.4375u 0.8529 425u 0.85574 425.02u 0.8 503.1248u 0.8 503.125u 0.8
+ 508.5938u 0.85005 508.5953u {0.85005+0.7395*vdd/1.8} 508.5969u {0.85005+0.879*vdd/1.8} 508.5984u {0.85005+0.961*vdd/1.8} 508.6016u {0.85005+1.079*vdd/1.8}
+ 508.6047u {0.85005+1.174*vdd/1.8} 508.6094u {0.85005+1.197*vdd/1.8} 508.6172u {0.85005+1.1515*vdd/1.8} 508.625u {0.85005+1.102*vdd/1.8} 508.6406u {0.85005+1.018*vdd/1.8}
+ 508.6563u {0.85005+0.945*vdd/1.8} 508.6875u {0.85005+0.809*vdd/1.8} 508.7187u {0.85005+0.6775*vdd/1.8} 508.75u {0.85005+0.5455*vdd/1.8} 508.8281u {0.85005+0.279*vdd/1.8}
+ 508.9062u {0.85005+0.121*vdd/1.8} 509.0625u {0.85005+-0.0005*vdd/1.8} 509.2188u {0.85005+-0.06*vdd/1.8} 509.375u {0.85005+-0.08*vdd/1.8} 510.1562u {0.85005+-0.0765*vdd/1.8}
+ 510.9375u {0.85005+-0.097*vdd/1.8} 512.5u {0.85005+-0.141*vdd/1.8} 515.625u 0.79453 523.4375u 0.8629 525u 0.86431
+ 525.02u 0.8 603.1248u 0.8 603.125u 0.8 623.4375u 1.19 625u 1.22
+ 625.02u 0.8 703.1248u 0.8 703.125u 0.8 723.4375u 1.19 725u 1.22
+ 725.02u 0.8 803.1248u 0.8 803.125u 0.8 808.5938u 0.85005 808.5953u {0.85005+0.7395*vdd/1.8}
+ 808.5969u {0.85005+0.879*vdd/1.8} 808.5984u {0.85005+0.961*vdd/1.8} 808.6016u {0.85005+1.079*vdd/1.8} 808.6047u {0.85005+1.174*vdd/1.8} 808.6094u {0.85005+1.197*vdd/1.8}
+ 808.6172u {0.85005+1.1515*vdd/1.8} 808.625u {0.85005+1.102*vdd/1.8} 808.6406u {0.85005+1.018*vdd/1.8} 808.6562u {0.85005+0.945*vdd/1.8} 808.6875u {0.85005+0.809*vdd/1.8}
+ 808.7188u {0.85005+0.6775*vdd/1.8} 808.75u {0.85005+0.5455*vdd/1.8} 808.8281u {0.85005+0.279*vdd/1.8} 808.9063u {0.85005+0.121*vdd/1.8} 809.0625u {0.85005+-0.0005*vdd/1.8}
+ 809.2188u {0.85005+-0.06*vdd/1.8} 809.375u {0.85005+-0.08*vdd/1.8} 810.1562u {0.85005+-0.0765*vdd/1.8} 810.9375u {0.85005+-0.097*vdd/1.8} 812.5u {0.85005+-0.141*vdd/1.8}
+ 815.625u 0.79453 823.4375u 0.8429 825u 0.84431 825.02u 0.8)
ROP OUTP_s OUTP 100
VON OUTN_s 0 PWL(
+ 0u 0.8 3.124844u 0.8 3.125u 0.8 8.59375u 0.74995 8.595313u {0.74995+0.5745*vdd/1.8}
+ 8.596875u {0.74995+0.431*vdd/1.8} 8.598437u {0.74995+0.255*vdd/1.8} 8.601562u {0.74995+-0.029*vdd/1.8} 8.604688u {0.74995+-0.126*vdd/1.8} 8.609375u {0.74995+-0.163*vdd/1.8}
+ 8.617188u {0.74995+-0.1795*vdd/1.8} 8.625u {0.74995+-0.186*vdd/1.8} 8.640625u {0.74995+-0.202*vdd/1.8} 8.65625u {0.74995+-0.217*vdd/1.8} 8.6875u {0.74995+-0.251*vdd/1.8}
+ 8.71875u {0.74995+-0.2835*vdd/1.8} 8.75u {0.74995+-0.3155*vdd/1.8} 8.828125u {0.74995+-0.373*vdd/1.8} 8.90625u {0.74995+-0.397*vdd/1.8} 9.0625u {0.74995+-0.3915*vdd/1.8}
+ 9.21875u {0.74995+-0.378*vdd/1.8} 9.375u {0.74995+-0.364*vdd/1.8} 10.15625u {0.74995+-0.2995*vdd/1.8} 10.9375u {0.74995+-0.235*vdd/1.8} 12.5u {0.74995+-0.107*vdd/1.8}
+ 15.625u 0.7228 23.4375u 0.7571 25u 0.75569 25.02u 0.8 121.8748u 0.8
+ 121.875u 0.8 127.3438u 0.74995 127.3453u {0.74995+0.5745*vdd/1.8} 127.3469u {0.74995+0.431*vdd/1.8} 127.3484u {0.74995+0.255*vdd/1.8}
+ 127.3516u {0.74995+-0.029*vdd/1.8} 127.3547u {0.74995+-0.126*vdd/1.8} 127.3594u {0.74995+-0.163*vdd/1.8} 127.3672u {0.74995+-0.1795*vdd/1.8} 127.375u {0.74995+-0.186*vdd/1.8}
+ 127.3906u {0.74995+-0.202*vdd/1.8} 127.4063u {0.74995+-0.217*vdd/1.8} 127.4375u {0.74995+-0.251*vdd/1.8} 127.4688u {0.74995+-0.2835*vdd/1.8} 127.5u {0.74995+-0.3155*vdd/1.8}
+ 127.5781u {0.74995+-0.373*vdd/1.8} 127.6562u {0.74995+-0.397*vdd/1.8} 127.8125u {0.74995+-0.3915*vdd/1.8} 127.9688u {0.74995+-0.378*vdd/1.8} 128.125u {0.74995+-0.364*vdd/1.8}
+ 128.9062u {0.74995+-0.2995*vdd/1.8} 129.6875u {0.74995+-0.235*vdd/1.8} 131.25u {0.74995+-0.107*vdd/1.8} 134.375u 0.7228 142.1875u 0.7571
+ 143.75u 0.75569 143.77u 0.8 159.375u 0.8 164.8438u 0.74995 164.8453u {0.74995+0.5745*vdd/1.8}
+ 164.8469u {0.74995+0.431*vdd/1.8} 164.8484u {0.74995+0.255*vdd/1.8} 164.8516u {0.74995+-0.029*vdd/1.8} 164.8547u {0.74995+-0.126*vdd/1.8} 164.8594u {0.74995+-0.163*vdd/1.8}
+ 164.8672u {0.74995+-0.1795*vdd/1.8} 164.875u {0.74995+-0.186*vdd/1.8} 164.8906u {0.74995+-0.202*vdd/1.8} 164.9062u {0.74995+-0.217*vdd/1.8} 164.9375u {0.74995+-0.251*vdd/1.8}
+ 164.9688u {0.74995+-0.2835*vdd/1.8} 165u {0.74995+-0.3155*vdd/1.8} 165.0781u {0.74995+-0.373*vdd/1.8} 165.1563u {0.74995+-0.397*vdd/1.8} 165.3125u {0.74995+-0.3915*vdd/1.8}
+ 165.4688u {0.74995+-0.378*vdd/1.8} 165.625u {0.74995+-0.364*vdd/1.8} 166.4062u {0.74995+-0.2995*vdd/1.8} 167.1875u {0.74995+-0.235*vdd/1.8} 168.75u {0.74995+-0.107*vdd/1.8}
+ 171.875u 0.7228 179.6875u 0.7571 181.25u 0.75569 181.27u 0.8 203.1248u 0.8
+ 203.125u 0.8 208.5938u 0.74995 208.5953u {0.74995+0.5745*vdd/1.8} 208.5969u {0.74995+0.431*vdd/1.8} 208.5984u {0.74995+0.255*vdd/1.8}
+ 208.6016u {0.74995+-0.029*vdd/1.8} 208.6047u {0.74995+-0.126*vdd/1.8} 208.6094u {0.74995+-0.163*vdd/1.8} 208.6172u {0.74995+-0.1795*vdd/1.8} 208.625u {0.74995+-0.186*vdd/1.8}
+ 208.6406u {0.74995+-0.202*vdd/1.8} 208.6562u {0.74995+-0.217*vdd/1.8} 208.6875u {0.74995+-0.251*vdd/1.8} 208.7188u {0.74995+-0.2835*vdd/1.8} 208.75u {0.74995+-0.3155*vdd/1.8}
+ 208.8281u {0.74995+-0.373*vdd/1.8} 208.9062u {0.74995+-0.397*vdd/1.8} 209.0625u {0.74995+-0.3915*vdd/1.8} 209.2188u {0.74995+-0.378*vdd/1.8} 209.375u {0.74995+-0.364*vdd/1.8}
+ 210.1562u {0.74995+-0.2995*vdd/1.8} 210.9375u {0.74995+-0.235*vdd/1.8} 212.5u {0.74995+-0.107*vdd/1.8} 215.625u 0.7228 223.4375u 0.7571
+ 225u 0.75569 225.02u 0.8 303.1248u 0.8 303.125u 0.8 308.5938u 0.74995
+ 308.5953u {0.74995+0.5745*vdd/1.8} 308.5969u {0.74995+0.431*vdd/1.8} 308.5984u {0.74995+0.255*vdd/1.8} 308.6016u {0.74995+-0.029*vdd/1.8} 308.6047u {0.74995+-0.126*vdd/1.8}
+ 308.6094u {0.74995+-0.163*vdd/1.8} 308.6172u {0.74995+-0.1795*vdd/1.8} 308.625u {0.74995+-0.186*vdd/1.8} 308.6406u {0.74995+-0.202*vdd/1.8} 308.6562u {0.74995+-0.217*vdd/1.8}
+ 308.6875u {0.74995+-0.251*vdd/1.8} 308.7188u {0.74995+-0.2835*vdd/1.8} 308.75u {0.74995+-0.3155*vdd/1.8} 308.8281u {0.74995+-0.373*vdd/1.8} 308.9062u {0.74995+-0.397*vdd/1.8}
+ 309.0625u {0.74995+-0.3915*vdd/1.8} 309.2188u {0.74995+-0.378*vdd/1.8} 309.375u {0.74995+-0.364*vdd/1.8} 310.1562u {0.74995+-0.2995*vdd/1.8} 310.9375u {0.74995+-0.235*vdd/1.8}
+ 312.5u {0.74995+-0.107*vdd/1.8} 315.625u 0.7228 323.4375u 0.7571 325u 0.75569 325.02u 0.8
+ 403.1248u 0.8 403.125u 0.8 408.5938u 0.74995 408.5953u {0.74995+0.5745*vdd/1.8} 408.5969u {0.74995+0.431*vdd/1.8}
+ 408.5984u {0.74995+0.255*vdd/1.8} 408.6016u {0.74995+-0.029*vdd/1.8} 408.6047u {0.74995+-0.126*vdd/1.8} 408.6094u {0.74995+-0.163*vdd/1.8} 408.6172u {0.74995+-0.1795*vdd/1.8}
+ 408.625u {0.74995+-0.186*vdd/1.8} 408.6406u {0.74995+-0.202*vdd/1.8} 408.6563u {0.74995+-0.217*vdd/1.8} 408.6875u {0.74995+-0.251*vdd/1.8} 408.7188u {0.74995+-0.2835*vdd/1.8}
+ 408.75u {0.74995+-0.3155*vdd/1.8} 408.8281u {0.74995+-0.373*vdd/1.8} 408.9062u {0.74995+-0.397*vdd/1.8} 409.0625u {0.74995+-0.3915*vdd/1.8} 409.2187u {0.74995+-0.378*vdd/1.8}
+ 409.375u {0.74995+-0.364*vdd/1.8} 410.1563u {0.74995+-0.2995*vdd/1.8} 410.9375u {0.74995+-0.235*vdd/1.8} 412.5u {0.74995+-0.107*vdd/1.8} 415.625u 0.71995
+ 423.4375u 0.7471 425u 0.74426 425.02u 0.8 503.1248u 0.8 503.125u 0.8
+ 508.5938u 0.74995 508.5953u {0.74995+0.5745*vdd/1.8} 508.5969u {0.74995+0.431*vdd/1.8} 508.5984u {0.74995+0.255*vdd/1.8} 508.6016u {0.74995+-0.029*vdd/1.8}
+ 508.6047u {0.74995+-0.126*vdd/1.8} 508.6094u {0.74995+-0.163*vdd/1.8} 508.6172u {0.74995+-0.1795*vdd/1.8} 508.625u {0.74995+-0.186*vdd/1.8} 508.6406u {0.74995+-0.202*vdd/1.8}
+ 508.6563u {0.74995+-0.217*vdd/1.8} 508.6875u {0.74995+-0.251*vdd/1.8} 508.7187u {0.74995+-0.2835*vdd/1.8} 508.75u {0.74995+-0.3155*vdd/1.8} 508.8281u {0.74995+-0.373*vdd/1.8}
+ 508.9062u {0.74995+-0.397*vdd/1.8} 509.0625u {0.74995+-0.3915*vdd/1.8} 509.2188u {0.74995+-0.378*vdd/1.8} 509.375u {0.74995+-0.364*vdd/1.8} 510.1562u {0.74995+-0.2995*vdd/1.8}
+ 510.9375u {0.74995+-0.235*vdd/1.8} 512.5u {0.74995+-0.107*vdd/1.8} 515.625u 0.7228 523.4375u 0.7771 525u 0.77569
+ 525.02u 0.8 603.1248u 0.8 603.125u 0.8 623.4375u 0.41 625u 0.38
+ 625.02u 0.8 703.1248u 0.8 703.125u 0.8 723.4375u 0.41 725u 0.38
+ 725.02u 0.8 803.1248u 0.8 803.125u 0.8 808.5938u 0.74995 808.5953u {0.74995+0.5745*vdd/1.8}
+ 808.5969u {0.74995+0.431*vdd/1.8} 808.5984u {0.74995+0.255*vdd/1.8} 808.6016u {0.74995+-0.029*vdd/1.8} 808.6047u {0.74995+-0.126*vdd/1.8} 808.6094u {0.74995+-0.163*vdd/1.8}
+ 808.6172u {0.74995+-0.1795*vdd/1.8} 808.625u {0.74995+-0.186*vdd/1.8} 808.6406u {0.74995+-0.202*vdd/1.8} 808.6562u {0.74995+-0.217*vdd/1.8} 808.6875u {0.74995+-0.251*vdd/1.8}
+ 808.7188u {0.74995+-0.2835*vdd/1.8} 808.75u {0.74995+-0.3155*vdd/1.8} 808.8281u {0.74995+-0.373*vdd/1.8} 808.9063u {0.74995+-0.397*vdd/1.8} 809.0625u {0.74995+-0.3915*vdd/1.8}
+ 809.2188u {0.74995+-0.378*vdd/1.8} 809.375u {0.74995+-0.364*vdd/1.8} 810.1562u {0.74995+-0.2995*vdd/1.8} 810.9375u {0.74995+-0.235*vdd/1.8} 812.5u {0.74995+-0.107*vdd/1.8}
+ 815.625u 0.7228 823.4375u 0.7571 825u 0.75569 825.02u 0.8)
RON OUTN_s OUTN 100
* Each control through 1 kohm, a kit buffer's output: with ideal sources on the gates the step
* control failed at some sample edges (timestep too small on the RSTH source's branch).
VSRV SRV_s 0 PWL(
+ 0 {vdd} 24.21875u {vdd} 24.22875u 0 117.9688u 0 117.9788u {vdd} 142.9688u {vdd} 142.9787u 0
+ 155.4688u 0 155.4787u {vdd} 180.4688u {vdd} 180.4788u 0 199.2188u 0 199.2288u {vdd} 224.2188u {vdd} 224.2287u 0
+ 299.2188u 0 299.2287u {vdd} 324.2188u {vdd} 324.2287u 0 399.2188u 0 399.2287u {vdd} 424.2188u {vdd} 424.2287u 0
+ 499.2188u 0 499.2287u {vdd} 524.2188u {vdd} 524.2287u 0 599.2188u 0 599.2287u {vdd} 624.2188u {vdd} 624.2287u 0
+ 699.2188u 0 699.2288u {vdd} 724.2188u {vdd} 724.2287u 0 799.2188u 0 799.2287u {vdd} 824.2188u {vdd} 824.2288u 0)
RSRV SRV_s SRV 1k
VS1 SMP1_s 0 PWL(
+ 0 0 6.25u 0 6.26u {vdd} 7.8125u {vdd} 7.8225u 0
+ 125u 0 125.01u {vdd} 126.5625u {vdd} 126.5725u 0 162.5u 0 162.51u {vdd} 164.0625u {vdd} 164.0725u 0
+ 206.25u 0 206.26u {vdd} 207.8125u {vdd} 207.8225u 0 306.25u 0 306.26u {vdd} 307.8125u {vdd} 307.8225u 0
+ 406.25u 0 406.26u {vdd} 407.8125u {vdd} 407.8225u 0 506.25u 0 506.26u {vdd} 507.8125u {vdd} 507.8225u 0
+ 606.25u 0 606.26u {vdd} 607.8125u {vdd} 607.8225u 0 706.25u 0 706.26u {vdd} 707.8125u {vdd} 707.8225u 0
+ 806.25u 0 806.26u {vdd} 807.8125u {vdd} 807.8225u 0)
RS1 SMP1_s SMP1 1k
VS2 SMP2_s 0 PWL(
+ 0 0 21.875u 0 21.885u {vdd} 23.4375u {vdd} 23.4475u 0
+ 140.625u 0 140.635u {vdd} 142.1875u {vdd} 142.1975u 0 178.125u 0 178.135u {vdd} 179.6875u {vdd} 179.6975u 0
+ 221.875u 0 221.885u {vdd} 223.4375u {vdd} 223.4475u 0 321.875u 0 321.885u {vdd} 323.4375u {vdd} 323.4475u 0
+ 421.875u 0 421.885u {vdd} 423.4375u {vdd} 423.4475u 0 521.875u 0 521.885u {vdd} 523.4375u {vdd} 523.4475u 0
+ 621.875u 0 621.885u {vdd} 623.4375u {vdd} 623.4475u 0 721.875u 0 721.885u {vdd} 723.4375u {vdd} 723.4475u 0
+ 821.875u 0 821.885u {vdd} 823.4375u {vdd} 823.4475u 0)
RS2 SMP2_s SMP2 1k
VUPD UPD_s 0 PWL(
+ 0 0 25u 0 25.01u {vdd} 26.5625u {vdd} 26.5725u 0
+ 143.75u 0 143.76u {vdd} 145.3125u {vdd} 145.3225u 0 181.25u 0 181.26u {vdd} 182.8125u {vdd} 182.8225u 0
+ 225u 0 225.01u {vdd} 226.5625u {vdd} 226.5725u 0 325u 0 325.01u {vdd} 326.5625u {vdd} 326.5725u 0
+ 425u 0 425.01u {vdd} 426.5625u {vdd} 426.5725u 0 525u 0 525.01u {vdd} 526.5625u {vdd} 526.5725u 0
+ 625u 0 625.01u {vdd} 626.5625u {vdd} 626.5725u 0 725u 0 725.01u {vdd} 726.5625u {vdd} 726.5725u 0
+ 825u 0 825.01u {vdd} 826.5625u {vdd} 826.5725u 0)
RUPD UPD_s UPD 1k
VUP UP_s 0 PWL(
+ 0 0 49.21875u 0 49.22875u {vdd} 71.09375u {vdd} 71.10375u 0
+ 249.2188u 0 249.2288u {vdd} 271.0938u {vdd} 271.1037u 0 349.2188u 0 349.2287u {vdd} 371.0938u {vdd} 371.1037u 0
+ 449.2188u 0 449.2287u {vdd} 471.0938u {vdd} 471.1037u 0 549.2188u 0 549.2287u {vdd} 571.0938u {vdd} 571.1037u 0
+ 649.2188u 0 649.2287u {vdd} 671.0938u {vdd} 671.1037u 0 749.2188u 0 749.2287u {vdd} 771.0938u {vdd} 771.1038u 0
+ 849.2188u 0 849.2287u {vdd} 871.0938u {vdd} 871.1037u 0)
RUP UP_s UP 1k
VDN DN_s 0 PWL(
+ 0 0 38.28125u 0 38.29125u {vdd} 49.21875u {vdd} 49.22875u 0
+ 71.09375u 0 71.10375u {vdd} 92.96875u {vdd} 92.97875u 0 238.2813u 0 238.2913u {vdd} 249.2188u {vdd} 249.2288u 0
+ 271.0938u 0 271.1037u {vdd} 292.9688u {vdd} 292.9787u 0 338.2813u 0 338.2913u {vdd} 349.2188u {vdd} 349.2287u 0
+ 371.0938u 0 371.1037u {vdd} 392.9688u {vdd} 392.9788u 0 438.2813u 0 438.2913u {vdd} 449.2188u {vdd} 449.2287u 0
+ 471.0938u 0 471.1037u {vdd} 492.9688u {vdd} 492.9787u 0 538.2812u 0 538.2912u {vdd} 549.2188u {vdd} 549.2287u 0
+ 571.0938u 0 571.1037u {vdd} 592.9688u {vdd} 592.9788u 0 638.2813u 0 638.2913u {vdd} 649.2188u {vdd} 649.2287u 0
+ 671.0938u 0 671.1037u {vdd} 692.9688u {vdd} 692.9787u 0 738.2812u 0 738.2912u {vdd} 749.2188u {vdd} 749.2287u 0
+ 771.0938u 0 771.1038u {vdd} 792.9688u {vdd} 792.9787u 0 838.2812u 0 838.2912u {vdd} 849.2188u {vdd} 849.2287u 0
+ 871.0938u 0 871.1037u {vdd} 892.9688u {vdd} 892.9787u 0)
RDN DN_s DN 1k
VRH RSTH_s 0 PWL(0 {vdd} {T} {vdd} {T+10n} 0)
RRH RSTH_s RSTH 1k
.control
set num_threads=1
save i(vip) i(vin) i(vddr) v(xrg.vh) v(xrg.vm) v(xrg.x) v(xrg.vr) v(VCM) v(VBN) v(OUTP) v(OUTN)
tran 10n 826.5625u 0 20n
let vxh = v(xrg.x) - v(xrg.vh)
let vhm = v(xrg.vh) - v(xrg.vm)
* a failed meas keeps its old value: start each from a flag and check it
foreach m ip0 in0 ip1 in1 ip2 in2 ip3 in3 ip4 in4 ip5 in5 ip6 in6 ip7 in7 ip8 in8 ipd ind ipu inu idd vh1d vh1c vmj vma vmb vhb qa0 qb0 qa1 qb1 qa2 qb2 qa3 qb3 qa4 qb4 qa5 qb5 qa6 qb6 vcm0 vcmhi vcmlo vbn0 vbnhi vbnlo vopk
  let $m = 1e30
end
* servo current in each frame's window, clocks 6 to 15
meas tran ip0 avg i(vip) from=9.375u to=23.4375u
meas tran in0 avg i(vin) from=9.375u to=23.4375u
meas tran ip1 avg i(vip) from=109.375u to=123.4375u
meas tran in1 avg i(vin) from=109.375u to=123.4375u
meas tran ip2 avg i(vip) from=209.375u to=223.4375u
meas tran in2 avg i(vin) from=209.375u to=223.4375u
meas tran ip3 avg i(vip) from=309.375u to=323.4375u
meas tran in3 avg i(vin) from=309.375u to=323.4375u
meas tran ip4 avg i(vip) from=409.375u to=423.4375u
meas tran in4 avg i(vin) from=409.375u to=423.4375u
meas tran ip5 avg i(vip) from=509.375u to=523.4375u
meas tran in5 avg i(vin) from=509.375u to=523.4375u
meas tran ip6 avg i(vip) from=609.375u to=623.4375u
meas tran in6 avg i(vin) from=609.375u to=623.4375u
meas tran ip7 avg i(vip) from=709.375u to=723.4375u
meas tran in7 avg i(vin) from=709.375u to=723.4375u
meas tran ip8 avg i(vip) from=809.375u to=823.4375u
meas tran in8 avg i(vin) from=809.375u to=823.4375u
* frame 3 ramp: DN in [46,59], UP in [32,45]
meas tran ipd avg i(vip) from=371.875u to=392.1875u
meas tran ind avg i(vin) from=371.875u to=392.1875u
meas tran ipu avg i(vip) from=350u to=370.3125u
meas tran inu avg i(vin) from=350u to=370.3125u
* supply of rampgen over frame 3
meas tran idd avg i(vddr) from=300u to=400u
* vh drift in frame 3, clocks 30 to 61
meas tran vh1d avg v(xrg.vh) from=346.875u to=348.4375u
meas tran vh1c avg v(xrg.vh) from=395.3125u to=396.875u
* vm against vh: as the join opens, after, and 52 clocks of hold
meas tran vmj avg vhm from=337.8125u to=338.2031u
meas tran vma avg v(xrg.vm) from=340.625u to=342.1875u
meas tran vmb avg v(xrg.vm) from=422.6562u to=424.2188u
meas tran vhb avg v(xrg.vh) from=340.625u to=342.1875u
* x - vh before and after each zero update
meas tran qa0 avg vxh from=18.75u to=21.09375u
meas tran qb0 avg vxh from=35.15625u to=37.5u
meas tran qa1 avg vxh from=137.5u to=139.8438u
meas tran qb1 avg vxh from=153.125u to=155.4688u
meas tran qa2 avg vxh from=175u to=177.3438u
meas tran qb2 avg vxh from=190.625u to=192.9688u
meas tran qa3 avg vxh from=218.75u to=221.0938u
meas tran qb3 avg vxh from=235.1562u to=237.5u
meas tran qa4 avg vxh from=318.75u to=321.0938u
meas tran qb4 avg vxh from=335.1562u to=337.5u
meas tran qa5 avg vxh from=518.75u to=521.0938u
meas tran qb5 avg vxh from=535.1562u to=537.5u
meas tran qa6 avg vxh from=418.75u to=421.0938u
meas tran qb6 avg vxh from=435.1562u to=437.5u
* VCM and VBN disturbance over the run
meas tran vcm0 avg v(VCM) from=0.78125u to=1.40625u
meas tran vcmhi max v(VCM) from=3.125u to=825u
meas tran vcmlo min v(VCM) from=3.125u to=825u
meas tran vbn0 avg v(VBN) from=0.78125u to=1.40625u
meas tran vbnhi max v(VBN) from=3.125u to=825u
meas tran vbnlo min v(VBN) from=3.125u to=825u
* OUTP peak at the first plate edge
meas tran vopk max v(OUTP) from=7.8125u to=9.375u
let tfin = vecmax(time)
if tfin < 0.00082648
  echo "ERROR: transient stopped at $&tfin"
  quit 1
end
let bad = 0
foreach m ip0 in0 ip1 in1 ip2 in2 ip3 in3 ip4 in4 ip5 in5 ip6 in6 ip7 in7 ip8 in8 ipd ind ipu inu idd vh1d vh1c vmj vma vmb vhb qa0 qb0 qa1 qb1 qa2 qb2 qa3 qb3 qa4 qb4 qa5 qb5 qa6 qb6 vcm0 vcmhi vcmlo vbn0 vbnhi vbnlo vopk
  if $m > 1e29
    echo "ERROR: $m not found"
    let bad = bad + 1
  end
end
if bad > 0
  echo "ERROR: $&bad measurements not found"
  quit 1
end
* currents in nA: source side into INP, sink side out of INN, averaged over clocks 6 to 15
let is0 = (in0 - ip0) / 2 * 1e9
let isr = (in3 - ip3) / 2 * 1e9
let isz = (in4 - ip4) / 2 * 1e9
let isg = (in5 - ip5) / 2 * 1e9
let isf = (in8 - ip8) / 2 * 1e9
let iru = (inu - ipu) / 2 * 1e9
let ird = (ipd - ind) / 2 * 1e9
let ratio = isz / (iru + ird)
let ratioerr = (ratio - 1) * 100
let icms = -(ip4 + in4) * 1e9
let icmr = -(ipu + inu) * 1e9
* update charge: the hold capacitor's own value at this corner times the change of x - vh, in fC
let ch = @c.xrg.xch.c1[capacitance]
let chpf = ch * 1e12
let qworst = 0
let qsigned = 0
let q0 = (qb0 - qa0) * ch * 1e15
let q1 = (qb1 - qa1) * ch * 1e15
let q2 = (qb2 - qa2) * ch * 1e15
let q3 = (qb3 - qa3) * ch * 1e15
let q4 = (qb4 - qa4) * ch * 1e15
let q5 = (qb5 - qa5) * ch * 1e15
let q6 = (qb6 - qa6) * ch * 1e15
let qabs = abs(q0)
if qabs > qworst
  let qworst = qabs
  let qsigned = q0
end
let qabs = abs(q1)
if qabs > qworst
  let qworst = qabs
  let qsigned = q1
end
let qabs = abs(q2)
if qabs > qworst
  let qworst = qabs
  let qsigned = q2
end
let qabs = abs(q3)
if qabs > qworst
  let qworst = qabs
  let qsigned = q3
end
let qabs = abs(q4)
if qabs > qworst
  let qworst = qabs
  let qsigned = q4
end
let qabs = abs(q5)
if qabs > qworst
  let qworst = qabs
  let qsigned = q5
end
* update gain: vh per volt of Vod(15) - Vod(5), the +20 mV update less the zero one before it
let dvhv = -(q6 - q4) * 1e-15 / ch / 0.02
* g: fraction of an I_S error removed per update, 2.604 mV of Vod per nA of I_S, with the step
* of the zero update before it taken off
let g = -((isg - isz) - (isz - isr)) * 2.604 / 20
* zero update as Vod(15) - Vod(5) and as servo current
let voff = q4 * 1e-15 / ch / dvhv * 1e3
let ioff = voff / 2.604
let drift = (vh1c - vh1d) * 1e6 / (31 * 1.5625)
let joinres = vmj * 1e3
let vmoff = (vma - vhb) * 1e3
let vmdrift = (vmb - vma) * 1e6
let idd = -idd * 1e9
let dvcm = 1e3 * vecmax(abs(vcmhi - vcm0) + abs(vcmlo - vcm0))
let dvbn = 1e3 * vecmax(abs(vbnhi - vbn0) + abs(vbnlo - vbn0))
* worst update charge as a servo current error: over the charge of one nA (2.604 mV of Vod)
let qpct = qsigned / (ch * 1e15 * abs(dvhv) * 2.604e-3 * isz) * 100
echo "i_preset_na = $&is0"
echo "i_servo_na = $&isz"
echo "i_ramp_up_na = $&iru"
echo "i_ramp_dn_na = $&ird"
echo "servo_ramp_ratio = $&ratio"
echo "servo_ramp_ratio_err_pct = $&ratioerr"
echo "i_cm_servo_na = $&icms"
echo "i_cm_ramp_na = $&icmr"
echo "dvh_per_vod = $&dvhv"
echo "update_gain = $&g"
echo "update_offset_vod_mv = $&voff"
echo "update_offset_is_na = $&ioff"
echo "c_hold_pf = $&chpf"
echo "update_charge_w0_fc = $&q0"
echo "update_charge_w1_fc = $&q1"
echo "update_charge_w2_fc = $&q2"
echo "update_charge_w3_fc = $&q3"
echo "update_charge_w4_fc = $&q4"
echo "update_charge_w5_fc = $&q5"
echo "update_charge_fc = $&qsigned"
echo "update_charge_abs_fc = $&qworst"
echo "update_charge_is_pct = $&qpct"
echo "outp_peak_v = $&vopk"
echo "vh_drift_v_per_s = $&drift"
echo "join_residue_mv = $&joinres"
echo "vm_minus_vh_held_mv = $&vmoff"
echo "vm_hold_drift_uv = $&vmdrift"
echo "i_floor_na = $&isf"
echo "i_supply_na = $&idd"
echo "vcm_move_mv = $&dvcm"
echo "vbn_move_mv = $&dvbn"
.endc
.end
