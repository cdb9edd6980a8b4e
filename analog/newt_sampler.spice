* NEWT input sampler: bootstrapped switch pair, off dummies and top-plate reset
.subckt newt_sampler VDDA VSSA VINP VINN TOPP TOPN SAMP RST_TOP VREF

* Control inverters
XSBP SAMPB SAMP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives both discharge paths
XSBN SAMPB SAMP VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the PMOS, balanced edges

* The bottom-plate precharge is released about 1 ns after the gates start to fall. If it came on at once
* it would pull the input through the still-conducting input switch just before the sampling instant.
XD1P SAMPD1 SAMPB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for delay
XD1N SAMPD1 SAMPB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for delay
XD2P PRE SAMPD1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for delay
XD2N PRE SAMPD1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for delay

XRBP RSTB RST_TOP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset gate driver, not critical
XRBN RSTB RST_TOP VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset gate driver, not critical

* P side bootstrap
XCBP CBPP CBNP sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 290 fF, ten times the gate load, keeps Vgs near 0.9 VDDA
XPREP CBNP PRE VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bottom plate to VSSA in hold
XCHGP CBPP GP VDDA CBPP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ top plate to VDDA in hold, well on the boosted node
XONP GP XP CBPP CBPP sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ standard Vt: the lvt device leaked 1.2 uA in hold at ff_hot
XINP VINP GP CBNP VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bottom plate follows the input
XXFP XP GP CBNP VSSA sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds XP at the input, limits MP stress
XXSP XP SAMP CBNP VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ starts the boost
XXHP XP SAMP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the boost off first
XOFFP1 GP VDDA GMP VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode, keeps the boosted gate off the lower device
XOFFP2 GMP SAMPB VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast turn-off sets the sampling instant

* P side switch and dummy
XSWP TOPP GP VINP VSSA sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ about 100 ohm on, small charge injection
XDMP TOPP VSSA VINN VSSA sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ equals the N switch, cancels feedthrough

* N side bootstrap
XCBN CBPN CBNN sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 290 fF, ten times the gate load, keeps Vgs near 0.9 VDDA
XPREN CBNN PRE VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bottom plate to VSSA in hold
XCHGN CBPN GN VDDA CBPN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ top plate to VDDA in hold, well on the boosted node
XONN GN XN CBPN CBPN sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ standard Vt: the lvt device leaked 1.2 uA in hold at ff_hot
XINN VINN GN CBNN VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bottom plate follows the input
XXFN XN GN CBNN VSSA sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds XN at the input, limits MP stress
XXSN XN SAMP CBNN VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ starts the boost
XXHN XN SAMP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the boost off first
XOFFN1 GN VDDA GMN VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode, keeps the boosted gate off the lower device
XOFFN2 GMN SAMPB VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast turn-off sets the sampling instant

* N side switch and dummy
XSWN TOPN GN VINN VSSA sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ about 100 ohm on, small charge injection
XDMN TOPN VSSA VINP VSSA sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ equals the P switch, cancels feedthrough

* Top-plate reset
* The wells sit on VDDA, not VREF, because a top plate can reach 1.48 V during conversion.
XRSP TOPP RSTB VREF VDDA sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1.48 V to 0.1 mV of VREF in 62.5 ns at ss_cold
XRSN TOPN RSTB VREF VDDA sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1.48 V to 0.1 mV of VREF in 62.5 ns at ss_cold

.ends newt_sampler
