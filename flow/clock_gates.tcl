# Enable timing of the routed sequencer's clock gates at the slow and fast corners

set lib_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
define_corners slow fast
read_liberty -corner slow $lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

set gates [get_cells -quiet -filter "ref_name =~ sky130_fd_sc_hd__dlclkp_*" *]
set enables [get_pins -quiet -of_objects $gates -filter "direction == input && name == GATE"]

sta::redirect_file_begin $::env(GATE_REPORT)
puts "clock_gates = [llength $gates]"
if {[llength $enables] > 0} {
  set setup 1e9
  set hold 1e9
  foreach pin $enables {
    set setup [expr {min($setup, [get_property $pin slack_max])}]
    set hold [expr {min($hold, [get_property $pin slack_min])}]
  }
  puts "setup_slack_ns = $setup"
  puts "hold_slack_ns = $hold"
  report_checks -path_delay max -to $enables -group_path_count 4 -format full_clock_expanded
  report_checks -path_delay min -to $enables -group_path_count 4 -format full_clock_expanded
}
sta::redirect_file_end
