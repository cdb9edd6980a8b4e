* NEWT capacitor array, one side
* Each unit is its own instance so that every unit draws its own mismatch.
.subckt newt_cdac VDDA VSSA TOP B9 B8 B7 B6 B5 B4 BSUB BCAL

* B9, 32 units
XCB9_1 TOP B9 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB9_2 TOP B9 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB9_3 TOP B9 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB9_4 TOP B9 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB9_5 TOP B9 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB9_6 TOP B9 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB9_7 TOP B9 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB9_8 TOP B9 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB9_9 TOP B9 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB9_10 TOP B9 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB9_11 TOP B9 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB9_12 TOP B9 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB9_13 TOP B9 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB9_14 TOP B9 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB9_15 TOP B9 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB9_16 TOP B9 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB9_17 TOP B9 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB9_18 TOP B9 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB9_19 TOP B9 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB9_20 TOP B9 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB9_21 TOP B9 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB9_22 TOP B9 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB9_23 TOP B9 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB9_24 TOP B9 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB9_25 TOP B9 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB9_26 TOP B9 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB9_27 TOP B9 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB9_28 TOP B9 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB9_29 TOP B9 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB9_30 TOP B9 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB9_31 TOP B9 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB9_32 TOP B9 sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* B8, 16 units
XCB8_1 TOP B8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB8_2 TOP B8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB8_3 TOP B8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB8_4 TOP B8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB8_5 TOP B8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB8_6 TOP B8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB8_7 TOP B8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB8_8 TOP B8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB8_9 TOP B8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB8_10 TOP B8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB8_11 TOP B8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB8_12 TOP B8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB8_13 TOP B8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB8_14 TOP B8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB8_15 TOP B8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB8_16 TOP B8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* B7, 8 units
XCB7_1 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB7_2 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB7_3 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB7_4 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB7_5 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB7_6 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB7_7 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB7_8 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* B6, 4 units
XCB6_1 TOP B6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB6_2 TOP B6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB6_3 TOP B6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB6_4 TOP B6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* B5, 2 units
XCB5_1 TOP B5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCB5_2 TOP B5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* B4, 1 unit
XCB4_1 TOP B4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* BSUB, 1 unit
XCBSUB_1 TOP BSUB sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* BCAL, 1 unit
XCBCAL_1 TOP BCAL sky130_fd_pr__cap_mim_m3_1 w=3 l=3

.ends newt_cdac
