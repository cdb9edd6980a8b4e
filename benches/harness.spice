* NEWT whole-converter harness: host supplies, bias and inputs, the core and its control bridges
.include $ROOT/analog/newt_core.spice

* host supplies and reference, 1 ohm each
VDDA_SRC vdda_s 0 {vdd}
RDDA vdda_s VDDA 1
VDDD_SRC vddd_s 0 {vdd}
RDDD vddd_s VDDD 1
VREF_SRC vref_s 0 {vref}
RREF vref_s VREF 1
VSSA VSSA 0 0
VSSD VSSD 0 0

* host bias from its own supply: 10 uA in parallel with 10 Mohm
* The bench sets bias_off and bias_on; the host turns the bias off while pd is high.
VHOST vhost 0 1.8
IBIAS_SRC vhost IBIAS PWL(0 10u {bias_off} 10u {bias_off + 1n} 0 {bias_on} 0 {bias_on + 1n} 10u)
RBIAS_SRC vhost IBIAS 10Meg

* input resistors, 50 ohm a side; the bench drives vinp_s and vinn_s
RINP vinp_s VINP 50
RINN vinn_s VINN 50

XCORE VDDA VSSA VDDD VSSD VREF IBIAS VINP VINN
+ SAMP_L LATCH_L RST_L PD_L D5_L D4_L D3_L D2_L D1_L D0_L K3_L K2_L K1_L K0_L
+ C5_L C4_L C3_L C2_L C1_L C0_L COMPN_L newt_core

* logic nodes to the boundary cells
* The sequencer or a d_source drives these nodes, so every bench gives the boundary cells the same edges.
ATOANA [samp latch rsttop pda d5 d4 d3 d2 d1 d0 k3 k2 k1 k0 c5 c4 c3 c2 c1 c0]
+ [SAMP_L LATCH_L RST_L PD_L D5_L D4_L D3_L D2_L D1_L D0_L K3_L K2_L K1_L K0_L C5_L C4_L C3_L C2_L C1_L C0_L]
+ to_analog
.model to_analog dac_bridge(out_low = 0 out_high = {vdd} t_rise = 0.3n t_fall = 0.3n)
.options klu
