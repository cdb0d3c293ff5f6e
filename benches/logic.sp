* ingcap sequencer, transistor view beside the co-simulated view
.include build/seq/sequencer_gates.spice
.include benches/include/sequencer_cosim.spice
.include benches/include/harness.spice

* TIMING
* RSTN rises between clocks 3 and 4 of the staggered clock, so the settling frame starts on clock 6 (tl0),
* the calibration frame one frame later and the converting frame two. The run stops a third of a clock
* after the next frame start, past both views' SYNC rise and before any other edge.
.param tsup=3u trel={tclk0+3.25*tclk} tl0={tclk0+6*tclk}
.param tcal={tl0+tframe} tconv={tl0+2*tframe}
.csparam tstop={tl0+3*tframe+0.3*tclk}
.param step_max=100n
.csparam tmax={step_max}

* SUPPLIES
* Each supply has its own source so that its current is measured alone: VCORE feeds the transistor
* view's logic core, VING and VINC the input cells of each view, VDD the output cells and the clock.
* VING less VINC is the charge the transistor core's input pins take.
VDD VDD 0 PWL(0 0 {tsup} {vdd})
VCORE VCORE 0 PWL(0 0 {tsup} {vdd})
VING VING 0 PWL(0 0 {tsup} {vdd})
VINC VINC 0 PWL(0 0 {tsup} {vdd})

* INPUTS
XCK VDD CLK clock_staggered
VRSTN rst 0 PWL(0 0 {trel} 0 {trel+10n} {vdd})
RRSTN rst RSTN 1k
RTEST TEST 0 10k
RCODE1 CODE1 0 10k
RCODE0 CODE0 0 10k
* CMP pulses in clocks: settling 20.3-40.6, calibration 38.2-52.3 (PW stays low in both), converting
* 38.27-52.41, a width of 14.14 clocks. Edges of 4 ns in two segments.
.param tcr1={tl0+20.3*tclk} tcf1={tl0+40.6*tclk}
.param tcr2={tcal+38.2*tclk} tcf2={tcal+52.3*tclk}
.param tcr3={tconv+38.27*tclk} tcf3={tconv+52.41*tclk}
VCMP cmps 0 PWL(0 0
+ {tcr1} 0 {tcr1+2n} {vdd/2} {tcr1+4n} {vdd} {tcf1} {vdd} {tcf1+2n} {vdd/2} {tcf1+4n} 0
+ {tcr2} 0 {tcr2+2n} {vdd/2} {tcr2+4n} {vdd} {tcf2} {vdd} {tcf2+2n} {vdd/2} {tcf2+4n} 0
+ {tcr3} 0 {tcr3+2n} {vdd/2} {tcr3+4n} {vdd} {tcf3} {vdd} {tcf3+2n} {vdd/2} {tcf3+4n} 0)
RCMP cmps CMP 2k
CCMP CMP 0 0.2p

* TRANSISTOR VIEW
XG VCORE 0 g_clk_i g_rstn_i g_test_i g_code1_i g_code0_i g_cmp_i
+ g_rst_o g_az_o g_s1p_o g_s2p_o g_s2n_o g_srv_o g_smp1_o g_smp2_o g_upd_o g_rsth_o g_up_o g_dn_o
+ g_plate_ctl_o g_pw_o g_sync_o g_testq_o g_codeq1_o g_codeq0_o sequencer_gates
XGICLK CLK 0 0 VING VING g_clk_i sky130_fd_sc_hd__clkbuf_1
XGIRSTN RSTN 0 0 VING VING g_rstn_i sky130_fd_sc_hd__buf_1
XGITEST TEST 0 0 VING VING g_test_i sky130_fd_sc_hd__buf_1
XGICODE1 CODE1 0 0 VING VING g_code1_i sky130_fd_sc_hd__buf_1
XGICODE0 CODE0 0 0 VING VING g_code0_i sky130_fd_sc_hd__buf_1
XGICMP CMP 0 0 VING VING g_cmp_i sky130_fd_sc_hd__buf_1
XGORST g_rst_o 0 0 VDD VDD g_rst sky130_fd_sc_hd__buf_2
XGOAZ g_az_o 0 0 VDD VDD g_az sky130_fd_sc_hd__buf_1
XGOS1P g_s1p_o 0 0 VDD VDD g_s1p sky130_fd_sc_hd__buf_2
XGOS2P g_s2p_o 0 0 VDD VDD g_s2p sky130_fd_sc_hd__buf_2
XGOS2N g_s2n_o 0 0 VDD VDD g_s2n sky130_fd_sc_hd__buf_2
XGOSRV g_srv_o 0 0 VDD VDD g_srv sky130_fd_sc_hd__buf_1
XGOSMP1 g_smp1_o 0 0 VDD VDD g_smp1 sky130_fd_sc_hd__buf_1
XGOSMP2 g_smp2_o 0 0 VDD VDD g_smp2 sky130_fd_sc_hd__buf_1
XGOUPD g_upd_o 0 0 VDD VDD g_upd sky130_fd_sc_hd__buf_1
XGORSTH g_rsth_o 0 0 VDD VDD g_rsth sky130_fd_sc_hd__buf_1
XGOUP g_up_o 0 0 VDD VDD g_up sky130_fd_sc_hd__buf_1
XGODN g_dn_o 0 0 VDD VDD g_dn sky130_fd_sc_hd__buf_1
XGOPCTL g_plate_ctl_o 0 0 VDD VDD g_plate_ctl sky130_fd_sc_hd__buf_2
XGOPW g_pw_o 0 0 VDD VDD g_pw sky130_fd_sc_hd__buf_2
XGOSYNC g_sync_o 0 0 VDD VDD g_sync sky130_fd_sc_hd__buf_1
XGOTESTQ g_testq_o 0 0 VDD VDD g_testq sky130_fd_sc_hd__buf_1
XGOCODEQ1 g_codeq1_o 0 0 VDD VDD g_codeq1 sky130_fd_sc_hd__buf_1
XGOCODEQ0 g_codeq0_o 0 0 VDD VDD g_codeq0 sky130_fd_sc_hd__buf_1

* CO-SIMULATED VIEW
XC VDD 0 c_clk_i c_rstn_i c_test_i c_code1_i c_code0_i c_cmp_i
+ c_rst_o c_az_o c_s1p_o c_s2p_o c_s2n_o c_srv_o c_smp1_o c_smp2_o c_upd_o c_rsth_o c_up_o c_dn_o
+ c_plate_ctl_o c_pw_o c_sync_o c_testq_o c_codeq1_o c_codeq0_o sequencer
XCICLK CLK 0 0 VINC VINC c_clk_i sky130_fd_sc_hd__clkbuf_1
XCIRSTN RSTN 0 0 VINC VINC c_rstn_i sky130_fd_sc_hd__buf_1
XCITEST TEST 0 0 VINC VINC c_test_i sky130_fd_sc_hd__buf_1
XCICODE1 CODE1 0 0 VINC VINC c_code1_i sky130_fd_sc_hd__buf_1
XCICODE0 CODE0 0 0 VINC VINC c_code0_i sky130_fd_sc_hd__buf_1
XCICMP CMP 0 0 VINC VINC c_cmp_i sky130_fd_sc_hd__buf_1
XCORST c_rst_o 0 0 VDD VDD c_rst sky130_fd_sc_hd__buf_2
XCOAZ c_az_o 0 0 VDD VDD c_az sky130_fd_sc_hd__buf_1
XCOS1P c_s1p_o 0 0 VDD VDD c_s1p sky130_fd_sc_hd__buf_2
XCOS2P c_s2p_o 0 0 VDD VDD c_s2p sky130_fd_sc_hd__buf_2
XCOS2N c_s2n_o 0 0 VDD VDD c_s2n sky130_fd_sc_hd__buf_2
XCOSRV c_srv_o 0 0 VDD VDD c_srv sky130_fd_sc_hd__buf_1
XCOSMP1 c_smp1_o 0 0 VDD VDD c_smp1 sky130_fd_sc_hd__buf_1
XCOSMP2 c_smp2_o 0 0 VDD VDD c_smp2 sky130_fd_sc_hd__buf_1
XCOUPD c_upd_o 0 0 VDD VDD c_upd sky130_fd_sc_hd__buf_1
XCORSTH c_rsth_o 0 0 VDD VDD c_rsth sky130_fd_sc_hd__buf_1
XCOUP c_up_o 0 0 VDD VDD c_up sky130_fd_sc_hd__buf_1
XCODN c_dn_o 0 0 VDD VDD c_dn sky130_fd_sc_hd__buf_1
XCOPCTL c_plate_ctl_o 0 0 VDD VDD c_plate_ctl sky130_fd_sc_hd__buf_2
XCOPW c_pw_o 0 0 VDD VDD c_pw sky130_fd_sc_hd__buf_2
XCOSYNC c_sync_o 0 0 VDD VDD c_sync sky130_fd_sc_hd__buf_1
XCOTESTQ c_testq_o 0 0 VDD VDD c_testq sky130_fd_sc_hd__buf_1
XCOCODEQ1 c_codeq1_o 0 0 VDD VDD c_codeq1 sky130_fd_sc_hd__buf_1
XCOCODEQ0 c_codeq0_o 0 0 VDD VDD c_codeq0 sky130_fd_sc_hd__buf_1

* KLU takes a third less CPU time than the default solver here, at the same time steps. Device bypass
* saves another 17% and moved no figure by more than 2 ps or 0.1 nW at tt. trtol 3, where XSPICE devices
* would set 1, saves a quarter more; at 7 a transistor-view flop took its clock edge one clock late.
.options klu bypass=1
.control
set num_threads=1
set xtrtol=3
set wr_singlescale
set wr_vecnames
save v(VDD) i(VCORE) i(VING) i(VINC) v(xc.unknown)
+ v(g_rst) v(c_rst) v(g_az) v(c_az) v(g_s1p) v(c_s1p) v(g_s2p) v(c_s2p) v(g_s2n) v(c_s2n)
+ v(g_srv) v(c_srv) v(g_smp1) v(c_smp1) v(g_smp2) v(c_smp2) v(g_upd) v(c_upd) v(g_rsth) v(c_rsth)
+ v(g_up) v(c_up) v(g_dn) v(c_dn) v(g_plate_ctl) v(c_plate_ctl) v(g_pw) v(c_pw) v(g_sync) v(c_sync)
+ v(g_testq) v(c_testq) v(g_codeq1) v(c_codeq1) v(g_codeq0) v(c_codeq0)
tran 100n $&tstop 0 $&tmax
wrdata logic.txt v(VDD) i(VCORE) i(VING) i(VINC) v(xc.unknown)
+ v(g_rst) v(c_rst) v(g_az) v(c_az) v(g_s1p) v(c_s1p) v(g_s2p) v(c_s2p) v(g_s2n) v(c_s2n)
+ v(g_srv) v(c_srv) v(g_smp1) v(c_smp1) v(g_smp2) v(c_smp2) v(g_upd) v(c_upd) v(g_rsth) v(c_rsth)
+ v(g_up) v(c_up) v(g_dn) v(c_dn) v(g_plate_ctl) v(c_plate_ctl) v(g_pw) v(c_pw) v(g_sync) v(c_sync)
+ v(g_testq) v(c_testq) v(g_codeq1) v(c_codeq1) v(g_codeq0) v(c_codeq0)
.endc
.end
