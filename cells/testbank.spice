* Self-test injection bank
.subckt testbank VDD VSS PLATE SNS1 SNS2 TEST CODE1 CODE0

* SELECT LOGIC
* Each select is TEST and one code level; the bottom plates follow PLATE only in test.
XITBP testb TEST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum gates, static in a frame
XITBN testb TEST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XITFP self testb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XITFN self testb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIC1P code1b CODE1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIC1N code1b CODE1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIC0P code0b CODE0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIC0N code0b CODE0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNA4PA a4b TEST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNA4PB a4b CODE1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNA4NA a4b TEST na4_m VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNA4NB na4_m CODE1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIA4P a4 a4b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIA4N a4 a4b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNA2PA a2b TEST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNA2PB a2b CODE0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNA2NA a2b TEST na2_m VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNA2NB na2_m CODE0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIA2P a2 a2b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIA2N a2 a2b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNB4PA b4b TEST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNB4PB b4b code1b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNB4NA b4b TEST nb4_m VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNB4NB nb4_m code1b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIB4P b4 b4b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIB4N b4 b4b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNB2PA b2b TEST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNB2PB b2b code0b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNB2NA b2b TEST nb2_m VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNB2NB nb2_m code0b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIB2P b2 b2b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIB2N b2 b2b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* BOTTOM-PLATE STEERING
XTF1N PLATE self bot_f1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 pF group, edges of a few ns
XTF1P PLATE testb bot_f1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGF1 bot_f1 testb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ parks unused units on ground
XTF2N PLATE self bot_f2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTF2P PLATE testb bot_f2 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGF2 bot_f2 testb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTA4N PLATE a4 bot_a4 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTA4P PLATE a4b bot_a4 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGA4 bot_a4 a4b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTA2N PLATE a2 bot_a2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTA2P PLATE a2b bot_a2 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGA2 bot_a2 a2b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTB4N PLATE b4 bot_b4 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTB4P PLATE b4b bot_b4 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGB4 bot_b4 b4b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTB2N PLATE b2 bot_b2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTB2P PLATE b2b bot_b2 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGB2 bot_b2 b2b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* UNIT CAPACITORS
* Units of 166.7 fF (4 pF / 24), top plate on the sense node, written out so each has its own mismatch.
XC1F1_0 SNS1 bot_f1 sky130_fd_pr__cap_mim_m3_1 w=8.98 l=8.98
XC1F1_1 SNS1 bot_f1 sky130_fd_pr__cap_mim_m3_1 w=8.98 l=8.98
XC1F1_2 SNS1 bot_f1 sky130_fd_pr__cap_mim_m3_1 w=8.98 l=8.98
XC1F1_3 SNS1 bot_f1 sky130_fd_pr__cap_mim_m3_1 w=8.98 l=8.98
XC1F1_4 SNS1 bot_f1 sky130_fd_pr__cap_mim_m3_1 w=8.98 l=8.98
XC1F1_5 SNS1 bot_f1 sky130_fd_pr__cap_mim_m3_1 w=8.98 l=8.98
XC1F1_6 SNS1 bot_f1 sky130_fd_pr__cap_mim_m3_1 w=8.98 l=8.98
XC1F1_7 SNS1 bot_f1 sky130_fd_pr__cap_mim_m3_1 w=8.98 l=8.98
XC1F1_8 SNS1 bot_f1 sky130_fd_pr__cap_mim_m3_1 w=8.98 l=8.98
XC1A4_0 SNS1 bot_a4 sky130_fd_pr__cap_mim_m3_1 w=8.98 l=8.98
XC1A4_1 SNS1 bot_a4 sky130_fd_pr__cap_mim_m3_1 w=8.98 l=8.98
XC1A4_2 SNS1 bot_a4 sky130_fd_pr__cap_mim_m3_1 w=8.98 l=8.98
XC1A4_3 SNS1 bot_a4 sky130_fd_pr__cap_mim_m3_1 w=8.98 l=8.98
XC1A2_0 SNS1 bot_a2 sky130_fd_pr__cap_mim_m3_1 w=8.98 l=8.98
XC1A2_1 SNS1 bot_a2 sky130_fd_pr__cap_mim_m3_1 w=8.98 l=8.98
XC2F2_0 SNS2 bot_f2 sky130_fd_pr__cap_mim_m3_1 w=8.98 l=8.98
XC2F2_1 SNS2 bot_f2 sky130_fd_pr__cap_mim_m3_1 w=8.98 l=8.98
XC2F2_2 SNS2 bot_f2 sky130_fd_pr__cap_mim_m3_1 w=8.98 l=8.98
XC2F2_3 SNS2 bot_f2 sky130_fd_pr__cap_mim_m3_1 w=8.98 l=8.98
XC2F2_4 SNS2 bot_f2 sky130_fd_pr__cap_mim_m3_1 w=8.98 l=8.98
XC2F2_5 SNS2 bot_f2 sky130_fd_pr__cap_mim_m3_1 w=8.98 l=8.98
XC2F2_6 SNS2 bot_f2 sky130_fd_pr__cap_mim_m3_1 w=8.98 l=8.98
XC2F2_7 SNS2 bot_f2 sky130_fd_pr__cap_mim_m3_1 w=8.98 l=8.98
XC2F2_8 SNS2 bot_f2 sky130_fd_pr__cap_mim_m3_1 w=8.98 l=8.98
XC2B4_0 SNS2 bot_b4 sky130_fd_pr__cap_mim_m3_1 w=8.98 l=8.98
XC2B4_1 SNS2 bot_b4 sky130_fd_pr__cap_mim_m3_1 w=8.98 l=8.98
XC2B4_2 SNS2 bot_b4 sky130_fd_pr__cap_mim_m3_1 w=8.98 l=8.98
XC2B4_3 SNS2 bot_b4 sky130_fd_pr__cap_mim_m3_1 w=8.98 l=8.98
XC2B2_0 SNS2 bot_b2 sky130_fd_pr__cap_mim_m3_1 w=8.98 l=8.98
XC2B2_1 SNS2 bot_b2 sky130_fd_pr__cap_mim_m3_1 w=8.98 l=8.98

.ends testbank
