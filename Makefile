# ingcap build and test targets.
PDK_ROOT ?= /opt/pdk
KIT_SPICE = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
PYTHON ?= python3
YOSYS ?= yosys

SEQ = build/seq
SEQ_PORTS = VDD VSS CLK RSTN TEST CODE1 CODE0 CMP RST AZ S1P S2P S2N SRV SMP1 SMP2 UPD RSTH UP DN PLATE_CTL PW SYNC TESTQ CODEQ1 CODEQ0

.PHONY: seq test check demo plot

seq: $(SEQ)/sequencer.spice

$(SEQ)/sequencer.json: rtl/sequencer.sv rtl/synth.tcl
	mkdir -p $(SEQ)
	TMPDIR=/tmp PDK_ROOT=$(PDK_ROOT) SEQ_JSON=$@ $(YOSYS) -q -l $(SEQ)/yosys.log -c rtl/synth.tcl

# The port order check guards the pin list that the analog top relies on.
$(SEQ)/sequencer.spice: $(SEQ)/sequencer.json ingcap/netlist2spice.py
	$(PYTHON) -m ingcap.netlist2spice $< $(KIT_SPICE) $@
	grep -qx '.subckt sequencer $(SEQ_PORTS)' $@ || { echo "$@: ports not in the order $(SEQ_PORTS)"; rm -f $@; exit 1; }

test:
	$(PYTHON) -m pytest -q tests

# SIGN-OFF
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

check: seq test
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# DEMONSTRATION
# One calibration frame and one conversion of r = 0 at 5 pF, typical corner, nominal devices.
DEMO_RUN = build/signoff/ingcap.sim.offset/spec/offset/tt

demo: seq
	signoff sim signoff/ingcap.toml offset --corner tt --samples 0

plot: demo
	$(PYTHON) -m scripts.plot_conversion $(DEMO_RUN)/offset.txt doc/conversion.png
