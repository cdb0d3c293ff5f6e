* Ramp generator
.subckt rampgen VDD VSS INP INN OUTP OUTN SRV SMP1 SMP2 UPD UP DN RSTH VCM VBN VBP VCN VCP

* LOCAL LOGIC
XI1P srvb SRV VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ min inverter
XI1N srvb SRV VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min inverter
XI2P srvi srvb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ min buffer
XI2N srvi srvb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min buffer
XI3P upb UP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ min inverter
XI3N upb UP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min inverter
XI4P upi upb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ min buffer
XI4N upi upb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min buffer
XI5P dnb DN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ min inverter
XI5N dnb DN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min inverter
XI6P dni dnb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ min buffer
XI6N dni dnb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min buffer
XG1P g1 UP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NOR, ramp idle
XG2P rdm DN g1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NOR, ramp idle
XG1N rdm UP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NOR, ramp idle
XG2N rdm DN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NOR, ramp idle
XI7P rdmb rdm VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ min inverter
XI7N rdmb rdm VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min inverter
* The samples also track during RSTH, so they start from the reset outputs.
XG3P g3 SMP1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NOR, SMP1 or RSTH
XG4P s1b RSTH g3 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NOR, SMP1 or RSTH
XG3N s1b SMP1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NOR, SMP1 or RSTH
XG4N s1b RSTH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NOR, SMP1 or RSTH
XI9P s1i s1b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ min inverter
XI9N s1i s1b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min inverter
XG5P g5 SMP2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NOR, SMP2 or RSTH
XG6P s2b RSTH g5 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NOR, SMP2 or RSTH
XG5N s2b SMP2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NOR, SMP2 or RSTH
XG6N s2b RSTH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NOR, SMP2 or RSTH
XI11P s2i s2b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ min inverter
XI11N s2i s2b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min inverter
XI12P ub UPD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ min inverter
XI12N ub UPD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min inverter
XI13P ui ub VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ min buffer
XI13N ui ub VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min buffer
XI14P rb RSTH VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ min inverter
XI14N rb RSTH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min inverter
XI15P ri rb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ min buffer
XI15N ri rb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min buffer
* Update phases: tv (t on vr) is low whenever UPD or ui is high, so t never joins x to vr;
* ud and ui2 follow ui a few ns late, so the joins move charge only while t is on x.
XG7P g7 UPD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NOR, t on vr
XG8P tv ui g7 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NOR, t on vr
XG7N tv UPD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NOR, t on vr
XG8N tv ui VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NOR, t on vr
XI16P ud ui VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, delays the joins
XI16N ud ui VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, delays the joins
XI17P ui2 ud VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, delays the joins
XI17N ui2 ud VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, delays the joins

* NMOS SINKS ON VH
XNS1 ns1 vh VSS VSS sky130_fd_pr__nfet_01v8 w=4.8 l=16 ad=1.39 as=1.39 pd=10.18 ps=10.18 $ unit, 115 nA at preset; long for matching
XCS1 sn VCN ns1 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode, as biasgen assumes
XNS2 ns2 vh VSS VSS sky130_fd_pr__nfet_01v8 w=4.8 l=16 ad=1.39 as=1.39 pd=10.18 ps=10.18 $ unit
XCS2 sn VCN ns2 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode
XNR1 nr1 vh VSS VSS sky130_fd_pr__nfet_01v8 w=4.8 l=16 ad=1.39 as=1.39 pd=10.18 ps=10.18 $ unit
XCR1 rn VCN nr1 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode
XNQ1 nq1 vh VSS VSS sky130_fd_pr__nfet_01v8 w=4.8 l=16 ad=1.39 as=1.39 pd=10.18 ps=10.18 $ unit, feeds the PMOS diode
XCQ1 pg VCN nq1 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode

* PMOS SOURCES
XPQ1 pq1 pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, diode through its cascode; long for matching
XDQ1 pg VCP pq1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode, as biasgen assumes
XPS1 ps1 pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XDS1 sp VCP ps1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode
XPS2 ps2 pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XDS2 sp VCP ps2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode
XPR1 pr1 pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XDR1 rp VCP pr1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode

* SERVO STEERING
XWS1 sp srvb INP VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min switch
XWS2 sp srvi dmp VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min switch
XWS3 sn srvi INN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min switch
XWS4 sn srvb dmp VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min switch

* RAMP STEERING
XWR1 rp upb INP VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min switch
XWR2 rp dnb INN VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min switch
XWR3 rp rdmb dmp VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min switch
XWR4 rn upi INN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min switch
XWR5 rn dni INP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min switch
XWR6 rn rdm dmp VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min switch

* DUMP FOLLOWER
* Holds the dump near VCM and takes each branch's source-sink difference; VCM sees only a gate.
XF1 fd VCM ft VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input pair
XF2 dmp dmp ft VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input pair
XF3 fd fd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ load
XF4 dmp fd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ load
XF5 ft VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ tail, 30 nA

* LOCAL REFERENCE
* The samples and the integrator refer to vr, not VBN, so their charge kicks stay local.
XV1 vr VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ source, 110 nA: sample kicks on vr decay in about two clocks
XV2 vr vr VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ diode, VBN's density
XCV vr VSS sky130_fd_pr__cap_mim_m3_1 w=63 l=63 $ decap, 8 pF, so sample kicks move vr and vh little
* Tie vr to VBN in preset, so it starts near its own level after power-up.
XVS vr ri VBN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ preset switch

* SERVO INTEGRATOR
* PMOS pair: with its inputs near VBN an NMOS pair left its tail without headroom.
XO1 o1 vr ot VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ input pair, large for offset; L=8 for drain rejection
XO2 vh x ot VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ input pair, as XO1
XO3 o1 o1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ load, long for offset
XO4 vh o1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ load, long for offset
XO5 ot VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ tail, about 40 nA
* Boost the tail tenfold in preset: at 40 nA the OTA slews the mirror gates at only 16 mV/us.
XO6 ot rb ot6 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ boost switch
XO7 ot6 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ boost tail, about 400 nA
XCH x vh sky130_fd_pr__cap_mim_m3_1 w=37.6 l=37.6 $ hold, 2.85 pF, 2.5 at cap low
XWH vh ri x VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ preset, min switch

* SAMPLES
* Each sample is a series pair: top plate t (or vr) to a bottom plate on OUTP or OUTN. The top
* plate t stays on vr from the sample until the update, so the bottom plates never float as a
* pair: each is held by its capacitor to a driven node, and nothing outside can move its level.
* At UPD t moves from vr to x and each pair's bottom plates join: pair A gives x -C/2 Vod(5),
* pair B +C/2 Vod(15). Equal bottom plates cancel their parasitics and injection inside a pair;
* the pairs cancel what is left when Vod(15) = Vod(5).
XCA1 t ap sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3 $ 0.42 pF, sets the update gain
XCA2 vr an sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3 $ equal unit
XCB1 t bn sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3 $ equal unit
XCB2 vr bp sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3 $ equal unit
* Each sample switch is a transmission gate whose PMOS side is a T: OUTP overshoots VDD by
* 0.26 V at the plate edge, and a PMOS held at VDD (an lvt one leaks 0.3 uA there) would feed
* the held plate. Off, the middle node sits on VCM, so the inner PMOS never sees the overshoot.
XT1N ap s1i OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min, OUTP at 5; lvt for 0.8 V at ss
XT1P ma s1b OUTP VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ outer PMOS, passes 0.9 V at ss
XT1Q ap s1b ma VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ inner PMOS, as XT1P
XT1C ma s1b VCM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min, middle to VCM when off
XT2N an s1i OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XT1N, OUTN at 5
XT2P mb s1b OUTN VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as XT1P
XT2Q an s1b mb VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as XT1Q
XT2C mb s1b VCM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XT1C
XT4N bp s2i OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XT1N, OUTP at 15
XT4P mc s2b OUTP VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as XT1P
XT4Q bp s2b mc VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as XT1Q
XT4C mc s2b VCM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XT1C
XT5N bn s2i OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XT1N, OUTN at 15
XT5P md s2b OUTN VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as XT1P
XT5Q bn s2b md VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as XT1Q
XT5C md s2b VCM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XT1C

* UPDATE
* t changes over from vr to x and back without overlap. Equal switches at one voltage: what
* XT3 leaves on t when it opens, XU3 takes back when it opens.
XT3 t tv vr VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min, t on vr outside UPD
XU3 t ui x VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XT3, t on x in UPD
* The joins close after t reaches x and open after it leaves; a dummy on each side gives back
* the channel charge that a join takes from its pair (two fingers, so one width bin for all).
XU1A ap ui2 an VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ joins pair A; lvt for 0.85 V at ss
XU1B ap ui2 an VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ second finger, dummies' width bin
XD1 ap ud ap VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ dummy, one join finger
XD2 an ud an VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ dummy, one join finger
XU2A bp ui2 bn VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ joins pair B, as XU1A
XU2B bp ui2 bn VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XU1B
XD3 bp ud bp VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ dummy, as XD1
XD4 bn ud bn VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ dummy, as XD1

* FLOOR
* Below about 60% of nominal current the replica loses to its reference, g rises and pulls
* charge out of x, so the integrator itself lifts vh and nothing winds up.
XL1 g vh VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=16 ad=0.61 as=0.61 pd=4.78 ps=4.78 $ replica, 0.38 of a unit
XL2A l1 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ four P units in series, 26 nA
XL2B l2 VBP l1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ P unit
XL2C l3 VBP l2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ P unit
XL2D g VBP l3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ P unit
XL3 g g VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode
XL4A x g l4 VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror, half of XL3
XL4B l4 g VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked, low leak on x

.ends rampgen
