NEWT datasheet
==============

NEWT is a 10-bit, 1 MS/s, fully differential successive-approximation ADC macro in SKY130 for
the diagnostic monitor of an optical-link transceiver. It calibrates the four largest capacitors
of its array against the smaller ones and keeps the four correction terms in always-on
registers. A host can therefore power it down between readings and get a calibrated code within
about 1.1 us of waking, without calibrating again. It runs from 1.8 V (1.62 to 1.98 V) over -40 to
95 C, with a 1.0 V reference, a 10 uA bias current and a 16 MHz clock from the host.

Every figure on this page names the run that made it and says whether it comes from the
real-number model, from the schematic (transistor netlists with the kit's junction areas and
estimated wire loads) or from the extracted layout. Only the capacitor array is drawn and
extracted; every bench that contains the array simulates it from that extraction.

Block diagram
-------------

::

    VINP --[bootstrapped switch]--+-- TOPP --+                +------ sequencer (SystemVerilog) ------+
                                  | 65-unit  |  +------+      | SAR, correction adder, term registers |
                                  | MIM array+->|preamp|-> StrongARM -> comp -> (calibration engine) |
    VINN --[bootstrapped switch]--+-- TOPN --+  +--^---+      +--+--------+--------+--------+---------+
        top-plate reset to VREF                    | mirror      |        |        |        |
                                       IBIAS -> bias       dac[5:0]  sub[3:0]  cal[5:0]  samp, latch,
      bottom plates: bits 9..4 <- drivers (VREF/VSSA) <-------+        |        |        rst_top, pd_a
                     SUB unit  <- 4-bit res_high_po string <-----------+        |
                     CAL unit  <- 6-bit res_high_po calDAC string <-------------+

The input is sampled on the top plates of two arrays of 65 cap_mim_m3_1 units (32, 16, 8, 4, 2
and 1 units for bits 9 to 4, one unit on a 16-tap SUB string for the four lower bits, one unit on
a 64-tap calDAC string). The calDAC moves each top plate by a quarter LSB a step, over about
+-8 LSB. A resistively loaded preamp drives a StrongARM latch. doc/architecture.rst describes
every block.

Pins
----

==============================================  =====  =============================================
Pin                                             Dir    Function
==============================================  =====  =============================================
VINP, VINN                                      in     differential input, common mode 0.9 V
VREF                                            in     1.0 V reference for the drivers and strings
IBIAS                                           in     10 uA into the bias diode
VDDA, VSSA                                      -      analog supply, 1.62 to 1.98 V
VDDD, VSSD                                      -      logic supply; stays on in power-down
clk                                             in     16 MHz; may stop while pd is high
rst_n                                           in     asynchronous assert, synchronous release;
                                                       clears the terms and terms_valid
pd                                              in     power-down, asserted without a clock,
                                                       released through two flops
cal_start                                       in     starts a calibration on a rising edge
data[9:0]                                       out    result, binary, 0 at -FS/2, 1023 at +FS/2
data_valid                                      out    one-cycle strobe with each result
cal_busy                                        out    high while a calibration runs
terms_valid                                     out    all four terms written or calibrated
cal_aborted                                     out    sticky: pd or rst_n stopped a calibration
cal_saturated                                   out    sticky: a null or a correction hit a calDAC
                                                       rail
term_sel[1:0], term_wdata[7:0], term_we         in     term write port, sampled on the falling edge
term_rdata[7:0]                                 out    the term that term_sel selects
==============================================  =====  =============================================

cal_aborted and cal_saturated stay set until the next cal_start; a term write also clears
cal_saturated. rst_n sets cal_aborted.

Timing
------

==========================================  ===============================================
Item                                        Value
==========================================  ===============================================
Clock                                       16 MHz, registers on the falling edge
Conversion                                  16 clocks (1 us): 5 track, 1 hold, 10 bit cycles
Sampling edge                               the falling edge that starts step 5
Result                                      data and data_valid at the falling edge that
                                            ends step 15, 11 clocks after the sampling edge
pd release to first code                    18 clocks
Calibration                                 643 clocks (40.2 us) from the edge that samples
                                            cal_start to the commit
First code after a calibration              16 clocks after the commit
Term port                                   one write a clock; terms_valid after all four
==========================================  ===============================================

Conversions run back to back whenever pd is low and no calibration runs. A term written during
a conversion acts from the next sampling edge.

Modes
-----

Converting
  pd low, no calibration. A result every 16 clocks.

Power-down
  pd high. The bias mirror, the preamp tail and both string headers are off, the latch is held
  in reset and the sampler in hold, all without a clock. The clock may stop. The terms, the
  boost capacitors' charge and terms_valid are kept.

Calibration
  A rising cal_start, taken only out of power-down and while no calibration runs, drops the
  conversion under way and runs the engine for 643 clocks. It commits all four terms on one
  edge and sets terms_valid, or commits nothing: pd or rst_n during the calibration set
  cal_aborted, and a null on calDAC code 0 or 63 or a term beyond 8 bits sets cal_saturated.

Calibration sequence
--------------------

For each of bits 6 to 9 the engine resets both top plates to VREF with the array in state A
(bit k high, lower bits low, SUB 0), releases the reset, switches to state B (bit k low, bits 4
to k-1 high, SUB 15) and finds the calDAC code that balances the comparator with a 6-step SAR.
It then measures B to A. Half the difference of the two codes, r_k, is free of comparator offset
and reset injection and is 4 for an ideal array. Eight rounds of one pair a bit are summed, and
at the end

::

    e_6 = r_6 - 4 ,   e_k = r_k - 4 + e_6 + ... + e_(k-1)   for k = 7, 8, 9

in quarter LSB, each rounded once. In conversion the calDAC code is 32 minus the sum of e_k over
the calibrated bits that are set.

Host duties
-----------

- Turn the bias current off while pd is high. The IBIAS pin is pulled to VSSA in power-down, so
  a bias left on flows to ground and is not counted in the power-down current below.
- Keep VREF at 1.0 V within 1 ohm of source impedance, decoupled at the pin, and keep it on in
  power-down if the wake-up time below is to hold. The strings draw about 12 uA from VREF in
  conversion and the drivers draw charge at every bit decision.
- Drive each input from 50 ohm or less at 0.9 V +-0.1 V common mode. The sampler tracks for five
  clocks (312 ns) with a time constant of about 0.27 ns.
- After power-up, hold rst_n low for at least two clocks, then either restore the four terms
  through the term port or raise cal_start once. Read terms_valid, cal_aborted and
  cal_saturated after each calibration.
- Store the terms if they must survive a loss of VDDD; rst_n clears them.
