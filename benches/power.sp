* ingcap supply power, test off, sequencer at gate level
.include top/ingcap.spice
.include build/seq/sequencer.spice
.include benches/include/harness.spice
.include benches/include/sensor.spice
.include benches/include/power_rig.spice

.control
set num_threads=1
save v(PW) v(SYNC) v(VDD) i(v.xh.vsup)
tran 100n $&tstop 0 $&tmax
let sync_mid = v(SYNC) - v(VDD)/2
let supply_power = -v(VDD)*i(v.xh.vsup)
let tbegin = -1
let tend = -1
meas tran tbegin when sync_mid=0 rise=2
meas tran tend when sync_mid=0 rise=3
if tbegin < 0 or tend < 0
  echo "power: no whole frame 1 in the gate-level run"
  quit 1
end
meas tran pavg avg supply_power from=$&tbegin to=$&tend
let power_uw = pavg*1e6
let frame_us = (tend-tbegin)*1e6
echo "power_uw = $&power_uw"
echo "frame_us = $&frame_us"
wrdata power_gates.txt v(PW) v(SYNC)
.endc
.end
