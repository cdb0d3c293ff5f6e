* Sequencer co-simulated in Icarus: its synthesized netlist on the kit's functional models
* Every pin meets one of the top's kit cells at transistor level, so no bridge touches an analog node.
* UNKNOWN is high while any output is unknown, and is read by the measurement.
.subckt sequencer VDD VSS CLK RSTN TEST CODE1 CODE0 CMP RST AZ S1P S2P S2N SRV SMP1 SMP2 UPD RSTH
+ UP DN PLATE_CTL PW SYNC TESTQ CODEQ1 CODEQ0

* LOGIC
* One threshold at vdd/2: between two thresholds Icarus would count 0 to X and X to 1 as two edges.
AIN [CLK RSTN TEST CODE1 CODE0 CMP] [d_clk d_rstn d_test d_code1 d_code0 d_cmp] seq_adc
.model seq_adc adc_bridge in_low={vdd/2} in_high={vdd/2}
ASEQ [d_clk d_rstn d_test d_code1 d_code0 d_cmp]
+ [d_rst d_az d_s1p d_s2p d_s2n d_srv d_smp1 d_smp2 d_upd d_rsth d_up d_dn d_plate_ctl d_pw d_sync
+ d_testq d_codeq1 d_codeq0 d_unknown] seq_logic
* Delay every output by 100 ns, the benches' largest time step. An output that falls further back
* inside an accepted step makes ngspice redo the step, behind the time Icarus has already reached.
* All controls and both PW edges move together, so the frame and the pulse width do not change.
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/sequencer_cosim"] delay=100n
AOUT [d_rst d_az d_s1p d_s2p d_s2n d_srv d_smp1 d_smp2 d_upd d_rsth d_up d_dn d_plate_ctl d_pw d_sync
+ d_testq d_codeq1 d_codeq0 d_unknown]
+ [RST AZ S1P S2P S2N SRV SMP1 SMP2 UPD RSTH UP DN PLATE_CTL PW SYNC TESTQ CODEQ1 CODEQ0 unknown_o] seq_dac
.model seq_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd} t_rise=1n t_fall=1n

* BENCH PROBE
XOUNK unknown_o VSS VSS VDD VDD UNKNOWN sky130_fd_sc_hd__buf_1

.ends sequencer
