* NEWT StrongARM latch with output SR latch
.subckt newt_latch VDDA VSSA INP INN CLK COMP

* Clocked tail, as wide as one input device
XMTAIL TAIL CLK VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Input pair, 4/0.5: 3.4 mV offset sigma, about 0.4 mV at the preamp input
XMINP DRAINP INP TAIL VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMINN DRAINN INN TAIL VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Regenerative pair, NMOS half (OUTA falls when INP is above INN)
XMREGNA OUTA OUTB DRAINP VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMREGNB OUTB OUTA DRAINN VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Regenerative pair, PMOS half
XMREGPA OUTA OUTB VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMREGPB OUTB OUTA VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Reset switches, small (the whole low phase is available)
* The inner nodes are reset too, so no charge is left over from the last decision.
XMRSTA OUTA CLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRSTB OUTB CLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRSTDP DRAINP CLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRSTDN DRAINN CLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Output buffers, minimum width
* The static gates of this cell use 0.35 um: at 0.15 um their off PMOS leak 0.36 uA at ff_hot.
* They give OUTA and OUTB a load that does not depend on the held state. A NAND latch hung
* directly on them loads one side more than the other after each decision, a few mV of
* hysteresis at the latch input.
XMBUFAN SETA OUTA VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBUFAP SETA OUTA VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBUFBN SETB OUTB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBUFBP SETB OUTB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SR latch of two NOR2, minimum width
* Both inputs low (reset phase) hold the last decision. HOLD is 1 when INP was above INN.
XMSRA1 STACKA SETB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSRA2 HOLD HOLDB STACKA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSRA3 HOLD SETB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSRA4 HOLD HOLDB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSRB1 STACKB SETA VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSRB2 HOLDB HOLD STACKB VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSRB3 HOLDB SETA VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSRB4 HOLDB HOLD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Output inverter, sized for one inv_1 and wiring
XMOUTN COMP HOLDB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOUTP COMP HOLDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends newt_latch
