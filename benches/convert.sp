* ingcap conversion of five inputs and one over-range frame
.include top/ingcap.spice
.include benches/include/sequencer_cosim.spice
.include benches/include/harness.spice
.include benches/include/refine.spice
.include benches/include/sensor.spice

* Frame k starts at tf0 + k frames; the input steps at clock 62 of the frame before, while the
* sense nodes float with the plate still. Frame 7 converts r = -0.4, below the range where the
* comparator rises in B, so its one clock of PW ends at clock 46.5 and the run at clock 48.
.param tstep={tf0+62*tclk}
.csparam tstop={tf0+7*tframe+48*tclk}

XH VDD IBIAS supply
XC VDD CLK clock_late
XDUT VDD 0 CLK IBIAS RSTN TEST CODE1 CODE0 PLATE SNS1 SNS2 PW SYNC ingcap
* Breakpoints every 10 ns while the comparator turns over, so PW edges leave the step grid
XREF xdut.xcmp.o xdut.xcmp.ob xdut.UP xdut.DN refine
XS PLATE SNS1 SNS2 RATIO CPAR CPAR xdut.VCM sensor
VRSTN rst 0 PWL(0 0 {trstn} 0 {trstn+10n} {vdd})
RRSTN rst RSTN 1k
RTEST TEST 0 10k
RCODE1 CODE1 0 10k
RCODE0 CODE0 0 10k
VCPAR CPAR 0 5
VRATIO RATIO 0 PWL(0 -0.125 {tstep+tframe} -0.125 {tstep+tframe+10n} 0
+ {tstep+2*tframe} 0 {tstep+2*tframe+10n} 0.125
+ {tstep+3*tframe} 0.125 {tstep+3*tframe+10n} 0.25
+ {tstep+4*tframe} 0.25 {tstep+4*tframe+10n} 0.32
+ {tstep+5*tframe} 0.32 {tstep+5*tframe+10n} -0.25
+ {tstep+6*tframe} -0.25 {tstep+6*tframe+10n} -0.4)

* Set trtol to 7, where XSPICE devices would lower it to 1; at 14 a width strayed up to 0.03 clocks from a
* reference run. Take the step control down to fF nodes, so that the comparator's latch is followed
* (doc/design_notes.md).
.options chgtol=1e-15
.control
set num_threads=1
set xtrtol=7
save v(PW) v(SYNC) v(VDD) v(xdut.xseq.UNKNOWN) v(PLATE)
+ @m.xdut.xramp.xws1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xramp.xws3.msky130_fd_pr__nfet_01v8[id]
tran 100n $&tstop
wrdata convert.txt v(PW) v(SYNC) v(VDD) v(xdut.xseq.UNKNOWN) v(PLATE)
+ @m.xdut.xramp.xws1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xramp.xws3.msky130_fd_pr__nfet_01v8[id]
.endc
.end
