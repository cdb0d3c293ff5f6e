* Bias generator
.subckt biasgen VDD VSS IBIAS VCM VBN VBP VCN VCP

* NMOS REFERENCE
* A unit is 100 nA in an nfet_01v8 W=1 L=2 at VBN, or a pfet_01v8_lvt W=1 L=2 at VBP.
XRIN IBIAS VBN VSS sky130_fd_pr__res_high_po_0p35 l=20 $ isolates the pin from the bias line
XMNREF VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, diode
* Decouple VBN: the charge amplifier's CMFB refresh capacitors land on it at each reset edge.
XCBN VBN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF

* PMOS REFERENCE
XMNP VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit sink, 100 nA
XMPREF VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, diode
XCBP VBP VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, follows VDD

* NMOS CASCODE GATE
* Three long diodes in series put VCN a bottom Vds of about 0.25 V above a unit's Vgs.
XMPCN VCN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit source
XMCN1 VCN VCN cn1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long stack
XMCN2 cn1 VCN cn2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMCN3 cn2 VCN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* PMOS CASCODE GATE
XMNCP VCP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit sink
* Two long diodes only, so the cascodes stay saturated at the top of the output swing at ss.
XMCP1 VCP VCP cp1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long stack
XMCP2 cp1 VCP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* COMMON-MODE REFERENCE
* A long NMOS stack at 100 nA sits near 0.8 V and moves only 40 mV from 0 to 70 C.
XMPCM VCM VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit source
XMCM1 VCM VCM cm1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long stack
XMCM2 cm1 VCM cm2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMCM3 cm2 VCM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCCM VCM VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, holds VCM against switched loads

.ends biasgen
