* Bench supply, clock and bias with real source impedances
* The clock starts after the supply ramp, so no input sits above VDD.
* Each 2 ns clock edge carries a breakpoint every 200 ps. With bare PULSE edges ngspice steps across a whole
* ramp and the kit's flip-flops race through at transistor level (frames of 84 and 71 clocks were seen).
.param tclk=1.5625u tstart=15u
.subckt harness VDD CLK IBIAS
VSUP sup 0 PWL(0 0 10u {vdd})
RSUP sup VDD 0.5
VCLK ck 0 PWL(0 0 0.2n {0.1*vdd} 0.4n {0.2*vdd} 0.6n {0.3*vdd} 0.8n {0.4*vdd} 1n {0.5*vdd}
+ 1.2n {0.6*vdd} 1.4n {0.7*vdd} 1.6n {0.8*vdd} 1.8n {0.9*vdd} 2n {vdd}
+ {tclk/2} {vdd} {tclk/2+0.2n} {0.9*vdd} {tclk/2+0.4n} {0.8*vdd} {tclk/2+0.6n} {0.7*vdd} {tclk/2+0.8n} {0.6*vdd}
+ {tclk/2+1n} {0.5*vdd} {tclk/2+1.2n} {0.4*vdd} {tclk/2+1.4n} {0.3*vdd} {tclk/2+1.6n} {0.2*vdd}
+ {tclk/2+1.8n} {0.1*vdd} {tclk/2+2n} 0 {tclk} 0) r=0 td={tstart}
RCLK ck CLK 1k
IBIAS sup IBIAS 100n
RBIAS IBIAS 0 1G
CBIAS IBIAS 0 5p
.ends harness
