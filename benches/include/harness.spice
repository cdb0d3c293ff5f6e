* Bench supply, clock and bias with real source impedances
* The clock starts after the supply ramp, so no input sits above VDD.
* The 2 ns clock edge is ten series PULSE sources of 200 ps each: PULSE corners are breakpoints in every
* period, so ngspice never steps across an edge. A bare 2 ns edge, or a repeated PWL (whose breakpoints
* ngspice drops in some periods), let the kit's flip-flops race through at transistor level.
.param tclk=1.5625u tstart=15u
.subckt harness VDD CLK IBIAS
VSUP sup 0 PWL(0 0 10u {vdd})
RSUP sup VDD 0.5
VCLK0 ck ck0 PULSE(0 {vdd/10} {tstart+0.0n} 0.2n 0.2n {tclk/2-0.2n} {tclk})
VCLK1 ck0 ck1 PULSE(0 {vdd/10} {tstart+0.2n} 0.2n 0.2n {tclk/2-0.2n} {tclk})
VCLK2 ck1 ck2 PULSE(0 {vdd/10} {tstart+0.4n} 0.2n 0.2n {tclk/2-0.2n} {tclk})
VCLK3 ck2 ck3 PULSE(0 {vdd/10} {tstart+0.6n} 0.2n 0.2n {tclk/2-0.2n} {tclk})
VCLK4 ck3 ck4 PULSE(0 {vdd/10} {tstart+0.8n} 0.2n 0.2n {tclk/2-0.2n} {tclk})
VCLK5 ck4 ck5 PULSE(0 {vdd/10} {tstart+1.0n} 0.2n 0.2n {tclk/2-0.2n} {tclk})
VCLK6 ck5 ck6 PULSE(0 {vdd/10} {tstart+1.2n} 0.2n 0.2n {tclk/2-0.2n} {tclk})
VCLK7 ck6 ck7 PULSE(0 {vdd/10} {tstart+1.4n} 0.2n 0.2n {tclk/2-0.2n} {tclk})
VCLK8 ck7 ck8 PULSE(0 {vdd/10} {tstart+1.6n} 0.2n 0.2n {tclk/2-0.2n} {tclk})
VCLK9 ck8 0 PULSE(0 {vdd/10} {tstart+1.8n} 0.2n 0.2n {tclk/2-0.2n} {tclk})
RCLK ck CLK 1k
IBIAS sup IBIAS 100n
RBIAS IBIAS 0 1G
CBIAS IBIAS 0 5p
.ends harness
