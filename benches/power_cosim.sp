* ingcap at -FS and +FS, sequencer co-simulated, the twin of the power deck
.include top/ingcap.spice
.include benches/include/sequencer_cosim.spice
.include benches/include/harness.spice
.include benches/include/sensor.spice
.include benches/include/power_rig.spice

.control
set num_threads=1
save v(PW) v(SYNC) v(VDD) v(xdut.xseq.UNKNOWN)
tran 100n $&tstop 0 $&tmax
wrdata power_cosim.txt v(PW) v(SYNC) v(VDD) v(xdut.xseq.UNKNOWN)
.endc
.end
