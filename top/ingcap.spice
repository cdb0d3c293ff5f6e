* ingcap top level
.subckt ingcap VDD VSS CLK IBIAS RSTN TEST CODE1 CODE0 PLATE SNS1 SNS2 PW SYNC

* BLOCKS
XSEQ VDD VSS CLK RSTN TEST CODE1 CODE0 CMP RST AZ S1P S2P S2N SRV SMP1 SMP2 UPD RSTH UP DN PLATE_CTL PW SYNC
+ TESTQ CODEQ1 CODEQ0 sequencer
XBIAS VDD VSS IBIAS VCM VBN VBP VCN VCP biasgen
* SNS1 never goes to INN; its switch stays so both summing nodes carry equal switch loads.
XEXC VDD VSS PLATE_CTL S1P VSS S2P S2N PLATE PLATEB SNS1 SNS2 INP INN excite
XAMP VDD VSS INP INN OUTP OUTN PLATEB RST VCM VBN VBP VCN VCP chargeamp
XRAMP VDD VSS INP INN OUTP OUTN SRV SMP1 SMP2 UPD UP DN RSTH VCM VBN VBP VCN VCP rampgen
XCMP VDD VSS OUTP OUTN AZ CMP VCM VBN VBP comparator
XTB VDD VSS PLATE SNS1 SNS2 TESTQ CODEQ1 CODEQ0 testbank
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
