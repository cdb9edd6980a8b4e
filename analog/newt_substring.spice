* NEWT SUB string, 16 segments from VREF to VSSA
.subckt newt_substring VDDA VSSA K3 K2 K1 K0 PD BPSUB BNSUB VREF

* Each selector is lvt gates with pfet n-wells on VREF: a one-hot gate per tap, decoded from K1 and
* K0, into one of four group nodes, then a two-level tree driven by K2 and K3. Only one leaf a
* group is on, so little capacitance hangs on the string. Up to tap 11 (0.69 V) a gate is an nfet
* alone, from tap 14 (0.88 V) a pfet alone, and a transmission gate in between.
* The N side reads taps 1 to 16 with both decoders reversed, which gives tap 16 - k.

* Header
XHEAD T16 PD VREF VREF sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=12 ad=8.7 as=8.7 pd=63.48 ps=63.48  $ under 0.2 kohm at ss_cold, SUB levels are not calibrated

* Segments
* Twice the first width at the same length, which halves the string's time constant. The
* drawn group and tree wiring adds about 40 fF to the selected path, and its charge has to
* come from the string.
XR1 VSSA T1 VSSA sky130_fd_pr__res_high_po w=1.41 l=21.5  $ 5.2 kohm, 84 kohm in all for about 12 uA
XR2 T1 T2 VSSA sky130_fd_pr__res_high_po w=1.41 l=21.5  $ same as segment 1
XR3 T2 T3 VSSA sky130_fd_pr__res_high_po w=1.41 l=21.5  $ same as segment 1
XR4 T3 T4 VSSA sky130_fd_pr__res_high_po w=1.41 l=21.5  $ same as segment 1
XR5 T4 T5 VSSA sky130_fd_pr__res_high_po w=1.41 l=21.5  $ same as segment 1
XR6 T5 T6 VSSA sky130_fd_pr__res_high_po w=1.41 l=21.5  $ same as segment 1
XR7 T6 T7 VSSA sky130_fd_pr__res_high_po w=1.41 l=21.5  $ same as segment 1
XR8 T7 T8 VSSA sky130_fd_pr__res_high_po w=1.41 l=21.5  $ same as segment 1
XR9 T8 T9 VSSA sky130_fd_pr__res_high_po w=1.41 l=21.5  $ same as segment 1
XR10 T9 T10 VSSA sky130_fd_pr__res_high_po w=1.41 l=21.5  $ same as segment 1
XR11 T10 T11 VSSA sky130_fd_pr__res_high_po w=1.41 l=21.5  $ same as segment 1
XR12 T11 T12 VSSA sky130_fd_pr__res_high_po w=1.41 l=21.5  $ same as segment 1
XR13 T12 T13 VSSA sky130_fd_pr__res_high_po w=1.41 l=21.5  $ same as segment 1
XR14 T13 T14 VSSA sky130_fd_pr__res_high_po w=1.41 l=21.5  $ same as segment 1
XR15 T14 T15 VSSA sky130_fd_pr__res_high_po w=1.41 l=21.5  $ same as segment 1
XR16 T15 T16 VSSA sky130_fd_pr__res_high_po w=1.41 l=21.5  $ same as segment 1

* Code complements
* Standard-Vt logic devices are 0.35 um long to keep power-down leakage down, as in the calDAC string.
XCI0A KN0 K0 VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.26 l=0.35 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ drives 2 gate inputs
XCI0B KN0 K0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 2.4x for the weak cold pfet
XCI1A KN1 K1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.26 l=0.35 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ drives 2 gate inputs
XCI1B KN1 K1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 2.4x for the weak cold pfet
XCI2A KN2 K2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.26 l=0.35 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ drives the tree gates
XCI2B KN2 K2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 2.4x for the weak cold pfet
XCI3A KN3 K3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.26 l=0.35 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ drives the tree gates
XCI3B KN3 K3 VDDA VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 2.4x for the weak cold pfet

* Fine decoder, K1 to K0
* The decoders are three times their first sizes because each drawn gate line carries about
* 55 fF of wiring. At the first sizes a new leaf turned on several ns after the tree at
* ss_cold, and the output settled through the old leaf of the new group in the meantime.
XF0N0 FB0 KN0 F0_0 VSSA sky130_fd_pr__nfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 2-high stack at 3 um
XF0N1 F0_0 KN1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ stack of 2
XF0P0 FB0 KN0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.95 l=0.35 ad=0.5655 as=0.5655 pd=4.48 ps=4.48  $ pulls the pfet gate lines high
XF0P1 FB0 KN1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.95 l=0.35 ad=0.5655 as=0.5655 pd=4.48 ps=4.48  $ same
XF0IN FS0 FB0 VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.26 l=0.35 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ light nfet gate load
XF0IP FS0 FB0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 2.4x for the weak cold pfet
XF1N0 FB1 K0 F1_0 VSSA sky130_fd_pr__nfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 2-high stack at 3 um
XF1N1 F1_0 KN1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ stack of 2
XF1P0 FB1 K0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.95 l=0.35 ad=0.5655 as=0.5655 pd=4.48 ps=4.48  $ pulls the pfet gate lines high
XF1P1 FB1 KN1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.95 l=0.35 ad=0.5655 as=0.5655 pd=4.48 ps=4.48  $ same
XF1IN FS1 FB1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.26 l=0.35 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ light nfet gate load
XF1IP FS1 FB1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 2.4x for the weak cold pfet
XF2N0 FB2 KN0 F2_0 VSSA sky130_fd_pr__nfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 2-high stack at 3 um
XF2N1 F2_0 K1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ stack of 2
XF2P0 FB2 KN0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.95 l=0.35 ad=0.5655 as=0.5655 pd=4.48 ps=4.48  $ pulls the pfet gate lines high
XF2P1 FB2 K1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.95 l=0.35 ad=0.5655 as=0.5655 pd=4.48 ps=4.48  $ same
XF2IN FS2 FB2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.26 l=0.35 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ light nfet gate load
XF2IP FS2 FB2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 2.4x for the weak cold pfet
XF3N0 FB3 K0 F3_0 VSSA sky130_fd_pr__nfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 2-high stack at 3 um
XF3N1 F3_0 K1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ stack of 2
XF3P0 FB3 K0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.95 l=0.35 ad=0.5655 as=0.5655 pd=4.48 ps=4.48  $ pulls the pfet gate lines high
XF3P1 FB3 K1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.95 l=0.35 ad=0.5655 as=0.5655 pd=4.48 ps=4.48  $ same
XF3IN FS3 FB3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.26 l=0.35 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ light nfet gate load
XF3IP FS3 FB3 VDDA VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 2.4x for the weak cold pfet

* P selector, tap k
* Leaves, then the group tree
XP0_0N PG0 FS0 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1 um, the string carries every leaf
XP0_1N PG0 FS1 T1 VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1 um, the string carries every leaf
XP0_2N PG0 FS2 T2 VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1 um, the string carries every leaf
XP0_3N PG0 FS3 T3 VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1 um, the string carries every leaf
XP1_0N PG1 FS0 T4 VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1 um, the string carries every leaf
XP1_1N PG1 FS1 T5 VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1 um, the string carries every leaf
XP1_2N PG1 FS2 T6 VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1 um, the string carries every leaf
XP1_3N PG1 FS3 T7 VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1 um, the string carries every leaf
XP2_0N PG2 FS0 T8 VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1 um, the string carries every leaf
XP2_1N PG2 FS1 T9 VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1 um, the string carries every leaf
XP2_2N PG2 FS2 T10 VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1 um, the string carries every leaf
XP2_3N PG2 FS3 T11 VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1 um, the string carries every leaf
XP3_0N PG3 FS0 T12 VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1 um, the string carries every leaf
XP3_0P PG3 FB0 T12 VREF sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 3x the nfet, taps above 0.8 V
XP3_1N PG3 FS1 T13 VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1 um, the string carries every leaf
XP3_1P PG3 FB1 T13 VREF sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 3x the nfet, taps above 0.8 V
XP3_2P PG3 FB2 T14 VREF sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 3x the nfet, taps above 0.8 V
XP3_3P PG3 FB3 T15 VREF sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 3x the nfet, taps above 0.8 V
XPT2_00N PH0 KN2 PG0 VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2 um, two in series
XPT2_01N PH0 K2 PG1 VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2 um, two in series
XPT2_10N PH1 KN2 PG2 VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2 um, two in series
XPT2_11N PH1 K2 PG3 VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2 um, two in series
XPT2_11P PH1 KN2 PG3 VREF sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 3x for the cold pfet
XPT3_00N BPSUB KN3 PH0 VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2 um, two in series
XPT3_01N BPSUB K3 PH1 VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2 um, two in series
XPT3_01P BPSUB KN3 PH1 VREF sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 3x for the cold pfet

* N selector, tap 16 - k
* Leaves, then the group tree, with the coarse bits swapped
XN0_0N NG0 FS3 T1 VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1 um, the string carries every leaf
XN0_1N NG0 FS2 T2 VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1 um, the string carries every leaf
XN0_2N NG0 FS1 T3 VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1 um, the string carries every leaf
XN0_3N NG0 FS0 T4 VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1 um, the string carries every leaf
XN1_0N NG1 FS3 T5 VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1 um, the string carries every leaf
XN1_1N NG1 FS2 T6 VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1 um, the string carries every leaf
XN1_2N NG1 FS1 T7 VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1 um, the string carries every leaf
XN1_3N NG1 FS0 T8 VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1 um, the string carries every leaf
XN2_0N NG2 FS3 T9 VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1 um, the string carries every leaf
XN2_1N NG2 FS2 T10 VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1 um, the string carries every leaf
XN2_2N NG2 FS1 T11 VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1 um, the string carries every leaf
XN2_3N NG2 FS0 T12 VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1 um, the string carries every leaf
XN2_3P NG2 FB0 T12 VREF sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 3x the nfet, taps above 0.8 V
XN3_0N NG3 FS3 T13 VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1 um, the string carries every leaf
XN3_0P NG3 FB3 T13 VREF sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 3x the nfet, taps above 0.8 V
XN3_1P NG3 FB2 T14 VREF sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 3x the nfet, taps above 0.8 V
XN3_2P NG3 FB1 T15 VREF sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 3x the nfet, taps above 0.8 V
XN3_3P NG3 FB0 T16 VREF sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 3x the nfet, taps above 0.8 V
XNT2_00N NH0 K2 NG0 VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2 um, two in series
XNT2_01N NH0 KN2 NG1 VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2 um, two in series
XNT2_10N NH1 K2 NG2 VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2 um, two in series
XNT2_10P NH1 KN2 NG2 VREF sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 3x for the cold pfet
XNT2_11N NH1 KN2 NG3 VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2 um, two in series
XNT2_11P NH1 K2 NG3 VREF sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 3x for the cold pfet
XNT3_00N BNSUB K3 NH0 VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2 um, two in series
XNT3_01N BNSUB KN3 NH1 VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2 um, two in series
XNT3_01P BNSUB K3 NH1 VREF sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 3x for the cold pfet

.ends newt_substring
