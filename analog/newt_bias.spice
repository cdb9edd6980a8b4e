* NEWT bias mirror input
.subckt newt_bias VDDA VSSA IBIAS PD NBIAS

* Diode, the unit of the preamp tail (10 uA in 10/1 sits near weak inversion for low Vdsat)
XMDIODE IBIAS IBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Pin isolation, about 10 kohm
* With the tail gate capacitance this filters noise and kicks arriving on the host pin,
* and the tail still settles within about 40 ns of power-down release.
XRISO IBIAS NBIAS VSSA sky130_fd_pr__res_high_po w=1 l=30

* Power-down clamps, minimum size (they only hold the gates at VSSA)
XMPDIN IBIAS PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPDOUT NBIAS PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends newt_bias
