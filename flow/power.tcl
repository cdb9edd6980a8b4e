# Power of the routed sequencer at the typical corner, from the activity of one testbench run

read_liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

read_vcd -scope newt_power_tb/dut $::env(POWER_VCD)

sta::redirect_file_begin $::env(POWER_REPORT)
report_activity_annotation
report_power -digits 6
sta::redirect_file_end
