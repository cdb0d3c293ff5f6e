"""Writes benches/block_rampgen.sp: python3 scripts/make_block_rampgen.py (from the project root)."""
T = 1.5625e-6
F = 64
import os
vocm = float(os.environ.get("VOCM", "0.85"))
out = os.environ.get("BOUT", "benches/block_rampgen.sp")
# frame plan: (plate step, Vod15 - Vod5)
frames = [(0.6, 0.0), (0.6, 0.02), (0.0, 0.6), (0.0, 0.6), (0.6, 0.0)]
pts = [(0.0, 0.0)]
for k, (step, d) in enumerate(frames):
    o = k * F
    va = 0.21 - step
    vb = va + (0.18 + d - va) / 0.95
    pts += [((o + 2) * T, 0.0), ((o + 5.5) * T, 0.21), ((o + 5.5) * T + 5e-9, va),
            ((o + 15.5) * T, vb), ((o + 16) * T, vb), ((o + 16) * T + 20e-9, 0.0)]
tend = (4 * F + 17) * T

def pwl(sign):
    s = []
    for t, v in pts:
        s.append("%.6gu %.5g" % (t * 1e6, vocm + sign * v / 2))
    lines = []
    for i in range(0, len(s), 6):
        lines.append("+ " + " ".join(s[i:i + 6]))
    return "\n".join(lines)

def tt(x):
    return "%.6gu" % (x * T * 1e6)

w = []
w.append("* rampgen block bench: currents, ratio, update gain, preset, floor, supply")
w.append("* Written by scripts/make_block_rampgen.py; edit that and rerun it.")
w.append("""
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
VIN in INN 0""")
w.append("VOP OUTP 0 PWL(\n" + pwl(+1) + ")")
w.append("VON OUTN 0 PWL(\n" + pwl(-1) + ")")
w.append("""VSRV SRV 0 PULSE({vdd} 0 {15.5*T} 2n 2n {48*T-2n} {64*T})
VS1 SMP1 0 PULSE(0 {vdd} {4*T} 2n 2n {T-2n} {64*T})
VS2 SMP2 0 PULSE(0 {vdd} {14*T} 2n 2n {T-2n} {64*T})
VUPD UPD 0 PULSE(0 {vdd} {16*T} 2n 2n {T-2n} {64*T})
VUP UP 0 PULSE(0 {vdd} {31.5*T} 2n 2n {14*T-2n} {64*T})
VDN1 DN dnm PULSE(0 {vdd} {24.5*T} 2n 2n {7*T-2n} {64*T})
VDN2 dnm 0 PULSE(0 {vdd} {45.5*T} 2n 2n {14*T-2n} {64*T})
VRH RSTH 0 PWL(0 {vdd} {T} {vdd} {T+2n} 0)
""")
c = []
c.append(".control")
c.append("set num_threads=1")
c.append("save i(vip) i(vin) i(vddr) v(xrg.vh) v(VCM) v(VBN)")
c.append("tran 10n %s 0 20n" % ("%.6gu" % (tend * 1e6)))
meas = []
def m(name, kind, expr, a, b):
    meas.append((name, "meas tran %s %s %s from=%s to=%s" % (name, kind, expr, tt(a), tt(b))))
for k in range(5):
    o = k * F
    m("ip%d" % k, "avg", "i(vip)", o + 6, o + 15)
    m("in%d" % k, "avg", "i(vin)", o + 6, o + 15)
m("ipd", "avg", "i(vip)", 46, 59)
m("ind", "avg", "i(vin)", 46, 59)
m("ipu", "avg", "i(vip)", 32, 45)
m("inu", "avg", "i(vin)", 32, 45)
m("idd", "avg", "i(vddr)", F, 2 * F)
m("vh0a", "avg", "v(xrg.vh)", 15.6, 15.9)
m("vh0b", "avg", "v(xrg.vh)", 22.5, 24)
m("vh1a", "avg", "v(xrg.vh)", F + 15.6, F + 15.9)
m("vh1b", "avg", "v(xrg.vh)", F + 22.5, F + 24)
m("vh1d", "avg", "v(xrg.vh)", F + 30, F + 31)
m("vh1c", "avg", "v(xrg.vh)", F + 61, F + 62)
m("vcm0", "avg", "v(VCM)", 0.5, 0.9)
m("vcmhi", "max", "v(VCM)", 2, 4 * F + 16)
m("vcmlo", "min", "v(VCM)", 2, 4 * F + 16)
m("vbn0", "avg", "v(VBN)", 0.5, 0.9)
m("vbnhi", "max", "v(VBN)", 2, 4 * F + 16)
m("vbnlo", "min", "v(VBN)", 2, 4 * F + 16)
names = " ".join(n for n, _ in meas)
c.append("* a failed meas keeps its old value: start each from a flag and check it")
c.append("foreach m %s\n  let $m = 1e30\nend" % names)
notes = {"ip0": "servo current in each frame's window, clocks 6 to 15",
         "ipd": "frame 0 ramp: DN in [46,59], UP in [32,45]",
         "idd": "supply of rampgen over frame 1",
         "vh0a": "vh before and after the zero update (frame 0) and the +20 mV update (frame 1)",
         "vh1d": "vh drift in frame 1, clocks 30 to 61",
         "vcm0": "VCM and VBN disturbance over the run"}
for name, line in meas:
    if name in notes:
        c.append("* " + notes[name])
    c.append(line)
c.append("let tfin = vecmax(time)")
c.append("if tfin < %g\n  echo \"ERROR: transient stopped at $&tfin\"\n  quit 1\nend" % (tend * 0.9999))
c.append("let bad = 0")
c.append("foreach m %s\n  if $m > 1e29\n    echo \"ERROR: $m not found\"\n    let bad = bad + 1\n  end\nend" % names)
c.append("""if bad > 0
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
.end""")
open(out, "w").write("\n".join(w) + "\n" + "\n".join(c) + "\n")
