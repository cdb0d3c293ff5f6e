* Charge amplifier loop gain, differential and common mode, by Tian's method

.include benches/include/ampconfig.spice

VDD VDD 0 {vdd}
XRST VDD ampconfig rst=1 s1p=1 s2p=1 s2n=0 cp=10p
XCAL0 VDD ampconfig rst=0 s1p=1 s2p=1 s2n=0 cp=1e-18
XCAL10 VDD ampconfig rst=0 s1p=1 s2p=1 s2n=0 cp=10p
XEX0 VDD ampconfig rst=0 s1p=1 s2p=0 s2n=1 cp=1e-18
XEX10 VDD ampconfig rst=0 s1p=1 s2p=0 s2n=1 cp=10p
XRAMP VDD ampconfig rst=0 s1p=0 s2p=0 s2n=0 cp=10p

* WHOLE BLOCK IN RESET, FOR ITS SUPPLY CURRENT
* This instance of chargeamp is also what brings cells/chargeamp.spice (and with it
* chargeamp_ota and chargeamp_fb) into the run, so keep it.
* CMS is inside the block, so its operating-point path reaches the inner node by name.
XBS VDD 0 ibs vcms vbns vbps vcns vcps biasgen
IBS VDD ibs 100n
XSUP vdds 0 sp sn sop son 0 VDD vcms vbns vbps vcns vcps chargeamp
VSUP vdds 0 {vdd}
LSUP xsup.cms smr 1e12
BSUP smr 0 V = (v(sp)+v(sn))/2 + v(vbns) - v(vcms)

.control
set num_threads=1
op
let supply_ua = -i(vsup)*1e6
echo "supply_ua = $&supply_ua"
alterparam vd=1
reset
ac dec 20 1 1g
alterparam vd=0
alterparam id=1
reset
ac dec 20 1 1g
alterparam id=0
alterparam vc=1
reset
ac dec 20 1 1g
alterparam vc=0
alterparam ic=1
reset
ac dec 20 1 1g
* Tian: Tv = -v(return side)/v(forward side) with voltage injection,
* Ti = i(into return side)/i(into forward side) with current injection,
* T = (Tv Ti - 1)/(Tv + Ti + 2). Each measure starts from a sentinel, since a failed
* meas keeps its old value; any miss ends the run with exit code 1 and no judged figure.
let pmmin = 1e9
let cmpmmin = 1e9
let bad = 0
foreach k rst cal0 cal10 ex0 ex10 ramp
  let tv = -(ac1.v(x{$k}.ap)-ac1.v(x{$k}.an))/(ac1.v(x{$k}.bp)-ac1.v(x{$k}.bn))
  let ix = (ac2.i(v.x{$k}.vdp)-ac2.i(v.x{$k}.vdn))/2
  let ti = ix/(1-ix)
  let td = (tv*ti-1)/(tv+ti+2)
  let tdb = db(td)
  let tph = 180+cph(td)*180/pi
  let tv = -ac3.v(x{$k}.cmf)/ac3.v(x{$k}.cmo)
  let ix = ac4.i(v.x{$k}.vc)
  let ti = ix/(1-ix)
  let tc = (tv*ti-1)/(tv+ti+2)
  let tcdb = db(tc)
  let tcph = 180+cph(tc)*180/pi
  let ugf = -1
  let pm = -1e9
  let cmugf = -1
  let cmpm = -1e9
  meas ac ugf when tdb=0 fall=1
  meas ac pm find tph when tdb=0 fall=1
  meas ac cmugf when tcdb=0 fall=1
  meas ac cmpm find tcph when tcdb=0 fall=1
  if ugf < 0 or pm < -1e8 or cmugf < 0 or cmpm < -1e8
    let bad = 1
  end
  if pm < pmmin
    let pmmin = pm
  end
  if cmpm < cmpmmin
    let cmpmmin = cmpm
  end
  let ugf_{$k} = ugf
  let cmg_{$k} = tcdb[0]
  let g = tdb[0]
  let gc = tcdb[0]
  echo "pm_{$k}_deg = $&pm"
  echo "ugf_{$k}_hz = $&ugf"
  echo "loop_gain_{$k}_db = $&g"
  echo "cm_pm_{$k}_deg = $&cmpm"
  echo "cm_ugf_{$k}_hz = $&cmugf"
  echo "cm_loop_gain_{$k}_db = $&gc"
end
let tau_ex10_us = 1e6/(2*pi*ugf_ex10)
echo "tau_ex10_us = $&tau_ex10_us"
let cm_loop_gain_db = cmg_ex0
if cmg_ex10 < cmg_ex0
  let cm_loop_gain_db = cmg_ex10
end
* OTA differential gain at 1 Hz, in the EX operating point
let a = db((ac1.v(xex10.ap)-ac1.v(xex10.an))/(ac1.v(xex10.inp)-ac1.v(xex10.inn)))
let dc_gain_db = a[0]
echo "dc_gain_db = $&dc_gain_db"
echo "cm_loop_gain_db = $&cm_loop_gain_db"
if bad > 0
  echo "a loop gain measure found nothing: no judged figures"
  quit 1
end
echo "phase_margin_deg = $&pmmin"
echo "cm_phase_margin_deg = $&cmpmmin"
.endc
.end
