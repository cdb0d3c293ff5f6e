* ingcap self-test codes with no sensor, TEST raised after a frame with TEST low
.include top/ingcap.spice
.include build/seq/sequencer.spice
.include benches/include/harness.spice

* TEST and CODE change at clock 62, and are sampled at the next frame start: frames 0 and 1 run with
* TEST low and nothing attached, frame 2 calibrates after the TEST edge, frames 3 to 6 give codes 00 to 11.
.param tframe={64*tclk} tf0=24.375u
.param tstep={tf0+62*tclk}

XH VDD CLK IBIAS harness
XDUT VDD 0 CLK IBIAS RSTN TEST CODE1 CODE0 PLATE SNS1 SNS2 PW SYNC ingcap
VRSTN rst 0 PWL(0 0 20u 0 20.01u {vdd})
RRSTN rst RSTN 1k
VTEST tst 0 PWL(0 0 {tstep+tframe} 0 {tstep+tframe+10n} {vdd})
RTEST tst TEST 10k
VCODE1 cd1 0 PWL(0 0 {tstep+4*tframe} 0 {tstep+4*tframe+10n} {vdd})
RCODE1 cd1 CODE1 10k
VCODE0 cd0 0 PWL(0 0 {tstep+3*tframe} 0 {tstep+3*tframe+10n} {vdd}
+ {tstep+4*tframe} {vdd} {tstep+4*tframe+10n} 0 {tstep+5*tframe} 0 {tstep+5*tframe+10n} {vdd})
RCODE0 cd0 CODE0 10k
CPADP PLATE 0 1p
CPAD1 SNS1 0 1p
CPAD2 SNS2 0 1p

.control
set num_threads=1
save v(PW) v(SYNC)
tran 100n 730u
wrdata selftest.txt v(PW) v(SYNC)
.endc
.end
