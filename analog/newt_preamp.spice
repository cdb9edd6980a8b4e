* NEWT comparator preamplifier
.subckt newt_preamp VDDA VSSA INP INN OUTP OUTN NBIAS SAMP

* Input pair, 20/0.6 lvt
* Area sets the offset (about 2.2 mV sigma for the pair), width keeps VGS low enough for the
* tail at 0.8 V common mode at ss_cold, and the off-state gate capacitance is about 23 fF.
XMINP OUTN INP SOURCE VSSA sky130_fd_pr__nfet_01v8_lvt w=20 l=0.6 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMINN OUTP INN SOURCE VSSA sky130_fd_pr__nfet_01v8_lvt w=20 l=0.6 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Loads, 20 kohm each (gain about 8, output common mode 1.3 V at tt)
* One micron wide to keep their mismatch under 0.3 percent. Each is two 30 um segments in
* series, as drawn, so that the two loads interdigitate. The second head adds about 1.5 percent.
XRLOADP1 VDDA MIDP VSSA sky130_fd_pr__res_high_po w=1 l=30
XRLOADP2 MIDP OUTP VSSA sky130_fd_pr__res_high_po w=1 l=30
XRLOADN1 VDDA MIDN VSSA sky130_fd_pr__res_high_po w=1 l=30
XRLOADN2 MIDN OUTN VSSA sky130_fd_pr__res_high_po w=1 l=30

* Band limit, 20 fF each way between the outputs (about 2 ns with the loads)
* It halves the noise bandwidth and still leaves ten time constants in the 28 ns settling
* window. Two caps in opposite directions keep the bottom-plate parasitics symmetric.
XCLIMITP OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XCLIMITN OUTN OUTP sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2

* Tail, five bias units in parallel (50 uA from 10 uA)
XMTAIL TAIL NBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58

* Tail switch, wide so that it drops about 10 mV
XMENABLE SOURCE ENABLE TAIL VSSA sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Source lift during track, minimum size (it has the whole track phase)
* With the common source at VDDA both input devices are off whatever the top plates hold,
* so the charge they take at the sampling edge does not depend on the input.
XMLIFT SOURCE ENABLE VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Enable delay
* ENABLE rises a few ns after SAMP falls, so the pair turns on only after the sampler has opened.
* The weak middle stage and its gate load set the delay, the last stage drives the tail switch.
XMDLY1N DELAY1 SAMP VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMDLY1P DELAY1 SAMP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDLY2N DELAY2 DELAY1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDLY2P DELAY2 DELAY1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDLYCAP VSSA DELAY2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDLY3N ENABLE DELAY2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDLY3P ENABLE DELAY2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends newt_preamp
