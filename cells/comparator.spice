* Two-stage comparator with hysteresis and auto-zeroed AC-coupled inputs
.subckt comparator VDD VSS OUTP OUTN AZ CMP VCM VBN VBP

* AUTO-ZERO
XIAP azb AZ VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter
XIAN azb AZ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCAP1 OUTP xp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF, kT/C under 0.6 fF at the input
XCAN1 OUTN xn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XSPN xp AZ VCM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small, for low injection
XSPP xp azb VCM VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSNN xn AZ VCM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSNP xn azb VCM VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* INPUT STAGE
* Diode loads with a weaker cross-coupled pair give gain and a few mV of hysteresis.
XMT tail VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 units, 200 nA
XM1 a xp tail VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 36 um2 for 1 mV offset
XM2 b xn tail VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM3 a a VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ large area for matching
XM4 b b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6 a b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ equal to the diodes: hysteresis, matched edges
XM7 b a VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OUTPUT STAGE
* Equal mirrors source and sink the output, so rising and falling delays match.
XM8 c a VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the a diode
XM9 o b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the b diode
XM10 c c VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror diode
XM11 o c VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror output
XIOP CMP o VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long L limits crowbar current
XION CMP o VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends comparator
