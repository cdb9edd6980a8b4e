Design review
=============

The plan was reviewed three times by reviewers who had only the NEWT specification and the plan
in front of them, and the first circuit, the changed plan, the model, the converter at sign-off
and the plan changed after it were reviewed after that. They worked cases through it by reading and hand calculation, and reported only faults
that they could show with a failing case. The first review came before any design work (R1 to
R9), a second one read the same plan again (S1 to S4), and a third one read the plan as built,
with its changes (N1 to N8). The tables below keep each fault, what we did about it, and the
test or run that covers it.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - ID
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - R1
     - blocker
     - A preamp biased at the sampling edge takes an input-dependent gate charge, converted as an
       S-shaped step of 2 to 4 LSB around mid-scale that calibration cannot see.
     - The preamp tail is open and its common source lifted to VDDA while samp is high, and the
       tail is enabled 3 to 4 ns after samp falls.
     - charge bench (row sampling_charge, at most 0.25 LSB, every corner); convert bench with
       inputs at +-0.1 V. A planted fault that ties the enable chain off must fail the
       sampling_charge row.
   * - R2
     - major
     - Standard-Vt switches and drivers have no overdrive between 0.73 V and VREF at ss_cold, and
       the SUB levels crawl.
     - Every VREF-domain switch and driver is lvt with the PMOS n-well on VREF. The SUB header is
       under 0.2 kohm at ss_cold.
     - settle bench (rows string_settling and sub_string_levels, every corner); convert inputs
       with codes ending in SUB 15, 13, 2 and 1; convert_corners at ss_cold.
   * - R3
     - major
     - Model weights taken from the array alone miss 40 to 60 fF of top-plate parasitics, so
       model and transistor codes differ by 13 to 19 LSB at +0.8 V.
     - The model takes every unit's transfer on the whole top-plate node (sampler held, preamp
       parked as at the sampling edge, wire loads, extracted array), divided by the sampler's
       own gain, and the convert bench compares it with the transistors.
     - model_agreement row at every corner: 1 LSB worst, 0 at tt and ss_cold; model_weights
       row: 0.0075 LSB worst (CI run of 1628c58).
   * - R4
     - major
     - rst_n started a 40 us calibration before every bench.
     - rst_n clears the terms and terms_valid and starts nothing. Writing all four terms sets
       terms_valid. Writes are ignored while cal_busy is high.
     - logic testbench (term pattern, rst_n clears the terms, term writes ignored while
       cal_busy is high); wake and convert load their terms through the term port.
   * - R5
     - major
     - pd in the middle of a calibration leaves rail-bound terms with terms_valid set, or drops
       the calibration unannounced.
     - Calibration works in scratch registers, commits all four terms at its end, and pd or
       rst_n abort it with cal_aborted set.
     - logic testbench (pd in every phase of a null, in the wait before the commit and with the
       clock stopped; rst_n in the middle of a calibration); calnull bench (pd abort on
       transistors).
   * - R6
     - major
     - pd reached the analog blocks only through clocked flops, so a host that stops the clock
       never powers down.
     - pd acts asynchronously (pd_a, samp low, latch held) and releases through two flops.
     - logic testbench (pd with the clock stopped); wake bench stops the clock in power-down at
       every corner, pd_current at ff_hot.
   * - R7
     - minor
     - A 16 mV comparator offset pushes a calibration null onto calDAC code 0 with no flag.
     - Offset budget 3 sigma under 8 mV; a null on code 0 or 63 commits nothing and sets
       cal_saturated.
     - offset bench (comparator_offset at tt, comparator_offset_corners at ss_cold and ff_hot);
       logic testbench (an offset that puts a null on code 0 and a weight error that puts one on
       63, nothing committed, cal_saturated set).
   * - R8
     - minor
     - The LSB was written with 1024 instead of 1040, and the noise budget carried the sampler
       2 dB better than its row.
     - LSB = 2 VREF eta / 1040 everywhere; gain error reported, not trimmed.
     - convert bench prints eta, lsb_mv and full_scale_v; thd row; sndr row, 60.9 dB worst with
       the sampler's HD2 and HD3 from the thd deck (CI run of 1628c58).
   * - R9
     - minor
     - Whole-converter runs at a 15-minute ceiling would take 40 to 75 minutes of CI.
     - Per-run targets: 5 minutes at tt for a whole-converter run.
     - The run time of every bench is in the README. A whole-converter run takes 89 to 228 s in
       CI, a linearity run 34 to 65 s (over the 30 s target), and the planted model fault aims at
       the sndr row (four runs). The whole CI run of 1628c58 took 29.1 minutes.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - ID
     - Severity
     - Failing case
     - Status and fix
     - Covered by
   * - S1
     - major
     - No transistor run turns the top-plate reset on or measures a calibration null. A weak or
       undriven reset leaves a residue of a near-full-scale conversion that pushes the null past
       the calDAC range or differs between the AB and BA measurements.
     - Fixed: the engine holds the reset for two clocks. The top_reset bench settles both top
       plates from 1.43 V and 0.31 V to VREF within its one clock at every corner and crossing.
     - calnull bench at every corner with two seeds (rows calibration_null_range and
       calibration_null_history); top_plate_reset row. The model's calibration nulls are checked
       at +-3 sigma by the calibration_offset_range row.
   * - S2
     - major
     - A comparator with 5 mV of offset sigma passes every row, yet a 2.5-sigma part cannot be
       calibrated, because each null sits at 1 LSB plus capacitor error plus offset.
     - Each linearity run repeats its seed's calibration with the comparator threshold at +8.1 mV
       and -8.1 mV (three times the 2.7 mV sigma that the offset rows allow) and the seed's reset
       injection. The measured sigma is 1.95 to 1.99 mV.
     - calibration_offset_range row (model, 20 seeds, every corner): the nearest null stays
       7.3 codes or more from a rail (CI run of 1628c58).
   * - S3
     - major
     - With the reset PMOS n-wells on VREF, top plates at up to 1.48 V, or an input beyond full
       scale in track, forward-bias the drain junction into VREF and the substrate.
     - Fixed: the reset PMOS n-wells are on VDDA.
     - overload bench at every corner: at 1.0 V common mode, +-1.4 V gives codes 1023 and 0,
       +-0.1 V reads the same code before and after, and +-0.88 V lies on the line (rows
       overload_high, overload_low, overload_recovery and near_full_scale).
   * - S4
     - major
     - pd within a few hundred picoseconds of the commit edge loads some term bits and not
       others, and terms_valid stays high.
     - Fixed: raw pd gates only the analog controls. The engine sees pd one flop after the
       synchroniser and commits at edge 643 only if synchronised pd was low at edges 639 to 642.
     - logic testbench: pd at 24 times from 1.5 clocks before to 1.5 clocks after edge 642 gives
       all four new terms and terms_valid, or none.

Review of the plan as built
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - ID
     - Severity
     - Failing case
     - Status and fix
     - Covered by
   * - N1
     - major
     - The full scale is short of 2 V by construction. With 68 fF of top-plate parasitics (eta
       0.95) and a 12 mV offset, the 0.9 V-peak sine clips and SNDR drops to about 56 dB.
     - The convert bench measures eta = 0.961 and a 1.892 V full scale at tt, and 0.954 and
       1.879 V at ff_hot, so the margin over the 0.9 V peak is at least 39 mV a side. The offset sigma is 1.94 mV, not the 5.5 mV assumed. The
       shortfall from 2 V is reported as gain error, as the plan says.
     - convert bench (eta, full_scale_v) at every corner; sndr row, whose model full scale is
       1.882 V at ff_hot, with no clipping (SNDR 61.0 dB there).
   * - N2
     - major
     - The IBIAS pin is clamped to VSSA in power-down, so a host bias that keeps flowing goes to
       ground.
     - The host's bias is not a macro supply and is switched off by the host in power-down, as
       the plan says. The benches now feed IBIAS from its own host supply, so that no bias
       current is counted as VDDA current.
     - wake bench (pd_current, VDDA and VREF only).
   * - N3
     - major
     - With its n-well on VDDA, the lvt reset PMOS gains 0.16 to 0.25 V of body effect and has
       little overdrive at 1.0 V.
     - The 5/0.35 device settles both top plates to VREF within 0.013 mV in one clock at the
       1.98 V, -40 C crossing, the worst case found.
     - top_plate_reset row at every corner; the crossing run of the top_reset bench.
   * - N4
     - minor
     - A term written in the middle of a conversion changes the correction between bit
       decisions, so the code belongs to neither set of terms.
     - Fixed: a conversion copies the terms at its sampling edge.
     - logic testbench (term written mid-conversion).
   * - N5
     - minor
     - Without a calibration engine, cal_saturated can be cleared only by rst_n, which also
       erases the terms.
     - Fixed: a term write clears it too.
     - logic testbench.
   * - N6
     - minor
     - A SUB header of 1.2 kohm against a 20 kohm string gives 0.85 LSB of DNL at every 16th
       code.
     - Already handled: the SUB string is 84 kohm and its header under 0.2 kohm at ss_cold.
     - sub_string_levels row (0.033 LSB at ss_cold).
   * - N7
     - minor
     - Verilator is two-state, so an unknown at reset or pd release cannot show in the ngspice
       run, and the Icarus stall was not explained.
     - The Icarus reset test fails on any unknown output, and Verilator's lint runs with -Wall
       in the tests and is clean. The stall happens at time zero with every register unknown,
       before any host pin moves; its cause inside ivlng remains unknown. The host now asserts
       rst_n with a falling edge in the whole-converter runs.
     - reset_test row; make lint.
   * - N8
     - minor
     - The unit is 19.8 fF, not 18 fF, so drive and settling estimates are 10% low.
     - Already handled: every settling and current figure comes from simulation with the kit's
       model.
     - settle and wake benches.

Review of the first circuit
---------------------------

The first transistor cut was read netlist by netlist, run in a clean clone and run again at
corners and inputs that no bench used. No blocker was found.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - ID
     - Severity
     - Failing case
     - Status and fix
     - Covered by
   * - F1
     - major
     - Fixed terms calibrate no mismatch seed, so at ss_cold with a seed eight other DC inputs
       gave 0.92 LSB against the convert limit of 1.
     - Fixed: the convert bench runs a weights run of its own netlist first and loads the terms
       that calibrate it. The eight inputs now spread from -0.85 V to +0.85 V.
     - convert_typical and convert_corners; make calibrate compares the engine's terms with the
       weights run's.
   * - F2
     - major
     - No calibration engine, so no transistor run had calibrated.
     - Fixed: newt_cal runs the AB/BA nulls in interleaved rounds with the commit rule of S4.
     - logic testbench (156 checks); calnull bench at every corner with two seeds; make calibrate.
   * - F3
     - minor
     - The offset spread was taken at tt only, and the preamp gain falls to 6.8 at ff_hot.
     - Fixed: own rows at ss_cold and ff_hot, 20 seeds each, sigma at most 2.7 mV.
     - comparator_offset_corners (1.95 mV at ss_cold and 2.11 mV at ff_hot in development runs).
   * - F4
     - minor
     - The charge residue was scaled by a fixed eta, and the settle bench compared with the value
       79 ns after the step.
     - Fixed: the residue is divided by the fitted DAC step, and the settle bench compares each
       output with its level from the operating point (the string taps, or VREF and VSSA).
     - sampling_charge and string_settling rows.
   * - F5
     - minor
     - The top plates overshoot to 1.535 V for under 1 ns at the first bit step at 1.0 V common
       mode, where the reset PMOS leaks more.
     - Left as it is: the excursion removes under 1e-4 LSB of charge. The range and the leakage
       are stated in the design description.
     - overload bench.
   * - F6
     - minor
     - The whole-converter harness was written twice, and the wake deck repeated the sequence
       times by hand.
     - Fixed: benches/harness.spice and benches/harness_seq.spice are shared by every
       whole-converter run, and meas/hostvec.py writes the wake times as .param lines.
     - wake, convert, overload, calnull and the calibration record.

Review of the changed plan
--------------------------

The interleaved calibration order, the weights run and the drawn array were read by one more
reviewer with the specification and the plan, by hand calculation only.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - ID
     - Severity
     - Failing case
     - Status and fix
     - Covered by
   * - G1
     - major
     - A full-VREF step reads the preamp's Miller capacitance in full for bit 4 and hardly at all
       for bit 9, so bit 9 would read several LSB wrong.
     - Fixed: every step of the weights run goes from one balanced state to another (bit k
       against the bits below it), so the preamp stays linear. The eta of the conversion comes
       from the convert bench's line. The two etas differ by the preamp's input capacitance,
       which only the hold state sees, and that capacitance cancels in the weights.
     - convert bench (weights, both parasitics); the small-signal transfers of the extracted array
       alone in signoff/cdac.toml give the same weights within 0.08 LSB for bits 9 to 4 and SUB.
   * - G2
     - minor
     - The array's row would be decided by the seed, or see only wiring.
     - Fixed: the drawn array is judged without mismatch against the ideal ratios, and the docs
       say that the kit has no gradient model.
     - uncorrected_weights in signoff/cdac.toml; the planted layout fault.
   * - G3
     - major
     - One kit instance more or less ahead of the core shifts every AGAUSS draw, so loaded terms
       would calibrate another array without warning.
     - Fixed: the weights run differs from the conversion run only in XSPICE stimulus, and both
       print all 130 unit capacitances. The bench fails on any difference.
     - convert bench.

Review of the model and its benches
-----------------------------------

The real-number model, the way its parameters are taken from block decks, and the linearity,
sndr and model-agreement benches were read by one fresh reviewer with the specification, the
plan and the model's description only, by hand calculation. It found the equations, the LSB and
calDAC scale, the recursion, the FFT set-up, the harmonic terms, the parked-preamp weights and
the direct bottom-plate drive sound. Its findings, as checked against the model and the runs:

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - ID
     - Severity
     - Failing case
     - Status and fix
     - Covered by
   * - M1
     - major
     - The sign-dependent charge at the sampling edge (up to the 0.25 LSB budget) is a step at
       mid-scale that the model, which takes the sampler's gain from +-0.2 V only, cannot show.
       It would add to the model's DNL at the mid-scale carry.
     - First left as an open risk, then taken into the model with H2 below: the topnode deck
       measures the step at every model run's corner and seed, and the model carries it.
     - charge_step and sampling_charge rows; dnl, inl and sndr rows with the step in the
       model; convert bench at +-0.1 V (model_error_lsb).
   * - M2
     - major
     - The plan allows a comparator offset of up to 12 mV on one part, while the range check runs
       at 8.1 mV, so a part with 10 to 12 mV and a heavy bit 9 would saturate.
     - Not taken. The specification and the plan budget the offset at 3 sigma, and the check
       uses three times the largest sigma that the offset rows allow. The row prints the margin
       of the nearest null at 8.1 mV, 7.3 codes or more, which leaves room for about 3 mV more.
       The measured sigma is about 2 mV, so 12 mV is 6 sigma. A null on code 0 or 63 counts as
       saturated, and the row asks for one code from either end.
     - calibration_offset_range row (model, 20 seeds, every corner).
   * - M3
     - major
     - At nominal corners the terms are about zero, so the model-agreement codes never exercise
       the CAL unit's weight, on which every corrected code depends.
     - Fixed: the convert bench also computes the weights run's figures (weights of bits 9 to 4,
       SUB and CAL, the calDAC step and the terms) from the model's equations and compares them
       with the transistors' weights run. They agree within 0.0075 LSB at every corner (CI run
       of 1628c58).
     - model_weights row (own, every corner).
   * - M4
     - major
     - $dist_normal returns integers, so a sigma in volts would draw zero noise.
     - Already handled: the model draws with a sigma of 1e6 and scales the result.
     - logic testbench (calibration with noise, terms within their noise allowance).
   * - M5
     - minor
     - A ramp of 4 LSB beyond full scale can miss code 0 or 1023 when the offset and the end
       codes move.
     - Fixed: the ramp runs 16 LSB beyond each end, and the bench fails if code 0 or 1023 does
       not appear.
     - unit tests of meas/linearity.py.
   * - M6
     - minor
     - With 20 steps per LSB every code width is known to 0.05 LSB only.
     - Kept: 0.05 LSB is the resolution that the ramp must give. The worst DNL over 80 seeds
       leaves more margin than that.
     - dnl row.
   * - M7
     - minor
     - A clock period rounded to whole nanoseconds would break coherent sampling.
     - Already handled: the model runs at 1 ps resolution and the clock is exactly 62.5 ns.
     - unit test of meas/sndr.py with an ideal quantiser.
   * - M8
     - minor
     - kT/C with a series capacitance would be sqrt(2) too large.
     - Already handled: the capacitance is per side, from a differential test current.
     - topnode deck.
   * - M9
     - minor
     - The sign of the N-side transfers is not defined, and the topnode deck might not use the
       drawn array.
     - Already handled: meas/model.py turns the N-side sign and fails on a transfer of the wrong
       sign (unit test); the deck is simulated with the extracted array through the netlist of
       the corner.
     - tests/test_model.py.

Review of the converter at sign-off
-----------------------------------

The converter as signed off, with every row of the specification met, was reviewed by reading
the sequencer, the calibration engine, the model and its parameter decks, the charge, topnode,
top_reset, offset and wake decks and the drawn array, and by a few runs: one charge run at
ff_hot, a routed-flow run with its power analysis in three activities, the kit's KLayout DRC
deck and a Magic and Netgen LVS of the routed sequencer, and a convert run at ss_cold on eight DC
inputs that no bench uses. Its findings:

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - ID
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - H1
     - major
     - Each of the four terms was rounded alone to a quarter LSB (half up in the engine, half to
       even in the weights run), so up to four rounding errors added at the 511/512 carry.
       Scratch sums 72, 64, 56 and 47 put that step 0.48 LSB off with no noise at all, and the
       worst model DNL over 80 seeds (0.40 LSB, ss_hot seed 9) sat on that carry.
     - Fixed (with J1): the engine rounds each d_k and runs the recursion on the rounded values,
       and meas/weights.py uses the same rule, half up. Every carry then holds at most 1/8 LSB of
       rounding. ss_hot seed 9 went from 0.398 to 0.101 LSB of DNL and from 0.255 to 0.110 LSB
       of INL, with the charge step of H2 in the model too (linearity runs of 9 seeds at ss_hot
       on the sources of b5bbbfe and of 86b35cd). Over the 80 seeds of CI the worst DNL is now
       0.20 LSB (CI run of 95587c2).
     - Logic testbench: all 65,536 sixteenth patterns through the engine's term logic (worst
       carry 0.125 LSB), the worked case, and the planted slip term_rounding_alone, which
       rounds each exact term alone again and must fail it; unit tests of meas.weights.terms;
       the DNL yield record over 200 seeds at tt and ss_hot.
   * - H2
     - major
     - The charge bench fitted gain, offset and code together, and the gain soaked up most of a
       step at 0 V: a synthetic 1 LSB step read 0.42 to 0.47 LSB. The model had no
       sign-dependent charge at all.
     - Fixed: the charge deck also nulls four inputs at -0.75, -0.25, +0.25 and +0.75 LSB at the
       track code, and meas/charge.py fits slope, level and step to those four alone. A sign
       term over the old sweep cannot tell the step from bit 9's weight, because bit 9 is set
       for every input at or below 0 V. The topnode deck runs the same four conversions at
       every model run's corner and seed, and the model adds half the step with the input's
       sign to the held sample, so dnl, inl, sndr and model_agreement include it.
     - Own row charge_step (at most 0.15 LSB, every corner, schematic); unit tests with steps
       of +-1 and +-0.2 LSB under a gain and offset, and with a heavy bit 9 that must not read
       as a step; a model test of the step's sign. No planted slip moves the step: the planted
       preamp_enable_tied_off fault acts as a gain change near 0 V (0.0075 LSB of step) and is
       caught by the residue row instead.
   * - H3
     - minor
     - The models that sign-off loads give the MIM caps 0.47 %·um of mismatch (measured), the
       kit's reference cap_mim_m3_1 model 2.8 %·um. At the larger value bits 5 and 4, which are
       not calibrated, carry about 0.2 LSB sigma each.
     - No change to the design. ``make mim-margin`` repeats the linearity bench over 20 seeds at
       tt with sw_mm_cmim = 0.028, and doc/records.rst gives the result as the margin of a
       four-bit calibration.
     - MIM-margin record.
   * - H4
     - major
     - With pd high and the host clock running the routed sequencer drew 130 uA, 14,000 times
       the analog core's 9 nA. Converting, the clock tree and the flop clock pins took 238 of
       its 254 uW.
     - Fixed (with J2 and J3): the sequencer, the engine and the term registers have clock gates
       (dlclkp), the host port is captured on the free-running clock, and clock-tree synthesis
       uses the small clock buffers with a clkbuf_4 root and no latency balancing. The logic now
       draws 60.8 uA converting, 101.3 uA calibrating and 14.3 uA in power-down with the clock
       running (CI run of 95587c2), still over the plan's aim of 40 and 10 uA. The free-running
       flops (host-port capture, synchronisers, status, 13.9 uW) and the clock tree in front of
       the gates (10.9 uW) set the power-down figure, and the term_used and data flops, clocked on every edge but
       loaded once a conversion, are the next step in conversion.
     - Flow bench: logic current in conversion (the locked logic_current row), calibration and
       power-down with the clock running; logic-testbench cases of gated writes and of pd with
       the clock running and stopped; setup_slack and hold_slack rows; the wake bench.
   * - H5
     - minor
     - The routed sequencer's GDS had never been through the kit's DRC or an LVS. The flow's
       violation count is the router's own check.
     - Fixed: the flow bench runs the kit's KLayout DRC deck on one thread and a Magic
       extraction with Netgen against the flow's powered netlist on the routed GDS.
     - Own rows drc_items and lvs_mismatches, both at 0 (0 and 0 in the CI run of 95587c2). Each
       check was seen to fail once on a broken copy: one added met1 square gave 3 DRC items, and
       one cell input moved to a neighbouring net gave 2 LVS mismatches.

Review of the changed plan
--------------------------

The plan as changed after the review at sign-off (terms from rounded differences, the gated
sequencer clock, the charge step in the model, three more blocks to be drawn) was read by one
fresh reviewer with the specification and the plan only. Its findings:

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - ID
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - J1
     - major
     - Rounding the terms jointly holds every carry within a quarter LSB, but the charge step
       lands on the same 511/512 carry: 0.25 LSB of step, 0.25 of rounding and about 0.1 of term
       noise give 0.6 LSB against +-0.5.
     - Fixed: the recursion runs on rounded differences (1/8 LSB a carry, see H1) and the step
       has its own budget of 0.15 LSB.
     - Exhaustive check in the logic testbench; charge_step row; dnl row with the step in the
       model.
   * - J2
     - major
     - A clock gate driven by pd stops the clock before any flop sees pd. cal_busy stays high
       through power-down, the engine resumes without its track-phase settling and commits with
       cal_aborted clear, and a pd edge inside the gate latch's window makes a runt pulse.
     - Fixed: a falling-edge flop drops the sequencer's gate enable only after the synchronised
       pd has been seen and no calibration runs. pd still powers the analog core down at once.
     - Logic-testbench cases with pd at every calibration phase, with the clock running and
       stopped, counting the edges of every gated clock; reset test.
   * - J3
     - major
     - With the term port behind the gated clock, four terms written in power-down are lost:
       term_rdata reads 0, terms_valid stays low and the first codes are uncorrected.
     - Fixed: term_we, term_sel and term_wdata are captured on the free-running clock and open
       the term registers' own gate, so a write lands one clock later. A write that lands on a
       sampling edge is forwarded into that conversion.
     - Logic-testbench case that writes all four terms in power-down with the clock running and
       reads them back; wake and convert benches, which write the terms through the port.
   * - J4
     - major
     - The plan's "never over 12 mV" of offset does not fit the calDAC. At cap low a quarter LSB
       is 0.455 mV, so 12 mV puts the A-to-B null at code 62.4 before any term.
     - The plan's bound is now 3 sigma under 8 mV, with about 11 mV saturating a calibration
       (flagged by cal_saturated). Taken as well: the calDAC holds 28 for an AB direction and 36
       for a BA direction through the reset, so both nulls sit on 32 plus the offset. In
       linearity runs of seeds 1 and 2 at ss_hot on the engine before and after, the margin of
       the nearest null at +-8.1 mV of offset grew from 8.1 and 7.8 codes to 10.4 and 11.1, with
       the same terms and DNL. Over the 80 seeds of CI the worst margin is 9.4 codes (CI run of
       95587c2), against 7.3 before (CI run of 1628c58). On transistors, calnull's
       nearest null moved from 23 to 24 codes from a rail at tt (calnull runs at tt and ss_cold,
       seeds 1 and 2, before and after), because the offset of about -5 quarter LSB now meets a
       negative r_9 on the AB null.
     - calibration_offset_range row (model, 20 seeds, every corner); calibration_null_range
       and calibration_null_history rows (transistors); logic-testbench case of centred nulls.
   * - J5
     - minor
     - Drawing the sampler would move the thd deck onto the extracted sampler, while the
       specification's row is on the schematic.
     - Fixed: the thd deck simulates the extracted sampler (with the other drawn leaves), and
       the sampler_thd row is judged on that figure, which the README and the datasheet mark as
       extracted. The schematic figure stays available from ``signoff sim --schematic`` and
       the datasheet gives both. The locked row's own description still reads "schematic",
       which only the lock's owner can change. CPU is recounted with the drawn blocks in the
       README.
     - thd row at every corner; signoff/sampler.toml's own THD row on the extracted sampler
       alone at tt, ss_cold and ff_hot.

Findings while drawing
----------------------

Drawing the comparator, the sampler and both strings, and simulating them extracted, showed the
following. Each has its test or run.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - ID
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - D1
     - major
     - The first drawn strings settled far slower than their schematics: 0.37 LSB (calDAC) and
       0.22 LSB (SUB) at ss_cold 28 ns after a code change, and 0.194 LSB in the settle bench
       at tt, against 0.1. The group, tree and output wiring of a newly selected path (about
       50 fF) holds an old level and pulls the tap down when it connects, and the wired leaf
       gate lines (about 140 fF each) turned a new leaf on 10 ns late.
     - Fixed: the leaf gate lines have a channel of their own, the segments are a third of
       their first resistance at the same area (the strings draw 37 uA instead of 14 at tt),
       and the decoders are three times as strong.
     - sub_settling and cal_settling rows (signoff/strings.toml, extracted); string_settling
       row (settle bench, every corner).
   * - D2
     - minor
     - The first drawn sampler coupled RST_TOP into TOPN only (0.08 fF) and SAMPB into TOPP
       twice as much as into TOPN, which gave 0.096 mV of differential reset injection in the
       top_reset bench at tt.
     - Fixed: RST_TOP has a track away from the top plates, a grounded line separates the
       shared controls from each half, and both inputs' stubs are alike.
     - top_plate_reset row and its injection figure (top_reset bench, every corner).
   * - D3
     - minor
     - With the extracted sampler the top-plate reset leaves about 0.1 uV, which the sign-off
       command took for a figure printed without its unit prefix, so the row failed as not
       measured.
     - The top_reset bench lists its residue and injection as printed in mV.
     - top_plate_reset row.
   * - D4
     - minor
     - The drawn comparator has a systematic offset of 0.09 to 0.28 mV without mismatch, from
       the layout alone (the schematic gives about 0.01 mV), and the extracted preamp couples
       its inputs to the opposite outputs 0.1 to 0.15 fF unequally.
     - None needed: the offset is calibrated out with the rest and stays inside the quarter-LSB
       step that the calibration nulls keep in hand. A planted layout fault for the row was
       tried and not kept: a load segment drawn 1 um short is refused by LVS before any row
       runs, and a clock branch along one latch input adds 0.3 fF and 0.06 mV only.
     - systematic_offset row (signoff/comparator.toml, extracted, max 0.4 mV);
       comparator_offset_corners row with mismatch.

