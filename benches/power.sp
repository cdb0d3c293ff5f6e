* ingcap supply power over a converting frame at r = 0, test off, sequencer co-simulated
.include top/ingcap.spice
.include benches/include/sequencer_cosim.spice
.include benches/include/harness.spice
.include benches/include/sensor.spice

* The settling and calibration frames, then one converting frame (frame 1); the run stops a third of a
* clock after the next frame start, past the co-simulated SYNC rise.
.csparam tstop={tf0+2*tframe+0.3*tclk}
* The largest time step stays at or below the co-simulated outputs' 100 ns delay.
.param step_max=100n
.csparam tmax={step_max}

XH VDD IBIAS supply
XC VDD CLK clock_late
XDUT VDD 0 CLK IBIAS RSTN TEST CODE1 CODE0 PLATE SNS1 SNS2 PW SYNC ingcap
XS PLATE SNS1 SNS2 RATIO CPAR CPAR xdut.VCM sensor
VRSTN rst 0 PWL(0 0 {trstn} 0 {trstn+10n} {vdd})
RRSTN rst RSTN 1k
RTEST TEST 0 10k
RCODE1 CODE1 0 10k
RCODE0 CODE0 0 10k
VRATIO RATIO 0 0
VCPAR CPAR 0 5

* Set trtol to 14, where XSPICE devices would lower it to 1, and take the step control down to fF nodes,
* so that the comparator's latch is followed (doc/design_notes.md).
.options chgtol=1e-15
.control
set num_threads=1
set xtrtol=14
save v(PW) v(SYNC) v(VDD) v(xdut.xseq.UNKNOWN) i(v.xh.vsup)
tran 100n $&tstop 0 $&tmax
wrdata power.txt v(PW) v(SYNC) v(VDD) v(xdut.xseq.UNKNOWN) i(v.xh.vsup)
.endc
.end
