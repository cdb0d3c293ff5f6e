* Rig of the power bench, shared by its gate-level and co-simulated decks
* Frame 1 converts -FS and carries the power figure, because no supply current depends on r; frame 2
* converts +FS, and the run ends at clock 60.5, after its PW fall.
.param tstep={tf0+62*tclk}
.csparam tstop={tf0+2*tframe+60.5*tclk}
* The largest time step stays at or below the co-simulated outputs' 100 ns delay.
.param step_max=100n
.csparam tmax={step_max}
* Keep reltol at 1e-3, though the comparator's crossings come up to 36 ns early there: at 1e-4 the
* gate-level deck ran past CI's time (doc/design_notes.md).

VRATIO RATIO 0 PWL(0 -0.25 {tstep+tframe} -0.25 {tstep+tframe+10n} 0.25)
VCPAR CPAR 0 5
VRSTN rst 0 PWL(0 0 {trstn} 0 {trstn+10n} {vdd})

* Both decks take the same staggered clock, so the views differ in the sequencer alone.
XH VDD IBIAS supply
XC VDD CLK clock_staggered
XDUT VDD 0 CLK IBIAS RSTN TEST CODE1 CODE0 PLATE SNS1 SNS2 PW SYNC ingcap
XS PLATE SNS1 SNS2 RATIO CPAR sensor
RRSTN rst RSTN 1k
RTEST TEST 0 10k
RCODE1 CODE1 0 10k
RCODE0 CODE0 0 10k
