* Bench sensor with ratio and parasitic set by control voltages
* C1 = 2 pF (1 + r), C2 = 2 pF (1 - r) on one plate; V(RATIO) = r, and V(CPAR1) and V(CPAR2) are the
* parasitics of SNS1 and SNS2 in pF.
* Charge-form capacitors, so a step of r moves charge the way a real element does.
* The parasitics' far plates sit at 0.8 V, near the sense nodes' level, so a parasitic step made while a
* sense node floats moves almost no charge; to every change of a sense node's voltage they are the same
* as grounded capacitors.
.subckt sensor PLATE SNS1 SNS2 RATIO CPAR1 CPAR2
C1 PLATE SNS1 Q='2e-12*(1+V(RATIO))*V(PLATE,SNS1)'
C2 PLATE SNS2 Q='2e-12*(1-V(RATIO))*V(PLATE,SNS2)'
CP1 SNS1 far Q='1e-12*V(CPAR1)*V(SNS1,far)'
CP2 SNS2 far Q='1e-12*V(CPAR2)*V(SNS2,far)'
VFAR far 0 0.8
.ends sensor
