NEWT top-plate node: bottom-plate transfers, node capacitance and tracking
* Bypass takes a sixth off the run time; the charge-step nulls move by under 0.1 uV with it.
.option reltol=1e-4 vntol=1e-7 abstol=1e-13 bypass=1

* Supplies and reference, 1 ohm each
VDDA VDDA_SRC 0 {vdd}
RDDA VDDA_SRC VDDA 1
VDDD VDDD_SRC 0 {vdd}
RDDD VDDD_SRC VDDD 1
VREF VREF_SRC 0 {vref}
RREF VREF_SRC VREF 1

* Host bias, 10 uA in parallel with 10 Mohm
VHOST HOST 0 {vdd}
IHOST HOST IBIAS 10u
RHOST HOST IBIAS 10Meg

* Input at 0.9 V common mode through 50 ohm a side
* The transient steps it to +0.2 V differential with a 20 ps edge at 60 ns and to -0.2 V at 150 ns,
* then holds -0.75, -0.25, +0.25 and +0.75 LSB for one conversion each from 250 ns.
VINP INP_SRC 0 dc 0.9 pwl(0 0.9 60n 0.9 60.02n 1.0 150n 1.0 150.02n 0.8 250n 0.8 250.02n 0.8993005
+ 650n 0.8993005 650.02n 0.8997668 1050n 0.8997668 1050.02n 0.9002332 1450n 0.9002332 1450.02n 0.9006995)
VINN INN_SRC 0 dc 0.9 pwl(0 0.9 60n 0.9 60.02n 0.8 150n 0.8 150.02n 1.0 250n 1.0 250.02n 0.9006995
+ 650n 0.9006995 650.02n 0.9002332 1050n 0.9002332 1050.02n 0.8997668 1450n 0.8997668 1450.02n 0.8993005)
RINP INP_SRC VINP 50
RINN INN_SRC VINN 50

* Sampler, held for the transfers and switched on for the tracking run
XSAMP VDDA 0 VINP VINN TOPP TOPN SAMP RST VREF newt_sampler

* Arrays at the track code, every bottom plate through its own probe source
XARRP VDDA 0 TOPP BP9 BP8 BP7 BP6 BP5 BP4 BPSUB BPCAL newt_cdac
XARRN VDDA 0 TOPN BN9 BN8 BN7 BN6 BN5 BN4 BNSUB BNCAL newt_cdac
VP9 BP9 0 dc {vref} ac 0
VP8 BP8 0 dc 0 ac 0
VP7 BP7 0 dc 0 ac 0
VP6 BP6 0 dc 0 ac 0
VP5 BP5 0 dc 0 ac 0
VP4 BP4 0 dc 0 ac 0
VPSUB BPSUB 0 dc 0 ac 0
VPCAL BPCAL 0 dc {vref/2} ac 0
VN9 BN9 0 dc 0 ac 0
VN8 BN8 0 dc {vref} ac 0
VN7 BN7 0 dc {vref} ac 0
VN6 BN6 0 dc {vref} ac 0
VN5 BN5 0 dc {vref} ac 0
VN4 BN4 0 dc {vref} ac 0
VNSUB BNSUB 0 dc {vref} ac 0
VNCAL BNCAL 0 dc {vref/2} ac 0

* Differential test current for the node capacitance
ITOPP 0 TOPP dc 0 ac 0
ITOPN 0 TOPN dc 0 ac 0

* The top plates float in hold. These give them their DC level for the operating point against
* the switches' leakage. At 90 times the node's impedance at 1 MHz they read every transfer
* 6e-5 low, the same for every unit.
VCM CM 0 0.9
RCMP TOPP CM 10Meg
RCMN TOPN CM 10Meg

* Comparator as the top-plate load, with its own SAMP so that it can be parked with the sampler held
XBIAS VDDA 0 IBIAS PD NBIAS newt_bias
XPRE VDDA 0 TOPP TOPN OUTP OUTN NBIAS SAMPPRE newt_preamp
XLAT VDDA 0 OUTP OUTN LATCH COMP newt_latch
XLOAD COMP 0 0 VDDD VDDD COMPB sky130_fd_sc_hd__inv_1
.nodeset v(xlat.hold)=0 v(xlat.holdb)={vdd}

* Wire loads as in the core
CWTOPP TOPP 0 2f
CWTOPN TOPN 0 2f
CWOUTP OUTP 0 2f
CWOUTN OUTN 0 2f
CWNBIAS NBIAS 0 2f

* Controls through the logic buffers
* The preamp's SAMP is referred to the logic supply, so that the control block can park it
* without knowing the corner's supply. In the transient the sampler tracks from 10 ns, holds
* from 90 ns, tracks from 140 ns and holds from 190 ns, the preamp parked. From 250 ns come four
* conversions of 400 ns, each with 312.5 ns of track, in which the preamp's SAMP follows the
* sampler's as in the core.
VSAMPIN SAMPIN 0 dc 0 pwl(0 0 10n 0 10.5n {vdd} 90n {vdd} 90.5n 0 140n 0 140.5n {vdd} 190n {vdd} 190.5n 0
+ 260n 0 260.5n {vdd} 572.5n {vdd} 573n 0 660n 0 660.5n {vdd} 972.5n {vdd} 973n 0
+ 1060n 0 1060.5n {vdd} 1372.5n {vdd} 1373n 0 1460n 0 1460.5n {vdd} 1772.5n {vdd} 1773n 0)
VPREIN PREIN VDDD dc {-vdd} pwl(0 0 572.5n 0 573n {-vdd} 660n {-vdd} 660.5n 0 972.5n 0 973n {-vdd}
+ 1060n {-vdd} 1060.5n 0 1372.5n 0 1373n {-vdd} 1460n {-vdd} 1460.5n 0 1772.5n 0 1773n {-vdd})
VRSTIN RSTIN 0 0
VLATIN LATIN 0 0
VPDIN PDIN 0 0
XBSAMP SAMPIN 0 0 VDDD VDDD SAMP sky130_fd_sc_hd__buf_2
XBPRE PREIN 0 0 VDDD VDDD SAMPPRE sky130_fd_sc_hd__buf_2
XBRST RSTIN 0 0 VDDD VDDD RST sky130_fd_sc_hd__buf_2
XBLAT LATIN 0 0 VDDD VDDD LATCH sky130_fd_sc_hd__buf_2
XBPD PDIN 0 0 VDDD VDDD PD sky130_fd_sc_hd__buf_2

.control
set numdgt=10

* Transfers of every bottom plate to the differential top plate, in hold with the preamp
* biased, then with the preamp parked as it is at the sampling edge
foreach state hold parked
  foreach source vp9 vp8 vp7 vp6 vp5 vp4 vpsub vpcal vn9 vn8 vn7 vn6 vn5 vn4 vnsub vncal
    alter $source acmag = 1
    ac lin 1 1meg 1meg
    let transfer = real(v(topp) - v(topn))
    echo "{$state}_$source = $&transfer"
    destroy all
    alter $source acmag = 0
  end
  alter itopp acmag = 1u
  alter itopn acmag = -1u
  ac lin 1 1meg 1meg
  let node = 2u / (2 * pi * 1meg * abs(v(topp) - v(topn)))
  echo "{$state}_node_cap = $&node"
  destroy all
  alter itopp acmag = 0
  alter itopn acmag = 0
  alter vprein dc = 0
end

* Tracking and hold, the preamp parked, then the charge step
* The sampler tracks a 0.2 V step (tau), then holds +0.2 V and -0.2 V. The held difference over
* the input's is the gain of the sampler's own charge at the sampling edge. The preamp stays
* parked, because turned on at 0.2 V it would load the top plates with its large-signal
* capacitance, which plays no part at balance. The DC feeds are lifted for the transient,
* because their 14 us time constant would bleed the held voltage.
* The four conversions after it read the top plates 67.5 ns after each sampling edge, with the
* preamp turned on as in conversion and the bottom plates at the track code, for the step of
* charge between inputs just either side of 0 V. Reads 267.5 ns after the edge, and conversions
* of 600 ns, gave the same voltages within 0.01 uV at tt, mismatch seed 1.
alter rcmp = 1e15
alter rcmn = 1e15
save v(topp) v(topn)
tran 0.1n 1850n 0 2n
let vdiff = v(topp) - v(topn)
meas tran settled find vdiff at=89n
let target = 0.632 * settled
meas tran crossed when vdiff=target cross=1 td=60n
let tau = (crossed - 60.01n) * 1e9
meas tran held_high find vdiff at=135n
meas tran held_low find vdiff at=235n
let gain = (held_high - held_low) / 0.4
let sample_offset = (held_high + held_low) / 2 * 1e3
echo "tau_ns = $&tau"
echo "track_step_v = $&settled"
echo "sample_gain = $&gain"
echo "sample_offset_mv = $&sample_offset"
meas tran charge_vdiff1 find vdiff at=640n
meas tran charge_vdiff2 find vdiff at=1040n
meas tran charge_vdiff3 find vdiff at=1440n
meas tran charge_vdiff4 find vdiff at=1840n
echo "charge_vin1 = -0.001399"
echo "charge_vin2 = -0.0004664"
echo "charge_vin3 = 0.0004664"
echo "charge_vin4 = 0.001399"
.endc
.end
