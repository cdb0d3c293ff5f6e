* Sequencer co-simulated in Icarus: its synthesized netlist on the kit's functional models
* Every pin meets a kit cell at transistor level, so no bridge touches an analog node. UNKNOWN is
* high while any output is unknown, and is read by the measurement.
.subckt sequencer VDD VSS CLK RSTN TEST CODE1 CODE0 CMP RST AZ S1P S2P S2N SRV SMP1 SMP2 UPD RSTH
+ UP DN PLATE_CTL PW SYNC TESTQ CODEQ1 CODEQ0

* INPUT CELLS
XICLK CLK VSS VSS VDD VDD clk_i sky130_fd_sc_hd__clkbuf_1
XIRSTN RSTN VSS VSS VDD VDD rstn_i sky130_fd_sc_hd__buf_1
XITEST TEST VSS VSS VDD VDD test_i sky130_fd_sc_hd__buf_1
XICODE1 CODE1 VSS VSS VDD VDD code1_i sky130_fd_sc_hd__buf_1
XICODE0 CODE0 VSS VSS VDD VDD code0_i sky130_fd_sc_hd__buf_1
XICMP CMP VSS VSS VDD VDD cmp_i sky130_fd_sc_hd__buf_1

* LOGIC
* One threshold at vdd/2: between two thresholds Icarus would count 0 to X and X to 1 as two edges.
AIN [clk_i rstn_i test_i code1_i code0_i cmp_i] [d_clk d_rstn d_test d_code1 d_code0 d_cmp] seq_adc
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
+ [rst_o az_o s1p_o s2p_o s2n_o srv_o smp1_o smp2_o upd_o rsth_o up_o dn_o plate_ctl_o pw_o sync_o
+ testq_o codeq1_o codeq0_o unknown_o] seq_dac
.model seq_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd} t_rise=1n t_fall=1n

* OUTPUT CELLS
* buf_2 where a control fans out to several switch gates or the plate drivers
XORST rst_o VSS VSS VDD VDD RST sky130_fd_sc_hd__buf_2
XOAZ az_o VSS VSS VDD VDD AZ sky130_fd_sc_hd__buf_1
XOS1P s1p_o VSS VSS VDD VDD S1P sky130_fd_sc_hd__buf_2
XOS2P s2p_o VSS VSS VDD VDD S2P sky130_fd_sc_hd__buf_2
XOS2N s2n_o VSS VSS VDD VDD S2N sky130_fd_sc_hd__buf_2
XOSRV srv_o VSS VSS VDD VDD SRV sky130_fd_sc_hd__buf_1
XOSMP1 smp1_o VSS VSS VDD VDD SMP1 sky130_fd_sc_hd__buf_1
XOSMP2 smp2_o VSS VSS VDD VDD SMP2 sky130_fd_sc_hd__buf_1
XOUPD upd_o VSS VSS VDD VDD UPD sky130_fd_sc_hd__buf_1
XORSTH rsth_o VSS VSS VDD VDD RSTH sky130_fd_sc_hd__buf_1
XOUP up_o VSS VSS VDD VDD UP sky130_fd_sc_hd__buf_1
XODN dn_o VSS VSS VDD VDD DN sky130_fd_sc_hd__buf_1
XOPCTL plate_ctl_o VSS VSS VDD VDD PLATE_CTL sky130_fd_sc_hd__buf_2
XOPW pw_o VSS VSS VDD VDD PW sky130_fd_sc_hd__buf_2
XOSYNC sync_o VSS VSS VDD VDD SYNC sky130_fd_sc_hd__buf_1
XOTESTQ testq_o VSS VSS VDD VDD TESTQ sky130_fd_sc_hd__buf_1
XOCODEQ1 codeq1_o VSS VSS VDD VDD CODEQ1 sky130_fd_sc_hd__buf_1
XOCODEQ0 codeq0_o VSS VSS VDD VDD CODEQ0 sky130_fd_sc_hd__buf_1
XOUNK unknown_o VSS VSS VDD VDD UNKNOWN sky130_fd_sc_hd__buf_1 $ bench probe

.ends sequencer
