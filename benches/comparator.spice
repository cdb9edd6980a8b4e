NEWT comparator without mismatch, preamp and latch with the bias on the arrays' top-plate load

* Supplies, 1 ohm each
VSUPA SUPA 0 {vdd}
RSUPA SUPA VDDA 1
VSUPD SUPD 0 {vdd}
RSUPD SUPD VDDD 1

* Host bias, 10 uA in parallel with 10 Mohm
VHOST HOST 0 {vdd}
IHOST HOST IBIAS 10u
RHOST HOST IBIAS 10Meg
XBIAS VDDA 0 IBIAS PDA NBIAS newt_bias

* Input, 50 ohm per side and a feed onto each top plate
* Each top plate is 1.30 pF to ground: 65 units of 19.85 fF and 14.5 fF of array wiring, from
* the extracted array's weights run at tt. VSTEPP and VSTEPN give +1 mV and -1 mV in turn for
* the decision run, stepped 1 ns after each falling clock edge, so that COMP changes at every
* decision.
VINP INPS 0 dc 0.9
VINN INNS 0 dc 0.9
VSTEPP INPT INPS dc 0 pwl(0 0.5m 95.25n 0.5m 95.75n -0.5m 157.75n -0.5m 158.25n 0.5m
+ 220.25n 0.5m 220.75n -0.5m 282.75n -0.5m 283.25n 0.5m 345.25n 0.5m 345.75n -0.5m)
VSTEPN INNT INNS dc 0 pwl(0 -0.5m 95.25n -0.5m 95.75n 0.5m 157.75n 0.5m 158.25n -0.5m
+ 220.25n -0.5m 220.75n 0.5m 282.75n 0.5m 283.25n -0.5m 345.25n -0.5m 345.75n 0.5m)
RSRCP INPT INPB 50
RSRCN INNT INNB 50
RFEEDP INPB TOPP 10k
RFEEDN INNB TOPN 10k
CTOPP TOPP 0 1.30p
CTOPN TOPN 0 1.30p

* Comparator and its load, an inverter sized as the kit's inv_1
XPRE VDDA 0 TOPP TOPN OUTP OUTN NBIAS SAMPA newt_preamp
XLATCH VDDA 0 OUTP OUTN CLKA COMP newt_latch
XLOAD COMP COMPB VDDD 0 load_inverter

.subckt load_inverter IN OUT VDD VSS
XN OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.17 as=0.17 pd=1.82 ps=1.82
XP OUT IN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
.ends load_inverter

* Logic drivers, two inverters sized as the kit's buf_2
.subckt logic_buffer IN OUT VDD VSS
XN1 MID IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.11 as=0.11 pd=1.36 ps=1.36
XP1 MID IN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.17 as=0.17 pd=1.8 ps=1.8
XN2 OUT MID VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.34 as=0.34 pd=3.12 ps=3.12
XP2 OUT MID VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.52 as=0.52 pd=4.52 ps=4.52
.ends logic_buffer

* Start the output SR latch low, because the operating point leaves it metastable
.nodeset v(xlatch.hold)=0 v(xlatch.holdb)={vdd}

* SAMP falls on a falling clock edge and the latch then evaluates in the high phase of each bit
* cycle, as in conversion
VSAMPIN SAMPIN 0 dc {vdd} pwl(0 {vdd} 31n {vdd} 31.5n 0)
VCLKIN CLKIN 0 dc 0 pulse(0 {vdd} 62.5n 0.5n 0.5n 30.75n 62.5n 5)
VPDIN PDIN 0 dc 0
XBSAMP SAMPIN SAMPA VDDD 0 logic_buffer
XBCLK CLKIN CLKA VDDD 0 logic_buffer
XBPD PDIN PDA VDDD 0 logic_buffer

.control
option method=gear
save v(comp) v(compb) v(clka) v(vdda)

* Decision time: five decisions with the top plates driven through 100 ohm
* The k-th rising clock edge makes the k-th COMP crossing, both taken at half supply.
alter rfeedp = 50
alter rfeedn = 50
tran 0.05n 370n
let half = v(vdda)[0]/2
let delays = vector(5)
let k = 1
while k le 5
  meas tran delay_s trig v(clka) val=$&half rise=$&k targ v(comp) val=$&half cross=$&k
  let delays[k - 1] = delay_s
  let k = k + 1
end
let first = delays[0]*1e9
let worst = vecmax(delays)*1e9
let best = vecmin(delays)*1e9
echo "first_decision_ns = $&first"
echo "decision_ns = $&worst"
echo "fastest_decision_ns = $&best"
destroy $curplot

* Threshold search at the conversion and calibration common modes, top plates fed through 10 kohm
* Each step runs to 245 ns, keeps the third decision and halves the interval down to one 29.3 uV
* bin. Gear integration and a 0.5 ns step are needed for a clean decision, as in the converter's
* offset bench. A search that ends in its outermost bin runs again over +-50 mV.
alter rfeedp = 10k
alter rfeedn = 10k
alter @vstepp[pwl] = [ 0 0 1u 0 ]
alter @vstepn[pwl] = [ 0 0 1u 0 ]
let thresholds = vector(2)
let index = 0
foreach common 0.9 1.0
  let half = 5m
  let again = 1
  while again
    let low = -half
    let high = half
    while high - low gt 30u
      let middle = (low + high)/2
      alter vinp dc = $common + middle/2
      alter vinn dc = $common - middle/2
      tran 0.5n 245n
      let last = length(v(comp)) - 1
      if v(comp)[last] gt v(compb)[last]
        let high = middle
      else
        let low = middle
      end
      destroy $curplot
    end
    let again = (abs((low + high)/2) gt half - 60u) & (half lt 50m)
    let half = 50m
  end
  let thresholds[index] = (low + high)/2
  let index = index + 1
end

* Offset figures
let offset = thresholds[0]*1e3
let offset_cal = thresholds[1]*1e3
let largest = vecmax(abs(thresholds))*1e3
echo "offset_mv = $&offset"
echo "offset_cal_mv = $&offset_cal"
echo "offset_abs_mv = $&largest"
.endc
.end
