* NEWT calDAC string, 64 segments from VREF to VSSA
.subckt newt_calstring VDDA VSSA C5 C4 C3 C2 C1 C0 PD BPCAL BNCAL VREF

* Built like the SUB string. A one-hot gate per tap, decoded from C2 to C0, puts one tap of each
* group of eight on its group node, and a three-level tree driven by C3 to C5 picks the group. A
* full binary tree was tried first and missed 28 ns settling: its 63 closed gates a side loaded
* the string with about 2 pF. The one-hot leaves keep that load to one gate a group.
* Each gate passes only the levels that it can: up to tap 44 (0.69 V) an nfet alone, from tap
* 60 (0.94 V) a pfet alone, and a transmission gate in between, at ss_cold no slower than the
* full gate at 0.8 V. Fewer devices on the string also keep the simulation time down.
* The N side reads taps 1 to 64 with both decoders reversed, which gives tap 64 - c.

* Header
XHEAD T64 PD VREF VREF sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=6 ad=3.48 as=3.48 pd=25.74 ps=25.74  $ about 0.5 kohm at ss_cold, the same share of the string as before, its gain error calibrates out

* Segments
* Twice the first width at half the length: the same area, so the same matching, at a third of
* the first resistance. The drawn group and tree wiring adds about 50 fF to each selected path,
* and when a code change connects a path that still holds an old level (31 to 32 is the worst,
* with both sides on tap 32), that charge has to come from the middle of the string.
XR1 VSSA T1 VSSA sky130_fd_pr__res_high_po w=1.41 l=1.5  $ 0.62 kohm, 40 kohm in all for 25 uA, fast enough to absorb the selectors' kick
XR2 T1 T2 VSSA sky130_fd_pr__res_high_po w=1.41 l=1.5  $ same as segment 1
XR3 T2 T3 VSSA sky130_fd_pr__res_high_po w=1.41 l=1.5  $ same as segment 1
XR4 T3 T4 VSSA sky130_fd_pr__res_high_po w=1.41 l=1.5  $ same as segment 1
XR5 T4 T5 VSSA sky130_fd_pr__res_high_po w=1.41 l=1.5  $ same as segment 1
XR6 T5 T6 VSSA sky130_fd_pr__res_high_po w=1.41 l=1.5  $ same as segment 1
XR7 T6 T7 VSSA sky130_fd_pr__res_high_po w=1.41 l=1.5  $ same as segment 1
XR8 T7 T8 VSSA sky130_fd_pr__res_high_po w=1.41 l=1.5  $ same as segment 1
XR9 T8 T9 VSSA sky130_fd_pr__res_high_po w=1.41 l=1.5  $ same as segment 1
XR10 T9 T10 VSSA sky130_fd_pr__res_high_po w=1.41 l=1.5  $ same as segment 1
XR11 T10 T11 VSSA sky130_fd_pr__res_high_po w=1.41 l=1.5  $ same as segment 1
XR12 T11 T12 VSSA sky130_fd_pr__res_high_po w=1.41 l=1.5  $ same as segment 1
XR13 T12 T13 VSSA sky130_fd_pr__res_high_po w=1.41 l=1.5  $ same as segment 1
XR14 T13 T14 VSSA sky130_fd_pr__res_high_po w=1.41 l=1.5  $ same as segment 1
XR15 T14 T15 VSSA sky130_fd_pr__res_high_po w=1.41 l=1.5  $ same as segment 1
XR16 T15 T16 VSSA sky130_fd_pr__res_high_po w=1.41 l=1.5  $ same as segment 1
XR17 T16 T17 VSSA sky130_fd_pr__res_high_po w=1.41 l=1.5  $ same as segment 1
XR18 T17 T18 VSSA sky130_fd_pr__res_high_po w=1.41 l=1.5  $ same as segment 1
XR19 T18 T19 VSSA sky130_fd_pr__res_high_po w=1.41 l=1.5  $ same as segment 1
XR20 T19 T20 VSSA sky130_fd_pr__res_high_po w=1.41 l=1.5  $ same as segment 1
XR21 T20 T21 VSSA sky130_fd_pr__res_high_po w=1.41 l=1.5  $ same as segment 1
XR22 T21 T22 VSSA sky130_fd_pr__res_high_po w=1.41 l=1.5  $ same as segment 1
XR23 T22 T23 VSSA sky130_fd_pr__res_high_po w=1.41 l=1.5  $ same as segment 1
XR24 T23 T24 VSSA sky130_fd_pr__res_high_po w=1.41 l=1.5  $ same as segment 1
XR25 T24 T25 VSSA sky130_fd_pr__res_high_po w=1.41 l=1.5  $ same as segment 1
XR26 T25 T26 VSSA sky130_fd_pr__res_high_po w=1.41 l=1.5  $ same as segment 1
XR27 T26 T27 VSSA sky130_fd_pr__res_high_po w=1.41 l=1.5  $ same as segment 1
XR28 T27 T28 VSSA sky130_fd_pr__res_high_po w=1.41 l=1.5  $ same as segment 1
XR29 T28 T29 VSSA sky130_fd_pr__res_high_po w=1.41 l=1.5  $ same as segment 1
XR30 T29 T30 VSSA sky130_fd_pr__res_high_po w=1.41 l=1.5  $ same as segment 1
XR31 T30 T31 VSSA sky130_fd_pr__res_high_po w=1.41 l=1.5  $ same as segment 1
XR32 T31 T32 VSSA sky130_fd_pr__res_high_po w=1.41 l=1.5  $ same as segment 1
XR33 T32 T33 VSSA sky130_fd_pr__res_high_po w=1.41 l=1.5  $ same as segment 1
XR34 T33 T34 VSSA sky130_fd_pr__res_high_po w=1.41 l=1.5  $ same as segment 1
XR35 T34 T35 VSSA sky130_fd_pr__res_high_po w=1.41 l=1.5  $ same as segment 1
XR36 T35 T36 VSSA sky130_fd_pr__res_high_po w=1.41 l=1.5  $ same as segment 1
XR37 T36 T37 VSSA sky130_fd_pr__res_high_po w=1.41 l=1.5  $ same as segment 1
XR38 T37 T38 VSSA sky130_fd_pr__res_high_po w=1.41 l=1.5  $ same as segment 1
XR39 T38 T39 VSSA sky130_fd_pr__res_high_po w=1.41 l=1.5  $ same as segment 1
XR40 T39 T40 VSSA sky130_fd_pr__res_high_po w=1.41 l=1.5  $ same as segment 1
XR41 T40 T41 VSSA sky130_fd_pr__res_high_po w=1.41 l=1.5  $ same as segment 1
XR42 T41 T42 VSSA sky130_fd_pr__res_high_po w=1.41 l=1.5  $ same as segment 1
XR43 T42 T43 VSSA sky130_fd_pr__res_high_po w=1.41 l=1.5  $ same as segment 1
XR44 T43 T44 VSSA sky130_fd_pr__res_high_po w=1.41 l=1.5  $ same as segment 1
XR45 T44 T45 VSSA sky130_fd_pr__res_high_po w=1.41 l=1.5  $ same as segment 1
XR46 T45 T46 VSSA sky130_fd_pr__res_high_po w=1.41 l=1.5  $ same as segment 1
XR47 T46 T47 VSSA sky130_fd_pr__res_high_po w=1.41 l=1.5  $ same as segment 1
XR48 T47 T48 VSSA sky130_fd_pr__res_high_po w=1.41 l=1.5  $ same as segment 1
XR49 T48 T49 VSSA sky130_fd_pr__res_high_po w=1.41 l=1.5  $ same as segment 1
XR50 T49 T50 VSSA sky130_fd_pr__res_high_po w=1.41 l=1.5  $ same as segment 1
XR51 T50 T51 VSSA sky130_fd_pr__res_high_po w=1.41 l=1.5  $ same as segment 1
XR52 T51 T52 VSSA sky130_fd_pr__res_high_po w=1.41 l=1.5  $ same as segment 1
XR53 T52 T53 VSSA sky130_fd_pr__res_high_po w=1.41 l=1.5  $ same as segment 1
XR54 T53 T54 VSSA sky130_fd_pr__res_high_po w=1.41 l=1.5  $ same as segment 1
XR55 T54 T55 VSSA sky130_fd_pr__res_high_po w=1.41 l=1.5  $ same as segment 1
XR56 T55 T56 VSSA sky130_fd_pr__res_high_po w=1.41 l=1.5  $ same as segment 1
XR57 T56 T57 VSSA sky130_fd_pr__res_high_po w=1.41 l=1.5  $ same as segment 1
XR58 T57 T58 VSSA sky130_fd_pr__res_high_po w=1.41 l=1.5  $ same as segment 1
XR59 T58 T59 VSSA sky130_fd_pr__res_high_po w=1.41 l=1.5  $ same as segment 1
XR60 T59 T60 VSSA sky130_fd_pr__res_high_po w=1.41 l=1.5  $ same as segment 1
XR61 T60 T61 VSSA sky130_fd_pr__res_high_po w=1.41 l=1.5  $ same as segment 1
XR62 T61 T62 VSSA sky130_fd_pr__res_high_po w=1.41 l=1.5  $ same as segment 1
XR63 T62 T63 VSSA sky130_fd_pr__res_high_po w=1.41 l=1.5  $ same as segment 1
XR64 T63 T64 VSSA sky130_fd_pr__res_high_po w=1.41 l=1.5  $ same as segment 1

* Code complements
* Every standard-Vt logic device here is 0.35 um long. At 0.15 um the decoders leaked 1.3 uA
* from VDDA at ff_hot in power-down.
XCI0A CN0 C0 VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.26 l=0.35 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ drives 4 gate inputs
XCI0B CN0 C0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 2.4x for the weak cold pfet
XCI1A CN1 C1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.26 l=0.35 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ drives 4 gate inputs
XCI1B CN1 C1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 2.4x for the weak cold pfet
XCI2A CN2 C2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.26 l=0.35 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ drives 4 gate inputs
XCI2B CN2 C2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 2.4x for the weak cold pfet
XCI3A CN3 C3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.26 l=0.35 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ drives up to ten tree gates
XCI3B CN3 C3 VDDA VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 2.4x for the weak cold pfet
XCI4A CN4 C4 VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.26 l=0.35 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ drives up to ten tree gates
XCI4B CN4 C4 VDDA VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 2.4x for the weak cold pfet
XCI5A CN5 C5 VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.26 l=0.35 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ drives up to ten tree gates
XCI5B CN5 C5 VDDA VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 2.4x for the weak cold pfet

* Fine decoder, C2 to C0
* The decoders are three times their first sizes because each drawn gate line carries over
* 100 fF of wiring. At the first sizes a new leaf turned on about 10 ns after the tree at
* ss_cold, and the output settled through the old leaf of the new group in the meantime.
XF0N0 FB0 CN0 F0_0 VSSA sky130_fd_pr__nfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 3-high stack at 3 um
XF0N1 F0_0 CN1 F0_1 VSSA sky130_fd_pr__nfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ stack of 3
XF0N2 F0_1 CN2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ stack of 3
XF0P0 FB0 CN0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.95 l=0.35 ad=0.5655 as=0.5655 pd=4.48 ps=4.48  $ pulls the pfet gate lines high
XF0P1 FB0 CN1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.95 l=0.35 ad=0.5655 as=0.5655 pd=4.48 ps=4.48  $ same
XF0P2 FB0 CN2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.95 l=0.35 ad=0.5655 as=0.5655 pd=4.48 ps=4.48  $ same
XF0IN FS0 FB0 VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.26 l=0.35 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ light nfet gate load
XF0IP FS0 FB0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 2.4x for the weak cold pfet
XF1N0 FB1 C0 F1_0 VSSA sky130_fd_pr__nfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 3-high stack at 3 um
XF1N1 F1_0 CN1 F1_1 VSSA sky130_fd_pr__nfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ stack of 3
XF1N2 F1_1 CN2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ stack of 3
XF1P0 FB1 C0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.95 l=0.35 ad=0.5655 as=0.5655 pd=4.48 ps=4.48  $ pulls the pfet gate lines high
XF1P1 FB1 CN1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.95 l=0.35 ad=0.5655 as=0.5655 pd=4.48 ps=4.48  $ same
XF1P2 FB1 CN2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.95 l=0.35 ad=0.5655 as=0.5655 pd=4.48 ps=4.48  $ same
XF1IN FS1 FB1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.26 l=0.35 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ light nfet gate load
XF1IP FS1 FB1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 2.4x for the weak cold pfet
XF2N0 FB2 CN0 F2_0 VSSA sky130_fd_pr__nfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 3-high stack at 3 um
XF2N1 F2_0 C1 F2_1 VSSA sky130_fd_pr__nfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ stack of 3
XF2N2 F2_1 CN2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ stack of 3
XF2P0 FB2 CN0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.95 l=0.35 ad=0.5655 as=0.5655 pd=4.48 ps=4.48  $ pulls the pfet gate lines high
XF2P1 FB2 C1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.95 l=0.35 ad=0.5655 as=0.5655 pd=4.48 ps=4.48  $ same
XF2P2 FB2 CN2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.95 l=0.35 ad=0.5655 as=0.5655 pd=4.48 ps=4.48  $ same
XF2IN FS2 FB2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.26 l=0.35 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ light nfet gate load
XF2IP FS2 FB2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 2.4x for the weak cold pfet
XF3N0 FB3 C0 F3_0 VSSA sky130_fd_pr__nfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 3-high stack at 3 um
XF3N1 F3_0 C1 F3_1 VSSA sky130_fd_pr__nfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ stack of 3
XF3N2 F3_1 CN2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ stack of 3
XF3P0 FB3 C0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.95 l=0.35 ad=0.5655 as=0.5655 pd=4.48 ps=4.48  $ pulls the pfet gate lines high
XF3P1 FB3 C1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.95 l=0.35 ad=0.5655 as=0.5655 pd=4.48 ps=4.48  $ same
XF3P2 FB3 CN2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.95 l=0.35 ad=0.5655 as=0.5655 pd=4.48 ps=4.48  $ same
XF3IN FS3 FB3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.26 l=0.35 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ light nfet gate load
XF3IP FS3 FB3 VDDA VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 2.4x for the weak cold pfet
XF4N0 FB4 CN0 F4_0 VSSA sky130_fd_pr__nfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 3-high stack at 3 um
XF4N1 F4_0 CN1 F4_1 VSSA sky130_fd_pr__nfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ stack of 3
XF4N2 F4_1 C2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ stack of 3
XF4P0 FB4 CN0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.95 l=0.35 ad=0.5655 as=0.5655 pd=4.48 ps=4.48  $ pulls the pfet gate lines high
XF4P1 FB4 CN1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.95 l=0.35 ad=0.5655 as=0.5655 pd=4.48 ps=4.48  $ same
XF4P2 FB4 C2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.95 l=0.35 ad=0.5655 as=0.5655 pd=4.48 ps=4.48  $ same
XF4IN FS4 FB4 VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.26 l=0.35 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ light nfet gate load
XF4IP FS4 FB4 VDDA VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 2.4x for the weak cold pfet
XF5N0 FB5 C0 F5_0 VSSA sky130_fd_pr__nfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 3-high stack at 3 um
XF5N1 F5_0 CN1 F5_1 VSSA sky130_fd_pr__nfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ stack of 3
XF5N2 F5_1 C2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ stack of 3
XF5P0 FB5 C0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.95 l=0.35 ad=0.5655 as=0.5655 pd=4.48 ps=4.48  $ pulls the pfet gate lines high
XF5P1 FB5 CN1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.95 l=0.35 ad=0.5655 as=0.5655 pd=4.48 ps=4.48  $ same
XF5P2 FB5 C2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.95 l=0.35 ad=0.5655 as=0.5655 pd=4.48 ps=4.48  $ same
XF5IN FS5 FB5 VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.26 l=0.35 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ light nfet gate load
XF5IP FS5 FB5 VDDA VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 2.4x for the weak cold pfet
XF6N0 FB6 CN0 F6_0 VSSA sky130_fd_pr__nfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 3-high stack at 3 um
XF6N1 F6_0 C1 F6_1 VSSA sky130_fd_pr__nfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ stack of 3
XF6N2 F6_1 C2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ stack of 3
XF6P0 FB6 CN0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.95 l=0.35 ad=0.5655 as=0.5655 pd=4.48 ps=4.48  $ pulls the pfet gate lines high
XF6P1 FB6 C1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.95 l=0.35 ad=0.5655 as=0.5655 pd=4.48 ps=4.48  $ same
XF6P2 FB6 C2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.95 l=0.35 ad=0.5655 as=0.5655 pd=4.48 ps=4.48  $ same
XF6IN FS6 FB6 VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.26 l=0.35 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ light nfet gate load
XF6IP FS6 FB6 VDDA VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 2.4x for the weak cold pfet
XF7N0 FB7 C0 F7_0 VSSA sky130_fd_pr__nfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 3-high stack at 3 um
XF7N1 F7_0 C1 F7_1 VSSA sky130_fd_pr__nfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ stack of 3
XF7N2 F7_1 C2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ stack of 3
XF7P0 FB7 C0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.95 l=0.35 ad=0.5655 as=0.5655 pd=4.48 ps=4.48  $ pulls the pfet gate lines high
XF7P1 FB7 C1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.95 l=0.35 ad=0.5655 as=0.5655 pd=4.48 ps=4.48  $ same
XF7P2 FB7 C2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.95 l=0.35 ad=0.5655 as=0.5655 pd=4.48 ps=4.48  $ same
XF7IN FS7 FB7 VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.26 l=0.35 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ light nfet gate load
XF7IP FS7 FB7 VDDA VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 2.4x for the weak cold pfet

* P selector, tap c
* Leaves, then the group tree
XP0_0N PG0 FS0 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XP0_1N PG0 FS1 T1 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XP0_2N PG0 FS2 T2 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XP0_3N PG0 FS3 T3 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XP0_4N PG0 FS4 T4 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XP0_5N PG0 FS5 T5 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XP0_6N PG0 FS6 T6 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XP0_7N PG0 FS7 T7 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XP1_0N PG1 FS0 T8 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XP1_1N PG1 FS1 T9 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XP1_2N PG1 FS2 T10 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XP1_3N PG1 FS3 T11 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XP1_4N PG1 FS4 T12 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XP1_5N PG1 FS5 T13 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XP1_6N PG1 FS6 T14 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XP1_7N PG1 FS7 T15 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XP2_0N PG2 FS0 T16 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XP2_1N PG2 FS1 T17 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XP2_2N PG2 FS2 T18 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XP2_3N PG2 FS3 T19 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XP2_4N PG2 FS4 T20 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XP2_5N PG2 FS5 T21 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XP2_6N PG2 FS6 T22 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XP2_7N PG2 FS7 T23 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XP3_0N PG3 FS0 T24 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XP3_1N PG3 FS1 T25 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XP3_2N PG3 FS2 T26 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XP3_3N PG3 FS3 T27 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XP3_4N PG3 FS4 T28 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XP3_5N PG3 FS5 T29 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XP3_6N PG3 FS6 T30 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XP3_7N PG3 FS7 T31 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XP4_0N PG4 FS0 T32 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XP4_1N PG4 FS1 T33 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XP4_2N PG4 FS2 T34 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XP4_3N PG4 FS3 T35 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XP4_4N PG4 FS4 T36 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XP4_5N PG4 FS5 T37 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XP4_6N PG4 FS6 T38 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XP4_7N PG4 FS7 T39 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XP5_0N PG5 FS0 T40 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XP5_1N PG5 FS1 T41 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XP5_2N PG5 FS2 T42 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XP5_3N PG5 FS3 T43 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XP5_4N PG5 FS4 T44 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XP5_5N PG5 FS5 T45 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XP5_5P PG5 FB5 T45 VREF sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2.4x the nfet, taps above 0.8 V
XP5_6N PG5 FS6 T46 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XP5_6P PG5 FB6 T46 VREF sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2.4x the nfet, taps above 0.8 V
XP5_7N PG5 FS7 T47 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XP5_7P PG5 FB7 T47 VREF sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2.4x the nfet, taps above 0.8 V
XP6_0N PG6 FS0 T48 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XP6_0P PG6 FB0 T48 VREF sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2.4x the nfet, taps above 0.8 V
XP6_1N PG6 FS1 T49 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XP6_1P PG6 FB1 T49 VREF sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2.4x the nfet, taps above 0.8 V
XP6_2N PG6 FS2 T50 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XP6_2P PG6 FB2 T50 VREF sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2.4x the nfet, taps above 0.8 V
XP6_3N PG6 FS3 T51 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XP6_3P PG6 FB3 T51 VREF sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2.4x the nfet, taps above 0.8 V
XP6_4N PG6 FS4 T52 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XP6_4P PG6 FB4 T52 VREF sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2.4x the nfet, taps above 0.8 V
XP6_5N PG6 FS5 T53 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XP6_5P PG6 FB5 T53 VREF sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2.4x the nfet, taps above 0.8 V
XP6_6N PG6 FS6 T54 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XP6_6P PG6 FB6 T54 VREF sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2.4x the nfet, taps above 0.8 V
XP6_7N PG6 FS7 T55 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XP6_7P PG6 FB7 T55 VREF sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2.4x the nfet, taps above 0.8 V
XP7_0N PG7 FS0 T56 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XP7_0P PG7 FB0 T56 VREF sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2.4x the nfet, taps above 0.8 V
XP7_1N PG7 FS1 T57 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XP7_1P PG7 FB1 T57 VREF sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2.4x the nfet, taps above 0.8 V
XP7_2N PG7 FS2 T58 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XP7_2P PG7 FB2 T58 VREF sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2.4x the nfet, taps above 0.8 V
XP7_3N PG7 FS3 T59 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XP7_3P PG7 FB3 T59 VREF sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2.4x the nfet, taps above 0.8 V
XP7_4P PG7 FB4 T60 VREF sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2.4x the nfet, taps above 0.8 V
XP7_5P PG7 FB5 T61 VREF sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2.4x the nfet, taps above 0.8 V
XP7_6P PG7 FB6 T62 VREF sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2.4x the nfet, taps above 0.8 V
XP7_7P PG7 FB7 T63 VREF sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2.4x the nfet, taps above 0.8 V
XPT3_00N PH0 CN3 PG0 VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2 um, three in series
XPT3_01N PH0 C3 PG1 VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2 um, three in series
XPT3_10N PH1 CN3 PG2 VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2 um, three in series
XPT3_11N PH1 C3 PG3 VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2 um, three in series
XPT3_20N PH2 CN3 PG4 VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2 um, three in series
XPT3_21N PH2 C3 PG5 VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2 um, three in series
XPT3_21P PH2 CN3 PG5 VREF sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 3x for the cold pfet
XPT3_30N PH3 CN3 PG6 VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2 um, three in series
XPT3_30P PH3 C3 PG6 VREF sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 3x for the cold pfet
XPT3_31N PH3 C3 PG7 VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2 um, three in series
XPT3_31P PH3 CN3 PG7 VREF sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 3x for the cold pfet
XPT4_00N PI0 CN4 PH0 VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2 um, three in series
XPT4_01N PI0 C4 PH1 VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2 um, three in series
XPT4_10N PI1 CN4 PH2 VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2 um, three in series
XPT4_10P PI1 C4 PH2 VREF sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 3x for the cold pfet
XPT4_11N PI1 C4 PH3 VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2 um, three in series
XPT4_11P PI1 CN4 PH3 VREF sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 3x for the cold pfet
XPT5_00N BPCAL CN5 PI0 VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2 um, three in series
XPT5_01N BPCAL C5 PI1 VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2 um, three in series
XPT5_01P BPCAL CN5 PI1 VREF sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 3x for the cold pfet

* N selector, tap 64 - c
* Leaves, then the group tree, with the coarse bits swapped
XN0_0N NG0 FS7 T1 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XN0_1N NG0 FS6 T2 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XN0_2N NG0 FS5 T3 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XN0_3N NG0 FS4 T4 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XN0_4N NG0 FS3 T5 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XN0_5N NG0 FS2 T6 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XN0_6N NG0 FS1 T7 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XN0_7N NG0 FS0 T8 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XN1_0N NG1 FS7 T9 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XN1_1N NG1 FS6 T10 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XN1_2N NG1 FS5 T11 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XN1_3N NG1 FS4 T12 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XN1_4N NG1 FS3 T13 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XN1_5N NG1 FS2 T14 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XN1_6N NG1 FS1 T15 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XN1_7N NG1 FS0 T16 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XN2_0N NG2 FS7 T17 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XN2_1N NG2 FS6 T18 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XN2_2N NG2 FS5 T19 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XN2_3N NG2 FS4 T20 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XN2_4N NG2 FS3 T21 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XN2_5N NG2 FS2 T22 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XN2_6N NG2 FS1 T23 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XN2_7N NG2 FS0 T24 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XN3_0N NG3 FS7 T25 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XN3_1N NG3 FS6 T26 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XN3_2N NG3 FS5 T27 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XN3_3N NG3 FS4 T28 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XN3_4N NG3 FS3 T29 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XN3_5N NG3 FS2 T30 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XN3_6N NG3 FS1 T31 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XN3_7N NG3 FS0 T32 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XN4_0N NG4 FS7 T33 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XN4_1N NG4 FS6 T34 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XN4_2N NG4 FS5 T35 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XN4_3N NG4 FS4 T36 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XN4_4N NG4 FS3 T37 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XN4_5N NG4 FS2 T38 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XN4_6N NG4 FS1 T39 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XN4_7N NG4 FS0 T40 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XN5_0N NG5 FS7 T41 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XN5_1N NG5 FS6 T42 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XN5_2N NG5 FS5 T43 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XN5_3N NG5 FS4 T44 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XN5_4N NG5 FS3 T45 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XN5_4P NG5 FB3 T45 VREF sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2.4x the nfet, taps above 0.8 V
XN5_5N NG5 FS2 T46 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XN5_5P NG5 FB2 T46 VREF sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2.4x the nfet, taps above 0.8 V
XN5_6N NG5 FS1 T47 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XN5_6P NG5 FB1 T47 VREF sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2.4x the nfet, taps above 0.8 V
XN5_7N NG5 FS0 T48 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XN5_7P NG5 FB0 T48 VREF sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2.4x the nfet, taps above 0.8 V
XN6_0N NG6 FS7 T49 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XN6_0P NG6 FB7 T49 VREF sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2.4x the nfet, taps above 0.8 V
XN6_1N NG6 FS6 T50 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XN6_1P NG6 FB6 T50 VREF sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2.4x the nfet, taps above 0.8 V
XN6_2N NG6 FS5 T51 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XN6_2P NG6 FB5 T51 VREF sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2.4x the nfet, taps above 0.8 V
XN6_3N NG6 FS4 T52 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XN6_3P NG6 FB4 T52 VREF sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2.4x the nfet, taps above 0.8 V
XN6_4N NG6 FS3 T53 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XN6_4P NG6 FB3 T53 VREF sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2.4x the nfet, taps above 0.8 V
XN6_5N NG6 FS2 T54 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XN6_5P NG6 FB2 T54 VREF sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2.4x the nfet, taps above 0.8 V
XN6_6N NG6 FS1 T55 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XN6_6P NG6 FB1 T55 VREF sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2.4x the nfet, taps above 0.8 V
XN6_7N NG6 FS0 T56 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XN6_7P NG6 FB0 T56 VREF sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2.4x the nfet, taps above 0.8 V
XN7_0N NG7 FS7 T57 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XN7_0P NG7 FB7 T57 VREF sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2.4x the nfet, taps above 0.8 V
XN7_1N NG7 FS6 T58 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XN7_1P NG7 FB6 T58 VREF sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2.4x the nfet, taps above 0.8 V
XN7_2N NG7 FS5 T59 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, every leaf loads the string
XN7_2P NG7 FB5 T59 VREF sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2.4x the nfet, taps above 0.8 V
XN7_3P NG7 FB4 T60 VREF sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2.4x the nfet, taps above 0.8 V
XN7_4P NG7 FB3 T61 VREF sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2.4x the nfet, taps above 0.8 V
XN7_5P NG7 FB2 T62 VREF sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2.4x the nfet, taps above 0.8 V
XN7_6P NG7 FB1 T63 VREF sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2.4x the nfet, taps above 0.8 V
XN7_7P NG7 FB0 T64 VREF sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2.4x the nfet, taps above 0.8 V
XNT3_00N NH0 C3 NG0 VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2 um, three in series
XNT3_01N NH0 CN3 NG1 VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2 um, three in series
XNT3_10N NH1 C3 NG2 VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2 um, three in series
XNT3_11N NH1 CN3 NG3 VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2 um, three in series
XNT3_20N NH2 C3 NG4 VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2 um, three in series
XNT3_21N NH2 CN3 NG5 VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2 um, three in series
XNT3_21P NH2 C3 NG5 VREF sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 3x for the cold pfet
XNT3_30N NH3 C3 NG6 VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2 um, three in series
XNT3_30P NH3 CN3 NG6 VREF sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 3x for the cold pfet
XNT3_31N NH3 CN3 NG7 VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2 um, three in series
XNT3_31P NH3 C3 NG7 VREF sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 3x for the cold pfet
XNT4_00N NI0 C4 NH0 VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2 um, three in series
XNT4_01N NI0 CN4 NH1 VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2 um, three in series
XNT4_10N NI1 C4 NH2 VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2 um, three in series
XNT4_10P NI1 CN4 NH2 VREF sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 3x for the cold pfet
XNT4_11N NI1 CN4 NH3 VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2 um, three in series
XNT4_11P NI1 C4 NH3 VREF sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 3x for the cold pfet
XNT5_00N BNCAL C5 NI0 VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2 um, three in series
XNT5_01N BNCAL CN5 NI1 VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2 um, three in series
XNT5_01P BNCAL C5 NI1 VREF sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 3x for the cold pfet

.ends newt_calstring
