* NEWT array weights as the SAR sees them, one side, small-signal transfers

* Each copy of the harness drives one bottom plate, so a single .ac gives every transfer. The
* sampler, preamp and reset switch are not part of this configuration, so the top plate carries
* the plan's 60 fF parasitic budget as a plain capacitor. A 1 Tohm path to the 0.9 V common mode
* gives the floating top plate its operating point and is negligible at 100 kHz.
.subckt cdac_harness TOP D9 D8 D7 D6 D5 D4 DSUB DCAL VDDA VSSA
XARRAY VDDA VSSA TOP B9 B8 B7 B6 B5 B4 BSUB BCAL newt_cdac
R9 D9 B9 500
R8 D8 B8 500
R7 D7 B7 500
R6 D6 B6 500
R5 D5 B5 500
R4 D4 B4 500
RSUB DSUB BSUB 500
RCAL DCAL BCAL 500
CLOAD TOP VSSA 60f
RBIAS TOP CM 1e12
VCM CM VSSA 0.9
.ends cdac_harness

* Supplies and the two plate levels
* The bottom plates sit at mid-reference. Every plate sees about 500 ohm, the drivers' on
* resistance at typical, from a quiet level or from the one that carries the test signal.
VVDDA VDDA 0 {vdd}
VQUIET QUIET 0 {vref/2}
VSTEP STEP 0 DC {vref/2} AC 1

* One copy a bit
X9 TOP9 STEP QUIET QUIET QUIET QUIET QUIET QUIET QUIET VDDA 0 cdac_harness
X8 TOP8 QUIET STEP QUIET QUIET QUIET QUIET QUIET QUIET VDDA 0 cdac_harness
X7 TOP7 QUIET QUIET STEP QUIET QUIET QUIET QUIET QUIET VDDA 0 cdac_harness
X6 TOP6 QUIET QUIET QUIET STEP QUIET QUIET QUIET QUIET VDDA 0 cdac_harness
X5 TOP5 QUIET QUIET QUIET QUIET STEP QUIET QUIET QUIET VDDA 0 cdac_harness
X4 TOP4 QUIET QUIET QUIET QUIET QUIET STEP QUIET QUIET VDDA 0 cdac_harness
XSUB TOPSUB QUIET QUIET QUIET QUIET QUIET QUIET STEP QUIET VDDA 0 cdac_harness
XCAL TOPCAL QUIET QUIET QUIET QUIET QUIET QUIET QUIET STEP VDDA 0 cdac_harness

* One free unit for the units' own capacitance at this corner
XUNIT UNIT 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
VUNIT UNIT 0 DC 0.4 AC 1

.control
save v(top9) v(top8) v(top7) v(top6) v(top5) v(top4) v(topsub) v(topcal) i(vunit)
ac lin 1 100k 100k

* Transfers and the unit
let transfers = vector(8)
let transfers[0] = real(v(top9))
let transfers[1] = real(v(top8))
let transfers[2] = real(v(top7))
let transfers[3] = real(v(top6))
let transfers[4] = real(v(top5))
let transfers[5] = real(v(top4))
let transfers[6] = real(v(topsub))
let transfers[7] = real(v(topcal))
let unit_ff = abs(imag(i(vunit)))/(2*pi*100k)*1e15
let total = mean(transfers)*length(transfers)

* Weights in LSB of 1040, errors against the schematic
* The schematic's units are identical and it has no wiring, so its weights are exactly 16 LSB a
* unit: 512, 256, 128, 64, 32, 16, 16 and 16. Its own run prints errors of zero.
let ideal = vector(8)
let ideal[0] = 512
let ideal[1] = 256
let ideal[2] = 128
let ideal[3] = 64
let ideal[4] = 32
let ideal[5] = 16
let ideal[6] = 16
let ideal[7] = 16
let weights = 1040*transfers/total
let errors = weights - ideal

let w9 = weights[0]
let w8 = weights[1]
let w7 = weights[2]
let w6 = weights[3]
let w5 = weights[4]
let w4 = weights[5]
let wsub = weights[6]
let wcal = weights[7]
let e9 = errors[0]
let e8 = errors[1]
let e7 = errors[2]
let e6 = errors[3]
let e5 = errors[4]
let e4 = errors[5]
let esub = errors[6]
let ecal = errors[7]
echo "weight_b9_lsb = $&w9"
echo "weight_b8_lsb = $&w8"
echo "weight_b7_lsb = $&w7"
echo "weight_b6_lsb = $&w6"
echo "weight_b5_lsb = $&w5"
echo "weight_b4_lsb = $&w4"
echo "weight_sub_lsb = $&wsub"
echo "weight_cal_lsb = $&wcal"
echo "error_b9_lsb = $&e9"
echo "error_b8_lsb = $&e8"
echo "error_b7_lsb = $&e7"
echo "error_b6_lsb = $&e6"
echo "error_b5_lsb = $&e5"
echo "error_b4_lsb = $&e4"
echo "error_sub_lsb = $&esub"
echo "error_cal_lsb = $&ecal"

* Top plate
* eta is the sum of the transfers, so the capacitance beyond the 65 units follows from it. The
* 60 fF load is taken off to leave what the drawn array adds.
let parasitic = 65*unit_ff*(1/total - 1)
let array_parasitic = parasitic - 60
echo "unit_ff = $&unit_ff"
echo "eta = $&total"
echo "top_parasitic_ff = $&parasitic"
echo "array_top_parasitic_ff = $&array_parasitic"

* Uncorrected bits 5, 4 and SUB, and the calibrated ones beside them
let uncorrected = vecmax(abs(errors[4,6]))
let calibrated = vecmax(abs(errors[0,3]))
echo "uncorrected_error_lsb = $&uncorrected"
echo "calibrated_error_lsb = $&calibrated"
.endc
.end
