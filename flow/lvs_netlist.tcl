# Powered netlist of the routed sequencer for LVS, without fill and tap cells

read_db $::env(RESULTS_DIR)/6_final.odb

set removed {}
foreach lib [[ord::get_db] getLibs] {
  foreach master [$lib getMasters] {
    if {[regexp {__(fill|tapvpwrvgnd)_[0-9]+$} [$master getName]]} {
      lappend removed [$master getName]
    }
  }
}
write_verilog -include_pwr_gnd -remove_cells $removed $::env(LVS_NETLIST)
