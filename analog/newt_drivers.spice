* NEWT bottom-plate drivers, both arrays
.subckt newt_drivers VDDA VSSA D5 D4 D3 D2 D1 D0 BP9 BP8 BP7 BP6 BP5 BP4 BN9 BN8 BN7 BN6 BN5 BN4 VREF

* The output stages run from VREF, so the pull-ups are lvt with the n-well on VREF. A gate at VDDA
* keeps them off with 0.8 V to spare. Widths follow the load down to a 1 um pull-up, so bit 9 (about
* 0.8 kohm into 0.8 pF at ss_cold) is the slowest and still settles in a few ns.

* The pre-drivers are 0.35 um long. At 0.15 um they leaked 0.6 uA from VDDA at ff_hot in power-down.

* Bit 9, 32 units
XPRE9A DN9 D5 VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pulls the stage gates down
XPRE9B DN9 D5 VDDA VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 3x for the weak cold pfet
XPRE9C DP9 DN9 VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ N side inverted here, same size
XPRE9D DP9 DN9 VDDA VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ N side inverted here, same size
XOUT9A BP9 DN9 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1.8 V of gate drive, about 0.8 kohm cold
XOUT9B BP9 DN9 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16  $ 1.0 V of drive, about 0.8 kohm cold
XOUT9C BN9 DP9 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1.8 V of gate drive, about 0.8 kohm cold
XOUT9D BN9 DP9 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16  $ 1.0 V of drive, about 0.8 kohm cold

* Bit 8, 16 units
XPRE8A DN8 D4 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ half of bit 9
XPRE8B DN8 D4 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ half of bit 9
XPRE8C DP8 DN8 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ N side inverted here, same size
XPRE8D DP8 DN8 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ N side inverted here, same size
XOUT8A BP8 DN8 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ half of bit 9
XOUT8B BP8 DN8 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ half of bit 9
XOUT8C BN8 DP8 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ half of bit 9
XOUT8D BN8 DP8 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ half of bit 9

* Bit 7, 8 units
XPRE7A DN7 D3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, small stage
XPRE7B DN7 D3 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matches the nfet edge
XPRE7C DP7 DN7 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ N side inverted here, same size
XPRE7D DP7 DN7 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ N side inverted here, same size
XOUT7A BP7 DN7 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum width, ample for the load
XOUT7B BP7 DN7 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ scaled with 8 units
XOUT7C BN7 DP7 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum width, ample for the load
XOUT7D BN7 DP7 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ scaled with 8 units

* Bit 6, 4 units
XPRE6A DN6 D2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, small stage
XPRE6B DN6 D2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matches the nfet edge
XPRE6C DP6 DN6 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ N side inverted here, same size
XPRE6D DP6 DN6 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ N side inverted here, same size
XOUT6A BP6 DN6 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum width, ample for the load
XOUT6B BP6 DN6 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ scaled with 4 units
XOUT6C BN6 DP6 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum width, ample for the load
XOUT6D BN6 DP6 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ scaled with 4 units

* Bit 5, 2 units
XPRE5A DN5 D1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, small stage
XPRE5B DN5 D1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matches the nfet edge
XPRE5C DP5 DN5 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ N side inverted here, same size
XPRE5D DP5 DN5 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ N side inverted here, same size
XOUT5A BP5 DN5 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum width, ample for the load
XOUT5B BP5 DN5 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ kept at 1 um for kickback recovery
XOUT5C BN5 DP5 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum width, ample for the load
XOUT5D BN5 DP5 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ kept at 1 um for kickback recovery

* Bit 4, 1 unit
XPRE4A DN4 D0 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, small stage
XPRE4B DN4 D0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matches the nfet edge
XPRE4C DP4 DN4 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ N side inverted here, same size
XPRE4D DP4 DN4 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ N side inverted here, same size
XOUT4A BP4 DN4 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum width, ample for the load
XOUT4B BP4 DN4 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ kept at 1 um for kickback recovery
XOUT4C BN4 DP4 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum width, ample for the load
XOUT4D BN4 DP4 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ kept at 1 um for kickback recovery

.ends newt_drivers
