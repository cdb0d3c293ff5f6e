* rampgen block bench: currents, ratio, update gain, preset, floor, supply
* Written by scripts/make_block_rampgen.py; edit that and rerun it.

* The amplifier's virtual grounds: INP and INN held at VCM, currents measured.
* OUTP and OUTN emulate the amplifier output: Vod rises 60 mV a clock under I_S,
* the plate steps it by -0.6 V at 5.5. Frame 0 from preset with Vod(15) = Vod(5),
* frame 1 with Vod(15) - Vod(5) = +20 mV, frames 2 and 3 with no plate charge
* (+0.6 V), frame 4 measures the floor.
.param T=1.5625u
* The hold node integrates femtocoulombs: small gmin and tight tolerances, or the default gmin leaks pA.
.option gmin=1e-15 reltol=1e-5 method=gear
VDD VDD 0 {vdd}
VDDR VDDR 0 {vdd}
IB VDD IBIAS 100n
XB VDD 0 IBIAS VCM VBN VBP VCN VCP biasgen
XRG VDDR 0 INP INN OUTP OUTN SRV SMP1 SMP2 UPD UP DN RSTH VCM VBN VBP VCN VCP rampgen
EP ip 0 VCM 0 1
EN in 0 VCM 0 1
VIP ip INP 0
VIN in INN 0
VOP OUTP 0 PWL(
+ 0u 0.85 3.125u 0.85 8.59375u 0.955 8.59875u 0.655 24.2188u 0.955 25u 0.955
+ 25.02u 0.85 103.125u 0.85 108.594u 0.955 108.599u 0.655 124.219u 0.96553 125u 0.96553
+ 125.02u 0.85 203.125u 0.85 208.594u 0.955 208.599u 0.955 224.219u 1.255 225u 1.255
+ 225.02u 0.85 303.125u 0.85 308.594u 0.955 308.599u 0.955 324.219u 1.255 325u 1.255
+ 325.02u 0.85 403.125u 0.85 408.594u 0.955 408.599u 0.655 424.219u 0.955 425u 0.955
+ 425.02u 0.85)
VON OUTN 0 PWL(
+ 0u 0.85 3.125u 0.85 8.59375u 0.745 8.59875u 1.045 24.2188u 0.745 25u 0.745
+ 25.02u 0.85 103.125u 0.85 108.594u 0.745 108.599u 1.045 124.219u 0.73447 125u 0.73447
+ 125.02u 0.85 203.125u 0.85 208.594u 0.745 208.599u 0.745 224.219u 0.445 225u 0.445
+ 225.02u 0.85 303.125u 0.85 308.594u 0.745 308.599u 0.745 324.219u 0.445 325u 0.445
+ 325.02u 0.85 403.125u 0.85 408.594u 0.745 408.599u 1.045 424.219u 0.745 425u 0.745
+ 425.02u 0.85)
VSRV SRV 0 PULSE({vdd} 0 {15.5*T} 2n 2n {48*T-2n} {64*T})
VS1 SMP1 0 PULSE(0 {vdd} {4*T} 2n 2n {T-2n} {64*T})
VS2 SMP2 0 PULSE(0 {vdd} {14*T} 2n 2n {T-2n} {64*T})
VUPD UPD 0 PULSE(0 {vdd} {16*T} 2n 2n {T-2n} {64*T})
VUP UP 0 PULSE(0 {vdd} {31.5*T} 2n 2n {14*T-2n} {64*T})
VDN1 DN dnm PULSE(0 {vdd} {24.5*T} 2n 2n {7*T-2n} {64*T})
VDN2 dnm 0 PULSE(0 {vdd} {45.5*T} 2n 2n {14*T-2n} {64*T})
VRH RSTH 0 PWL(0 {vdd} {T} {vdd} {T+2n} 0)

.control
set num_threads=1
save i(vip) i(vin) i(vddr) v(xrg.vh) v(VCM) v(VBN)
tran 10n 426.562u 0 20n
* a failed meas keeps its old value: start each from a flag and check it
foreach m ip0 in0 ip1 in1 ip2 in2 ip3 in3 ip4 in4 ipd ind ipu inu idd vh0a vh0b vh1a vh1b vh1d vh1c vcm0 vcmhi vcmlo vbn0 vbnhi vbnlo
  let $m = 1e30
end
* servo current in each frame's window, clocks 6 to 15
meas tran ip0 avg i(vip) from=9.375u to=23.4375u
meas tran in0 avg i(vin) from=9.375u to=23.4375u
meas tran ip1 avg i(vip) from=109.375u to=123.438u
meas tran in1 avg i(vin) from=109.375u to=123.438u
meas tran ip2 avg i(vip) from=209.375u to=223.438u
meas tran in2 avg i(vin) from=209.375u to=223.438u
meas tran ip3 avg i(vip) from=309.375u to=323.438u
meas tran in3 avg i(vin) from=309.375u to=323.438u
meas tran ip4 avg i(vip) from=409.375u to=423.438u
meas tran in4 avg i(vin) from=409.375u to=423.438u
* frame 0 ramp: DN in [46,59], UP in [32,45]
meas tran ipd avg i(vip) from=71.875u to=92.1875u
meas tran ind avg i(vin) from=71.875u to=92.1875u
meas tran ipu avg i(vip) from=50u to=70.3125u
meas tran inu avg i(vin) from=50u to=70.3125u
* supply of rampgen over frame 1
meas tran idd avg i(vddr) from=100u to=200u
* vh before and after the zero update (frame 0) and the +20 mV update (frame 1)
meas tran vh0a avg v(xrg.vh) from=24.375u to=24.8438u
meas tran vh0b avg v(xrg.vh) from=35.1563u to=37.5u
meas tran vh1a avg v(xrg.vh) from=124.375u to=124.844u
meas tran vh1b avg v(xrg.vh) from=135.156u to=137.5u
* vh drift in frame 1, clocks 30 to 61
meas tran vh1d avg v(xrg.vh) from=146.875u to=148.438u
meas tran vh1c avg v(xrg.vh) from=195.312u to=196.875u
* VCM and VBN disturbance over the run
meas tran vcm0 avg v(VCM) from=0.78125u to=1.40625u
meas tran vcmhi max v(VCM) from=3.125u to=425u
meas tran vcmlo min v(VCM) from=3.125u to=425u
meas tran vbn0 avg v(VBN) from=0.78125u to=1.40625u
meas tran vbnhi max v(VBN) from=3.125u to=425u
meas tran vbnlo min v(VBN) from=3.125u to=425u
let tfin = vecmax(time)
if tfin < 0.00042652
  echo "ERROR: transient stopped at $&tfin"
  quit 1
end
let bad = 0
foreach m ip0 in0 ip1 in1 ip2 in2 ip3 in3 ip4 in4 ipd ind ipu inu idd vh0a vh0b vh1a vh1b vh1d vh1c vcm0 vcmhi vcmlo vbn0 vbnhi vbnlo
  if $m > 1e29
    echo "ERROR: $m not found"
    let bad = bad + 1
  end
end
if bad > 0
  echo "ERROR: $&bad measurements not found"
  quit 1
end
* currents in nA: source side into INP, sink side out of INN, averaged
let is0 = (in0 - ip0) / 2 * 1e9
let is1 = (in1 - ip1) / 2 * 1e9
let is2 = (in2 - ip2) / 2 * 1e9
let is4 = (in4 - ip4) / 2 * 1e9
let iru = (inu - ipu) / 2 * 1e9
let ird = (ipd - ind) / 2 * 1e9
let ratio = is1 / (iru + ird)
let ratioerr = (ratio - 1) * 100
let icms = -(ip1 + in1) * 1e9
let icmr = -(ipu + inu) * 1e9
* update: dVH per volt of Vod(15) - Vod(5), zero-input step removed
let dvh0 = (vh0b - vh0a) * 1e3
let dvh1 = (vh1b - vh1a) * 1e3
let dvhv = (dvh1 - dvh0) / 20
* g: fraction of an I_S error removed per update, 2.604 mV of Vod per nA of I_S
let g = -((is2 - is1) - (is1 - is0)) * 2.604 / 20
let voff = -dvh0 / dvhv
let ioff = voff / 2.604
let drift = (vh1c - vh1d) * 1e6 / (31 * 1.5625)
let idd = -idd * 1e9
let dvcm = 1e3 * vecmax(abs(vcmhi - vcm0) + abs(vcmlo - vcm0))
let dvbn = 1e3 * vecmax(abs(vbnhi - vbn0) + abs(vbnlo - vbn0))
echo "i_preset_na = $&is0"
echo "i_servo_na = $&is1"
echo "i_ramp_up_na = $&iru"
echo "i_ramp_dn_na = $&ird"
echo "servo_ramp_ratio = $&ratio"
echo "servo_ramp_ratio_err_pct = $&ratioerr"
echo "i_cm_servo_na = $&icms"
echo "i_cm_ramp_na = $&icmr"
echo "dvh_per_vod = $&dvhv"
echo "update_gain = $&g"
echo "update_offset_vod_mv = $&voff"
echo "update_offset_is_na = $&ioff"
echo "vh_drift_v_per_s = $&drift"
echo "i_floor_na = $&is4"
echo "i_supply_na = $&idd"
echo "vcm_move_mv = $&dvcm"
echo "vbn_move_mv = $&dvbn"
.endc
.end
