* Bench sensor with ratio and parasitic set by control voltages
* C1 = 2 pF (1 + r), C2 = 2 pF (1 - r) on one plate; V(RATIO) = r, V(CPAR) = parasitic in pF.
* Charge-form capacitors, so a step of r or CPAR moves charge the way a real element does.
.subckt sensor PLATE SNS1 SNS2 RATIO CPAR
C1 PLATE SNS1 Q='2e-12*(1+V(RATIO))*V(PLATE,SNS1)'
C2 PLATE SNS2 Q='2e-12*(1-V(RATIO))*V(PLATE,SNS2)'
CP1 SNS1 0 Q='1e-12*V(CPAR)*V(SNS1)'
CP2 SNS2 0 Q='1e-12*V(CPAR)*V(SNS2)'
.ends sensor
