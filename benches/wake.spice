NEWT wake-up bench: terms loaded, conversions, pd with the clock stopped, release
.include analog/newt_core.spice

* host supplies and reference, 1 ohm each
VDDA_SRC vdda_s 0 {vdd}
RDDA vdda_s VDDA 1
VDDD_SRC vddd_s 0 {vdd}
RDDD vddd_s VDDD 1
VREF_SRC vref_s 0 {vref}
RREF vref_s VREF 1
VSSA VSSA 0 0
VSSD VSSD 0 0

* host bias from its own supply: 10 uA in parallel with 10 Mohm, off while pd is high
VHOST vhost 0 1.8
IBIAS_SRC vhost IBIAS PWL(0 10u 5.5050u 10u 5.5060u 0 6.6300u 0 6.6310u 10u)
RBIAS_SRC vhost IBIAS 10Meg

* differential DC input through 50 ohm a side
.param vin_diff = 0.3137
VINP_SRC vinp_s 0 {0.9 + vin_diff / 2}
VINN_SRC vinn_s 0 {0.9 - vin_diff / 2}
RINP vinp_s VINP 50
RINN vinn_s VINN 50

XCORE VDDA VSSA VDDD VSSD VREF IBIAS VINP VINN
+ SAMP_L LATCH_L RST_L PD_L D5_L D4_L D3_L D2_L D1_L D0_L K3_L K2_L K1_L K0_L
+ C5_L C4_L C3_L C2_L C1_L C0_L COMPN_L newt_core

* host pins from the generated vector file
AHOST [clk rst_n pd cal_start ts1 ts0 tw7 tw6 tw5 tw4 tw3 tw2 tw1 tw0 twe] host
.model host d_source(input_file = "$ROOT/build/benches/wake_host.vec")

* sequencer in Icarus
ACOMP [COMPN_L] [compn] to_logic
.model to_logic adc_bridge(in_low = 0.9 in_high = 0.9 rise_delay = 10p fall_delay = 10p)
ASEQ [twe tw7 tw6 tw5 tw4 tw3 tw2 tw1 tw0 ts1 ts0 compn cal_start pd rst_n clk]
+ [rd7 rd6 rd5 rd4 rd3 rd2 rd1 rd0 csat cabort tvalid cbusy dvalid q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
+  c5 c4 c3 c2 c1 c0 k3 k2 k1 k0 d5 d4 d3 d2 d1 d0 pda rsttop latch samp] sequencer
.model sequencer d_cosim(simulation = "$ROOT/build/rtl/newt_cosim.so")
ATOANA [samp latch rsttop pda d5 d4 d3 d2 d1 d0 k3 k2 k1 k0 c5 c4 c3 c2 c1 c0]
+ [SAMP_L LATCH_L RST_L PD_L D5_L D4_L D3_L D2_L D1_L D0_L K3_L K2_L K1_L K0_L C5_L C4_L C3_L C2_L C1_L C0_L]
+ to_analog
.model to_analog dac_bridge(out_low = 0 out_high = {vdd} t_rise = 0.3n t_fall = 0.3n)

* results, bridged only to be recorded
ARESULT [dvalid q9 q8 q7 q6 q5 q4 q3 q2 q1 q0] [dvalid_a q9_a q8_a q7_a q6_a q5_a q4_a q3_a q2_a q1_a q0_a]
+ to_record
.model to_record dac_bridge(out_low = 0 out_high = 1.8 t_rise = 1n t_fall = 1n)
.options klu

.control
save i(VDDA_SRC) i(VREF_SRC) i(VDDD_SRC) dvalid_a q9_a q8_a q7_a q6_a q5_a q4_a q3_a q2_a q1_a q0_a
tran 1n 9.9u 0 5n
let isupply = -i(VDDA_SRC) - i(VREF_SRC)
let iactive = isupply - i(VDDD_SRC)
meas tran pd_current avg isupply from=6.0u to=6.55u
meas tran active_current avg iactive from=1.3u to=5.3u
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
