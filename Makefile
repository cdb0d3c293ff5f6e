# ingcap build and test targets.
PDK_ROOT ?= /opt/pdk
KIT_SPICE = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
KIT_VERILOG = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
PYTHON ?= python3
YOSYS ?= yosys

SEQ = build/seq
SEQ_PORTS = VDD VSS CLK RSTN TEST CODE1 CODE0 CMP RST AZ S1P S2P S2N SRV SMP1 SMP2 UPD RSTH UP DN PLATE_CTL PW SYNC TESTQ CODEQ1 CODEQ0

.PHONY: seq test check demo plot views views-slow-cold views-step crossings

seq: $(SEQ)/sequencer.spice $(SEQ)/sequencer_gates.spice $(SEQ)/sequencer_cosim

$(SEQ)/sequencer.json $(SEQ)/sequencer.v &: rtl/sequencer.sv rtl/synth.tcl
	mkdir -p $(SEQ)
	TMPDIR=/tmp PDK_ROOT=$(PDK_ROOT) SEQ_JSON=$(SEQ)/sequencer.json SEQ_VERILOG=$(SEQ)/sequencer.v \
	  $(YOSYS) -q -l $(SEQ)/yosys.log -c rtl/synth.tcl

# CO-SIMULATED VIEW
# Copy the kit's models with a 1 ns time precision: at 1 ps, ngspice's steps back reach Icarus as time reversals.
$(SEQ)/kit/%.v: $(KIT_VERILOG)/%.v
	mkdir -p $(SEQ)/kit
	sed 's|`timescale 1ns / 1ps|`timescale 1ns / 1ns|' $< > $@
	! grep -q '1ps' $@ || { echo "$@: a 1 ps timescale is left"; rm -f $@; exit 1; }

$(SEQ)/sequencer_cosim: benches/include/sequencer_cosim.sv $(SEQ)/sequencer.v $(SEQ)/kit/primitives.v $(SEQ)/kit/sky130_fd_sc_hd.v
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o $@ $^

# The port order check guards the pin list that the analog top relies on.
$(SEQ)/sequencer.spice: $(SEQ)/sequencer.json ingcap/netlist2spice.py
	$(PYTHON) -m ingcap.netlist2spice $< $(KIT_SPICE) $@
	grep -qx '.subckt sequencer $(SEQ_PORTS)' $@ || { echo "$@: ports not in the order $(SEQ_PORTS)"; rm -f $@; exit 1; }

# TRANSISTOR VIEW OF THE LOGIC BENCH
# Rename the subcircuit, which shares its name with the co-simulated view in the same deck.
$(SEQ)/sequencer_gates.spice: $(SEQ)/sequencer.spice
	sed -e 's/^\.subckt sequencer /.subckt sequencer_gates /' -e 's/^\.ends sequencer$$/.ends sequencer_gates/' $< > $@
	grep -qx '.subckt sequencer_gates $(SEQ_PORTS)' $@ && grep -qx '.ends sequencer_gates' $@ \
	  || { echo "$@: subcircuit not renamed"; rm -f $@; exit 1; }

test:
	$(PYTHON) -m pytest -q tests

# SIGN-OFF
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

check: seq test
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# DEMONSTRATION
# The settling and calibration frames and one conversion of r = 0 at 5 pF, typical corner, nominal devices.
DEMO_RUN = build/signoff/ingcap.sim.offset/spec/offset/tt

demo: seq
	signoff sim signoff/ingcap.toml offset --corner tt --samples 0

plot: demo
	$(PYTHON) -m scripts.plot_conversion $(DEMO_RUN)/offset.txt doc/conversion.png

# VIEW COMPARISON OUTSIDE CI
# The power bench, which holds the logic bench, at slow_cold, and at tt with half the largest time step.
# Run with make views, each run on two cores; doc/views.md records the results.
views: views-slow-cold views-step

views-slow-cold: seq
	signoff sim signoff/ingcap.toml power --corner slow_cold --out build/views/slow_cold

views-step: seq
	signoff sim signoff/ingcap.toml power --corner tt --at step_max=50n --out build/views/step50

# CROSSINGS OUTSIDE CI
# Each block's shortest bench at five process, supply and temperature crossings, nominal devices, then
# the convert bench at the two that came out worst and the parasitic bench at the hot low-supply
# crossings; doc/crossings.md records the results.
CROSSINGS = ss_0c_1v98,ff_70c_1v62,ss_70c_1v62,ss_0c_1v62_rclow,ff_70c_1v98_rchigh
CROSSINGS_CONVERT ?= ss_70c_1v62,ss_0c_1v62_rclow
CROSSINGS_PARASITIC ?= ff_70c_1v62,ff_70c_1v62_rclow,ss_70c_1v62

# A missed row at one crossing must not keep the later runs from being made, so every run goes ahead and
# the target fails at the end if any of them missed.
crossings: seq
	status=0; \
	signoff sim signoff/crossings/ingcap.toml stability noise block_rampgen block_comparator \
	  --corner $(CROSSINGS) --samples 0 --out build/crossings/blocks || status=1; \
	signoff sim signoff/crossings/ingcap.toml convert --corner $(CROSSINGS_CONVERT) --out build/crossings/convert || status=1; \
	signoff sim signoff/crossings/ingcap.toml parasitic --corner $(CROSSINGS_PARASITIC) --out build/crossings/parasitic || status=1; \
	exit $$status
