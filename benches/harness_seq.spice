* NEWT sequencer in the harness, with host pins in and results out
* The bench gives the model host, a d_source that reads its vector file (columns as in meas/hostvec.py).
AHOST [clk rst_n pd cal_start ts1 ts0 tw7 tw6 tw5 tw4 tw3 tw2 tw1 tw0 twe] host

* sequencer RTL, built by Verilator through vlnggen
ACOMP [COMPN_L] [compn] to_logic
.model to_logic adc_bridge(in_low = 0.9 in_high = 0.9 rise_delay = 10p fall_delay = 10p)
ASEQ [twe tw7 tw6 tw5 tw4 tw3 tw2 tw1 tw0 ts1 ts0 compn cal_start pd rst_n clk]
+ [rd7 rd6 rd5 rd4 rd3 rd2 rd1 rd0 csat cabort tvalid cbusy dvalid q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
+  c5 c4 c3 c2 c1 c0 k3 k2 k1 k0 d5 d4 d3 d2 d1 d0 pda rsttop latch samp] sequencer
.model sequencer d_cosim(simulation = "$ROOT/build/rtl/newt_cosim.so")

* results, bridged only to be recorded
ARESULT [dvalid q9 q8 q7 q6 q5 q4 q3 q2 q1 q0] [dvalid_a q9_a q8_a q7_a q6_a q5_a q4_a q3_a q2_a q1_a q0_a]
+ to_record
.model to_record dac_bridge(out_low = 0 out_high = 1.8 t_rise = 1n t_fall = 1n)
