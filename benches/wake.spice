NEWT wake-up bench: terms loaded, conversions, pd with the clock stopped, release
.include $ROOT/benches/harness.spice
.include $ROOT/benches/harness_seq.spice

* pd, release, bias switching and current windows, written by meas/hostvec.py with the vectors
.include $ROOT/build/benches/wake_times.spice

* Most devices of the strings and the boundary cells sit still through a clock, and bypass skips
* their evaluation. Together with xtrtol=3 below (ngspice cuts trtol to 1 for a deck with XSPICE
* devices otherwise) the run takes about 40 percent less time. At tt the codes, wake time and active
* current stay the same and the power-down current moves by a few percent, as it does with any
* change of the time steps. Bypass can move a decision whose input sits close to a code edge;
* doc/architecture.rst gives the cases.
.options bypass=1

* differential DC input
.param vin_diff = 0.3137
VINP_SRC vinp_s 0 {0.9 + vin_diff / 2}
VINN_SRC vinn_s 0 {0.9 - vin_diff / 2}

* host pins
.model host d_source(input_file = "$ROOT/build/benches/wake_host.vec")

.control
save i(VDDA_SRC) i(VREF_SRC) i(VDDD_SRC) dvalid_a q9_a q8_a q7_a q6_a q5_a q4_a q3_a q2_a q1_a q0_a
set xtrtol=3
tran 1n $&stop_time 0 5n
let isupply = -i(VDDA_SRC) - i(VREF_SRC)
let iactive = isupply - i(VDDD_SRC)
meas tran pd_current avg isupply from=$&pd_from to=$&pd_to
meas tran active_current avg iactive from=$&active_from to=$&active_to
let pd_current_ua = pd_current * 1e6
let active_current_ua = active_current * 1e6
echo "pd_current_ua = $&pd_current_ua"
echo "active_current_ua = $&active_current_ua"
linearize dvalid_a q9_a q8_a q7_a q6_a q5_a q4_a q3_a q2_a q1_a q0_a
set wr_singlescale
set wr_vecnames
wrdata codes.txt dvalid_a q9_a q8_a q7_a q6_a q5_a q4_a q3_a q2_a q1_a q0_a
.endc
.end
