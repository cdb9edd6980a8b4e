* NEWT strings alone, each output on one array unit's bottom-plate load

* Supplies and reference, 1 ohm each
VVDDA VDDA_SRC 0 {vdd}
RVDDA VDDA_SRC VDDA 1
VVREF VREF_SRC 0 {vref}
RVREF VREF_SRC VREF 1
RVSSA VSSA 0 1

* Codes from the sequencer through 1 kohm with 0.5 ns edges, one step every 80 ns from 100 ns
* SUB: 0 15 0 7 8 12 0 13 1 14 2 15 3 12 0 11 4 10 5 9 6 15 1 14
* CAL: 0 63 0 31 32 47 1 52 5 57 9 61 13 63 17 55 3 44 20 60 2 40 24 50
* Both start with full-scale and mid-scale steps, then SUB swings between its ends and CAL between
* the pfet-only taps near the top and the nfet-only ones near the bottom.
VK0 LK0 0 PWL(0 0 180n 0 180.5n {vdd} 260n {vdd} 260.5n 0 340n 0 340.5n {vdd} 420n {vdd} 420.5n 0 660n 0
+ 660.5n {vdd} 820n {vdd} 820.5n 0 980n 0 980.5n {vdd} 1140n {vdd} 1140.5n 0 1300n 0 1300.5n
+ {vdd} 1380n {vdd} 1380.5n 0 1540n 0 1540.5n {vdd} 1700n {vdd} 1700.5n 0 1780n 0 1780.5n
+ {vdd} 1940n {vdd} 1940.5n 0)
VK1 LK1 0 PWL(0 0 180n 0 180.5n {vdd} 260n {vdd} 260.5n 0 340n 0 340.5n {vdd} 420n {vdd} 420.5n 0 820n 0
+ 820.5n {vdd} 1140n {vdd} 1140.5n 0 1300n 0 1300.5n {vdd} 1380n {vdd} 1380.5n 0 1460n 0
+ 1460.5n {vdd} 1540n {vdd} 1540.5n 0 1700n 0 1700.5n {vdd} 1860n {vdd} 1860.5n 0 1940n 0
+ 1940.5n {vdd})
VK2 LK2 0 PWL(0 0 180n 0 180.5n {vdd} 260n {vdd} 260.5n 0 340n 0 340.5n {vdd} 420n {vdd} 420.5n 0 500n 0
+ 500.5n {vdd} 580n {vdd} 580.5n 0 660n 0 660.5n {vdd} 740n {vdd} 740.5n 0 820n 0 820.5n
+ {vdd} 900n {vdd} 900.5n 0 980n 0 980.5n {vdd} 1060n {vdd} 1060.5n 0 1140n 0 1140.5n {vdd}
+ 1220n {vdd} 1220.5n 0 1380n 0 1380.5n {vdd} 1460n {vdd} 1460.5n 0 1540n 0 1540.5n {vdd}
+ 1620n {vdd} 1620.5n 0 1700n 0 1700.5n {vdd} 1860n {vdd} 1860.5n 0 1940n 0 1940.5n {vdd})
VK3 LK3 0 PWL(0 0 180n 0 180.5n {vdd} 260n {vdd} 260.5n 0 420n 0 420.5n {vdd} 580n {vdd} 580.5n 0 660n 0
+ 660.5n {vdd} 740n {vdd} 740.5n 0 820n 0 820.5n {vdd} 900n {vdd} 900.5n 0 980n 0 980.5n
+ {vdd} 1060n {vdd} 1060.5n 0 1140n 0 1140.5n {vdd} 1220n {vdd} 1220.5n 0 1300n 0 1300.5n
+ {vdd} 1380n {vdd} 1380.5n 0 1460n 0 1460.5n {vdd} 1540n {vdd} 1540.5n 0 1620n 0 1620.5n
+ {vdd} 1700n {vdd} 1700.5n 0 1780n 0 1780.5n {vdd} 1860n {vdd} 1860.5n 0 1940n 0 1940.5n
+ {vdd})
VC0 LC0 0 PWL(0 0 180n 0 180.5n {vdd} 260n {vdd} 260.5n 0 340n 0 340.5n {vdd} 420n {vdd} 420.5n 0 500n 0
+ 500.5n {vdd} 660n {vdd} 660.5n 0 740n 0 740.5n {vdd} 1460n {vdd} 1460.5n 0)
VC1 LC1 0 PWL(0 0 180n 0 180.5n {vdd} 260n {vdd} 260.5n 0 340n 0 340.5n {vdd} 420n {vdd} 420.5n 0 500n 0
+ 500.5n {vdd} 580n {vdd} 580.5n 0 1140n 0 1140.5n {vdd} 1220n {vdd} 1220.5n 0 1300n 0
+ 1300.5n {vdd} 1460n {vdd} 1460.5n 0 1700n 0 1700.5n {vdd} 1780n {vdd} 1780.5n 0 1940n 0
+ 1940.5n {vdd})
VC2 LC2 0 PWL(0 0 180n 0 180.5n {vdd} 260n {vdd} 260.5n 0 340n 0 340.5n {vdd} 420n {vdd} 420.5n 0 500n 0
+ 500.5n {vdd} 580n {vdd} 580.5n 0 660n 0 660.5n {vdd} 820n {vdd} 820.5n 0 980n 0 980.5n
+ {vdd} 1220n {vdd} 1220.5n 0 1300n 0 1300.5n {vdd} 1380n {vdd} 1380.5n 0 1460n 0 1460.5n
+ {vdd} 1700n {vdd} 1700.5n 0)
VC3 LC3 0 PWL(0 0 180n 0 180.5n {vdd} 260n {vdd} 260.5n 0 340n 0 340.5n {vdd} 420n {vdd} 420.5n 0 500n 0
+ 500.5n {vdd} 580n {vdd} 580.5n 0 820n 0 820.5n {vdd} 1220n {vdd} 1220.5n 0 1460n 0 1460.5n
+ {vdd} 1540n {vdd} 1540.5n 0 1620n 0 1620.5n {vdd} 1700n {vdd} 1700.5n 0 1780n 0 1780.5n
+ {vdd} 1940n {vdd} 1940.5n 0)
VC4 LC4 0 PWL(0 0 180n 0 180.5n {vdd} 260n {vdd} 260.5n 0 340n 0 340.5n {vdd} 420n {vdd} 420.5n 0 660n 0
+ 660.5n {vdd} 740n {vdd} 740.5n 0 820n 0 820.5n {vdd} 900n {vdd} 900.5n 0 980n 0 980.5n
+ {vdd} 1060n {vdd} 1060.5n 0 1140n 0 1140.5n {vdd} 1380n {vdd} 1380.5n 0 1540n 0 1540.5n
+ {vdd} 1700n {vdd} 1700.5n 0 1860n 0 1860.5n {vdd})
VC5 LC5 0 PWL(0 0 180n 0 180.5n {vdd} 260n {vdd} 260.5n 0 420n 0 420.5n {vdd} 580n {vdd} 580.5n 0 660n 0
+ 660.5n {vdd} 740n {vdd} 740.5n 0 820n 0 820.5n {vdd} 900n {vdd} 900.5n 0 980n 0 980.5n
+ {vdd} 1060n {vdd} 1060.5n 0 1140n 0 1140.5n {vdd} 1220n {vdd} 1220.5n 0 1300n 0 1300.5n
+ {vdd} 1380n {vdd} 1380.5n 0 1460n 0 1460.5n {vdd} 1540n {vdd} 1540.5n 0 1620n 0 1620.5n
+ {vdd} 1700n {vdd} 1700.5n 0 1780n 0 1780.5n {vdd} 1860n {vdd} 1860.5n 0 1940n 0 1940.5n
+ {vdd})
RK0 LK0 K0 1k
RK1 LK1 K1 1k
RK2 LK2 K2 1k
RK3 LK3 K3 1k
RC0 LC0 C0 1k
RC1 LC1 C1 1k
RC2 LC2 C2 1k
RC3 LC3 C3 1k
RC4 LC4 C4 1k
RC5 LC5 C5 1k
RPD PD 0 1k

* Strings under test
XSUB VDDA VSSA K3 K2 K1 K0 PD BPSUB BNSUB VREF newt_substring
XCAL VDDA VSSA C5 C4 C3 C2 C1 C0 PD BPCAL BNCAL VREF newt_calstring

* One unit on each output, with 12.8 fF of plate wiring inside the extracted array and 8.5 fF of
* run outside it. The top plate floats at 0.9 V on the rest of the array.
.subckt unit_load PLATE VSSA
XUNIT TOP PLATE sky130_fd_pr__cap_mim_m3_1 w=3 l=3
CWIRE PLATE VSSA 21.3f
CARRAY TOP VSSA 1p
RBIAS TOP MID 1e12
VMID MID VSSA 0.9
.ends unit_load
XLPSUB BPSUB VSSA unit_load
XLNSUB BNSUB VSSA unit_load
XLPCAL BPCAL VSSA unit_load
XLNCAL BNCAL VSSA unit_load

.options reltol=1e-4 klu
.control
* Settled levels
* The selectors draw no DC current, so the taps at the operating point are the levels that each
* output settles to.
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
let vr = op1.vref
let half = op1.vdda / 2

* Tap errors in LSB of the converter: one unit swung over VREF is 16 LSB
let sub_error = 0
let k = 1
while k <= 16
  let e = abs(subtap[k] - k * vr / 16) * 16 / vr
  if e > sub_error
    let sub_error = e
  end
  let k = k + 1
end
let cal_error = 0
let k = 1
while k < 64
  let e = abs(caltap[k] - caltap[0] - k * (caltap[64] - caltap[0]) / 64) * 16 / vr
  if e > cal_error
    let cal_error = e
  end
  let k = k + 1
end

setplot op1
save v(bpsub) v(bnsub) v(bpcal) v(bncal) v(k0) v(k1) v(k2) v(k3) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5)
tran 0.1n 2020n 0 2n

* Error 28 ns after each code change, the code read late in its step
linearize
let dt = 0.1n
let sub_settle = 0
let cal_settle = 0
let k = 1
while k < 24
  let early = floor((100n + k * 80n + 28n) / dt + 0.5)
  let late = floor((100n + (k + 1) * 80n - 1n) / dt + 0.5)
  let sub_code = (v(k0)[late] gt half) + 2 * (v(k1)[late] gt half) + 4 * (v(k2)[late] gt half) + 8 * (v(k3)[late] gt half)
  let cal_code = (v(c0)[late] gt half) + 2 * (v(c1)[late] gt half) + 4 * (v(c2)[late] gt half) + 8 * (v(c3)[late] gt half) + 16 * (v(c4)[late] gt half) + 32 * (v(c5)[late] gt half)
  let e = max(abs(v(bpsub)[early] - subtap[sub_code]), abs(v(bnsub)[early] - subtap[16 - sub_code])) * 16 / vr
  if e > sub_settle
    let sub_settle = e
  end
  let e = max(abs(v(bpcal)[early] - caltap[cal_code]), abs(v(bncal)[early] - caltap[64 - cal_code])) * 16 / vr
  if e > cal_settle
    let cal_settle = e
  end
  let k = k + 1
end

echo "sub_tap_error_lsb = $&sub_error"
echo "cal_tap_error_lsb = $&cal_error"
echo "sub_settle_lsb = $&sub_settle"
echo "cal_settle_lsb = $&cal_settle"
.endc

.end
