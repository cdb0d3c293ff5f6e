* ingcap linearity at +FS, 0 and -FS with 10 pF parasitic
.include top/ingcap.spice
.include benches/include/sequencer_cosim.spice
.include benches/include/harness.spice
.include benches/include/refine.spice
.include benches/include/sensor.spice

* The input steps at clock 62 of the frame before, while the sense nodes float. Frame 3 converts
* -FS, so the run ends at clock 50, after its PW fall at 47.
.param tstep={tf0+62*tclk}
.csparam tstop={tf0+3*tframe+50*tclk}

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
VCPAR CPAR 0 10
VRATIO RATIO 0 PWL(0 0.25 {tstep+tframe} 0.25 {tstep+tframe+10n} 0
+ {tstep+2*tframe} 0 {tstep+2*tframe+10n} -0.25)

* Set trtol to 7, where XSPICE devices would lower it to 1; at 14 a width strayed up to 0.03 clocks from a
* reference run. Take the step control down to fF nodes, so that the comparator's latch is followed
* (doc/design_notes.md).
.options chgtol=1e-15
.control
set num_threads=1
set xtrtol=7
save v(PW) v(SYNC) v(VDD) v(xdut.xseq.UNKNOWN)
tran 100n $&tstop
wrdata linearity.txt v(PW) v(SYNC) v(VDD) v(xdut.xseq.UNKNOWN)
.endc
.end
