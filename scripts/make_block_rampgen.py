"""Writes benches/block_rampgen.sp: python3 scripts/make_block_rampgen.py (from the project root)."""
import os

T = 1.5625e-6
F = 64
vocm = float(os.environ.get("VOCM", "0.80"))
out = os.environ.get("BOUT", "benches/block_rampgen.sp")

# Output transient at the plate edge, from the whole circuit at tt (offset bench, frame 1):
# (clocks after the edge, Vod and output common mode minus their values at the edge).
# OUTP overshoots VDD by 0.26 V for 50 ns; the bench scales the excursion with VDD.
EDGE = [(0.001, 0.165, 0.657), (0.002, 0.448, 0.655), (0.003, 0.706, 0.608), (0.005, 1.108, 0.525),
        (0.007, 1.300, 0.524), (0.010, 1.360, 0.517), (0.015, 1.331, 0.486), (0.020, 1.288, 0.458),
        (0.030, 1.220, 0.408), (0.040, 1.162, 0.364), (0.060, 1.060, 0.279), (0.080, 0.961, 0.197),
        (0.100, 0.861, 0.115), (0.150, 0.652, -0.047), (0.200, 0.518, -0.138), (0.300, 0.391, -0.196),
        (0.400, 0.318, -0.219), (0.500, 0.284, -0.222), (1.000, 0.223, -0.188), (1.500, 0.138, -0.166),
        (2.500, -0.034, -0.124)]
SLOPE_WC = 0.0286   # Vod per clock before the edge in the whole circuit

# Frames: (kind, windows); a window is (spike, Vod(15) - Vod(5), output CM change from 5 to 15).
# conv: one window at 0 and the ramps; cal: windows at 12 and 36, each with its own SRV, as the
# sequencer's calibration frame runs them.
# spike False means no plate charge: Vod rises 60 mV a clock through the window.
# The mirror gate vm is joined to vh from each update to the next window (SRV) or ramp, so
# every measured window, calibration windows included, runs on the gate held since the last join, as
# in the whole circuit.
FRAMES = [
    ("conv", [(True, 0.0, 0.0)]),      # 0: zero window from preset
    ("cal", [(True, 0.0, 0.0)] * 2),   # 1: calibration frame, two zero windows
    ("conv", [(True, 0.0, 0.0)]),      # 2: zero window, first after calibration
    ("conv", [(True, 0.0, 0.0)]),      # 3: zero window on the held gate; ramp currents
    ("conv", [(True, 0.02, 0.0)]),     # 4: +20 mV, update gain
    ("conv", [(True, 0.0, 0.02)]),     # 5: zero window, output CM 20 mV higher at 15 than before
    ("conv", [(False, 0.6, 0.0)]),     # 6: no plate charge, servo current falls
    ("conv", [(False, 0.6, 0.0)]),     # 7: again, down to the floor
    ("conv", [(True, 0.0, 0.0)]),      # 8: floor current
]
OFF = {"conv": [0], "cal": [12, 36]}   # window starts in the frame, in clocks
ZERO = [(0, 0), (1, 0), (1, 1), (2, 0), (3, 0), (5, 0)]   # (frame, window) with Vod(15) = Vod(5)
GAIN = 4   # the +20 mV frame; the zero frame before it is its reference


def window(c0, spike, d, dcm):
    """(clock, Vod, CM, scaled) points of one servo window starting at clock c0; a scaled point
    holds (value at the edge, excursion) pairs, the excursion scaled with VDD."""
    p = [(c0 + 2, 0.0, 0.0, False)]
    if not spike:
        v5 = 0.18
        p += [(c0 + 15, v5 + d, 0.0, False), (c0 + 16, v5 + d + (v5 + d) / 13, 0.0, False)]
        return p
    v5 = 3 * SLOPE_WC
    ve = 3.5 * SLOPE_WC
    p += [(c0 + 5.5, ve, 0.0, False)]
    for dt, dv, dc in EDGE:
        p.append((c0 + 5.5 + dt, (ve, dv), (0.0, dc), True))
    tail_v = ve + EDGE[-1][1]
    tail_c = EDGE[-1][2]
    p += [(c0 + 10, tail_v + (v5 + d - tail_v) * 2 / 7, tail_c / 3, False),
          (c0 + 15, v5 + d, dcm, False), (c0 + 16, v5 + d + (v5 + d - tail_v) / 7, dcm, False)]
    return p


pts = [(0.0, 0.0, 0.0, False)]
for k, (kind, wins) in enumerate(FRAMES):
    for j, (spike, d, dcm) in enumerate(wins):
        c0 = k * F + OFF[kind][j]
        if j == 0:
            pts.append((c0 + 2 - 0.0001, 0.0, 0.0, False))
        pts += window(c0, spike, d, dcm)
        pts.append((c0 + 16 + 0.0128, 0.0, 0.0, False))   # reset, 20 ns
nfr = len(FRAMES)
tend = ((nfr - 1) * F + 17) * T


def pwl(sign):
    s = []
    for c, v, cm, sc in pts:
        if sc:
            vb, vd = v
            cb, cd = cm
            e = "{%.5g+%.5g*vdd/1.8}" % (vocm + cb + sign * vb / 2, cd + sign * vd / 2)
        else:
            e = "%.5g" % (vocm + cm + sign * v / 2)
        s.append("%.7gu %s" % (c * T * 1e6, e))
    return "\n".join("+ " + " ".join(s[i:i + 5]) for i in range(0, len(s), 5))


EDGE_US = 0.01   # 10 ns control edges: with 2 ns ones the step control failed at ss, 0 C


def pulses(windows):
    """PWL of a logic control high over the listed (start, end) clock intervals."""
    s = ["0 0"]
    for a, b in windows:
        if a <= 0:   # high from the start
            s = ["0 {vdd} %.7gu {vdd} %.7gu 0" % (b * T * 1e6, b * T * 1e6 + EDGE_US)]
            continue
        s.append("%.7gu 0 %.7gu {vdd} %.7gu {vdd} %.7gu 0" % (a * T * 1e6, a * T * 1e6 + EDGE_US,
                                                           b * T * 1e6, b * T * 1e6 + EDGE_US))
    return "\n".join("+ " + " ".join(s[i:i + 2]) for i in range(0, len(s), 2))


srv, smp1, smp2, upd, up, dn = [], [], [], [], [], []
for k, (kind, wins) in enumerate(FRAMES):
    o = k * F
    for j in range(len(wins)):
        c0 = o + OFF[kind][j]
        srv.append((c0 - 0.5 if c0 else 0, c0 + 15.5))
        smp1.append((c0 + 4, c0 + 5))
        smp2.append((c0 + 14, c0 + 15))
        upd.append((c0 + 16, c0 + 17))
    if kind == "conv":
        up.append((o + 31.5, o + 45.5))
        dn += [(o + 24.5, o + 31.5), (o + 45.5, o + 59.5)]


def tt(x):
    return "%.7gu" % (x * T * 1e6)


w = []
w.append("* rampgen block bench: currents, ratio, update gain and update charge, preset, floor, supply")
w.append("* Written by scripts/make_block_rampgen.py; edit that and rerun it.")
w.append("""
* The amplifier's virtual grounds: INP and INN held at VCM, currents measured.
* OUTP and OUTN emulate the amplifier output as the whole circuit shows it at tt: Vod rises under
* I_S, and at the plate edge (5.5) both outputs jump, OUTP 0.26 V above VDD for 50 ns (the jump
* scales with VDD), then settle. Frames: 0 zero window from preset, 1 calibration frame of two
* zero windows at clocks 12 and 36, 2 zero window after calibration, 3 zero window with ramps (ramp currents),
* 4 Vod(15) - Vod(5) = +20 mV, 5 zero window with the output common mode at 15 20 mV above the
* earlier windows', 6 and 7 no plate charge (+0.6 V), 8 the floor. UP and DN run as in a converting
* frame; vm is joined from each update to the next SRV or ramp and held after.
* OUTP and OUTN come through 100 ohm, the amplifier's closed-loop output, and the supply through
* 0.5 ohm: with ideal sources there the step control failed at SMP2 edges (timestep too small).
* A zero window has Vod(15) = Vod(5); its update charge is what the update puts on the hold
* capacitor, read from x - vh where x has settled, before and after the update.
.param T=1.5625u
* The hold node integrates femtocoulombs: small gmin and tight tolerances, or the default gmin leaks pA.
* rshunt: the stacks of the NOR gates leave inner nodes floating, and without it the step control
* failed at some sample edges (timestep too small); at 1e16 ohm it leaks 0.08 fA from the hold nodes.
.option gmin=1e-15 reltol=1e-5 rshunt=1e16 method=gear
VDD VDD 0 {vdd}
VDDR VDDR_s 0 {vdd}
RDDR VDDR_s VDDR 0.5
IB VDD IBIAS 100n
XB VDD 0 IBIAS VCM VBN VBP VCN VCP biasgen
XRG VDDR 0 INP INN OUTP OUTN SRV SMP1 SMP2 UPD UP DN RSTH VCM VBN VBP VCN VCP rampgen
EP ip 0 VCM 0 1
EN in 0 VCM 0 1
VIP ip INP 0
VIN in INN 0""")
w.append("VOP OUTP_s 0 PWL(\n" + pwl(+1) + ")")
w.append("ROP OUTP_s OUTP 100")
w.append("VON OUTN_s 0 PWL(\n" + pwl(-1) + ")")
w.append("RON OUTN_s OUTN 100")
w.append("* Each control through 1 kohm, a kit buffer's output: with ideal sources on the gates the step")
w.append("* control failed at some sample edges (timestep too small on the RSTH source's branch).")
for name, node, lst in (("VSRV", "SRV", srv), ("VS1", "SMP1", smp1), ("VS2", "SMP2", smp2),
                        ("VUPD", "UPD", upd), ("VUP", "UP", up), ("VDN", "DN", dn)):
    w.append("%s %s_s 0 PWL(\n%s)" % (name, node, pulses(lst)))
    w.append("R%s %s_s %s 1k" % (name[1:], node, node))
w.append("VRH RSTH_s 0 PWL(0 {vdd} {T} {vdd} {T+10n} 0)")
w.append("RRH RSTH_s RSTH 1k")

c = []
c.append(".control")
c.append("set num_threads=1")
c.append("save i(vip) i(vin) i(vddr) v(xrg.vh) v(xrg.vm) v(xrg.x) v(xrg.vr) v(VCM) v(VBN) v(OUTP) v(OUTN)")
c.append("tran 10n %s 0 20n" % tt(tend / T))
c.append("let vxh = v(xrg.x) - v(xrg.vh)")
c.append("let vhm = v(xrg.vh) - v(xrg.vm)")
meas = []


def m(name, kind, expr, a, b):
    meas.append((name, "meas tran %s %s %s from=%s to=%s" % (name, kind, expr, tt(a), tt(b))))


for k in range(nfr):
    o = k * F
    m("ip%d" % k, "avg", "i(vip)", o + 6, o + 15)
    m("in%d" % k, "avg", "i(vin)", o + 6, o + 15)
# ramps of the zero frame before the +20 mV one: the same held gate as that frame's window
m("ipd", "avg", "i(vip)", (GAIN - 1) * F + 46, (GAIN - 1) * F + 59)
m("ind", "avg", "i(vin)", (GAIN - 1) * F + 46, (GAIN - 1) * F + 59)
m("ipu", "avg", "i(vip)", (GAIN - 1) * F + 32, (GAIN - 1) * F + 45)
m("inu", "avg", "i(vin)", (GAIN - 1) * F + 32, (GAIN - 1) * F + 45)
R = GAIN - 1   # the zero frame whose ramps and supply are measured
m("idd", "avg", "i(vddr)", R * F, (R + 1) * F)
m("vh1d", "avg", "v(xrg.vh)", R * F + 30, R * F + 31)
m("vh1c", "avg", "v(xrg.vh)", R * F + 61, R * F + 62)
# held gate: its distance from vh as the join opens, and its drift from then to the next update
m("vmj", "avg", "vhm", R * F + 24.2, R * F + 24.45)
m("vma", "avg", "v(xrg.vm)", R * F + 26, R * F + 27)
m("vmb", "avg", "v(xrg.vm)", (R + 1) * F + 14.5, (R + 1) * F + 15.5)
m("vhb", "avg", "v(xrg.vh)", R * F + 26, R * F + 27)
# x - vh is the hold charge only while x sits at vr, so read it where x has settled: from clock 12,
# before the second sample kicks vr, to 22 clocks (calibration) or 22.5 (conversion) from its start.
for i, (k, j) in enumerate(ZERO + [(GAIN, 0)]):
    c0 = k * F + OFF[FRAMES[k][0]][j]
    after = 22 if FRAMES[k][0] == "cal" else 22.5
    m("qa%d" % i, "avg", "vxh", c0 + 12, c0 + 13.5)
    m("qb%d" % i, "avg", "vxh", c0 + after, c0 + after + 1.5)
m("vcm0", "avg", "v(VCM)", 0.5, 0.9)
m("vcmhi", "max", "v(VCM)", 2, (nfr - 1) * F + 16)
m("vcmlo", "min", "v(VCM)", 2, (nfr - 1) * F + 16)
m("vbn0", "avg", "v(VBN)", 0.5, 0.9)
m("vbnhi", "max", "v(VBN)", 2, (nfr - 1) * F + 16)
m("vbnlo", "min", "v(VBN)", 2, (nfr - 1) * F + 16)
m("vopk", "max", "v(OUTP)", 5, 6)
names = " ".join(n for n, _ in meas)
c.append("* a failed meas keeps its old value: start each from a flag and check it")
c.append("foreach m %s\n  let $m = 1e30\nend" % names)
notes = {"ip0": "servo current in each frame's window, clocks 6 to 15",
         "ipd": "frame %d ramp: DN in [46,59], UP in [32,45]" % R,
         "idd": "supply of rampgen over frame %d" % R,
         "vh1d": "vh drift in frame %d, clocks 30 to 61" % R,
         "vmj": "vm against vh: as the join opens, after, and 52 clocks of hold",
         "qa0": "x - vh before and after each zero update",
         "vcm0": "VCM and VBN disturbance over the run",
         "vopk": "OUTP peak at the first plate edge"}
for name, line in meas:
    if name in notes:
        c.append("* " + notes[name])
    c.append(line)
c.append("let tfin = vecmax(time)")
c.append("if tfin < %g\n  echo \"ERROR: transient stopped at $&tfin\"\n  quit 1\nend" % (tend * 0.9999))
c.append("let bad = 0")
c.append("foreach m %s\n  if $m > 1e29\n    echo \"ERROR: $m not found\"\n    let bad = bad + 1\n  end\nend" % names)
nz = len(ZERO)
zg = ZERO.index((GAIN - 1, 0))   # the zero update just before the +20 mV one
last = nfr - 1
c.append("""if bad > 0
  echo "ERROR: $&bad measurements not found"
  quit 1
end
* currents in nA: source side into INP, sink side out of INN, averaged over clocks 6 to 15
let is0 = (in0 - ip0) / 2 * 1e9
let isr = (in%(r)d - ip%(r)d) / 2 * 1e9
let isz = (in%(z)d - ip%(z)d) / 2 * 1e9
let isg = (in%(g)d - ip%(g)d) / 2 * 1e9
let isf = (in%(f)d - ip%(f)d) / 2 * 1e9
let iru = (inu - ipu) / 2 * 1e9
let ird = (ipd - ind) / 2 * 1e9
let ratio = isz / (iru + ird)
let ratioerr = (ratio - 1) * 100
let icms = -(ip%(z)d + in%(z)d) * 1e9
let icmr = -(ipu + inu) * 1e9
* update charge: the hold capacitor's own value at this corner times the change of x - vh, in fC
let ch = @c.xrg.xch.c1[capacitance]
let chpf = ch * 1e12
let qworst = 0
let qsigned = 0""" % dict(r=GAIN - 1, z=GAIN, g=GAIN + 1, f=last))
for i in range(nz + 1):
    c.append("let q%d = (qb%d - qa%d) * ch * 1e15" % (i, i, i))
for i in range(nz):
    c.append("let qabs = abs(q%d)\nif qabs > qworst\n  let qworst = qabs\n  let qsigned = q%d\nend" % (i, i))
c.append("""* update gain: vh per volt of Vod(15) - Vod(5), the +20 mV update less the zero one before it
let dvhv = -(q%(n)d - q%(zg)d) * 1e-15 / ch / 0.02
* g: fraction of an I_S error removed per update, 2.604 mV of Vod per nA of I_S, with the step
* of the zero update before it taken off
let g = -((isg - isz) - (isz - isr)) * 2.604 / 20
* zero update as Vod(15) - Vod(5) and as servo current
let voff = q%(zg)d * 1e-15 / ch / dvhv * 1e3
let ioff = voff / 2.604
let drift = (vh1c - vh1d) * 1e6 / (31 * 1.5625)
let joinres = vmj * 1e3
let vmoff = (vma - vhb) * 1e3
let vmdrift = (vmb - vma) * 1e6
let idd = -idd * 1e9
let dvcm = 1e3 * vecmax(abs(vcmhi - vcm0) + abs(vcmlo - vcm0))
let dvbn = 1e3 * vecmax(abs(vbnhi - vbn0) + abs(vbnlo - vbn0))
* worst update charge as a servo current error: over the charge of one nA (2.604 mV of Vod)
let qpct = qsigned / (ch * 1e15 * abs(dvhv) * 2.604e-3 * isz) * 100
echo "i_preset_na = $&is0"
echo "i_servo_na = $&isz"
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
echo "c_hold_pf = $&chpf\"""" % dict(n=nz, zg=zg))
for i in range(nz):
    c.append('echo "update_charge_w%d_fc = $&q%d"' % (i, i))
c.append("""echo "update_charge_fc = $&qsigned"
echo "update_charge_abs_fc = $&qworst"
echo "update_charge_is_pct = $&qpct"
echo "outp_peak_v = $&vopk"
echo "vh_drift_v_per_s = $&drift"
echo "join_residue_mv = $&joinres"
echo "vm_minus_vh_held_mv = $&vmoff"
echo "vm_hold_drift_uv = $&vmdrift"
echo "i_floor_na = $&isf"
echo "i_supply_na = $&idd"
echo "vcm_move_mv = $&dvcm"
echo "vbn_move_mv = $&dvbn"
.endc
.end""")
open(out, "w").write("\n".join(w) + "\n" + "\n".join(c) + "\n")
