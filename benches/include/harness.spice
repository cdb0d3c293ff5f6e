* Bench supply, clock and bias with real source impedances
* The clock runs from time zero through a kit buffer on VDD, so it follows the supply ramp and the
* sequencer's asynchronous reset acts while the supply comes up. Rising edges fall on 15 us + k tclk.
.param tclk=1.5625u tclk0={15u-9*tclk}
* RSTN rises a power-on time after the supply ramp, when the biases have settled. The release is
* synchronised, so the settling frame starts on the third clock edge after it, and frame 0, the
* calibration frame with the first SYNC, one frame later (tf0).
.param tframe={64*tclk} trstn={20u+32*tclk} tf0={24.375u+32*tclk+tframe}

.subckt supply VDD IBIAS
VSUP sup 0 PWL(0 0 10u {vdd})
RSUP sup VDD 0.5
IBIAS sup IBIAS 100n
RBIAS IBIAS 0 1G
CBIAS IBIAS 0 5p
.ends supply

.subckt clock VDD CLK
VCLK ck 0 PULSE(0 {vdd} {tclk0} 2n 2n {tclk/2-2n} {tclk})
RCLK ck ckb 1k
XCKB ckb 0 0 VDD VDD CLK sky130_fd_sc_hd__clkbuf_2
.ends clock

* Benches that judge a conversion start the clock eight clocks before RSTN rises: while RSTN is low the
* sequencer's outputs do not move with the clock, and each clock edge costs about 24 time points. The
* synchronisers without reset are filled by then; the startup bench keeps the clock from time zero.
.param tclk_on={tclk0+36*tclk}
.subckt clock_late VDD CLK
VCLK ck 0 PULSE(0 {vdd} {tclk_on} 2n 2n {tclk/2-2n} {tclk})
RCLK ck ckb 1k
XCKB ckb 0 0 VDD VDD CLK sky130_fd_sc_hd__clkbuf_2
.ends clock_late

* The transistor-level sequencer needs its clock edge in ten PULSE segments of 200 ps: PULSE corners
* are breakpoints in every period, so ngspice never steps across an edge. A bare 2 ns edge, or a
* repeated PWL (whose breakpoints ngspice drops in some periods), let the kit's flip-flops race through.
.subckt clock_staggered VDD CLK
VCLK0 ck ck0 PULSE(0 {vdd/10} {tclk0+0.0n} 0.2n 0.2n {tclk/2-0.2n} {tclk})
VCLK1 ck0 ck1 PULSE(0 {vdd/10} {tclk0+0.2n} 0.2n 0.2n {tclk/2-0.2n} {tclk})
VCLK2 ck1 ck2 PULSE(0 {vdd/10} {tclk0+0.4n} 0.2n 0.2n {tclk/2-0.2n} {tclk})
VCLK3 ck2 ck3 PULSE(0 {vdd/10} {tclk0+0.6n} 0.2n 0.2n {tclk/2-0.2n} {tclk})
VCLK4 ck3 ck4 PULSE(0 {vdd/10} {tclk0+0.8n} 0.2n 0.2n {tclk/2-0.2n} {tclk})
VCLK5 ck4 ck5 PULSE(0 {vdd/10} {tclk0+1.0n} 0.2n 0.2n {tclk/2-0.2n} {tclk})
VCLK6 ck5 ck6 PULSE(0 {vdd/10} {tclk0+1.2n} 0.2n 0.2n {tclk/2-0.2n} {tclk})
VCLK7 ck6 ck7 PULSE(0 {vdd/10} {tclk0+1.4n} 0.2n 0.2n {tclk/2-0.2n} {tclk})
VCLK8 ck7 ck8 PULSE(0 {vdd/10} {tclk0+1.6n} 0.2n 0.2n {tclk/2-0.2n} {tclk})
VCLK9 ck8 0 PULSE(0 {vdd/10} {tclk0+1.8n} 0.2n 0.2n {tclk/2-0.2n} {tclk})
RCLK ck ckb 1k
XCKB ckb 0 0 VDD VDD CLK sky130_fd_sc_hd__clkbuf_2
.ends clock_staggered
