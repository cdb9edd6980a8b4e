NEWT design
===========

NEWT is a 10-bit, 1 MS/s, fully differential SAR ADC macro in SKY130 that calibrates its own
capacitor array and keeps the correction terms in always-on registers. It can sleep between
readings and still give a calibrated code within 2 us of waking. It runs from 1.8 V (1.62 to
1.98 V) over -40 to 95 C. The host supplies the clock (16 MHz), VREF = 1.0 V and a 10 uA bias
current.

This page describes the design as built. It follows the NEWT architecture plan, and the places
where we changed the plan are collected at the end.

Signal path
-----------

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

Each side has one array of 65 cap_mim_m3_1 units of 3 x 3 um (about 20 fF): 32, 16, 8, 4, 2
and 1 units for bits 9 to 4, one unit driven by the SUB string and one by the calDAC string.
Every unit is its own instance, so every unit draws its own mismatch. The MIM top plate is the
comparator node and the bottom plates are driven.

The input is sampled on the top plates while the bottom plates hold the track code: bit 9 at
VREF and bits 8 to 4 at VSSA on the P side, SUB at tap 0 and CAL at tap 32. The N side holds
the complement (SUB at tap 16, CAL at tap 32). During conversion the N side always holds the
complement of the P side, so the top-plate common mode stays at the input common mode. With
eta = 65 Cu / (65 Cu + top-plate parasitics),

::

    Vdiff(D, c) = (VINP - VINN) + LSB * (D - 512) + LSB * (c - 32) / 4
    LSB = 2 * VREF * eta / 1040

where D is the sum of 2^k d_k over bits 9 to 4 plus the 4-bit SUB code. The SAR drives Vdiff
to zero, so D = 512 - Vin/LSB, and the output code is 1023 - D, which rises with the input. A
comparator decision of 1 (TOPP above TOPN) clears the bit under trial. The array holds 65 units
of 16 SUB steps, hence 1040, and the calDAC step is exactly a quarter LSB. The full scale is
1024 LSB = 1.969 * VREF * eta. The convert bench measures eta and the full scale on the whole
converter and reports them.

Conversion timing
-----------------

A conversion takes 16 clocks. Every register of the sequencer runs on the falling edge of clk,
and the latch evaluates while clk is high.

=========  ==================================================================================
Step       Action
=========  ==================================================================================
0 to 4     Track: samp high, track code on both arrays, preamp off (tail open, source lifted)
5          Hold: samp falls at the falling edge that starts this step, preamp turns on
6          The bit-9 correction is applied to the calDAC, the latch decides bit 9 at the end
7 to 15    Bits 8 to 4 and SUB bits 3 to 0, one a clock, with the correction of every set
           calibrated bit applied through the calDAC
=========  ==================================================================================

The result and a one-cycle data_valid strobe appear at the falling edge that ends step 15,
which also starts the next track phase. Step 5 gives the sampling switch a whole clock to open
before the CAL code moves, and gives the preamp 1.5 clocks to settle before its first decision.
In a bit cycle the DAC, the strings and the preamp settle during the low half of the clock
(about 28 ns after the correction adder).

Calibration and correction
--------------------------

The calibration engine is not part of this revision. The correction path is: the four retained
terms e_6 to e_9 are 8-bit two's-complement values in quarter LSB, and during conversion the
calDAC code is

::

    c = 32 - (sum of e_k over the calibrated bits k = 6..9 that are set, trial bit included)

saturated to 0..63. A saturated sum sets the sticky flag cal_saturated. The terms are written and
read through the term port, writing all four sets terms_valid, and rst_n clears them. The
calibration itself (each of bits 6 to 9 measured against the sum of the smaller ones through the
calDAC, eight AB/BA pairs averaged) follows the plan and comes with the model.

Power-down
----------

pd turns off the bias mirror, the preamp tail and both string headers, holds the latch in reset
and the sampler in hold at once, without a clock. The boost capacitors stay charged and the
terms stay in their registers. pd releases through two flops, and the first conversion starts at
once, so the first code appears 18 clocks (about 1.1 us) after pd falls. rst_n also powers the
analog blocks down until it is released.

Blocks
------

======================  ========================================================================
Cell                    Contents
======================  ========================================================================
newt_sampler            two bootstrapped lvt NMOS switches, boost capacitors charged whenever
                        samp is low, cross-coupled off dummies, lvt PMOS top-plate reset to VREF
                        with the n-wells on VDDA
newt_cdac               one side: 63 binary units, the SUB and CAL units
newt_drivers            bottom-plate inverters for both arrays between VREF and VSSA (lvt, PMOS
                        n-wells on VREF), the N side inverted locally
newt_substring          16-segment res_high_po string with an lvt header, two-level one-hot
                        lvt transmission-gate selectors for the P tap k and the N tap 16 - k
newt_calstring          the same with 64 segments, P tap c and N tap 64 - c
newt_preamp             lvt NMOS pair, res_high_po loads, tail mirrored from the bias; the tail
                        is open and the common source lifted while samp is high
newt_latch              StrongARM latch with a NOR SR latch on buffered outputs
newt_bias               diode for IBIAS, mirror gates pulled to VSSA in power-down
======================  ========================================================================

analog/newt_core.spice wires the blocks with estimated wire loads and the boundary cells. Every
logic output reaches an analog input through a transistor-level sky130_fd_sc_hd__buf_2 on VDDD,
and the comparator output leaves through a sky130_fd_sc_hd__inv_1.

Every switch or driver that passes a level between 0.7 V and VREF is lvt, with the PMOS n-wells
on VREF, because standard-Vt devices have no overdrive there at ss_cold. The top-plate reset
PMOS is the exception: its n-wells sit on VDDA, because the top plates can reach 1.48 V.

Macro pins
----------

==============================================  =====  =============================================
Pin                                             Dir    Function
==============================================  =====  =============================================
VINP, VINN                                      in     differential input, common mode 0.9 V
VREF                                            in     1.0 V reference for the drivers and strings
IBIAS                                           in     10 uA into the bias diode
VDDA, VSSA, VDDD, VSSD                          -      supplies; VDDD stays on in power-down
clk                                             in     16 MHz; may stop while pd is high
rst_n                                           in     asynchronous assert, synchronous release;
                                                       clears the terms and terms_valid
pd                                              in     power-down, asserted without a clock
cal_start                                       in     starts a calibration (engine not built yet)
data[9:0], data_valid                           out    result and its one-cycle strobe
cal_busy, terms_valid, cal_aborted,             out    status; cal_saturated is sticky until the
cal_saturated                                          next cal_start
term_sel[1:0], term_wdata[7:0], term_we,        -      retained-term port, sampled on the falling
term_rdata[7:0]                                        edge of clk
==============================================  =====  =============================================

Simulation
----------

The whole converter is simulated in ngspice with every analog block on transistors. The
sequencer runs inside ngspice through the XSPICE d_cosim model, compiled by Verilator through
ngspice's vlnggen script, with one input vector and one output vector. The host pins come from a
d_source vector file that meas/hostvec.py writes. Bridge edges are set in every deck.

Changes from the plan
---------------------

- The top-plate reset PMOS has its n-wells on VDDA instead of VREF. With the wells on VREF, a top
  plate at 1.48 V (or an input beyond full scale during track) forward-biases the drain junction
  into VREF and the substrate.
- The sequencer spends one clock (step 5) between the sampling edge and the first CAL change.
  The plan's 16 clocks (5 track, 10 bit cycles, 1 result) become 5 track, 1 hold and 10 bit
  cycles, with the result registered as the next track phase starts. The wake-up count is the
  same 18 clocks.
- The string selectors are two levels of one-hot transmission gates instead of binary trees,
  because a tree hung about 2 pF of closed gates on the calDAC string and missed 28 ns settling.
- In ngspice the sequencer runs through Verilator instead of Icarus. Icarus through d_cosim
  (ivlng) never got past time zero with this sequencer, while its registers were still unknown.
  Icarus still runs the logic testbench and the reset test.
