# Yosys synthesis of rtl/sequencer.sv to a flat sky130_fd_sc_hd JSON netlist.
# Environment: PDK_ROOT (default /opt/pdk), SEQ_JSON (default build/seq/sequencer.json),
# SEQ_VERILOG (default build/seq/sequencer.v).
yosys -import

proc env_or {name default} {
    if {[info exists ::env($name)]} { return $::env($name) }
    return $default
}
set pdk [env_or PDK_ROOT /opt/pdk]
set lib $pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set src [file join [file dirname [info script]] sequencer.sv]
set out [env_or SEQ_JSON build/seq/sequencer.json]
set out_verilog [env_or SEQ_VERILOG build/seq/sequencer.v]

# Cells that the kit lists as DRC-excluded are kept out of the netlist.
set dont_use {}
set f [open $pdk/sky130A/libs.tech/openlane/sky130_fd_sc_hd/drc_exclude.cells]
foreach cell [split [read $f] "\n"] {
    if {$cell ne ""} { lappend dont_use -dont_use $cell }
}
close $f

# READ
# Liberty cells as blackboxes, so that check knows their pin directions.
read_liberty -lib $lib
# read_verilog, not read_slang: read_slang here does not keep the port order.
read_verilog -sv $src

# SYNTHESISE AND MAP
synth -top sequencer -flatten
dfflibmap -liberty $lib
abc -liberty $lib {*}$dont_use
opt_clean
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
check -assert
stat -liberty $lib

# WRITE
hierarchy -purge_lib
write_json $out
write_verilog -noattr -noexpr $out_verilog
