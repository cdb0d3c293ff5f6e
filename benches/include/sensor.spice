* Bench sensor with ratio and parasitic set by control voltages
* C1 = 2 pF (1 + r), C2 = 2 pF (1 - r) on one plate; V(RATIO) = r, and V(CPAR1) and V(CPAR2) are the
* parasitics of SNS1 and SNS2 in pF.
* Charge-form capacitors, so a step of r moves charge the way a real element does.
* The parasitics' far plates hold VREF as it stands when RSTN rises, the sense nodes' level V_CM at this
* corner, so a parasitic step made while a sense node floats moves almost no charge; to every change of
* a sense node's voltage they are the same as grounded capacitors. A fixed 0.8 V moved about 0.4 pC (estimated) onto a
* floating sense node at each 10 pF step at slow_cold, where V_CM is 0.84 V.
.subckt sensor PLATE SNS1 SNS2 RATIO CPAR1 CPAR2 VREF
C1 PLATE SNS1 Q='2e-12*(1+V(RATIO))*V(PLATE,SNS1)'
C2 PLATE SNS2 Q='2e-12*(1-V(RATIO))*V(PLATE,SNS2)'
CP1 SNS1 far Q='1e-12*V(CPAR1)*V(SNS1,far)'
CP2 SNS2 far Q='1e-12*V(CPAR2)*V(SNS2,far)'
* SAMPLED FAR-PLATE LEVEL
EFS fs 0 VREF 0 1
VHC hc 0 PWL(0 1 {trstn} 1 {trstn+10n} 0)
SFH fs far hc 0 farsw
.model farsw sw vt=0.5 vh=0 ron=1 roff=1e15
CFH far 0 1u
.ends sensor
