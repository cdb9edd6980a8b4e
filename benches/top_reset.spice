* NEWT top-plate reset: settling to VREF from both ends of the top-plate range, and its injection
.option reltol=1e-4 vntol=1e-7 abstol=1e-13

* Supplies and reference, 1 ohm each
VDDA VDDA_SRC 0 {vdd}
RDDA VDDA_SRC VDDA 1
VDDD VDDD_SRC 0 {vdd}
RDDD VDDD_SRC VDDD 1
VREF VREF_SRC 0 {vref}
RREF VREF_SRC VREF 1
VHALF HALF_SRC 0 {vref/2}
RHALF HALF_SRC VHALF 1

* Host bias, 10 uA in parallel with 10 Mohm
VHOST HOST 0 {vdd}
IHOST HOST IBIAS 10u
RHOST HOST IBIAS 10Meg
XBIAS VDDA 0 IBIAS PDA NBIAS newt_bias

* Input, 50 ohm a side
* The top plates track 1.48 V and 0.32 V, the ends of their range in conversion, so the reset
* pulls one side down and the other up.
VINP INP_SRC 0 1.48
VINN INN_SRC 0 0.32
RINP INP_SRC VINP 50
RINN INN_SRC VINN 50

XSAMP VDDA 0 VINP VINN TOPP TOPN SAMP RST VREF newt_sampler

* Arrays in state A of bit 9 (bit 9 high, the rest low, SUB 0, CAL at mid-scale)
XCDACP VDDA 0 TOPP VREF 0 0 0 0 0 0 VHALF newt_cdac
XCDACN VDDA 0 TOPN 0 VREF VREF VREF VREF VREF VREF VHALF newt_cdac

* Comparator as the top-plate load, enabled as in calibration
XPRE VDDA 0 TOPP TOPN OUTP OUTN NBIAS SAMP newt_preamp
XLATCH VDDA 0 OUTP OUTN CLK COMP newt_latch
XLOAD COMP 0 0 VDDD VDDD COMPB sky130_fd_sc_hd__inv_1
.nodeset v(xlatch.hold)=0 v(xlatch.holdb)={vdd}

* Controls through the logic buffers
* Track until 300 ns, hold, then one clock of reset from 343.75 ns to 406.25 ns, as the
* sequencer drives it between two falling clock edges.
VSAMPIN SAMPIN 0 PWL(0 {vdd} 300n {vdd} 300.5n 0)
VRSTIN RSTIN 0 PWL(0 0 343.75n 0 344.25n {vdd} 406.25n {vdd} 406.75n 0)
VCLKIN CLKIN 0 0
VPDIN PDIN 0 0
XBSAMP SAMPIN 0 0 VDDD VDDD SAMP sky130_fd_sc_hd__buf_2
XBRST RSTIN 0 0 VDDD VDDD RST sky130_fd_sc_hd__buf_2
XBCLK CLKIN 0 0 VDDD VDDD CLK sky130_fd_sc_hd__buf_2
XBPD PDIN 0 0 VDDD VDDD PDA sky130_fd_sc_hd__buf_2

.control
save v(topp) v(topn) v(vref) v(rst)
tran 0.1n 500n 0 0.5n

* Residue at the end of the reset clock, before the gate starts to turn off
meas tran topp_end find v(topp) at=405.5n
meas tran topn_end find v(topn) at=405.5n
meas tran vref_end find v(vref) at=405.5n
meas tran topp_start find v(topp) at=340n
meas tran topn_start find v(topn) at=340n

* Injection of the release, common and differential, 40 ns later
meas tran topp_after find v(topp) at=450n
meas tran topn_after find v(topn) at=450n

let residue_p = abs(topp_end - vref_end) * 1e3
let residue_n = abs(topn_end - vref_end) * 1e3
let reset_residue_mv = max(residue_p, residue_n)
let reset_injection_mv = ((topp_after - topn_after) - (topp_end - topn_end)) * 1e3
let reset_common_mv = ((topp_after + topn_after) / 2 - vref_end) * 1e3
let start_p = topp_start
let start_n = topn_start
echo "reset_residue_mv = $&reset_residue_mv"
echo "reset_injection_mv = $&reset_injection_mv"
echo "reset_common_mv = $&reset_common_mv"
echo "top_start_high_v = $&start_p"
echo "top_start_low_v = $&start_n"
.endc
.end
