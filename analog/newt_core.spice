* NEWT analog core: leaf blocks, boundary cells and estimated wire loads
.subckt newt_core VDDA VSSA VDDD VSSD VREF IBIAS VINP VINN
+ SAMP_L LATCH_L RST_L PD_L D5_L D4_L D3_L D2_L D1_L D0_L K3_L K2_L K1_L K0_L
+ C5_L C4_L C3_L C2_L C1_L C0_L COMPN_L

* boundary cells on the logic supply
XBSAMP SAMP_L VSSD VSSD VDDD VDDD SAMP sky130_fd_sc_hd__buf_2
XBLAT LATCH_L VSSD VSSD VDDD VDDD LATCH sky130_fd_sc_hd__buf_2
XBRST RST_L VSSD VSSD VDDD VDDD RST_TOP sky130_fd_sc_hd__buf_2
XBPD PD_L VSSD VSSD VDDD VDDD PD sky130_fd_sc_hd__buf_2
XBD5 D5_L VSSD VSSD VDDD VDDD D5 sky130_fd_sc_hd__buf_2
XBD4 D4_L VSSD VSSD VDDD VDDD D4 sky130_fd_sc_hd__buf_2
XBD3 D3_L VSSD VSSD VDDD VDDD D3 sky130_fd_sc_hd__buf_2
XBD2 D2_L VSSD VSSD VDDD VDDD D2 sky130_fd_sc_hd__buf_2
XBD1 D1_L VSSD VSSD VDDD VDDD D1 sky130_fd_sc_hd__buf_2
XBD0 D0_L VSSD VSSD VDDD VDDD D0 sky130_fd_sc_hd__buf_2
XBK3 K3_L VSSD VSSD VDDD VDDD K3 sky130_fd_sc_hd__buf_2
XBK2 K2_L VSSD VSSD VDDD VDDD K2 sky130_fd_sc_hd__buf_2
XBK1 K1_L VSSD VSSD VDDD VDDD K1 sky130_fd_sc_hd__buf_2
XBK0 K0_L VSSD VSSD VDDD VDDD K0 sky130_fd_sc_hd__buf_2
XBC5 C5_L VSSD VSSD VDDD VDDD C5 sky130_fd_sc_hd__buf_2
XBC4 C4_L VSSD VSSD VDDD VDDD C4 sky130_fd_sc_hd__buf_2
XBC3 C3_L VSSD VSSD VDDD VDDD C3 sky130_fd_sc_hd__buf_2
XBC2 C2_L VSSD VSSD VDDD VDDD C2 sky130_fd_sc_hd__buf_2
XBC1 C1_L VSSD VSSD VDDD VDDD C1 sky130_fd_sc_hd__buf_2
XBC0 C0_L VSSD VSSD VDDD VDDD C0 sky130_fd_sc_hd__buf_2
XBCOMP COMP VSSD VSSD VDDD VDDD COMPN_L sky130_fd_sc_hd__inv_1

* sampler, arrays and comparator
XSAMP VDDA VSSA VINP VINN TOPP TOPN SAMP RST_TOP VREF newt_sampler
XARRP VDDA VSSA TOPP BP9 BP8 BP7 BP6 BP5 BP4 BPSUB BPCAL newt_cdac
XARRN VDDA VSSA TOPN BN9 BN8 BN7 BN6 BN5 BN4 BNSUB BNCAL newt_cdac
XPRE VDDA VSSA TOPP TOPN OUTP OUTN NBIAS SAMP newt_preamp
XLAT VDDA VSSA OUTP OUTN LATCH COMP newt_latch
XBIAS VDDA VSSA IBIAS PD NBIAS newt_bias

* bottom-plate drive
XDRV VDDA VSSA D5 D4 D3 D2 D1 D0 BP9 BP8 BP7 BP6 BP5 BP4 BN9 BN8 BN7 BN6 BN5 BN4 VREF newt_drivers
XSUB VDDA VSSA K3 K2 K1 K0 PD BPSUB BNSUB VREF newt_substring
XCALS VDDA VSSA C5 C4 C3 C2 C1 C0 PD BPCAL BNCAL VREF newt_calstring

* wire loads
* Estimated runs between the blocks, until the core is drawn. Each estimate first stood for the
* whole net. Every drawn leaf is simulated from its extraction, which holds the wiring inside it,
* so a net that enters a drawn leaf keeps only the estimate less what the leaves extract on it,
* and never under 2 fF for the run between them.
CWTOPP TOPP VSSA 2f
CWTOPN TOPN VSSA 2f
CWBP9 BP9 VSSA 10f
CWBN9 BN9 VSSA 10f
CWBP8 BP8 VSSA 8f
CWBN8 BN8 VSSA 8f
CWBP7 BP7 VSSA 8f
CWBN7 BN7 VSSA 8f
CWBP6 BP6 VSSA 8f
CWBN6 BN6 VSSA 8f
CWBP5 BP5 VSSA 8f
CWBN5 BN5 VSSA 8f
CWBP4 BP4 VSSA 8.5f
CWBN4 BN4 VSSA 8.5f
CWBPSUB BPSUB VSSA 2f
CWBNSUB BNSUB VSSA 2f
CWBPCAL BPCAL VSSA 2f
CWBNCAL BNCAL VSSA 2f
CWOUTP OUTP VSSA 2f
CWOUTN OUTN VSSA 2f
CWNBIAS NBIAS VSSA 2f

* control runs from the boundary cells
CWSAMP SAMP VSSA 2f
CWLAT LATCH VSSA 6f
CWRST RST_TOP VSSA 7.9f
CWPD PD VSSA 3.1f
CWD5 D5 VSSA 10f
CWD4 D4 VSSA 10f
CWD3 D3 VSSA 10f
CWD2 D2 VSSA 10f
CWD1 D1 VSSA 10f
CWD0 D0 VSSA 10f
CWK3 K3 VSSA 2f
CWK2 K2 VSSA 2f
CWK1 K1 VSSA 2f
CWK0 K0 VSSA 2f
CWC5 C5 VSSA 2f
CWC4 C4 VSSA 2f
CWC3 C3 VSSA 2f
CWC2 C2 VSSA 2f
CWC1 C1 VSSA 2f
CWC0 C0 VSSA 2f
CWCOMP COMP VSSA 3.6f
.ends newt_core
