* ingcap supply power, test off, and the two views of the sequencer at -FS and +FS
.include top/ingcap.spice
.include build/seq/ingcap_gates.spice
.include benches/include/sequencer_cosim.spice
.include benches/include/harness.spice
.include benches/include/sensor.spice

* Each view has its own supply, clock and sensor. Frame 1 converts -FS and carries the power figure,
* because no supply current depends on r; frame 2 converts +FS, and the run ends at clock 60.5, after
* its PW fall.
.param tstep={tf0+62*tclk}
.csparam tstop={tf0+2*tframe+60.5*tclk}
* The largest time step stays at or below the co-simulated outputs' 100 ns delay.
.param step_max=100n
.csparam tmax={step_max}

VRATIO RATIO 0 PWL(0 -0.25 {tstep+tframe} -0.25 {tstep+tframe+10n} 0.25)
VCPAR CPAR 0 5
VRSTN rst 0 PWL(0 0 {trstn} 0 {trstn+10n} {vdd})

* SEQUENCER AT GATE LEVEL
XHG VDDG IBIASG supply
XCG VDDG CLKG clock_staggered
XG VDDG 0 CLKG IBIASG RSTNG TESTG CODE1G CODE0G PLATEG SNS1G SNS2G PWG SYNCG ingcap_gates
XSG PLATEG SNS1G SNS2G RATIO CPAR sensor
RRSTNG rst RSTNG 1k
RTESTG TESTG 0 10k
RCODE1G CODE1G 0 10k
RCODE0G CODE0G 0 10k

* SEQUENCER CO-SIMULATED
XHC VDDC IBIASC supply
XCC VDDC CLKC clock_staggered
XC VDDC 0 CLKC IBIASC RSTNC TESTC CODE1C CODE0C PLATEC SNS1C SNS2C PWC SYNCC ingcap
XSC PLATEC SNS1C SNS2C RATIO CPAR sensor
RRSTNC rst RSTNC 1k
RTESTC TESTC 0 10k
RCODE1C CODE1C 0 10k
RCODE0C CODE0C 0 10k

.control
set num_threads=1
save v(PWG) v(SYNCG) v(VDDG) v(PWC) v(SYNCC) v(VDDC) v(xc.xseq.UNKNOWN) i(v.xhg.vsup)
tran 100n $&tstop 0 $&tmax
let sync_mid = v(SYNCG) - v(VDDG)/2
let supply_power = -v(VDDG)*i(v.xhg.vsup)
let tbegin = -1
let tend = -1
meas tran tbegin when sync_mid=0 rise=2
meas tran tend when sync_mid=0 rise=3
if tbegin < 0 or tend < 0
  echo "power: no whole frame 1 in the gate-level run"
  quit 1
end
meas tran pavg avg supply_power from=$&tbegin to=$&tend
let power_uw = pavg*1e6
let frame_us = (tend-tbegin)*1e6
echo "power_uw = $&power_uw"
echo "frame_us = $&frame_us"
wrdata power_gates.txt v(PWG) v(SYNCG)
wrdata power_cosim.txt v(PWC) v(SYNCC) v(VDDC) v(xc.xseq.UNKNOWN)
.endc
.end
