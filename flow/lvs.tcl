# Routed sequencer's extracted layout against its powered netlist, with the kit's Netgen setup

set cells $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
set setup $::env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl

set layout [readnet spice $::env(LVS_LAYOUT)]
set source [readnet spice $cells]
readnet verilog $::env(LVS_NETLIST) $source
lvs "$layout newt_seq" "$source newt_seq" $setup $::env(LVS_REPORT) -json
