* ingcap supply power over one converting frame, test off
.include top/ingcap.spice
.include build/seq/sequencer.spice
.include benches/include/harness.spice
.include benches/include/sensor.spice

.param tframe={64*tclk} tf0=24.375u

XH VDD CLK IBIAS harness
XDUT VDD 0 CLK IBIAS RSTN TEST CODE1 CODE0 PLATE SNS1 SNS2 PW SYNC ingcap
XS PLATE SNS1 SNS2 RATIO CPAR sensor
VRSTN rst 0 PWL(0 0 20u 0 20.01u {vdd})
RRSTN rst RSTN 1k
RTEST TEST 0 10k
RCODE1 CODE1 0 10k
RCODE0 CODE0 0 10k
VRATIO RATIO 0 0
VCPAR CPAR 0 5

.control
set num_threads=1
save v(SYNC) v(VDD) i(v.xh.vsup)
tran 100n 240u
let sync_mid = v(SYNC) - v(VDD)/2
let supply_power = -v(VDD)*i(v.xh.vsup)
meas tran tbegin when sync_mid=0 rise=2
meas tran tend when sync_mid=0 rise=3
meas tran pavg avg supply_power from=$&tbegin to=$&tend
let power_uw = pavg*1e6
let frame_us = (tend-tbegin)*1e6
echo "power_uw = $&power_uw"
echo "frame_us = $&frame_us"
.endc
.end
