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
estimated wire loads) or from the extracted layout. The arrays, the comparator, the sampler and
both strings are drawn and extracted (capacitance only), and every bench that contains them
simulates them from that extraction. The drivers are simulated from their schematic, and the
runs between the blocks are estimated.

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
pd release to first code                    17 to 18 clocks (1.09 us in the wake bench)
Calibration                                 643 clocks (40.2 us) from the edge that samples
                                            cal_start to the commit
First code after a calibration              16 clocks after the commit
Term port                                   one write a clock, taken on the free-running
                                            clock; the term, term_rdata and terms_valid
                                            follow one clock after the write
==========================================  ===============================================

Conversions run back to back whenever pd is low and no calibration runs. A term written during
a conversion acts from the next sampling edge, and a write that lands on a sampling edge acts in
that conversion.

Modes
-----

Converting
  pd low, no calibration. A result every 16 clocks.

Power-down
  pd high. The bias mirror, the preamp tail and both string headers are off, the latch is held
  in reset and the sampler in hold, all without a clock. The clock may stop. The terms, the
  boost capacitors' charge and terms_valid are kept. Once the sequencer has seen pd, its clock
  is gated off. Only the synchronisers, the host-port capture and a few status flops stay on the
  host clock, so term writes still land in power-down and the logic draws 14.3 uA with the clock
  running. A cal_start in power-down is ignored.

Calibration
  A rising cal_start, taken only out of power-down and while no calibration runs, drops the
  conversion under way and runs the engine for 643 clocks. It commits all four terms on one
  edge and sets terms_valid, or commits nothing: pd or rst_n during the calibration set
  cal_aborted, and a null on calDAC code 0 or 63 or a term beyond 8 bits sets cal_saturated.

Calibration sequence
--------------------

For each of bits 6 to 9 the engine resets both top plates to VREF with the array in state A
(bit k high, lower bits low, SUB 0) and the calDAC at 28, releases the reset, switches to state B
(bit k low, bits 4 to k-1 high, SUB 15) with the calDAC at 32 and finds the code that balances
the comparator with a 6-step SAR. It then measures B to A with the calDAC at 36 through the
reset. Half the difference of the two codes, r_k, is free of comparator offset and reset
injection and is 0 for an ideal array, and both nulls sit on 32 plus the offset. Eight rounds of
one pair a bit are summed (d_k, kept to a sixteenth of a quarter LSB), and at the end each d_k is
rounded to a quarter LSB and

::

    e_6 = round(d_6) ,   e_k = round(d_k) + e_6 + ... + e_(k-1)   for k = 7, 8, 9

in quarter LSB, so the carry of every calibrated bit holds at most 1/8 LSB of rounding. In
conversion the calDAC code is 32 minus the sum of e_k over the calibrated bits that are set.

Host duties
-----------

- Turn the bias current off while pd is high. The IBIAS pin is pulled to VSSA in power-down, so
  a bias left on flows to ground and is not counted in the power-down current below.
- Keep VREF at 1.0 V within 1 ohm of source impedance, decoupled at the pin, and keep it on in
  power-down if the wake-up time below is to hold. The strings draw about 37 uA from VREF in
  conversion and the drivers draw charge at every bit decision.
- Drive each input from 50 ohm or less at 0.9 V +-0.1 V common mode. The sampler tracks for five
  clocks (312 ns) with a time constant of about 0.27 ns.
- After power-up, hold rst_n low for at least two clocks, then either restore the four terms
  through the term port or raise cal_start once. Read terms_valid, cal_aborted and
  cal_saturated after each calibration.
- Store the terms if they must survive a loss of VDDD; rst_n clears them.

Performance
-----------

Every figure below comes from the clean-clone CI run of commit b585317, whose `signoff run`
ended SIGNOFF PASS on signoff/newt.toml and on the four configurations of the drawn leaves.
"Transistors" means the whole converter or its blocks in ngspice, with every drawn leaf (the
arrays, the comparator, the sampler and both strings) extracted from its layout, the drivers on
their transistor schematic and the runs between the blocks estimated; "extracted" marks a block
figure from the same netlists. "Model" means the real-number model around the real sequencer, with every parameter
taken from block decks of the same corner and seed in the same run. Corners are tt (1.8 V,
27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 95 C) and ff_hot (1.98 V, 95 C), resistors and
capacitors high at the slow and low at the fast corners.

.. list-table:: Rows of the specification
   :header-rows: 1
   :widths: 34 14 16 18 18

   * - Row
     - Limit
     - Result
     - Corner
     - Source
   * - Wake-up with retained terms, pd release to the first code within 1 LSB
     - at most 2 us (stretch 1.5)
     - 1.09 us
     - every corner
     - transistors (wake)
   * - Power-down current, VDDA and VREF
     - at most 3 uA
     - 0.0094 uA
     - ff_hot
     - transistors (wake)
   * - Active current at 1 MS/s, supply and reference
     - at most 700 uA
     - 146.0 uA: 84.2 analog, VREF and boundary cells, 61.8 logic
     - tt
     - transistors (wake) and the flow's power analysis
   * - Sampler THD into the DAC load, 0.9 V peak, 480 kHz
     - at most -66 dBc
     - -94.9 dBc (schematic sampler: -99.7 dBc)
     - worst, ss_cold
     - extracted (thd)
   * - DNL after calibration, 20 mismatch seeds
     - within +-0.5 LSB
     - 0.20 LSB
     - worst, tt seed 7
     - model (linearity)
   * - INL after calibration, 20 mismatch seeds
     - within +-1 LSB
     - 0.19 LSB
     - worst, ss_cold seed 15
     - model (linearity)
   * - INL before calibration, reported
     - none
     - 0.38 LSB
     - worst, ff_hot seed 7
     - model (linearity)
   * - SNDR after calibration, 0.9 V-peak sine at 480.2 kHz
     - at least 56 dB (stretch 59)
     - 61.1 dB
     - worst, ff_hot
     - model (sndr)
   * - Comparator offset before calibration, reported
     - none
     - 1.84 mV, the sigma of 20 seeds; from 20 samples the spread can be up to 1.37 times that
       (one-sided 95 percent bound)
     - tt, 20 seeds
     - extracted (offset)
   * - Eight DC inputs, same terms, model against transistor codes
     - within +-1 LSB
     - 0 LSB at tt, 1 LSB at the other corners
     - every corner
     - model and transistors (convert)
   * - Eight DC codes against their best line, own terms loaded
     - at most 1 LSB
     - 0.30 LSB
     - tt
     - transistors (convert)
   * - The same with mismatch, two seeds a corner
     - at most 1 LSB
     - 0.58 LSB
     - worst, ff_hot seed 2
     - transistors (convert)
   * - Logic testbench around the model, failed checks
     - 0
     - 0 of 341
     - no corner
     - RTL and model in Icarus
   * - Reset test, unknown outputs
     - 0
     - 0
     - no corner
     - RTL in Icarus
   * - Setup and hold slack of the routed sequencer, 5 percent derate
     - at least 0 ns
     - 0.235 ns setup (slow), 0.114 ns hold (fast)
     - slow and fast Liberty
     - OpenROAD flow
   * - Routing and DRC violations of the stock flow
     - 0
     - 0
     - no corner
     - OpenROAD flow

SNDR by corner, with SFDR and ENOB, from 4096 samples of the model with kT/C, comparator and
calibration noise on:

=========  =========  =========  =========  ====================
Corner     SNDR (dB)  SFDR (dB)  ENOB       Full scale (model)
=========  =========  =========  =========  ====================
tt         61.3       82.8       9.88       1.887 V
ss_cold    61.3       83.8       9.90       1.898 V
ss_hot     61.2       84.0       9.87       1.898 V
ff_hot     61.1       83.1       9.86       1.873 V
=========  =========  =========  =========  ====================

The comparator noise in these runs (82 to 155 uV rms) is an estimate from .noise of the preamp,
because ngspice's devices are silent in a transient. The model carries the sampling-charge step
that the topnode deck measures at each corner and seed. DNL and INL are the worst over 20 seeds:

=========  ================  ================  ==================
Corner     DNL after (LSB)   INL after (LSB)   INL before (LSB)
=========  ================  ================  ==================
tt         0.20              0.18              0.31
ss_cold    0.15              0.19              0.31
ss_hot     0.20              0.18              0.31
ff_hot     0.15              0.17              0.38
=========  ================  ================  ==================

The kit's MIM mismatch (0.16 percent for one 3 x 3 um unit) leaves the array within 0.4 LSB of
INL even before calibration. Calibration acts mostly at bit 9's carry at mid-scale. Since the
terms are computed from rounded differences, each carry of bits 6 to 9 holds at most 1/8 LSB of
rounding, and the worst DNL after calibration over 80 seeds fell from 0.40 LSB (CI run of
1628c58, at that carry) to 0.20 LSB. The plot below (tt, seed 1) shows the carry's DNL go from
-0.5 LSB before calibration to within 0.1 LSB after it.

Sampling charge
---------------

The charge bench nulls the top plates at 11 inputs across the range and at 4 inputs just either
side of 0 V (-0.75, -0.25, +0.25 and +0.75 LSB) at the track code, with the drawn leaves
extracted. The residue of the first set from a straight line is at most 0.14 LSB (ff_hot) and
the step of the second set at 0 V at most 0.0047 LSB (ff_hot), against own rows of 0.25 and
0.15 LSB. With the sampler and the preamp on their schematics and the arrays extracted, the
residue at tt reads 0.11 LSB, so most of it comes from the extracted arrays.

Full scale and gain error
-------------------------

The full scale is 1024 LSB with LSB = 2 VREF eta / 1040, where eta is the array's share of the
top-plate capacitance at the sampling edge. It is reported and not trimmed.

=========  ======  ===============  ===========
Corner     eta     Full scale (V)   Gain error
=========  ======  ===============  ===========
tt         0.959   1.888            -5.6 %
ss_cold    0.964   1.898            -5.1 %
ss_hot     0.965   1.900            -5.0 %
ff_hot     0.951   1.872            -6.4 %
=========  ======  ===============  ===========

These come from the convert bench's line through eight DC codes on transistors (nominal runs).
The offset of that line is 0.5 LSB at tt.

Current, figure of merit and area
---------------------------------

At tt the analog blocks, the reference and the boundary cells draw 84.2 uA in conversion
(transistors, wake bench), 37 uA of it through the two strings, whose segments were made stiffer
when they were drawn. The routed sequencer, from the flow's power analysis at the typical
Liberty corner with the activity of its routed netlist in Icarus, draws:

==============================================  ===========
Activity                                        Current
==============================================  ===========
Converting back to back                         61.8 uA
Calibrating (cal_start to the commit)           103.0 uA
Power-down with the host clock running          14.5 uA
==============================================  ===========

The sequencer clock stops in power-down and the calibration engine and the term registers are
clock-gated while idle, which took these from 140.9, 144.0 and 130.4 uA (a flow-bench run on the
sequencer of commit b5bbbfe). Stopping the host clock in power-down removes the last 14.5 uA, which
the host-port capture flops, the synchronisers and the status flops (13.9 uW) and the clock tree in
front of the gates (11.3 uW) draw. The macro takes 263 uW at 1.8 V and 1 MS/s in conversion, with
the reference's share counted at 1.8 V. With the ENOB of 9.86 at ff_hot, the worst corner, the
Walden figure of merit P / (2^ENOB fs) is about 283 fJ per conversion step.

The drawn leaves take 48641 um2 (table below), and the placed and routed sequencer has a core of
28858 um2 with 1236 cells, clean against the kit's KLayout DRC deck and matched by Netgen against
its netlist. The drivers and the core's wiring are not drawn yet, so no macro area is given.

Drawn blocks
------------

Every leaf but the drivers is drawn by a short klayout.db script in layout/ and signed off alone
by its own configuration: DRC in the kit's KLayout deck and in Magic, LVS against its schematic,
capacitance extraction, and its own rows at tt, ss_cold and ff_hot without mismatch. Every bench
of the converter then simulates the extracted cells. The figures below come from the same
clean-clone CI run; each schematic figure beside them is a ``signoff sim --schematic`` run of the
same bench at the same corner.

=====================  =========  =================================================================
Cell                   Area um2   Drawing
=====================  =========  =================================================================
newt_cdac (two)        4591 each  65 units in a 5 x 13 common-centroid grid in a ring of 40 dummies
newt_preamp            1641       pair as AA BBBB AA 5/0.6 lvt fingers with dummies in a guard
                                  ring, loads interdigitated with dummies, caps mirrored, tail of
                                  ten bias-unit fingers
newt_latch             456        mirror-symmetric StrongARM with matched cross-overs, guard ring
newt_bias              456        diode of two bias-unit fingers, straight isolation resistor
newt_sampler           1368       two bootstrapped switches mirrored about the arrays' axis, each
                                  switch, dummy and reset pfet beside its top-plate pin
newt_substring         8803       16 segments in one run with end dummies, leaves in rows beside
                                  their taps, gate lines in their own channel
newt_calstring         26735      the same with 64 segments
=====================  =========  =================================================================

.. list-table:: Rows of the drawn blocks, extracted and schematic
   :header-rows: 1
   :widths: 36 12 26 26

   * - Row
     - Limit
     - Extracted (tt, ss_cold, ff_hot)
     - Schematic (tt, ss_cold, ff_hot)
   * - Comparator offset without mismatch, larger of 0.9 and 1.0 V common mode
     - at most 0.4 mV
     - 0.107, 0.088, 0.283 mV
     - 0.010, 0.029, 0.010 mV
   * - Comparator decision time at 1 mV, latch clock to COMP
     - at most 10 ns
     - 1.29, 2.13, 0.97 ns
     - 0.93, 1.49, 0.71 ns
   * - Sampler THD alone, 0.9 V peak, 480 kHz, into the arrays and the parked preamp as capacitors
     - at most -66 dBc
     - -96.3, -90.3, -100.0 dBc
     - -97.4, -92.0, -101.1 dBc
   * - SUB taps against k VREF/16, settled
     - at most 0.2 LSB
     - 0.031, 0.033, 0.032 LSB
     - the same
   * - calDAC taps against the line through its ends, settled
     - at most 0.125 LSB
     - 0.00001, 0.00001, 0.00012 LSB
     - the same
   * - SUB string, error 28 ns after a code change
     - at most 0.1 LSB
     - 0.0082, 0.0218, 0.0046 LSB
     - 0.0010, 0.0018, 0.0004 LSB
   * - calDAC string, error 28 ns after a code change
     - at most 0.1 LSB
     - 0.0142, 0.0263, 0.0076 LSB
     - 0.0005, 0.0012, 0.0004 LSB
   * - Array, uncorrected weights of bits 5, 4 and SUB
     - at most 0.2 LSB
     - 0.033 to 0.047 LSB
     - the row's reference

The tap errors do not change with extraction, because it adds capacitance only. The strings'
settling is slower extracted, by an order of magnitude, because the wiring of a newly selected
path holds an old level (doc/design_review.rst, D1), and it is still a quarter of its limit at
ss_cold. No bench simulates substrate coupling or wire resistance.

.. image:: newt_preamp_layout.png

The preamp as drawn: the loads on top, the input pair in its guard ring with the two band-limit
caps beside it, the tail below it and the enable delay at the bottom.

.. image:: newt_sampler_layout.png

The sampler as drawn: the boost caps at both ends, the switch halves mirrored about the centre.

.. image:: newt_calstring_layout.png

The calDAC string as drawn: the run of 64 segments in the middle, the P leaves above and the N
leaves below it, the trees and decoders beyond them.

Curves
------

.. image:: newt_linearity.png

DNL and INL of the model at tt, mismatch seed 1, before and after calibration (linearity bench,
run folder tt_sample_1).

.. image:: newt_spectrum.png

Spectrum of the model's codes at tt with every noise source on (sndr bench).

.. image:: newt_mid_edge.png

Displacement of the 511/512 code edge after calibration over 200 mismatch seeds at tt and at
ss_hot (model, ``make linearity-yield``, seeds that CI never uses, run before the blocks were
drawn; doc/records.rst says what has changed since). Every seed meets the DNL and
INL rows; doc/records.rst has the record.

.. image:: newt_wake.png

Codes of the whole converter on transistors through power-down and wake-up at tt (wake bench).
The first code after the release is the steady code, 1.09 us after pd falls.

.. image:: newt_cdac_layout.png

One side's capacitor array as drawn: 65 units in a 5 x 13 common-centroid grid inside a ring of
40 dummies.

The plots are made by doc/plots.py from the run folders of that CI run, the histogram by
meas/linearity_record.py in ``make linearity-yield``, and the layout pictures by
`make layout-picture`.
