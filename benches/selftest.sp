* ingcap self-test codes with no sensor, TEST raised after a frame with TEST low
.include top/ingcap.spice
.include benches/include/sequencer_cosim.spice
.include benches/include/harness.spice
.include benches/include/refine.spice

* TEST and CODE change at clock 60, two clocks ahead of their synchroniser, and are sampled at the next
* frame start. Frame 0 calibrates with TEST low and nothing attached. The TEST edge brings a settling
* frame without SYNC, so frame 1, the calibration frame, starts two frames after frame 0, and frames 2
* to 5 give codes 11, 10, 01 and 00. Code 00 is -FS, so the run ends at clock 50, after its PW fall at 47.
.param tstep={tf0+60*tclk}
.csparam tstop={tf0+6*tframe+50*tclk}

XH VDD IBIAS supply
XC VDD CLK clock_late
XDUT VDD 0 CLK IBIAS RSTN TEST CODE1 CODE0 PLATE SNS1 SNS2 PW SYNC ingcap
* Breakpoints every 10 ns while the comparator turns over, so PW edges leave the step grid
XREF xdut.xcmp.o xdut.xcmp.ob xdut.UP xdut.DN refine
VRSTN rst 0 PWL(0 0 {trstn} 0 {trstn+10n} {vdd})
RRSTN rst RSTN 1k
VTEST tst 0 PWL(0 0 {tstep} 0 {tstep+10n} {vdd})
RTEST tst TEST 10k
VCODE1 cd1 0 PWL(0 {vdd} {tstep+4*tframe} {vdd} {tstep+4*tframe+10n} 0)
RCODE1 cd1 CODE1 10k
VCODE0 cd0 0 PWL(0 {vdd} {tstep+3*tframe} {vdd} {tstep+3*tframe+10n} 0
+ {tstep+4*tframe} 0 {tstep+4*tframe+10n} {vdd} {tstep+5*tframe} {vdd} {tstep+5*tframe+10n} 0)
RCODE0 cd0 CODE0 10k
CPADP PLATE 0 1p
CPAD1 SNS1 0 1p
CPAD2 SNS2 0 1p

* Set trtol to 14, where XSPICE devices would lower it to 1, and take the step control down to fF nodes,
* so that the comparator's latch is followed (doc/design_notes.md). A width strays up to 0.03 clocks from a
* reference run at 14 and 0.01 at 7, which costs a quarter more CPU; this row's limit leaves room for 14.
.options chgtol=1e-15
.control
set num_threads=1
set xtrtol=14
save v(PW) v(SYNC) v(VDD) v(xdut.xseq.UNKNOWN)
tran 100n $&tstop
wrdata selftest.txt v(PW) v(SYNC) v(VDD) v(xdut.xseq.UNKNOWN)
.endc
.end
