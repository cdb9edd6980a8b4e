Records outside CI
==================

Four records are too long or too many for CI and are run by make targets: one full calibration
of the whole converter on transistors (``make calibrate``), the block benches at the crossings
of the specification's ranges (``make crossings``), the linearity bench over 200 mismatch seeds
at tt and ss_hot (``make linearity-yield``), and 20 seeds at tt with the MIM mismatch of the
kit's reference model (``make mim-margin``). All of them simulate the arrays from the extracted
layout and every other block from its schematic.

The first two ran on the sources of commit 23199e5 and were not run again. Since then the
calibration engine rounds the differences before the recursion, holds the calDAC at 28 and 36
through the top-plate reset, and runs behind a clock gate, and the offset and charge decks
changed. The committed terms of the same nulls are unchanged by the new reference, but the
rounding can move a term by a quarter LSB or more, so the calibration record below describes
the engine as it was then.

All four records ran before the strings' selectors became single-device gates with a tree of
group gates, before the comparator, the sampler and both strings were drawn (with the strings'
segments at a third of their first resistance), and before the model runs moved from Icarus to
Verilator, and none of them was run again on those sources. The two linearity records
therefore carry the old strings' taps on schematic blocks, and only the CI runs (20 seeds a
corner) cover the drawn blocks.

Calibration on transistors
--------------------------

``make calibrate`` runs records/calibrate.toml at tt, once without mismatch and once each with
mismatch seeds 1 and 2. Each run first makes the weights run of its own netlist (the same one as
the convert bench), then runs the whole converter for 56.6 us: eight DC conversions of the
convert bench's inputs with all terms at zero, one full calibration by the engine (643 clocks),
a read-back of the four committed terms through the term port, and the same eight conversions
with the new terms. Both parts print every unit capacitance, and the run fails on any difference.
The three runs took 21 minutes together on three cores.

.. list-table:: Terms in quarter LSB, bits 6 to 9
   :header-rows: 1

   * - Run
     - Engine (committed)
     - Weights run (same netlist)
     - terms_valid, cal_saturated
   * - tt, no mismatch
     - 0, 0, -1, -2
     - 0, 0, -1, -2
     - 1, 0
   * - tt, seed 1
     - 0, 0, -1, -2
     - 0, 0, 0, -1
     - 1, 0
   * - tt, seed 2
     - 0, 0, -2, -4
     - 0, -1, -2, -4
     - 1, 0

The engine measures each weight by charge balance through the calDAC, and the weights run
measures it from the top-plate steps. The two sets of terms are rounded separately and agree
within one quarter LSB on every bit.

.. list-table:: Eight DC codes against their best line (inl8), in LSB
   :header-rows: 1

   * - Run
     - Before calibration (terms zero)
     - After calibration (committed terms)
     - Largest weight error (weights run)
   * - tt, no mismatch
     - 0.556
     - 0.236
     - bit 9, -0.094
   * - tt, seed 1
     - 0.407
     - 0.236
     - CAL, -0.091
   * - tt, seed 2
     - 0.330
     - 0.528
     - bit 9, -0.195

Eight codes cannot resolve errors much below the quantization of half an LSB, so these figures
show that the calibrated converter still converts within the convert row's 1 LSB and that the
committed terms are the ones that the array needs. They do not show the linearity gain itself.
With seed 2 the eight codes happen to sit further from their line after calibration, with terms
that the weights run confirms. The DNL and INL rows of the model (20 seeds, every corner) will
judge the calibration.

Crossings
---------

``make crossings`` runs crossings/crossings.toml: each block's shortest bench at typical and at
four crossings of the ranges, without mismatch. The rows are those of the sign-off, and every
crossing met them (SIGNOFF PASS). The run took 4 minutes on eight cores.

================  =========================  ========  ===========  ===========  ===========  ===========
Block             Bench and figure           tt        ff 1.62 V    ss 1.98 V    ss, res and  ff, res and
                                                       95 C         -40 C        cap low      cap high
================  =========================  ========  ===========  ===========  ===========  ===========
sampler, arrays   thd, THD (dBc)             -99.3     -85.1        -103.6       -97.3        -106.0
sampler, preamp   charge, residue (LSB)      0.110     0.111        0.116        0.134        0.095
strings, drivers  settle, worst error (LSB)  0.016     0.017        0.011        0.015        0.024
SUB string        settle, tap error (LSB)    0.030     0.026        0.037        0.044        0.023
preamp, latch     offset, noise (uV)         121       145          96           113          126
preamp, latch     offset at 0.9 V (mV)       0.015     0.044        0.015        0.044        0.015
preamp, latch     offset at 1.0 V (mV)       0.015     0.044        0.015        -0.044       0.483
reset switch      top_reset, residue (mV)    0.000     0.000        0.024        0.000        0.000
reset switch      top_reset, injection (mV)  0.000     0.000        -0.006       0.000        0.000
================  =========================  ========  ===========  ===========  ===========  ===========

The crossings use the ss and ff corners with typical passives where no passive corner is named,
and 1.8 V, 27 C for tt. The limits are -66 dBc, 0.25 LSB, 0.1 LSB, 0.2 LSB, 250 uV and 0.1 mV.
The fast corner at low supply is the hardest one for the sampler (the bootstrapped switch has
the least gate drive there), and it still keeps 19 dB of margin. The top-plate reset is held for
one clock in the bench, half of what the engine gives it. The charge residue is about three times
what it was with the schematic array (0.034 LSB at tt), because the bench fits one DAC step to
codes whose extracted bits carry up to 0.1 LSB of weight error. That error is calibrated in
conversion but not in this bench, so the figure is pessimistic.

Linearity over 200 seeds
------------------------

``make linearity-yield`` runs the linearity bench at tt and ss_hot with 200 mismatch seeds each
(``signoff sim ... --samples 200 --seed 1``, which draws seeds 10001 to 10200, none of which CI
uses), and meas/linearity_record.py reads every run's two ramps: DNL and INL after calibration,
the same before it, and the displacement of the 511/512 code edge from the middle of its
neighbours, where the terms of all four calibrated bits meet. A run whose ramp cannot be read
counts as a miss.

It ran on the sources of commit 473a6d8 (the same circuits, sequencer and model as the CI run of
95587c2), 400 runs on eight cores in 40 minutes. Every one of the 400 seeds meets both rows.

=========================================  ======================  ======================
Figure                                     tt, 200 seeds           ss_hot, 200 seeds
=========================================  ======================  ======================
Within +-0.5 LSB DNL and +-1 LSB INL       100 %                   100 %
Worst DNL after calibration                0.20 LSB (seed 10114)   0.20 LSB (seed 10041)
Worst INL after calibration                0.19 LSB (seed 10136)   0.19 LSB (seed 10077)
Worst DNL before calibration               0.63 LSB (seed 10004)   0.63 LSB (seed 10061)
Worst INL before calibration               0.38 LSB (seed 10112)   0.38 LSB (seed 10175)
511/512 edge after calibration, mean       +0.009 LSB              +0.005 LSB
511/512 edge after calibration, sigma      0.039 LSB               0.040 LSB
Nearest null at +-8.1 mV of offset         9.3 codes (seed 10160)  9.8 codes
=========================================  ======================  ======================

The DNL and INL before calibration are read from the 8 steps per LSB ramp, so they come in
eighths of an LSB.

.. image:: newt_mid_edge.png

The histogram shows the mid-scale edge of every seed after calibration. With the terms
computed from rounded differences and the sampling-charge step in the model, it stays within
0.1 LSB of its place in all 400 seeds. The worst DNL after calibration, 0.20 LSB, still sits
at a calibrated carry (code 512 for seed 10041 at ss_hot, code 768 for seed 10114 at tt), where
the terms' quarter-LSB step and the ramp's 0.05 LSB resolution leave it. Before these changes
the worst seed of CI had 0.40 LSB at the 511/512 carry.

MIM matching of the reference model
-----------------------------------

The models that sign-off loads give the MIM capacitors a mismatch of 0.47 %·um (sw_mm_cmim =
4.7e-3, from measured data), and the kit's reference cap_mim_m3_1 model 2.8 %·um. ``make
mim-margin`` repeats the linearity bench at tt over 20 seeds with ``--at sw_mm_cmim=0.028``,
which gives one 3 x 3 um unit 0.93 % of sigma instead of 0.16 %. It ran on the sources of commit
473a6d8 (the same circuits, sequencer and model as the CI run of 95587c2).

=====================================  ======================  ======================
Figure, worst of 20 seeds              Before calibration      After calibration
=====================================  ======================  ======================
DNL                                    1.88 LSB (seed 17)      0.35 LSB (seed 13)
INL                                    1.31 LSB (seed 14)      0.29 LSB (seed 13)
=====================================  ======================  ======================

Every seed stays within the DNL and INL rows after calibration. Seed 17's 1.88 LSB sits at the
511/512 carry, and calibration takes that seed to 0.20 LSB. The worst seed after calibration
(seed 13, 0.35 LSB) has it at the carries of bit 5 (codes 96, 416, 480 and 864), which is not
calibrated, so the margin left is that of bits 5, 4 and the SUB unit. The margin is smaller than with the models in use (0.20
LSB of DNL and 0.19 LSB of INL at worst over the 80 seeds of CI). The calibration range is where
the larger mismatch bites. With the comparator offset at 3 sigma (8.1 mV), the nearest null of
seed 14 sits only 1.7 codes from a rail, against 9.8 codes at worst over CI's 20 seeds at tt, so
a part at the reference model's matching and an offset a little past 3 sigma would saturate a
calibration (flagged by cal_saturated). The larger terms, up to the full correction of a heavy
bit 9, use the calDAC range that the offset needs.
