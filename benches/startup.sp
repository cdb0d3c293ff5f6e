* ingcap start-up from a supply ramp at +FS, then a reset in phase B
.include top/ingcap.spice
.include benches/include/sequencer_cosim.spice
.include benches/include/harness.spice
.include benches/include/refine.spice
.include benches/include/sensor.spice

* The second reset falls at clock 38 of frame 3 (phase B) and lasts three clocks. Its release is
* synchronised, so the settling frame starts at clock 44 and frame 0 of the second segment one frame
* later. The run ends at the PW fall of its frame 3 (clock 57 at +FS, and 60 at the latest, where PW
* is clipped).
.param treset={tf0+3*tframe+38*tclk+0.3*tclk}
.csparam tstop={tf0+3*tframe+44*tclk+4*tframe+60.5*tclk}

XH VDD IBIAS supply
XC VDD CLK clock
XDUT VDD 0 CLK IBIAS RSTN TEST CODE1 CODE0 PLATE SNS1 SNS2 PW SYNC ingcap
* Breakpoints every 10 ns while the comparator turns over, so PW edges leave the step grid
XREF xdut.xcmp.o xdut.xcmp.ob xdut.UP xdut.DN refine
XS PLATE SNS1 SNS2 RATIO CPAR CPAR xdut.VCM sensor
VRSTN rst 0 PWL(0 0 {trstn} 0 {trstn+10n} {vdd} {treset} {vdd} {treset+10n} 0 {treset+3*tclk} 0 {treset+3*tclk+10n} {vdd})
RRSTN rst RSTN 1k
RTEST TEST 0 10k
RCODE1 CODE1 0 10k
RCODE0 CODE0 0 10k
VRATIO RATIO 0 0.25
VCPAR CPAR 0 5

* Set trtol to 14, where XSPICE devices would lower it to 1, and take the step control down to fF nodes,
* so that the comparator's latch is followed (doc/design_notes.md). A width strays up to 0.03 clocks from a
* reference run at 14 and 0.01 at 7, which costs a quarter more CPU; this row's limit leaves room for 14.
.options chgtol=1e-15
.control
set num_threads=1
set xtrtol=14
save v(PW) v(SYNC) v(VDD) v(xdut.xseq.UNKNOWN)
tran 100n $&tstop
wrdata startup.txt v(PW) v(SYNC) v(VDD) v(xdut.xseq.UNKNOWN)
.endc
.end
