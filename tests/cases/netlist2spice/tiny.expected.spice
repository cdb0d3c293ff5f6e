* tiny: written by ingcap.netlist2spice
.subckt tiny VDD VSS A B1 B0 Y
X1 A B1 VSS VSS VDD VDD N6 sky130_fd_sc_hd__nand2_1
X2 N6 VSS VSS VDD VDD Y sky130_fd_sc_hd__inv_1
.ends tiny
