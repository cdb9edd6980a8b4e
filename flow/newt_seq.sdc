# newt_seq timing constraints

# clock
set period 62.5
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# derates
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -late 1.05 -net_delay

# port groups
set host_in    [get_ports {cal_start term_sel[*] term_wdata[*] term_we}]
set host_out   [get_ports {term_rdata[*] data[*] data_valid cal_busy terms_valid cal_aborted cal_saturated}]
set analog_out [get_ports {dac[*] sub[*] cal[*] samp rst_top pd_a}]
set async_in   [get_ports {pd rst_n}]

# drivers and loads
# comp arrives through the boundary inv_1, and each output drives a boundary buf_2 and its
# wire, which 10 fF covers.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk rst_n pd cal_start term_sel[*] term_wdata[*] term_we}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports comp]
set_load 0.010 [all_outputs]

# host port
# The host launches and takes on the falling edge. Each side gets 25 ns, so the
# term_sel to term_rdata feedthrough keeps 12.5 ns.
set_input_delay -clock clk -clock_fall -max 25 $host_in
set_input_delay -clock clk -clock_fall -min 0.5 $host_in
set_output_delay -clock clk -clock_fall -max 25 $host_out
set_output_delay -clock clk -clock_fall -min 0 $host_out

# comparator
# comp is valid about 10 ns after latch rises and the SR latch holds it through the low
# phase. The 2 ns added for the gate from clk to latch are checked below.
set_input_delay -clock clk -max 12 [get_ports comp]
set_input_delay -clock clk -min 1 [get_ports comp]

# analog controls
# The drivers and strings need 28 ns before latch rises, so every control must reach its pin
# 28 ns ahead of latch at its own pin. A data check against latch counts the clock tree and
# the clock gates ahead of the launching register, which lag clk by more than the latch gate
# does. It stands in for an output delay, which would also apply to the direct paths from pd.
# Data checks are zero-cycle, so the multicycle moves the check to the next rising edge.
foreach control $analog_out {
  set_data_check -rise_from [get_ports latch] -to $control -setup 28.0
  set_multicycle_path -setup 1 -to $control
}

# latch
# latch is clk through a gate, timed here as a path from the clock source.
set_max_delay 2.0 -from [get_ports clk] -to [get_ports latch]

# latch gate
# OpenSTA infers no gating check on the complex gate that synthesis makes for the latch
# enable, so we add data checks. The enables must settle before clk rises and must not move
# before clk has fallen at the gate, or latch would glitch. Data checks are zero-cycle, so
# the multicycle pair moves setup to the next rising edge and hold to the launching edge.
set registers [all_registers -cells]
set gates 0
foreach clk_pin [get_pins -of_objects [get_nets clk] -filter "direction == input"] {
  set gate [get_cells -of_objects $clk_pin]
  if {$gate in $registers} continue
  set ends [get_fanout -from [get_pins -of_objects $gate -filter "direction == output"] -endpoints_only -flat]
  if {[llength $ends] != 1 || [get_full_name [lindex $ends 0]] ne "latch"} continue

  incr gates
  foreach enable_pin [get_pins -of_objects $gate -filter "direction == input"] {
    if {$enable_pin eq $clk_pin} continue
    set_data_check -rise_from $clk_pin -to $enable_pin -setup 0
    set_data_check -fall_from $clk_pin -to $enable_pin -hold 0
    set_multicycle_path -setup 1 -to $enable_pin
    set_multicycle_path -hold -1 -to $enable_pin
  }
}
if {$gates != 1} {
  error "newt_seq.sdc: expected one latch gate on clk, found $gates"
}

# asynchronous inputs
# pd powers down and rst_n resets without a clock, and both release through synchronisers,
# so their paths get a 5 ns bound in place of recovery and removal checks against clk.
set_max_delay 5.0 -ignore_clock_latency -from $async_in
set_false_path -hold -from $async_in
