* ingcap top level
.subckt ingcap VDD VSS CLK IBIAS RSTN TEST CODE1 CODE0 PLATE SNS1 SNS2 PW SYNC

* BLOCKS
XSEQ VDD VSS clk_i rstn_i test_i code1_i code0_i cmp_i rst_o az_o s1p_o s2p_o s2n_o srv_o smp1_o smp2_o
+ upd_o rsth_o up_o dn_o plate_ctl_o pw_o sync_o testq_o codeq1_o codeq0_o sequencer
XBIAS VDD VSS IBIAS VCM VBN VBP VCN VCP biasgen
* SNS1 never goes to INN; its switch stays so both summing nodes carry equal switch loads.
XEXC VDD VSS PLATE_CTL S1P VSS S2P S2N PLATE PLATEB SNS1 SNS2 INP INN excite
XAMP VDD VSS INP INN OUTP OUTN PLATEB RST VCM VBN VBP VCN VCP chargeamp
XRAMP VDD VSS INP INN OUTP OUTN SRV SMP1 SMP2 UPD UP DN RSTH VCM VBN VBP VCN VCP rampgen
XCMP VDD VSS OUTP OUTN AZ CMP VCM VBN VBP comparator
XTB VDD VSS PLATE SNS1 SNS2 TESTQ CODEQ1 CODEQ0 testbank
* SEQUENCER INPUT CELLS
* The sequencer's flops see sharp edges, and both sequencer views meet the same cells.
XICLK CLK VSS VSS VDD VDD clk_i sky130_fd_sc_hd__clkbuf_1
XIRSTN RSTN VSS VSS VDD VDD rstn_i sky130_fd_sc_hd__buf_1
XITEST TEST VSS VSS VDD VDD test_i sky130_fd_sc_hd__buf_1
XICODE1 CODE1 VSS VSS VDD VDD code1_i sky130_fd_sc_hd__buf_1
XICODE0 CODE0 VSS VSS VDD VDD code0_i sky130_fd_sc_hd__buf_1
XICMP CMP VSS VSS VDD VDD cmp_i sky130_fd_sc_hd__buf_1
* SEQUENCER OUTPUT CELLS
* buf_2 where a control fans out to several switch gates or the plate drivers
XORST rst_o VSS VSS VDD VDD RST sky130_fd_sc_hd__buf_2
XOAZ az_o VSS VSS VDD VDD AZ sky130_fd_sc_hd__buf_1
XOS1P s1p_o VSS VSS VDD VDD S1P sky130_fd_sc_hd__buf_2
XOS2P s2p_o VSS VSS VDD VDD S2P sky130_fd_sc_hd__buf_2
XOS2N s2n_o VSS VSS VDD VDD S2N sky130_fd_sc_hd__buf_2
XOSRV srv_o VSS VSS VDD VDD SRV sky130_fd_sc_hd__buf_1
XOSMP1 smp1_o VSS VSS VDD VDD SMP1 sky130_fd_sc_hd__buf_1
XOSMP2 smp2_o VSS VSS VDD VDD SMP2 sky130_fd_sc_hd__buf_1
XOUPD upd_o VSS VSS VDD VDD UPD sky130_fd_sc_hd__buf_1
XORSTH rsth_o VSS VSS VDD VDD RSTH sky130_fd_sc_hd__buf_1
XOUP up_o VSS VSS VDD VDD UP sky130_fd_sc_hd__buf_1
XODN dn_o VSS VSS VDD VDD DN sky130_fd_sc_hd__buf_1
XOPCTL plate_ctl_o VSS VSS VDD VDD PLATE_CTL sky130_fd_sc_hd__buf_2
XOPW pw_o VSS VSS VDD VDD PW sky130_fd_sc_hd__buf_2
XOSYNC sync_o VSS VSS VDD VDD SYNC sky130_fd_sc_hd__buf_1
XOTESTQ testq_o VSS VSS VDD VDD TESTQ sky130_fd_sc_hd__buf_1
XOCODEQ1 codeq1_o VSS VSS VDD VDD CODEQ1 sky130_fd_sc_hd__buf_1
XOCODEQ0 codeq0_o VSS VSS VDD VDD CODEQ0 sky130_fd_sc_hd__buf_1
* Slow the CMP edges to a few ns: across a bare edge ngspice took one 40 to 60 ns step, and the
* CMP-clocked flops of the transistor-level sequencer captured wrong values.
XCCMP CMP VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF

* ESTIMATED WIRE LOADS
* Summing and output nodes are routed as matched pairs.
CWINP INP VSS 20f
CWINN INN VSS 20f
CWOUTP OUTP VSS 30f
CWOUTN OUTN VSS 30f
CWPLATE PLATE VSS 60f
CWPLATEB PLATEB VSS 30f
CWSNS1 SNS1 VSS 40f
CWSNS2 SNS2 VSS 40f
CWVCM VCM VSS 40f
CWVBN VBN VSS 40f
CWVBP VBP VSS 40f
CWVCN VCN VSS 30f
CWVCP VCP VSS 30f
CWCMP CMP VSS 10f
CWRST RST VSS 15f
CWAZ AZ VSS 10f
CWS1P S1P VSS 10f
CWS2P S2P VSS 10f
CWS2N S2N VSS 10f
CWSRV SRV VSS 10f
CWSMP1 SMP1 VSS 10f
CWSMP2 SMP2 VSS 10f
CWUPD UPD VSS 10f
CWRSTH RSTH VSS 10f
CWUP UP VSS 10f
CWDN DN VSS 10f
CWPCTL PLATE_CTL VSS 10f
CWTESTQ TESTQ VSS 15f
CWCODEQ1 CODEQ1 VSS 15f
CWCODEQ0 CODEQ0 VSS 15f

.ends ingcap
