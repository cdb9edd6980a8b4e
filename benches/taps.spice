NEWT string tap levels, settled, at SUB 0 and CAL 32
.option reltol=1e-4 vntol=1e-7 abstol=1e-13

* Supplies and reference, 1 ohm each
VDDA VDDA_SRC 0 {vdd}
RDDA VDDA_SRC VDDA 1
VREF VREF_SRC 0 {vref}
RREF VREF_SRC VREF 1

* Strings on, each output on a unit's bottom-plate load
XSUBS VDDA 0 0 0 0 0 0 SUBP SUBN VREF newt_substring
XCALS VDDA 0 VDDA 0 0 0 0 0 0 CALP CALN VREF newt_calstring
CSUBP SUBP 0 20f
CSUBN SUBN 0 20f
CCALP CALP 0 20f
CCALN CALN 0 20f

.control
set numdgt=10
op
let k = 1
while k le 16
  let level = v(xsubs.t$&k)
  echo "sub_tap$&k = $&level"
  let k = k + 1
end
let k = 1
while k le 64
  let level = v(xcals.t$&k)
  echo "cal_tap$&k = $&level"
  let k = k + 1
end
.endc
.end
