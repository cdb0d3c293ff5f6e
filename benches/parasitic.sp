* ingcap +FS reading settled at 0 pF and at 10 pF of parasitic on both sense nodes
.include top/ingcap.spice
.include benches/include/sequencer_cosim.spice
.include benches/include/harness.spice
.include benches/include/refine.spice
.include benches/include/sensor.spice

* Frames 1 to 4 convert with 0 pF on SNS1 and SNS2, frames 5 to 8 with cpar1 and cpar2 pF. The step falls
* at clock 62 of frame 4, while the sense nodes float. The servo carries its part of a shift only over the
* frames after a step, so the fourth frame at each setting (4 and 8) is the reading. The run ends at clock
* 60.5 of frame 8, after its PW fall (clock 57 at +FS, and 60 at the latest, where PW is clipped). The
* judged figures assume ratio = 0.25; at another ratio only the widths mean anything.
.param cpar1=10 cpar2=10 ratio=0.25
.param tstep={tf0+4*tframe+62*tclk}
.csparam tstop={tf0+8*tframe+60.5*tclk}

XH VDD IBIAS supply
XC VDD CLK clock_late
XDUT VDD 0 CLK IBIAS RSTN TEST CODE1 CODE0 PLATE SNS1 SNS2 PW SYNC ingcap
* Breakpoints every 10 ns while the comparator turns over, so PW edges leave the step grid
XREF xdut.xcmp.o xdut.xcmp.ob xdut.UP xdut.DN refine
XS PLATE SNS1 SNS2 RATIO CPAR1 CPAR2 xdut.VCM sensor
VRSTN rst 0 PWL(0 0 {trstn} 0 {trstn+10n} {vdd})
RRSTN rst RSTN 1k
RTEST TEST 0 10k
RCODE1 CODE1 0 10k
RCODE0 CODE0 0 10k
VRATIO RATIO 0 {ratio}
VCPAR1 CPAR1 0 PWL(0 0 {tstep} 0 {tstep+10n} {cpar1})
VCPAR2 CPAR2 0 PWL(0 0 {tstep} 0 {tstep+10n} {cpar2})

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
wrdata parasitic.txt v(PW) v(SYNC) v(VDD) v(xdut.xseq.UNKNOWN) v(PLATE)
+ @m.xdut.xramp.xws1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xramp.xws3.msky130_fd_pr__nfet_01v8[id]
.endc
.end
