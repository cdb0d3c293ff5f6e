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
* Gate latch: set by UPD or RSTH, cleared by UP, DN or SRV. The join opens at UPD, before t leaves vr,
* and closes after the joins open, so vm takes each update once t is back on vr. SRV clears it too, so
* vm floats in every servo window, calibration windows included, as it does in a converting frame.
XJ0P jq0 srvi VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NOR, latch
XJ1P jq1 upi jq0 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NOR, latch
XJ2P jq2 dni jq1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NOR, latch
XJ3P jq jqb jq2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NOR, latch
XJ0N jq srvi VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NOR, latch
XJ1N jq upi VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NOR, latch
XJ2N jq dni VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NOR, latch
XJ3N jq jqb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NOR, latch
XJ4P jb1 ui VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NOR, latch
XJ5P jb2 ri jb1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NOR, latch
XJ6P jqb jq jb2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NOR, latch
XJ4N jqb ui VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NOR, latch
XJ5N jqb ri VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NOR, latch
XJ6N jqb jq VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NOR, latch
XJ7P jn1 jqb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NOR, join gate
XJ8P jn2 UPD jn1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NOR, join gate
XJ9P jn ui2 jn2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NOR, join gate
XJ7N jn jqb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NOR, join gate
XJ8N jn UPD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NOR, join gate
XJ9N jn ui2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NOR, join gate

* NMOS SINKS ON VM
* Each unit is two long devices in series: gm/I near 10 per volt instead of 21, so the held
* gate's noise and the units' own make half the current noise.
XNS1A ns1 vm ns1_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 115 nA; two in series for low gm/I
XNS1B ns1_1 vm VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked
XCS1 sn VCN ns1 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode, as biasgen assumes
XNS2A ns2 vm ns2_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XNS2B ns2_1 vm VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked
XCS2 sn VCN ns2 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode
XNR1A nr1 vm nr1_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XNR1B nr1_1 vm VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked
XCR1 rn VCN nr1 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode
XNQ1A nq1 vm nq1_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, feeds the PMOS diode
XNQ1B nq1_1 vm VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked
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
* The samples and the integrator refer to vr, not VBN, so their charge kicks stay local. vr is
* held, and a flying capacitor carries the diode's level vd onto it once a frame, in UP: vr follows
* vd with a corner near 50 Hz, so the bias chain's noise stays off the held gate.
XV1 vd VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ source, 110 nA
XV2A vd vd v2_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode, a mirror unit: the preset lands near the target
XV2B v2_1 vd VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked
XCV vr VSS sky130_fd_pr__cap_mim_m3_1 w=89.4 l=89.4 $ hold, 16 pF: the joins' kick moves vr, and so vh, by 9% of the update
XCF vf VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ flying, 0.5 pF: 3% of vd - vr a frame
XG9P g9 UP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NOR, vf on vd
XG10P fr upi g9 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NOR, vf on vd
XG9N fr UP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NOR, vf on vd
XG10N fr upi VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NOR, vf on vd
* fr falls with UP and rises after upi falls, so vf never joins vd and vr at once.
XRF1 vf fr vd VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min, vf on vd outside UP; lvt for 0.8 V at ss
XRF2 vf upi vr VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min, vf on vr in UP
* Tie vr to vd from preset to the first ramp: held through the settling and calibration frames,
* vr gathered their large updates' kicks and the first converting frame read 2% low at ss.
XG11P g11 upi VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NOR, tie latch
XG12P rl rlb g11 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NOR, tie latch
XG11N rl upi VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NOR, tie latch
XG12N rl rlb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NOR, tie latch
XG13P g13 ri VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NOR, tie latch
XG14P rlb rl g13 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NOR, tie latch
XG13N rlb ri VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NOR, tie latch
XG14N rlb rl VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NOR, tie latch
XVS vr rl vd VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tie switch; lvt for 0.8 V at ss
* The 16.5 pF of vr took 110 us to charge from XV1 alone and followed its kicks with a time constant
* of 10 clocks, so four more sources and four more diodes join vd while tied: five times the
* current at the same density, and the same level.
XV3A v3 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ tie-time source, as XV1
XV3B v3 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ as XV1
XV3C v3 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ as XV1
XV3D v3 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ as XV1
XV3S vd rlb v3 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tie-time switch
XV4S v4 rl vd VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tie-time switch; lvt for 0.8 V at ss
XV4A v4 vd v4_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tie-time diode, as XV2A
XV4B v4_1 vd VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked
XV4C v4 vd v4_2 VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XV4A
XV4D v4_2 vd VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked
XV4E v4 vd v4_3 VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XV4A
XV4F v4_3 vd VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked
XV4G v4 vd v4_4 VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XV4A
XV4H v4_4 vd VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked

* SERVO INTEGRATOR
* PMOS pair: with its inputs near VBN an NMOS pair left its tail without headroom.
XO1 o1 vr ot VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ input pair, large for offset; L=8 for drain rejection
XO2 vh x ot VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ input pair, as XO1
* Loads as mirror units: the diode o1 then sits within about 15 mV of vh, so the drain difference
* leaves x on vr, and their low gm/I keeps their noise off vh.
XO3A o1 o1 o3_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ load, a mirror unit
XO3B o3_1 o1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked
XO4A vh o1 o4_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ load, as XO3
XO4B o4_1 o1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked
* Tail at two units: loaded by vm while joined, the amplifier must settle it in the 7.5 clocks before the ramp.
XO5A ot VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit, 100 nA
XO5B ot VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit
* Boost the tail threefold in preset, so vm and the gates slew to the preset after power-up.
XO6 ot rb ot6 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ boost switch
XO7 ot6 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ boost tail, about 400 nA
XCH x vh sky130_fd_pr__cap_mim_m3_1 w=29.6 l=29.6 $ hold, 1.75 pF: update gain near 0.75 at gm/I 10
XWH vh ri x VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ preset, min switch; lvt for 0.8 V at ss

* HELD MIRROR GATE
* The ramps and the next window run from vm alone, held since the last join, so neither vr
* nor the servo amplifier reaches them.
XJN vm jn vh VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ join, min switch; lvt for 0.8 V at ss
XCM vm VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ gate hold, 5 pF: the amplifier's noise sampled at the join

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
XT3 t tv vr VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min, t on vr outside UPD; lvt for 0.8 V at ss
XU3 t ui x VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XT3, t on x in UPD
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
* Below a fraction of the nominal current the replica loses to its reference, g rises and pulls
* charge out of x, so the integrator itself lifts vh and nothing winds up. The replica sits on vh:
* on vm it would see its own lift only at the next join and overshoot.
XL1A g vh l1_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ replica, 0.42 of a unit
XL1B l1_1 vh VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stacked
XL2A l1 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ four P units in series, 26 nA
XL2B l2 VBP l1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ P unit
XL2C l3 VBP l2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ P unit
XL2D g VBP l3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ P unit
XL3 g g VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode
XL4A x g l4 VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror, half of XL3
XL4B l4 g VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked, low leak on x

.ends rampgen
