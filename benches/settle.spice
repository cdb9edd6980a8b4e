* NEWT settle bench: strings, selectors and drivers into both arrays

* Supplies and reference
VVDDA VDDA_SRC 0 {vdd}
RVDDA VDDA_SRC VDDA 1
VVDDD VDDD_SRC 0 {vdd}
RVDDD VDDD_SRC VDDD 1
VVREF VREF_SRC 0 {vref}
RVREF VREF_SRC VREF 1
RVSSA VSSA 0 1
* Zero-volt sources read each string's current
VISUB VREF VREFSUB 0
VICAL VREF VREFCAL 0

* Codes, through the logic buffers
VK0 LK0 0 PWL(0 0 150n 0 150.5n {vdd} 230n {vdd} 230.5n 0 310n 0 310.5n {vdd} 390n {vdd} 390.5n 0
+ 630n 0 630.5n {vdd} 790n {vdd} 790.5n 0 950n 0 950.5n {vdd} 1110n {vdd} 1110.5n 0 1270n 0 1270.5n
+ {vdd} 1430n {vdd} 1430.5n 0 1590n 0 1590.5n {vdd} 1750n {vdd} 1750.5n 0 1910n 0 1910.5n {vdd}
+ 2070n {vdd} 2070.5n 0 2230n 0 2230.5n {vdd} 2390n {vdd} 2390.5n 0 2550n 0 2550.5n {vdd} 2710n
+ {vdd} 2710.5n 0 2870n 0 2870.5n {vdd} 3030n {vdd} 3030.5n 0 3190n 0 3190.5n {vdd} 3350n {vdd}
+ 3350.5n 0 3590n 0 3590.5n {vdd} 3670n {vdd} 3670.5n 0)
VK1 LK1 0 PWL(0 0 150n 0 150.5n {vdd} 230n {vdd} 230.5n 0 310n 0 310.5n {vdd} 390n {vdd} 390.5n 0
+ 790n 0 790.5n {vdd} 1110n {vdd} 1110.5n 0 1430n 0 1430.5n {vdd} 1750n {vdd} 1750.5n 0 2070n 0
+ 2070.5n {vdd} 2390n {vdd} 2390.5n 0 2710n 0 2710.5n {vdd} 3030n {vdd} 3030.5n 0 3590n 0 3590.5n
+ {vdd} 3670n {vdd} 3670.5n 0)
VK2 LK2 0 PWL(0 0 150n 0 150.5n {vdd} 230n {vdd} 230.5n 0 310n 0 310.5n {vdd} 390n {vdd} 390.5n 0
+ 550n 0 550.5n {vdd} 630n {vdd} 630.5n 0 710n 0 710.5n {vdd} 790n {vdd} 790.5n 0 870n 0 870.5n
+ {vdd} 950n {vdd} 950.5n 0 1030n 0 1030.5n {vdd} 1110n {vdd} 1110.5n 0 1190n 0 1190.5n {vdd} 1270n
+ {vdd} 1270.5n 0 1350n 0 1350.5n {vdd} 1430n {vdd} 1430.5n 0 1510n 0 1510.5n {vdd} 1590n {vdd}
+ 1590.5n 0 1670n 0 1670.5n {vdd} 1750n {vdd} 1750.5n 0 1830n 0 1830.5n {vdd} 1910n {vdd} 1910.5n 0
+ 1990n 0 1990.5n {vdd} 2070n {vdd} 2070.5n 0 2150n 0 2150.5n {vdd} 2230n {vdd} 2230.5n 0 2310n 0
+ 2310.5n {vdd} 2390n {vdd} 2390.5n 0 2470n 0 2470.5n {vdd} 2550n {vdd} 2550.5n 0 2630n 0 2630.5n
+ {vdd} 2710n {vdd} 2710.5n 0 2790n 0 2790.5n {vdd} 2870n {vdd} 2870.5n 0 2950n 0 2950.5n {vdd}
+ 3030n {vdd} 3030.5n 0 3110n 0 3110.5n {vdd} 3190n {vdd} 3190.5n 0 3270n 0 3270.5n {vdd} 3350n
+ {vdd} 3350.5n 0 3590n 0 3590.5n {vdd} 3670n {vdd} 3670.5n 0)
VK3 LK3 0 PWL(0 0 150n 0 150.5n {vdd} 230n {vdd} 230.5n 0 390n 0 390.5n {vdd} 470n {vdd} 470.5n 0
+ 550n 0 550.5n {vdd} 630n {vdd} 630.5n 0 710n 0 710.5n {vdd} 790n {vdd} 790.5n 0 870n 0 870.5n
+ {vdd} 950n {vdd} 950.5n 0 1030n 0 1030.5n {vdd} 1110n {vdd} 1110.5n 0 1190n 0 1190.5n {vdd} 1270n
+ {vdd} 1270.5n 0 1350n 0 1350.5n {vdd} 1430n {vdd} 1430.5n 0 1510n 0 1510.5n {vdd} 1590n {vdd}
+ 1590.5n 0 1670n 0 1670.5n {vdd} 1750n {vdd} 1750.5n 0 1830n 0 1830.5n {vdd} 1910n {vdd} 1910.5n 0
+ 1990n 0 1990.5n {vdd} 2070n {vdd} 2070.5n 0 2150n 0 2150.5n {vdd} 2230n {vdd} 2230.5n 0 2310n 0
+ 2310.5n {vdd} 2390n {vdd} 2390.5n 0 2470n 0 2470.5n {vdd} 2550n {vdd} 2550.5n 0 2630n 0 2630.5n
+ {vdd} 2710n {vdd} 2710.5n 0 2790n 0 2790.5n {vdd} 2870n {vdd} 2870.5n 0 2950n 0 2950.5n {vdd}
+ 3030n {vdd} 3030.5n 0 3110n 0 3110.5n {vdd} 3190n {vdd} 3190.5n 0 3270n 0 3270.5n {vdd} 3350n
+ {vdd} 3350.5n 0 3590n 0 3590.5n {vdd} 3670n {vdd} 3670.5n 0)
VC0 LC0 0 PWL(0 0 230n 0 230.5n {vdd} 310n {vdd} 310.5n 0 390n 0 390.5n {vdd} 470n {vdd} 470.5n 0
+ 630n 0 630.5n {vdd} 790n {vdd} 790.5n 0 950n 0 950.5n {vdd} 1110n {vdd} 1110.5n 0 1270n 0 1270.5n
+ {vdd} 1430n {vdd} 1430.5n 0 1590n 0 1590.5n {vdd} 1750n {vdd} 1750.5n 0 1910n 0 1910.5n {vdd}
+ 2070n {vdd} 2070.5n 0 2230n 0 2230.5n {vdd} 2390n {vdd} 2390.5n 0 2550n 0 2550.5n {vdd} 2710n
+ {vdd} 2710.5n 0 2870n 0 2870.5n {vdd} 3030n {vdd} 3030.5n 0 3190n 0 3190.5n {vdd} 3350n {vdd}
+ 3350.5n 0 3590n 0 3590.5n {vdd} 3670n {vdd} 3670.5n 0)
VC1 LC1 0 PWL(0 0 230n 0 230.5n {vdd} 310n {vdd} 310.5n 0 390n 0 390.5n {vdd} 470n {vdd} 470.5n 0
+ 630n 0 630.5n {vdd} 710n {vdd} 710.5n 0 870n 0 870.5n {vdd} 950n {vdd} 950.5n 0 1030n 0 1030.5n
+ {vdd} 1190n {vdd} 1190.5n 0 1270n 0 1270.5n {vdd} 1350n {vdd} 1350.5n 0 1510n 0 1510.5n {vdd}
+ 1590n {vdd} 1590.5n 0 1670n 0 1670.5n {vdd} 1830n {vdd} 1830.5n 0 1910n 0 1910.5n {vdd} 1990n
+ {vdd} 1990.5n 0 2150n 0 2150.5n {vdd} 2230n {vdd} 2230.5n 0 2310n 0 2310.5n {vdd} 2470n {vdd}
+ 2470.5n 0 2550n 0 2550.5n {vdd} 2630n {vdd} 2630.5n 0 2790n 0 2790.5n {vdd} 2870n {vdd} 2870.5n 0
+ 2950n 0 2950.5n {vdd} 3110n {vdd} 3110.5n 0 3190n 0 3190.5n {vdd} 3270n {vdd} 3270.5n 0 3590n 0
+ 3590.5n {vdd} 3670n {vdd} 3670.5n 0)
VC2 LC2 0 PWL(0 0 230n 0 230.5n {vdd} 310n {vdd} 310.5n 0 390n 0 390.5n {vdd} 470n {vdd} 470.5n 0
+ 630n 0 630.5n {vdd} 710n {vdd} 710.5n 0 1190n 0 1190.5n {vdd} 1270n {vdd} 1270.5n 0 1350n 0
+ 1350.5n {vdd} 1830n {vdd} 1830.5n 0 1910n 0 1910.5n {vdd} 1990n {vdd} 1990.5n 0 2470n 0 2470.5n
+ {vdd} 2550n {vdd} 2550.5n 0 2630n 0 2630.5n {vdd} 3110n {vdd} 3110.5n 0 3190n 0 3190.5n {vdd}
+ 3270n {vdd} 3270.5n 0 3590n 0 3590.5n {vdd} 3670n {vdd} 3670.5n 0)
VC3 LC3 0 PWL(0 0 230n 0 230.5n {vdd} 310n {vdd} 310.5n 0 390n 0 390.5n {vdd} 470n {vdd} 470.5n 0
+ 630n 0 630.5n {vdd} 710n {vdd} 710.5n 0 1830n 0 1830.5n {vdd} 1910n {vdd} 1910.5n 0 1990n 0
+ 1990.5n {vdd} 3110n {vdd} 3110.5n 0 3190n 0 3190.5n {vdd} 3270n {vdd} 3270.5n 0 3590n 0 3590.5n
+ {vdd} 3670n {vdd} 3670.5n 0)
VC4 LC4 0 PWL(0 0 230n 0 230.5n {vdd} 310n {vdd} 310.5n 0 390n 0 390.5n {vdd} 470n {vdd} 470.5n 0
+ 790n 0 790.5n {vdd} 870n {vdd} 870.5n 0 950n 0 950.5n {vdd} 1030n {vdd} 1030.5n 0 1110n 0 1110.5n
+ {vdd} 1190n {vdd} 1190.5n 0 1270n 0 1270.5n {vdd} 1350n {vdd} 1350.5n 0 1430n 0 1430.5n {vdd}
+ 1510n {vdd} 1510.5n 0 1590n 0 1590.5n {vdd} 1670n {vdd} 1670.5n 0 1750n 0 1750.5n {vdd} 1830n
+ {vdd} 1830.5n 0 1910n 0 1910.5n {vdd} 1990n {vdd} 1990.5n 0 2070n 0 2070.5n {vdd} 2150n {vdd}
+ 2150.5n 0 2230n 0 2230.5n {vdd} 2310n {vdd} 2310.5n 0 2390n 0 2390.5n {vdd} 2470n {vdd} 2470.5n 0
+ 2550n 0 2550.5n {vdd} 2630n {vdd} 2630.5n 0 2710n 0 2710.5n {vdd} 2790n {vdd} 2790.5n 0 2870n 0
+ 2870.5n {vdd} 2950n {vdd} 2950.5n 0 3030n 0 3030.5n {vdd} 3350n {vdd} 3350.5n 0 3590n 0 3590.5n
+ {vdd} 3670n {vdd} 3670.5n 0)
VC5 LC5 0 PWL(0 {vdd} 150n {vdd} 150.5n 0 230n 0 230.5n {vdd} 310n {vdd} 310.5n 0 470n 0 470.5n
+ {vdd} 550n {vdd} 550.5n 0 630n 0 630.5n {vdd} 710n {vdd} 710.5n 0 790n 0 790.5n {vdd} 870n {vdd}
+ 870.5n 0 950n 0 950.5n {vdd} 1030n {vdd} 1030.5n 0 1110n 0 1110.5n {vdd} 1190n {vdd} 1190.5n 0
+ 1270n 0 1270.5n {vdd} 1350n {vdd} 1350.5n 0 1430n 0 1430.5n {vdd} 1510n {vdd} 1510.5n 0 1590n 0
+ 1590.5n {vdd} 1670n {vdd} 1670.5n 0 1750n 0 1750.5n {vdd} 1830n {vdd} 1830.5n 0 1910n 0 1910.5n
+ {vdd} 1990n {vdd} 1990.5n 0 2070n 0 2070.5n {vdd} 2150n {vdd} 2150.5n 0 2230n 0 2230.5n {vdd}
+ 2310n {vdd} 2310.5n 0 2390n 0 2390.5n {vdd} 2470n {vdd} 2470.5n 0 2550n 0 2550.5n {vdd} 2630n
+ {vdd} 2630.5n 0 2710n 0 2710.5n {vdd} 2790n {vdd} 2790.5n 0 2870n 0 2870.5n {vdd} 2950n {vdd}
+ 2950.5n 0 3030n 0 3030.5n {vdd} 3110n {vdd} 3110.5n 0 3190n 0 3190.5n {vdd} 3270n {vdd} 3270.5n 0
+ 3350n 0 3350.5n {vdd} 3670n {vdd} 3670.5n 0)
VD5 LD5 0 PWL(0 {vdd} 3430n {vdd} 3430.5n 0 3510n 0 3510.5n {vdd} 3590n {vdd} 3590.5n 0 3670n 0
+ 3670.5n {vdd})
VPD LPD 0 PWL(0 0 3750n 0 3750.5n {vdd})
XBK0 LK0 0 0 VDDD VDDD K0 sky130_fd_sc_hd__buf_2
XBK1 LK1 0 0 VDDD VDDD K1 sky130_fd_sc_hd__buf_2
XBK2 LK2 0 0 VDDD VDDD K2 sky130_fd_sc_hd__buf_2
XBK3 LK3 0 0 VDDD VDDD K3 sky130_fd_sc_hd__buf_2
XBC0 LC0 0 0 VDDD VDDD C0 sky130_fd_sc_hd__buf_2
XBC1 LC1 0 0 VDDD VDDD C1 sky130_fd_sc_hd__buf_2
XBC2 LC2 0 0 VDDD VDDD C2 sky130_fd_sc_hd__buf_2
XBC3 LC3 0 0 VDDD VDDD C3 sky130_fd_sc_hd__buf_2
XBC4 LC4 0 0 VDDD VDDD C4 sky130_fd_sc_hd__buf_2
XBC5 LC5 0 0 VDDD VDDD C5 sky130_fd_sc_hd__buf_2
XBD5 LD5 0 0 VDDD VDDD D5 sky130_fd_sc_hd__buf_2
XBPD LPD 0 0 VDDD VDDD PD sky130_fd_sc_hd__buf_2

* Blocks under test
* Bits 8 to 4 stay low, as in the track code.
XDRV VDDA VSSA D5 VSSA VSSA VSSA VSSA VSSA BP9 BP8 BP7 BP6 BP5 BP4 BN9 BN8 BN7 BN6 BN5 BN4 VREF newt_drivers
XSUB VDDA VSSA K3 K2 K1 K0 PD BPSUB BNSUB VREFSUB newt_substring
XCAL VDDA VSSA C5 C4 C3 C2 C1 C0 PD BPCAL BNCAL VREFCAL newt_calstring

* Arrays
XARP VDDA VSSA TOPP BP9 BP8 BP7 BP6 BP5 BP4 BPSUB BPCAL newt_cdac
XARN VDDA VSSA TOPN BN9 BN8 BN7 BN6 BN5 BN4 BNSUB BNCAL newt_cdac

* Top plates float from 0.9 V, as after sampling, with the 60 fF parasitic budget outside the array
CTOPP TOPP VSSA 60f
CTOPN TOPN VSSA 60f
.ic v(TOPP)=0.9 v(TOPN)=0.9

* Bottom-plate runs to the drivers and strings
* The arrays and strings are extracted and hold their own wiring, so only the runs between them are
* added, as in the core.
CWP9 BP9 VSSA 10f
CWP8 BP8 VSSA 8f
CWP7 BP7 VSSA 8f
CWP6 BP6 VSSA 8f
CWP5 BP5 VSSA 8f
CWP4 BP4 VSSA 8.5f
CWPSUB BPSUB VSSA 2f
CWPCAL BPCAL VSSA 2f
CWN9 BN9 VSSA 10f
CWN8 BN8 VSSA 8f
CWN7 BN7 VSSA 8f
CWN6 BN6 VSSA 8f
CWN5 BN5 VSSA 8f
CWN4 BN4 VSSA 8.5f
CWNSUB BNSUB VSSA 2f
CWNCAL BNCAL VSSA 2f

* Both strings step together, each step held for 80 ns. Step k starts at 150 ns + k * 80 ns.
* Steps 0 to 5 are the full-scale and mid-scale ones (SUB 0-15-0, 7-8; CAL 0-63-0, 31-32). Steps 6 to 39
* alternate CAL between 47..63 and 1..17, the weakest taps of the P and N sides, while SUB alternates
* between 12..15 and 0..3. Steps 41 and 42 switch bit 9 alone, 43 and 44 with both strings at once.

* Bit 9 is judged to 0.2 mV, and the default reltol leaves about 0.5 mV of integration error.
* KLU takes a third off the run time at the same figures.
.options reltol=1e-4 klu
.control
* Settled levels from the operating point
* The selectors draw no DC current, so the string taps at the operating point are the levels
* that each output settles to, whatever the code.
op
setplot const
let subtap = vector(17)
let caltap = vector(65)
let k = 1
while k <= 16
  let subtap[k] = op1.xsub.t$&k
  let k = k + 1
end
let k = 1
while k <= 64
  let caltap[k] = op1.xcal.t$&k
  let k = k + 1
end
let subtap[0] = op1.vssa
let caltap[0] = op1.vssa
let vref_settled = op1.vref
let half = op1.vddd / 2
setplot op1

save v(bpsub) v(bnsub) v(bpcal) v(bncal)
save v(bp9) v(bn9) v(bp8) v(bn8) v(bp7) v(bn7) v(bp6) v(bn6) v(bp5) v(bn5) v(bp4) v(bn4)
save v(xsub.t1) v(xsub.t2) v(xsub.t3) v(xsub.t4) v(xsub.t5) v(xsub.t6) v(xsub.t7) v(xsub.t8)
save v(xsub.t9) v(xsub.t10) v(xsub.t11) v(xsub.t12) v(xsub.t13) v(xsub.t14) v(xsub.t15) v(xsub.t16)
save v(vrefsub) i(visub) i(vical)
save v(lk0) v(lk1) v(lk2) v(lk3) v(lc0) v(lc1) v(lc2) v(lc3) v(lc4) v(lc5) v(ld5)

tran 0.1n 4050n 0 3n

* Uniform grid, so a time is an index
linearize
let dt = 0.1n
let last = floor((3750n - 1n) / dt + 0.5)
let vr = v(vrefsub)[last]

* Error 28 ns after each step against its settled level, in LSB
* The code of a step is read back from the logic inputs late in its hold.
let worst_sub = 0
let worst_cal = 0
let worst_drv = 0
let k = 0
while k < 45
  let early = floor((150n + k * 80n + 28n) / dt + 0.5)
  let late = floor((150n + (k + 1) * 80n - 1n) / dt + 0.5)
  let sub_code = (v(lk0)[late] gt half) + 2 * (v(lk1)[late] gt half) + 4 * (v(lk2)[late] gt half) + 8 * (v(lk3)[late] gt half)
  let cal_code = (v(lc0)[late] gt half) + 2 * (v(lc1)[late] gt half) + 4 * (v(lc2)[late] gt half) + 8 * (v(lc3)[late] gt half) + 16 * (v(lc4)[late] gt half) + 32 * (v(lc5)[late] gt half)
  let bit9 = v(ld5)[late] gt half
  let e = max(abs(v(bpsub)[early] - subtap[sub_code]), abs(v(bnsub)[early] - subtap[16 - sub_code])) * 16 / vr
  if e > worst_sub
    let worst_sub = e
  end
  let e = max(abs(v(bpcal)[early] - caltap[cal_code]), abs(v(bncal)[early] - caltap[64 - cal_code])) * 16 / vr
  if e > worst_cal
    let worst_cal = e
  end
  let e = max(abs(v(bp9)[early] - bit9 * vref_settled), abs(v(bn9)[early] - (1 - bit9) * vref_settled)) * 32 * 16 / vr
  foreach bit 8 7 6 5 4
    let e = max(e, abs(v(bp$bit)[early]) * 2^($bit - 4) * 16 / vr)
    let e = max(e, abs(v(bn$bit)[early] - vref_settled) * 2^($bit - 4) * 16 / vr)
  end
  if e > worst_drv
    let worst_drv = e
  end
  let k = k + 1
end
let settle = max(worst_sub, max(worst_cal, worst_drv))

* Static SUB taps against k * VREF / 16
let tap_error = 0
let k = 1
while k <= 16
  let e = abs(v(xsub.t$&k)[last] - k * vr / 16) * 16 / vr
  if e > tap_error
    let tap_error = e
  end
  let k = k + 1
end

* String currents, active and in power-down
let active = 1e6 * mean(i(visub)[last - 400, last] + i(vical)[last - 400, last])
let stop = length(time) - 1
let asleep = 1e6 * mean(i(visub)[stop - 1000, stop] + i(vical)[stop - 1000, stop])

echo "settle_lsb = $&settle"
echo "settle_sub_lsb = $&worst_sub"
echo "settle_cal_lsb = $&worst_cal"
echo "settle_driver_lsb = $&worst_drv"
echo "sub_tap_error_lsb = $&tap_error"
echo "string_current_ua = $&active"
echo "string_pd_current_ua = $&asleep"
.endc

.end
