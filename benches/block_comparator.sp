* comparator block bench: pulse-width error of a converting triangle, crossing delays, held drift, supply
* OUTP and OUTN follow the charge amplifier of a converting frame: reset level (0.8 V) at clock 0, a
* calibration excursion from 5.5 that latches the comparator high, reset level through the
* auto-zero at clocks 16-19, the plate step at 19.5 with a common-mode residue of cmx, pedestal A, ramp up
* B and ramp down C at u per clock (19 mV/us at 1.8 V, scaled with vdd), held in the idle, back to the
* reset level at the next frame start. Each side leaves its ideal source through the amplifier's
* closed-loop output resistance and output load. Frames: 0 r = 0 from the operating point, after an
* auto-zero at clocks 0-2 in place of the calibration frame's at 60-62, 1 r = 0
* (the figure), 2 r = +1/4, 3 r = -1/4, 4 input held at the triangle's floor after the auto-zero, for
* the drift of the held difference. Ideal crossings: (38 - 20 r) T in B, (52 + 20 r) T in C.
.param T=1.5625u u={29.6875m*vdd/1.8} cmx=30m
.option reltol=1e-4
VDD VDD 0 {vdd}
VDDC VDDC 0 {vdd}
IB VDD IBIAS 100n
XB VDD 0 IBIAS VCM VBN VBP VCN VCP biasgen
XC VDDC 0 OUTP OUTN AZ CMP VCM VBN VBP comparator

* CHARGE AMPLIFIER OUTPUTS
* 50 kohm is 1/(beta gm) of the amplifier in B; 2 pF stands for C_F and the rampgen sample load.
VOD vod 0 PWL(
+ 0u 0 8.59375u 0 8.75u {0.2*vdd/1.8} 24.84375u {0.25*vdd/1.8} 25u 0 30.46875u 0
+ 30.78125u 0 37.5u 0 48.4375u {-7*u} 70.3125u {7*u} 92.1875u {-7*u} 100u {-7*u}
+ 100.0781u 0 108.5938u 0 108.75u {0.2*vdd/1.8} 124.8438u {0.25*vdd/1.8} 125u 0 130.4688u 0
+ 130.7812u 0 137.5u 0 148.4375u {-7*u} 170.3125u {7*u} 192.1875u {-7*u} 200u {-7*u}
+ 200.0781u 0 208.5938u 0 208.75u {0.2*vdd/1.8} 224.8438u {0.25*vdd/1.8} 225u 0 230.4688u 0
+ 230.7812u {5*u} 237.5u {5*u} 248.4375u {5*u-7*u} 270.3125u {5*u+7*u} 292.1875u {5*u-7*u} 300u {5*u-7*u}
+ 300.0781u 0 308.5938u 0 308.75u {0.2*vdd/1.8} 324.8438u {0.25*vdd/1.8} 325u 0 330.4688u 0
+ 330.7812u {-5*u} 337.5u {-5*u} 348.4375u {-5*u-7*u} 370.3125u {-5*u+7*u} 392.1875u {-5*u-7*u} 400u {-5*u-7*u}
+ 400.0781u 0 408.5938u 0 408.75u {0.2*vdd/1.8} 424.8438u {0.25*vdd/1.8} 425u 0 430.4688u 0
+ 430.7812u {-7*u} 500u {-7*u})
VCMO cmo 0 PWL(
+ 0u 0 30.46875u 0 30.78125u {cmx} 100u {cmx} 100.0781u 0 130.4688u 0
+ 130.7812u {cmx} 200u {cmx} 200.0781u 0 230.4688u 0 230.7812u {cmx} 300u {cmx}
+ 300.0781u 0 330.4688u 0 330.7812u {cmx} 400u {cmx} 400.0781u 0 430.4688u 0
+ 430.7812u {cmx} 500u {cmx})
VREF ref 0 0.8
ESP sp 0 VOL = 'v(ref) + v(cmo) + v(vod)/2'
ESN sn 0 VOL = 'v(ref) + v(cmo) - v(vod)/2'
RSP sp OUTP 50k
RSN sn OUTN 50k
CLP OUTP 0 2p
CLN OUTN 0 2p

* AUTO-ZERO CONTROL, CLOCKS 16-19, THROUGH A KIT BUFFER AS IN THE TOP
VAZ az0 0 PWL(
+ 0 0 0.2u 0 0.202u {vdd} 3.325u {vdd} 3.327u 0
+ 25u 0 25.002u {vdd} 29.6875u {vdd} 29.6895u 0
+ 125u 0 125.002u {vdd} 129.6875u {vdd} 129.6895u 0
+ 225u 0 225.002u {vdd} 229.6875u {vdd} 229.6895u 0
+ 325u 0 325.002u {vdd} 329.6875u {vdd} 329.6895u 0
+ 425u 0 425.002u {vdd} 429.6875u {vdd} 429.6895u 0)
XBAZ az0 0 0 VDD VDD AZ sky130_fd_sc_hd__buf_1
CWAZ AZ 0 10f

* CMP LOAD AS IN THE TOP
XBCMP CMP 0 0 VDD VDD cmpo sky130_fd_sc_hd__buf_1
XCCMP CMP 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
CWCMP CMP 0 10f
CWO cmpo 0 10f

* A mismatch sample needs frames 0 and 1 only; the nominal run goes on for the other figures.
.csparam sampled={MC_MM_SWITCH}

.control
set num_threads=1
save v(VDD) v(CMP) v(OUTP) v(OUTN) i(vddc) v(xc.xp) v(xc.xn) v(AZ)
if sampled > 0
  let tstop = 200e-6
  let nframes = 2
else
  let tstop = 500e-6
  let nframes = 4
end
* an 8 ns step resolves the latch edges, which move by up to 15 ns on a 20 ns step
tran 8n $&tstop 0 8n
let vod = v(OUTP) - v(OUTN)
let hd = v(xc.xp) - v(xc.xn) - vod
let vhalf = 0.5 * v(VDD)[0]
let tc = 1.5625e-6
* a failed meas keeps its old value: start each from a flag and check it
foreach m cr0 cf0 pr0 pf0 cr1 cf1 pr1 pf1 cr2 cf2 pr2 pf2 cr3 cf3 pr3 pf3 idd hda hdc
  let $m = 1e30
end
* CMP edges: first rise after clock 31, first fall after clock 45; pin crossings likewise
let td = 31 * tc
meas tran cr0 when v(CMP)=$&vhalf rise=1 td=$&td
meas tran pr0 when vod=0 rise=1 td=$&td
let td = 45 * tc
meas tran cf0 when v(CMP)=$&vhalf fall=1 td=$&td
meas tran pf0 when vod=0 fall=1 td=$&td
let td = 95 * tc
meas tran cr1 when v(CMP)=$&vhalf rise=1 td=$&td
meas tran pr1 when vod=0 rise=1 td=$&td
let td = 109 * tc
meas tran cf1 when v(CMP)=$&vhalf fall=1 td=$&td
meas tran pf1 when vod=0 fall=1 td=$&td
* supply over frame 1
meas tran idd avg i(vddc) from=100u to=200u
let tfin = vecmax(time)
if tfin < tstop - 0.1e-6
  echo "ERROR: transient stopped at $&tfin"
  quit 1
end
let bad = 0
foreach m cr0 cf0 pr0 pf0 cr1 cf1 pr1 pf1 idd
  if $m > 1e29
    echo "ERROR: $m not found"
    let bad = bad + 1
  end
end
if nframes > 2
  let td = 159 * tc
  meas tran cr2 when v(CMP)=$&vhalf rise=1 td=$&td
  meas tran pr2 when vod=0 rise=1 td=$&td
  let td = 173 * tc
  meas tran cf2 when v(CMP)=$&vhalf fall=1 td=$&td
  meas tran pf2 when vod=0 fall=1 td=$&td
  let td = 223 * tc
  meas tran cr3 when v(CMP)=$&vhalf rise=1 td=$&td
  meas tran pr3 when vod=0 rise=1 td=$&td
  let td = 237 * tc
  meas tran cf3 when v(CMP)=$&vhalf fall=1 td=$&td
  meas tran pf3 when vod=0 fall=1 td=$&td
* held difference in frame 4 at clocks 20 and 60
  meas tran hda avg hd from=431.25u to=432.8125u
  meas tran hdc avg hd from=493.75u to=495.3125u
  foreach m cr2 cf2 pr2 pf2 cr3 cf3 pr3 pf3 hda hdc
    if $m > 1e29
      echo "ERROR: $m not found"
      let bad = bad + 1
    end
  end
end
* each edge in its own phase of its own frame
let lo = 31 * tc
let hi = 45 * tc
let k = 0
while k < nframes
  let f0 = k * 64 * tc
  let crk = cr0
  let cfk = cf0
  if k = 1
    let crk = cr1
    let cfk = cf1
  end
  if k = 2
    let crk = cr2
    let cfk = cf2
  end
  if k = 3
    let crk = cr3
    let cfk = cf3
  end
  if (crk - f0 < lo) | (crk - f0 > hi)
    echo "ERROR: CMP rise of frame $&k outside B"
    let bad = bad + 1
  end
  if (cfk - f0 < hi) | (cfk - f0 > 59 * tc)
    echo "ERROR: CMP fall of frame $&k outside C"
    let bad = bad + 1
  end
  let k = k + 1
end
if bad > 0
  echo "ERROR: $&bad measurements not found or out of place"
  quit 1
end
* PW error against the ideal interval (14 + 40 r) T, in % FS (0.1 T)
let e0 = ((cf0 - cr0) - 14 * tc) / tc * 10
let e1 = ((cf1 - cr1) - 14 * tc) / tc * 10
* delays from the pin crossing, and their difference, which adds to PW
let dr = (cr1 - pr1) * 1e9
let df = (cf1 - pf1) * 1e9
let ddiff = df - dr
* input at each CMP edge (slope times delay); their mean is the offset that PW sees, their
* difference the hysteresis with the dynamic lag of both edges
let s = 29.6875e-3 * v(VDD)[0] / 1.8 / tc
let trip_r = s * (cr1 - pr1) * 1e3
let trip_f = -s * (cf1 - pf1) * 1e3
let voff = (trip_r + trip_f) / 2
let vhys = trip_r - trip_f
let idd = -idd * 1e9
echo "pw_error_pct_fs = $&e1"
echo "pw_error_first_pct_fs = $&e0"
echo "delay_rise_ns = $&dr"
echo "delay_fall_ns = $&df"
echo "delay_difference_ns = $&ddiff"
echo "trip_rise_mv = $&trip_r"
echo "trip_fall_mv = $&trip_f"
echo "offset_mv = $&voff"
echo "hysteresis_lag_mv = $&vhys"
echo "i_supply_na = $&idd"
if nframes > 2
  let e2 = ((cf2 - cr2) - 24 * tc) / tc * 10
  let e3 = ((cf3 - cr3) - 4 * tc) / tc * 10
  let ew = vecmax(abs(e1))
  if abs(e2) > ew
    let ew = abs(e2)
  end
  if abs(e3) > ew
    let ew = abs(e3)
  end
  let dr2 = (cr2 - pr2) * 1e9
  let df2 = (cf2 - pf2) * 1e9
  let dr3 = (cr3 - pr3) * 1e9
  let df3 = (cf3 - pf3) * 1e9
* held difference drift over the 40 clocks a held node floats
  let drift = (hdc - hda) * 1e6
  echo "pw_error_pfs_pct_fs = $&e2"
  echo "pw_error_nfs_pct_fs = $&e3"
  echo "pw_error_worst_pct_fs = $&ew"
  echo "delay_rise_pfs_ns = $&dr2"
  echo "delay_fall_pfs_ns = $&df2"
  echo "delay_rise_nfs_ns = $&dr3"
  echo "delay_fall_nfs_ns = $&df3"
  echo "held_drift_uv = $&drift"
end
.endc
.end
