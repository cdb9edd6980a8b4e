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

The four retained terms e_6 to e_9 are 8-bit two's-complement values in quarter LSB. During
conversion the calDAC code is

::

    c = 32 - (sum of e_k over the calibrated bits k = 6..9 that are set, trial bit included)

saturated to 0..63. A saturated sum sets the sticky flag cal_saturated. The terms are written and
read through the term port, writing all four sets terms_valid, and rst_n clears them.

A rising cal_start runs the calibration engine (newt_cal). It measures each of bits 6 to 9
against the sum of the smaller bits. For one null we reset the top plates to VREF with the array
in one state, release the reset, switch to the other state, and a 6-step SAR on the calDAC finds
the code that balances the comparator (comp high clears the trial bit, as in conversion).

=======  ==============================================
State    Array for bit k
=======  ==============================================
A        bit k high, bits below k low, SUB 0
B        bit k low, bits 4 to k-1 high, SUB 15
=======  ==============================================

A reset in A and a null in B gives c_AB, the opposite gives c_BA, and r_k = (c_AB - c_BA)/2 is
free of comparator offset and reset injection. The calDAC stands at 28 through the reset and
release of an AB direction and at 36 through those of a BA direction, and steps to 32 on the edge
that switches the array, where the search starts. The 4-code offset between the two references
takes out the 1 LSB by which state A is heavier than state B (the SUB unit reaches only 15/16 of
a unit), so both nulls of an ideal array sit on 32 plus the comparator offset and r_k is ideally
0. With the reference at 32 for both directions, as first built, the two nulls sat 4 codes either
side of 32 + offset, and about 11 mV of offset at cap low pushed one of them onto a rail.

The engine runs eight rounds, each with one pair of bit 9, 8, 7 and 6 in that order, and sums the
pairs in scratch registers. Each sum is d_k = r_k summed over eight pairs, in sixteenths of a
quarter LSB. At the end the engine rounds each d_k to a quarter LSB, half up, and runs the
recursion on the rounded values:

::

    e_6 = round(d_6),   e_k = round(d_k) + e_6 + ... + e_(k-1)   for k = 7, 8, 9

It then loads all four terms and terms_valid on one clock edge. The carry of bit k in a corrected
code is e_k - (e_6 + ... + e_(k-1)) = round(d_k), so every carry holds only its own rounding, at
most 1/8 LSB. Rounding the exact recursion's terms one by one instead lets up to four rounding
errors add at the 511/512 carry (scratch sums 8, 0, -8 and -17 sixteenths put that step 0.48 LSB
off). The price is a gain-like error of the terms of up to 7.5 quarter LSB at full scale, which
INL absorbs. The logic testbench checks every one of the 65,536 sixteenth patterns through the
engine's own term logic. meas/weights.py uses the same rule for the terms of the weights run.

=========================  =======  ==========  =====================  =======
Clock of direction n       rst_top  Array       cal[5:0]               Latch
=========================  =======  ==========  =====================  =======
10n, 10n+1                 high     from state  28 (AB) or 36 (BA)     off
10n+2                      low      from state  28 (AB) or 36 (BA)     off
10n+3 to 10n+8             low      to state    trials, 32 first       decides
10n+9                      low      to state    null code              off
=========================  =======  ==========  =====================  =======

Clocks count from the falling edge that samples the rising cal_start. Direction n (0 to 63)
belongs to round n/8 and bit 9 - (n mod 8)/2, and even n is AB, so bit 9's first pair shows c_AB
in clock 9 and c_BA in clock 19. The last decision falls at edge 639, and edge 643 commits and
drops cal_busy, so a calibration takes 643 clocks (40.2 us). samp stays low throughout. A
conversion under way when cal_start arrives is dropped, and the first code after a calibration
appears 16 clocks after the commit.

pd stops a calibration at once through pd_a, and the engine, which sees pd one flop after the
synchroniser, drops it at the next edge with cal_aborted set and the terms untouched. The commit
needs synchronised pd low at edges 639 to 642, that is for three clocks after the last decision.
rst_n stops it too and clears the terms. Because the sequencer keeps nothing through a reset,
rst_n always sets cal_aborted. A null on code 0 or 63, or a term beyond 8 bits, ends the
calibration with nothing committed and cal_saturated set. cal_start is taken on a rising edge
only while no calibration runs and from the fourth falling edge after pd falls or rst_n rises,
so a cal_start in power-down is ignored. Term writes are ignored while cal_busy is high.

Clock gating
------------

Most of the sequencer's power went into its clock: converting, the clock tree and the flop
clock pins took 238 of 254 uW, and with pd high and the host clock running it still drew
130 uA. The conversion registers, the calibration engine and the term registers therefore each
sit behind a clock gate (newt_clock_gate, the kit's sky130_fd_sc_hd__dlclkp in synthesis and a
latch and AND gate in simulation).

==================  =============================================================
Gated clock         Enabled
==================  =============================================================
sequencer           except in power-down, once the synchronised pd has been seen
                    and no calibration runs
engine              while a calibration starts or runs, and in reset
terms               while a host write, a commit or a reset is under way
==================  =============================================================

pd never drives a gate. It still powers the analog core down asynchronously, but the sequencer
clock stops only on the falling edge after a flop has seen the synchronised pd with cal_busy
low, so the engine has aborted and the conversion has parked on clocks that still ran. The gate
reopens on the edge after the first synchroniser flop falls, and the first code still comes 18
clocks after pd falls. The two synchronisers, the capture of cal_start, the sticky flags, busy
and rst_top stay on the free-running clock. The host's term_we, term_sel and term_wdata are
captured on the free-running clock too, so a term written in power-down lands one clock later,
and term_rdata and terms_valid follow one clock after the write. A write that lands on a
sampling edge is forwarded into that conversion. The gates are positive-edge cells in front of
falling-edge flops, so each enable is a half-cycle path, and no enable depends on comp.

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
newt_cdac               one side: 63 binary units, the SUB and CAL units, drawn as a
                        common-centroid array in a dummy ring (layout/newt_cdac.py)
newt_drivers            bottom-plate inverters for both arrays between VREF and VSSA (lvt, PMOS
                        n-wells on VREF), the N side inverted locally
newt_substring          16-segment res_high_po string with an lvt header; P tap k and N tap 16 - k
                        each through a one-hot gate a tap and a two-level tree of group gates;
                        a gate is an nfet alone up to 0.69 V, a pfet alone from 0.88 V, and a
                        transmission gate in between
newt_calstring          the same with 64 segments of 0.62 kohm, P tap c and N tap 64 - c, a
                        three-level group tree, and a pfet alone from 0.94 V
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

Top-plate range
---------------

In conversion the top plates stay within 0.32 to 1.48 V for inputs inside the full scale at
0.8 to 1.0 V common mode. The bottom plates of bit 9 and bit 8 do not switch at exactly the same
instant, so at 1.0 V common mode and near full scale the first bit step can carry a top plate to
about 1.535 V for under 1 ns before bit 9 pulls it back. The reset PMOS sees that level on its
drain with its gate off. Its off-state leakage grows tenfold per 100 mV there (0.34 nA at 1.4 V
and 84 nA at 1.6 V at ss_hot, from a block run of the reset switch), so the excursion removes
under 1e-4 of an LSB of charge (2.5 fC per LSB). We therefore leave the driver edges unordered.
The overload bench runs this case at every corner.

Stability and start-up
----------------------

NEWT contains no feedback amplifier and no self-biased block. The preamp is an open-loop
resistively loaded pair, the latch regenerates by design, and the bias mirrors the host's
10 uA, so it cannot settle into a second operating point. No stability or start-up row applies.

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
cal_start                                       in     starts a calibration on a rising edge; ignored
                                                       in power-down and during a calibration
data[9:0], data_valid                           out    result and its one-cycle strobe
cal_busy, terms_valid, cal_aborted,             out    status; cal_aborted and cal_saturated are
cal_saturated                                          sticky until the next cal_start, and rst_n
                                                       sets cal_aborted
term_sel[1:0], term_wdata[7:0], term_we,        -      retained-term port, sampled on the falling
term_rdata[7:0]                                        edge of clk
==============================================  =====  =============================================

Array layout
------------

One side's array is drawn by layout/newt_cdac.py, a short klayout.db script. The 65 units sit in
a 5 x 13 grid inside a ring of 40 dummy units whose plates are both tied to VSSA, so LVS drops
them. The placement is point-symmetric about the centre, with bit 4 in the middle, SUB and CAL on
either side of it, and the other bits placed outwards in mirrored pairs, so every bit's centroid
is the array's centre (the script asserts it). The top plates are joined by a met4 band over each
row and leave through a gap in the dummy ring. Each unit's bottom plate reaches a met2 track of
its bit through a met3 stub, and the tracks end in per-bit met3 pins on the left edge, away from
the top-plate net. The array is 4591 um2.

.. image:: newt_cdac_layout.png

The kit has no gradient model, so extraction sees the common-centroid placement only through its
wiring. Random mismatch is still drawn for every extracted unit, and the model's 20-seed DNL row
judges it. signoff/cdac.toml checks the drawn array alone: DRC in KLayout and Magic, LVS,
and the weights of bits 5, 4 and SUB, which are not calibrated, against their ideal ratios
(small-signal transfers on the extracted array with a 60 fF top-plate load, without mismatch).
Every bench of signoff/newt.toml simulates both arrays from this extraction. The extraction adds
about 0.8 fF of met4-to-met3 coupling per unit from the bottom plates to TOP, which scales every
weight alike, and about 15 fF from TOP to VSSA.

Comparator layout
-----------------

layout/newt_comparator.py draws the preamp, the latch and the bias as three cells. The preamp's
input pair is eight lvt fingers of 5/0.6 in one row, ordered AA BBBB AA so that both devices
share a centroid, with a shorted dummy at each end and a p-tap guard ring round the row. The
source runs on met2 down the middle of the row with the two output tracks either side of it.
Each 20 kohm load is two 30 um res_high_po segments in series, and the six strips are placed as
dummy, P, N, N, P, dummy, so both loads see the same neighbours. The two band-limit caps sit
mirrored about the pair's axis. The tail is ten 5/1 fingers between dummies, the same finger as
the bias diode's two, so the mirror ratio of five is drawn in units. The latch is mirror-symmetric
about its clock line: tail and input pair on the axis, each side's cross-coupled NMOS and PMOS on
one poly line, and the two cross-overs in li of equal length. The buffers, the SR latch and the
output inverter sit in a row above it, inside one p-tap ring. The cells are 1641, 456 and 456 um2
(preamp, latch, bias).

.. image:: newt_preamp_layout.png

signoff/comparator.toml checks the three cells: DRC in KLayout and Magic, LVS, and two rows on
the extracted cells without mismatch at tt, ss_cold and ff_hot, on 1.30 pF top plates. The
systematic offset must stay under 0.4 mV, inside the one calDAC step of margin that the
calibration nulls keep with the offset at three sigma. The decision time with 1 mV at the input,
latch clock to COMP, must stay under 10 ns, which is when the sequencer's constraints take COMP
as valid (a 12 ns input delay, less 2 ns for the clock gate).

Sampler layout
--------------

layout/newt_sampler.py draws the sampler as one cell with its two halves mirrored about the
axis that the arrays are mirrored about. The pfets sit in a row above a channel of met2 tracks
and the nfets in a row below it, and every source, drain and gate rises on a met1 stub to its
net's track. The shared controls (the SAMP inverter, the precharge delay and the reset driver)
sit on the axis. Each switch and its cross-coupled dummy come first beside the axis, with the
reset pfet above them, so the three drains of each top plate meet on one short segment under its
pin, and each 12 x 12 boost cap sits at the outer end of its half. The charge and turn-on pfets
have their own n-well on the boosted node. A grounded met1 line separates the centre from each
half, and the top-plate track runs below both input tracks, because the first extraction coupled
RST_TOP into one top plate only. The cell is 1368 um2.

.. image:: newt_sampler_layout.png

signoff/sampler.toml checks the cell: DRC in KLayout and Magic, LVS, and the sampler's THD at
0.9 V peak and 480 kHz with 25 held samples at tt, ss_cold and ff_hot, into 65 kit MIM units,
71 fF of array wiring and 23 fF for the parked preamp on each top plate.

String layout
-------------

layout/newt_strings.py draws both strings, each as one run of equal res_high_po segments side by
side, every segment straight and with a dummy at each end of the run, tied to the p-tap guard
ring round it. The current runs upwards in every segment and each tap's wire comes down the slot
beside its segment, so the taps are in order along the run and their wires are alike. The P
selector's leaves sit in a row above the run and the N selector's below it, one slot a tap. The
leaf gate lines run in a channel of their own between the run and the leaves, with the gates
contacted on the string side and the drains on the far side, so no gate line runs beside or
across a group, tree or output net. Beyond the leaves come a track channel, the tree row with
the header, and the decoder row. The SUB string is 8803 um2 and the calDAC string 26735 um2,
most of it track channels.

.. image:: newt_calstring_layout.png

The first drawing missed 28 ns settling by a factor of two: the group and tree wiring of a newly
selected path holds an old level and pulls the tap down when it connects (doc/failures.rst). The
segments are now a third of their first resistance at the same area, so their matching is
unchanged, and the decoders drive the wired gate lines three times as hard. signoff/strings.toml
checks both cells: DRC in KLayout and Magic, LVS, and without mismatch at tt, ss_cold and ff_hot
the SUB taps against k VREF/16, the calDAC taps against the line through its ends, and each
string's worst error 28 ns after a code change into one unit's bottom plate with its wiring.

Simulated wiring
----------------

Every leaf but the drivers is drawn, and every bench of signoff/newt.toml simulates the drawn
leaves from their extraction (capacitance only), with the kit's junctions of the drawn devices.
The runs between the blocks are still estimated in analog/newt_core.spice. Each estimate first
stood for the whole net, so a net that enters a drawn leaf now keeps only the estimate less what
the leaves extract on it, and never less than 2 fF. The drivers' bottom-plate runs keep their
8 to 10 fF. The block decks (settle, topnode) carry the same runs.

Simulation
----------

The whole converter is simulated in ngspice with every analog block on transistors, the drivers
on their schematic and every other leaf extracted from its drawn layout. The sequencer runs inside ngspice through the XSPICE d_cosim model, compiled
by Verilator through ngspice's vlnggen script, with one input vector and two output vectors of
31 and 12 bits (vlnggen's shim reads bit 31 and up of an output port wrongly). The host pins come
from a d_source vector file that meas/hostvec.py writes. Bridge edges are set in every deck.

Every whole-converter deck includes benches/harness.spice (supplies, host bias, input resistors,
the core and the bridges into its boundary cells), and the decks that run the sequencer add
benches/harness_seq.spice. The wake deck takes its pd, release and current-window times from
build/benches/wake_times.spice, which meas/hostvec.py writes together with the vector file. The
command benches (convert, overload, calnull and the calibration record) write their decks around
the same two files, so only the stimulus differs between them.

The conversion decks run with ngspice's bypass option and xtrtol=3. Between clock edges most
transistors of the strings and boundary cells sit still, and bypass skips their evaluation.
ngspice also cuts the truncation tolerance to 1 in any deck with XSPICE devices, where an
analog deck keeps 7, and xtrtol=3 sets it to 3. Bypass with xtrtol=2 took a third off each run.
With the drawn blocks extracted, xtrtol=3 took another 15 percent off, and the convert run at
tt gave the same codes, inl8 and weights within 0.004 LSB for the nominal circuit and both
mismatch seeds, and the wake run the same codes and wake time. At tt the wake run gives the same
codes and wake time, and the active current within about 0.1 percent, with and without them
(runs on an earlier cut of the strings), and its power-down
current, an average of a few nanoamperes, moves by a few percent, as it also does with xtrtol
alone. The two options do move decisions on inputs that sit close to a code edge. In the
convert run at the nominal tt corner they moved the code of 0.85 V by one, with bypass alone and
not with xtrtol=2 alone. On an earlier cut of the strings at ff_hot they moved two of eight codes
(-0.47 V and 0.85 V). The model agreed with the transistors within one LSB, the limit of model_agreement,
with and without them, and inl8 at tt grew from 0.24 to 0.42 LSB. The
weights run keeps every device evaluated (xtrtol=3 only), because its readings are millivolt
steps at balance. The charge and thd decks, whose strings sit still, use bypass at their tight
tolerances; their figures moved by under 0.001 LSB and under 1 dB at -100 dBc.

Weights run
-----------

The convert bench starts with a weights run of the same harness, core netlist, corner and seed.
A d_source drives the analog controls through the same bridges in place of the sequencer, so no
kit instance is added and every mismatch draw stays where it was. For each bit k the top plates
are reset to VREF in state A (bit k high, lower bits low, SUB 0), the reset is released, and the
array switches to state B (bit k low, bits 4 to k-1 high, SUB 15). Both states sit within about
1 LSB of balance, so the preamp sees the step exactly as the SAR does, and the change of the
top-plate difference gives W_k - R_k. The SUB unit (0 to 15) and the CAL unit (16 to 48) are
stepped alone. From these the run computes every weight in LSB (1040 times its transfer over the
sum of all 65), the calDAC step, and the four terms by the engine's own recursion. The convert
bench loads those terms through the term port and then converts its eight inputs. Both runs print
every unit capacitance, and the bench fails if any differs, because a kit instance more or less
ahead of the core would shift every AGAUSS draw.

The transfers are taken in hold, with the preamp connected, so their sum (eta_weights, 0.906 at
tt) is smaller than the eta of the convert bench's line (0.963), which the input charge sets at
the sampling edge while the preamp is parked. The convert bench prints both top-plate parasitics
(139 fF in hold and 52 fF at sampling at tt, with the extracted array, in the clean-clone CI
run of commit 562e669). The difference is the preamp's input, and it cancels in the weight ratios
and the terms.

Calibration null bench
----------------------

The calnull bench runs the whole converter through one conversion of +0.88 V, raises cal_start,
reads the two null codes of bit 9's first pair off the calDAC bus (clocks 9 and 19 of the
engine), aborts the calibration with pd, converts -0.88 V and repeats. Its rows ask every null
code to stay at least 4 codes inside 0 to 63, and r_9 of the two pairs to agree within a quarter
LSB, so that the top-plate reset leaves no memory of a near-full-scale conversion.

Real-number model
-----------------

model/newt_core_model.sv is the analog core in SystemVerilog real numbers. The real newt_seq,
calibration engine included, drives it exactly as it drives the transistors, and the model
answers on comp. The benches run the two compiled by Verilator, and the logic testbench runs them
in Icarus. The model works with one differential top plate, kept as an input-referred voltage:

- At the sampling edge (samp falling) the top plate holds
  x + a2 x^2 - a3 x^3 + v_os + sign(x) V_step / (2 g) + n_kTC, where x = v_in - tau dv_in/dt is
  the input delayed by the tracking time constant, a2 and a3 come from the sampler's HD2 and HD3
  (a2 = 2 HD2 / A, a3 = 4 HD3 / A^2 at the amplitude A of the thd bench), v_os is the sampler's
  own charge offset, V_step is the jump of the nulled top plates between inputs just below and
  just above 0 V (the sign-dependent charge at the sampling edge, a hold-state voltage) and n_kTC
  is Gaussian with sigma = sqrt(2 kT / C_sampled).
- The bottom plates add v_dac = sum over bits of (t_p + t_n) VREF (d_k - d_k,track), plus
  t_p,sub (V_sub(k) - V_sub(0)) - t_n,sub (V_sub(16 - k) - V_sub(16)) for the SUB unit and the
  same for the CAL unit around tap 32, with the tap voltages of both strings as simulated.
- The comparator decides on g (held + v_dac) + n_cmp > V_th at each rising latch. g is the hold
  state's top-plate voltage per input-referred volt, V_th the threshold of the offset bench
  (taken at 0.9 V common mode in conversion and at 1.0 V after a top-plate reset) and n_cmp the
  comparator noise from .noise, which is an estimate, because ngspice's devices are silent in a
  transient.
- A falling rst_top leaves held = -v_dac + (V_inj + n_reset) / g, so that the top plate starts
  from the reset's injection step and its own kT/C.

Noise is drawn with $dist_normal from one seed, so the same seed gives the same codes. Every
parameter comes from block decks that the linearity, sndr and convert benches run through the
corner's header and netlist (meas/model.py):

.. list-table::
   :header-rows: 1
   :widths: 28 22 50

   * - Parameter
     - Deck
     - How
   * - t_p, t_n of every unit
     - benches/topnode.spice
     - AC transfer at 1 MHz of each bottom plate to the differential top plate, with the sampler
       held and the preamp parked as at the sampling edge, divided by the sampler gain
   * - sampler gain and v_os
     - benches/topnode.spice
     - +0.2 V and -0.2 V tracked and held, preamp parked
   * - g
     - benches/topnode.spice
     - transfers with the preamp biased over those with it parked, times the sampler gain
   * - C_sampled, C_hold
     - benches/topnode.spice
     - differential AC current into the top plates, in both states
   * - tau
     - benches/topnode.spice
     - 63 percent point of a 0.2 V step in track
   * - V_step
     - benches/topnode.spice
     - four conversions at -0.75, -0.25, +0.25 and +0.75 LSB, all nulled at the track code, with
       the preamp enabled after samp falls as in conversion; slope, level and step fitted to the
       four (meas/charge.py)
   * - string taps
     - benches/taps.spice
     - operating point of both strings
   * - V_th, V_th,cal, n_cmp
     - benches/offset.spice
     - threshold searches at 0.9 V and 1.0 V common mode, .noise of the preamp
   * - V_inj
     - benches/top_reset.spice
     - differential step at the reset's release
   * - HD2, HD3, A
     - benches/thd.spice
     - 25 held samples of the 480 kHz sine (sndr bench only)

The SAR decides at balance, where the preamp holds the same charge for every code, so the code
edges are set by the charge sampled with the preamp parked and not by the preamp's input
capacitance in hold. That is why the transfers are taken with the preamp parked. In the CI run
of commit 1628c58 at tt, the model's LSB is 1.8498 mV with the sampler gain of 0.9986 (it would be
1.847 mV without it), against 1.8515 mV from the line through the transistor codes of the convert
bench. Bit 9's transfer is 0.4460 in hold and 0.4727 parked there, a ratio of 0.9435, and g,
that ratio times the sampler gain, is 0.942.

Linearity and SNDR benches
--------------------------

The linearity bench runs the topnode, taps, offset and top_reset decks at its corner and seed,
writes the model's parameters, and runs the model (model/newt_model_run.sv, mode linearity):
one calibration with noise, a ramp of 20 steps per LSB from 4 LSB below to 4 LSB above the full
scale with noise off, the same ramp at 8 steps per LSB with the terms cleared, and then two
more calibrations with the comparator threshold at +8.1 mV and -8.1 mV. DNL comes from the
code widths of the ramp over their mean and INL from their running sum (end point), for codes
1 to 1022. The thd bench's distortion belongs to a 480 kHz sine and does not act on a DC ramp, so
the linearity runs leave it out. The row calibration_offset_range asks every null of the two
offset calibrations to stay inside 0 to 63, so that no seed saturates at 3 sigma.

The sndr bench adds the thd deck, runs one calibration with noise and converts 4096 samples of
a 0.9 V-peak sine at 1967/4096 MHz (480.2 kHz), coherent, with every noise source on. SNDR,
SFDR and ENOB come from the unwindowed FFT of the codes (meas/sndr.py), with everything but DC
and the fundamental's bin counted as noise and distortion.

The convert bench runs the same model on its eight inputs with the terms that it loaded into the
transistors and prints model_error_lsb, the largest code difference. The block decks draw their
own mismatch, so the comparison is made at the nominal runs of every corner only.

Changes from the plan
---------------------

- The top-plate reset PMOS has its n-wells on VDDA instead of VREF. With the wells on VREF, a top
  plate at 1.48 V (or an input beyond full scale during track) forward-biases the drain junction
  into VREF and the substrate.
- The sequencer spends one clock (step 5) between the sampling edge and the first CAL change.
  The plan's 16 clocks (5 track, 10 bit cycles, 1 result) become 5 track, 1 hold and 10 bit
  cycles, with the result registered as the next track phase starts. The wake-up count is the
  same 18 clocks.
- The string selectors have one-hot gates at the taps and a binary tree of group gates, instead
  of a full binary tree, because a full tree hung about 2 pF of closed gates on the calDAC
  string and missed 28 ns settling. Each gate is a single nfet or pfet where the levels that it
  passes allow. This takes the strings from 566 to 361 transistors. The strings are also stiffer
  than planned, because the drawn selectors carry about 50 fF of wiring on each selected path
  and the string must recover from their kick within the 28 ns. The calDAC string's segments
  are 0.62 kohm (40 kohm in all, 25 uA at tt) and the SUB string's 5.2 kohm (84 kohm, 12 uA),
  against the plan's two strings of about 6 uA.
- rst_n sets cal_aborted whether or not a calibration was running, because no state survives a
  reset that could tell.
- The top-plate reset lasts two clocks in each null, where the plan has one.
- The plan takes eta from the same small-signal transfers as the weights. The transfers are
  taken in hold, where the preamp loads the top plates, so their sum is about 6 percent below
  the eta that sets the input scale at the sampling edge. The weights run therefore gives the
  weights and terms, and eta comes from the convert bench's line.
- cal_start also ends a conversion under way, and a rising cal_start is the only one taken.
- In ngspice the sequencer runs through Verilator instead of Icarus. Icarus through d_cosim
  (ivlng) never got past time zero with this sequencer, while its registers were still unknown.
  Icarus still runs the logic testbench and the reset test.
- The block decks of the model drive the array's bottom plates straight from sources instead of
  through the drivers and strings. The transfers are capacitance ratios, and a driver's output
  resistance R changes them at 1 MHz by about (2 pi f R C)^2, under 1e-4 for any driver below
  2 kohm on bit 9's 0.64 pF. The strings' tap voltages come from their own
  operating point, and the drivers swing exactly between VSSA and VREF at DC.
- The weights of the model are taken with the preamp parked, divided by the sampler's gain,
  where the plan takes them at the conversion common mode with the preamp biased (see Real-number
  model).
- The linearity calibrations at plus and minus 3 sigma put the threshold at 8.1 mV, three times
  the 2.7 mV that the offset rows allow, because a bench run sees one seed and cannot take the
  spread of the others. The measured sigma is 1.95 to 1.99 mV.
- The offset bench searches again over +-250 mV when its +-30 mV search ends at an edge, so that
  the model still gets a threshold from a badly mismatched preamp.

