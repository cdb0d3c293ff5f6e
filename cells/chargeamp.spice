* Charge amplifier
.subckt chargeamp_ota VDD VSS INP INN OUTP OUTN CMS VBN VBP VCN VCP
* Sources are 1 um fingers (nf) like the bias units: one wide finger carries 20-45% off.

* INPUT PAIR
XMT tail VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=35 l=4 nf=35 ad=10.15 as=10.15 pd=70.58 ps=70.58 $ 1.85 uA for gm at fast_hot, L=4 for ro
XM1 fa INP tail VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 nf=16 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ weak inversion for gm
XM2 fb INN tail VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 nf=16 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ matches XM1

* FOLDED SINKS
XM3 fa VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 unit fingers, keep-alive
XM4 fb VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XM3
XM5 fa CMS VSS VSS sky130_fd_pr__nfet_01v8 w=13 l=2 nf=13 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ 13 unit fingers, common-mode control
XM6 fb CMS VSS VSS sky130_fd_pr__nfet_01v8 w=13 l=2 nf=13 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ matches XM5

* CASCODES
XM7 OUTN VCN fa VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ W/L of 5 bias cascodes, L=2 for ro
XM8 OUTP VCN fb VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches XM7
XM9 OUTN VCP pa VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ W/L of 5 bias cascodes, L=2 for ro
XM10 OUTP VCP pb VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches XM9

* TOP SOURCES
XM11 pa VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2 nf=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 5 unit fingers, 0.55 uA, sets up-slew
XM12 pb VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2 nf=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches XM11

.ends chargeamp_ota

.subckt chargeamp_fb VDD VSS INP INN OUTP OUTN PLATEB RST VCM CMS VBN

* RESET COMPLEMENT
XIP rstb RST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter
XIN rstb RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter

* FEEDBACK CAPACITORS
* Top plates on the summing nodes; eight 1.5 pF units a side, 12 pF.
XCF1 INP OUTN sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 $ 1.5 pF unit
XCF2 INP OUTN sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 $ 1.5 pF unit
XCF3 INP OUTN sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 $ 1.5 pF unit
XCF4 INP OUTN sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 $ 1.5 pF unit
XCF5 INP OUTN sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 $ 1.5 pF unit
XCF6 INP OUTN sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 $ 1.5 pF unit
XCF7 INP OUTN sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 $ 1.5 pF unit
XCF8 INP OUTN sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 $ 1.5 pF unit
XCF9 INN OUTP sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 $ 1.5 pF unit
XCF10 INN OUTP sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 $ 1.5 pF unit
XCF11 INN OUTP sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 $ 1.5 pF unit
XCF12 INN OUTP sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 $ 1.5 pF unit
XCF13 INN OUTP sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 $ 1.5 pF unit
XCF14 INN OUTP sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 $ 1.5 pF unit
XCF15 INN OUTP sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 $ 1.5 pF unit
XCF16 INN OUTP sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 $ 1.5 pF unit

* PLATE CHARGE CANCELLATION
XCC1 INP PLATEB sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 0.5 pF unit, four a side: 2 pF
XCC2 INP PLATEB sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 0.5 pF unit
XCC3 INP PLATEB sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 0.5 pF unit
XCC4 INP PLATEB sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 0.5 pF unit
XCC5 INN PLATEB sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 0.5 pF unit
XCC6 INN PLATEB sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 0.5 pF unit
XCC7 INN PLATEB sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 0.5 pF unit
XCC8 INN PLATEB sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 0.5 pF unit

* RESET SWITCHES
XSPN OUTN RST INP VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ lvt, w=4: at 1.62 V, 0 C a 0.5 um switch left 2 mV of the reset unsettled
XSPP OUTN rstb INP VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ standard Vt, as the sense switches
XSNN OUTP RST INN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ as XSPN
XSNP OUTP rstb INN VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XSPP

* COMMON-MODE SENSE
XCS1 INP CMS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 0.5 pF, light load on the summing node
XCS2 INN CMS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ matches XCS1

* COMMON-MODE REFRESH
* Outside reset each refresh capacitor holds VCM - VBN; in reset it joins a sense capacitor.
XCR1 rp rc sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ 1 pF, twice the sense cap: fast start-up
XCR2 rn rc sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ matches XCR1
XRPN rp RST INP VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, low injection
XRPP rp rstb INP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, standard Vt
XRNN rn RST INN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XRPN
XRNP rn rstb INN VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XRPP
XRCS rc RST CMS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ near 0.6 V, NMOS alone
XVPN rp rstb VCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XVPP rp RST VCM VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XVNN rn rstb VCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XVNP rn RST VCM VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XRCB rc rstb VBN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ near 0.6 V, NMOS alone

.ends chargeamp_fb

.subckt chargeamp VDD VSS INP INN OUTP OUTN PLATEB RST VCM VBN VBP VCN VCP
XOTA VDD VSS INP INN OUTP OUTN cms VBN VBP VCN VCP chargeamp_ota $ amplifier
XFB VDD VSS INP INN OUTP OUTN PLATEB RST VCM cms VBN chargeamp_fb $ capacitors and switches
.ends chargeamp
