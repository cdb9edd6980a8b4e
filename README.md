# NEWT

NEWT is a 10-bit, 1 MS/s, fully differential SAR ADC hard macro in SKY130 for the diagnostic
monitor of an optical-link transceiver. It calibrates its own capacitor array and keeps the
correction terms in always-on registers, so it can sleep between readings and return a
calibrated code within 2 us of waking. It runs from 1.8 V over -40 to 95 C with a 1.0 V
reference, a 10 uA bias current and a 16 MHz clock from the host.

```
 VINP --[bootstrapped switch]--+-- TOPP --+                +-------- sequencer (SystemVerilog) --------+
                               | 65-unit  |  +------+      | SAR, correction adder, term registers     |
                               | MIM array+->|preamp|-> StrongARM -> comp ->  (calibration engine)     |
 VINN --[bootstrapped switch]--+-- TOPN --+  +--^---+      +---+---------+---------+----------+--------+
     top-plate reset to VREF                    | mirror       |         |         |          |
                                    IBIAS -> bias         dac[5:0]   sub[3:0]  cal[5:0]  samp, latch,
   bottom plates: bits 9..4 <- drivers (VREF/VSSA) <-----------+         |         |      rst_top, pd_a
                  SUB unit  <- 4-bit res_high_po string <----------------+         |
                  CAL unit  <- 6-bit res_high_po calDAC string <-------------------+
```

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of commit 3fefac9, whose
`signoff run` ended SIGNOFF PASS on both signoff/cdac.toml and signoff/newt.toml, with all five
planted faults caught (four in newt.toml, the layout fault in cdac.toml). A second clean-clone
run, of commit d077fc0, which only adds the flow scripts' comments and keeps the thd deck's
sample count in one place, gave the same table, all five faults caught, and 164.0 CPU-minutes. "Transistors" are
ngspice simulations of the whole converter or its blocks with every analog block on its
transistor schematic, the kit's junction areas and estimated wire loads, and both capacitor
arrays extracted from their drawn layout (capacitance only). "Model" is the real-number model
around the real sequencer, whose parameters come from block decks of the same corner and seed in
the same run. The routed sequencer is the stock OpenROAD flow's layout. doc/datasheet.rst has the
full tables and the curves.

| Figure | Limit | Result | Corners | Source |
|---|---|---|---|---|
| Wake-up, pd release to the first code within 1 LSB | at most 2 us (stretch 1.5) | 1.09 us | all four | transistors |
| Power-down current, VDDA and VREF | at most 3 uA | 0.0091 uA | ff_hot | transistors |
| Active current, analog, VREF, boundary cells and logic | at most 700 uA | 116.7 uA (54.9 analog, 61.8 logic) | tt | transistors and the flow's power analysis |
| Sampler THD, 0.9 V peak, 480 kHz | at most -66 dBc | -99.4 dBc worst (ss_cold) | all four | schematic |
| DNL after calibration, 20 mismatch seeds | within +-0.5 LSB | 0.20 LSB worst (ss_cold and ss_hot, seed 11) | all four | model |
| INL after calibration, 20 mismatch seeds | within +-1 LSB | 0.19 LSB worst (ff_hot, seed 2) | all four | model |
| INL before calibration | reported | 0.38 LSB worst (tt, seed 14) | all four | model |
| SNDR after calibration, 0.9 V peak at 480.2 kHz, 4096 samples | at least 56 dB (stretch 59) | 61.0 dB worst (ff_hot); SFDR 82.2 dB, ENOB 9.85 | all four | model |
| Model against transistor codes, eight DC inputs, same terms | within +-1 LSB | 1 LSB at every corner | all four | model and transistors |
| Model weights against the transistors' weights run | at most 0.1 LSB (own row) | 0.0078 LSB | all four | model and transistors |
| Calibration with the offset at +-8.1 mV (3 x 2.7 mV): nearest null from a rail | at least 1 code (own row) | 9.06 codes (ff_hot, seed 14) | all four, 20 seeds | model |
| Eight DC codes against their best line, own terms loaded | at most 1 LSB | 0.42 LSB | tt | transistors |
| The same with mismatch, two seeds a corner | at most 1 LSB | 0.65 LSB worst (tt, seed 2) | all four | transistors |
| Codes at +-1.4 V, 1.0 V common mode | 1023 and 0 | 1023 and 0, no change of the next code | all four | transistors |
| First calibration pair of bit 9 after +-0.88 V: null codes inside 0..63 | at least 4 codes from a rail (own row) | 23 codes | all four, two seeds | transistors |
| r_9 after +0.88 V against r_9 after -0.88 V | at most 1 quarter LSB (own row) | 0.5 (ss_hot, seed 2) | all four, two seeds | transistors |
| Comparator offset, sigma of 20 seeds | reported | 1.96 mV | tt | transistors |
| Comparator offset, sigma of 20 seeds | at most 2.7 mV (own row) | 1.98 mV worst (ff_hot) | ss_cold, ff_hot | transistors |
| Comparator noise, input referred, estimate from .noise | at most 250 uV (own row) | 166 uV worst (ff_hot) | all four | schematic |
| Sampling-charge residue | at most 0.25 LSB (own row) | 0.13 LSB worst (ff_hot) | all four | schematic |
| Sampling-charge step at 0 V | at most 0.15 LSB (own row) | 0.0053 LSB worst (ff_hot) | all four | schematic |
| String and driver settling in 28 ns | at most 0.1 LSB (own row) | 0.037 LSB worst (ss_cold) | all four | schematic |
| Top-plate reset from 1.43 V and 0.31 V in one clock | at most 0.1 mV (own row) | 0.018 mV worst (ss_cold) | all four | schematic |
| Drawn array, uncorrected weights (bits 5, 4, SUB) | at most 0.2 LSB (own row, no mismatch) | 0.047 LSB worst (ff_hot) | tt, ss_cold, ff_hot | extracted |
| Drawn array, DRC and LVS | clean, match | clean, match; 4591 um2 | | layout |
| Logic testbench around the model | 0 failures | 0 of 341 checks failed | | RTL and model in Icarus |
| Reset test | 0 unknown outputs | 0 | | RTL in Icarus |
| Routed sequencer, slow and fast corners, 5% derate | setup and hold slack at least 0, no violations | 0.235 ns setup, 0.114 ns hold, 0 violations; 1236 cells, 28858 um2 core | | OpenROAD flow |
| Routed sequencer against the kit | 0 DRC items, 0 LVS mismatches (own rows) | 0 and 0 | | KLayout DRC deck, Magic and Netgen |
| Logic current converting, calibrating, and in power-down with the clock running | reported (aim 40 and 10 uA) | 61.8, 103.0 and 14.5 uA | | the flow's power analysis, tt Liberty |
| Walden figure of merit, P / (2^ENOB fs) | reported | 228 fJ per step | tt power, ff_hot ENOB | transistors, flow and model |
| eta and full scale, from the convert bench's line | reported | 0.962 and 1.894 V at tt, 0.956 and 1.882 V at ff_hot | all four | transistors |

The figure of merit takes the analog current at tt (54.9 uA, wake bench) and the logic current
converting (61.8 uA, flow bench), both at 1.8 V, which counts the reference's share at 1.8 V
rather than 1.0 V, and the ENOB of the worst SNDR (9.85 bits at ff_hot). The analog current rose
from 53.1 uA because the calDAC string now draws 8 uA instead of about 6. The clock gates took the
logic current from 140.9 uA converting and 130.4 uA in power-down with the clock running (a
flow-bench run on the sequencer of b5bbbfe) to 61.8 and 14.5 uA, but both stay over the
plan's aim of 40 and 10 uA. In the power reports of that CI run, the flops take 13.9 uW and
the clock tree 11.3 uW of the 26.2 uW in power-down. The flops still clocked there are the 21 on
the free-running clock (the host-port capture, the synchronisers and the status flags).
Converting, the flops take 59.8 uW and the clock tree 34.6 uW of 111.2 uW, and the 32 term_used
and 10 data flops, which load once a conversion, are clocked on every edge. Gating those two
groups on their own enables is the next step.

ngspice's bypass option in the conversion decks (see Benches) can move a decision whose input
sits close to a code edge. At tt it moved the code of 0.85 V by one, so the model agreement reads
1 LSB there and the tt line 0.42 LSB, where a run of the same circuits without the option read 0
and 0.24 LSB (doc/architecture.rst, "Simulation"). In this run the model agreement reads 1 LSB at
every corner.

signoff/pending is empty: no row of the specification is unmet and nothing of it is left
unbuilt, and the whole CI took 156.4 and 164.0 CPU-minutes in the two runs, under the 180 that a
2-core machine can finish inside CI's 120 minutes. The same work varies by about 5 percent from
run to run on this machine.

Four records run outside CI, with their results in doc/records.rst: one full calibration of the
whole converter on transistors (`make calibrate`), the block benches at the crossings of the
supply, temperature and passive ranges (`make crossings`), the linearity bench over 200 mismatch
seeds at tt and ss_hot that CI never uses (`make linearity-yield`), and 20 seeds at tt with the
MIM mismatch of the kit's reference model (`make mim-margin`).

## Getting started

The project needs these tools on the machine: `signoff`, the sign-off command that judges every
row (only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed is
on the pending list), ngspice 45 with XSPICE and its vlnggen script, Verilator, Icarus Verilog,
Magic and Netgen (which `signoff` uses for the drawn leaves and the flow bench for the routed
sequencer), KLayout (the kit's DRC deck on the routed sequencer), OpenROAD-flow-scripts under
`$FLOW_HOME` with OpenROAD and Yosys, Python 3 with numpy and pytest, the klayout Python module,
and the SKY130 PDK under `$PDK_ROOT`. Two commands do all the set-up on a
fresh machine and run the work:

```
make wake       # builds everything and runs the whole converter through a power-down at tt
make test       # unit tests of the measurement code, lint, logic testbench and reset test
```

`make wake` prints the wake-up time and both supply currents and ends with every row of the
bench met. `make BENCH CORNER=ss_cold` runs any bench (wake, convert, overload, calnull, thd,
charge, offset, settle, top_reset, linearity, sndr) at one corner; the linearity bench runs its
20 mismatch seeds there. `make flow` takes the sequencer through the stock OpenROAD flow into
build/flow. `make signoff` runs the whole sign-off. `.ci/run` builds everything from source, runs
`make test`, then `signoff run` on every configuration in signoff/ and fails on SIGNOFF FAIL.
It ends by printing its own CPU time, user and sys of every process that it ran.
What is not met or not built yet is listed, with its reason, in signoff/pending.

The datasheet's plots are made from the run folders of a sign-off run by
`python3 doc/plots.py build/signoff/newt/spec LABEL` (it needs matplotlib, which CI does not
install because CI makes no plots).

## Contents

| Folder | Contents |
|---|---|
| analog/ | one leaf cell a file, and newt_core.spice, which wires them with the boundary cells and the estimated runs between them |
| layout/ | the klayout.db scripts that draw the drawn leaves (newt_cdac, newt_comparator for the preamp, latch and bias, newt_sampler, newt_strings for both strings), and the script of their pictures |
| rtl/ | the sequencer (newt_seq), its calibration engine (newt_cal), term registers, correction adder and clock gate, and the d_cosim wrapper |
| model/ | the real-number model of the analog core (newt_core_model) and the top module that runs it around the sequencer for the linearity, sndr and convert benches |
| tb/ | the sequencer's self-checking testbench around the model, and its reset test (Icarus) |
| flow/ | the script, configuration and constraints that take the sequencer through the stock OpenROAD flow, its DRC, LVS and power scripts, and the testbench of its power analysis in three activities |
| benches/ | ngspice decks of the benches and the shared whole-converter harness |
| meas/ | measurement and bench-generation code (host vectors, codes, best line, weights, THD, wake time, calibration nulls, charge residue and step, the model's block runs and parameters, DNL and INL, SNDR, the linearity records, the flow's report readers) |
| tests/ | pytest tests of meas/, and tests/faults/ with the planted faults |
| signoff/ | the sign-off configurations (newt.toml for the converter, and cdac.toml, comparator.toml, sampler.toml and strings.toml for the drawn leaves), the locked limits and the pending list |
| crossings/, records/ | configurations of the records that run outside CI (`make crossings`, `make calibrate`) |
| doc/ | the datasheet, the design description, the design review, the design failures, the records, and the script of the datasheet's plots |

## Benches

| Bench | What it runs | Run time (median) |
|---|---|---|
| wake | whole converter: terms written, three conversions, pd for 1 us with the clock stopped, release, two conversions | 171 s |
| convert | weights run (1.06 us), then the whole converter on eight DC inputs with the terms that calibrate its netlist; at nominal runs also the model on the same inputs | 207 s |
| overload | whole converter at 1.0 V common mode: +-0.1 V around inputs of +-1.4 V, then +-0.88 V | 178 s |
| calnull | whole converter: +0.88 V, bit 9's first null pair, pd abort, -0.88 V, the pair again | 115 s |
| linearity | topnode (with the four charge-step conversions), taps, offset and top_reset decks at the seed, then the model: calibration, ramps after and before it, calibrations at +-8.1 mV | 24 s a seed |
| sndr | the same decks and the thd deck, then the model: calibration and 4096 samples of the sine | 96 s |
| thd | sampler, both arrays, drivers, strings and the parked preamp: 25 held samples of a 480 kHz sine | 100 s |
| charge | sampler, arrays, drivers, strings and the real preamp: 11 inputs brought to balance, and 4 nulled at the track code just either side of 0 V | 81 s |
| offset | preamp and latch on the arrays: threshold search at 0.9 V and 1.0 V common mode, .noise | 9 s |
| settle | strings, selectors, drivers and unit loads: 45 code steps | 62 s |
| top_reset | sampler, arrays and comparator: one clock of top-plate reset from both ends of the range | 2 s |
| logic | the sequencer's testbench around the model, in Icarus | 23 s |
| flow | the sequencer through the stock OpenROAD flow, the kit's DRC deck, LVS, and power in three activities | 357 s |
| cdac (signoff/cdac.toml) | the extracted array alone: small-signal transfers of every bit | 1 s |

The run times are wall times of single-threaded ngspice runs in that CI run (the flow runs on
three cores), with up to eight runs sharing eight cores. The whole CI run took 23.9 minutes and
156.4 CPU-minutes (user and sys, as .ci/run prints them), under the 180 CPU-minutes that a
2-core machine needs to finish inside CI's 120 minutes. The run times summed over the runs
split as follows; they add up to a little more than the CPU time, because eight runs and the
flow's three threads share eight cores.

| Part | Runs | Minutes, summed |
|---|---|---|
| whole converter (wake, convert, overload, calnull) | 28 | 81 |
| linearity (model and its block decks) | 80 | 34 |
| thd bench, and sndr with its fault's reruns (thd deck, block decks and model) | 12 | 19 |
| offset | 64 | 10 |
| charge (bench and the charge fault's reruns), settle, top_reset | 16 | 13 |
| flow (three threads) | 1 | 6 |
| build, unit tests, logic bench, cdac | | under 5 |

The CI run of 95587c2 took 320.6 CPU-minutes. These changes brought it down, each measured on
one bench at one corner beside a run without it:

| Change | Benches | Saving |
|---|---|---|
| String selectors of single nfets or pfets where the levels allow, and a tree of group gates: 361 string transistors instead of 566 | every deck with the strings | about 30 % of a whole-converter run |
| ngspice's bypass option and xtrtol=3 (doc/architecture.rst, "Simulation") | wake, convert, overload, calnull; bypass alone in charge, thd and topnode | about a third of a whole-converter run, a sixth of the others |
| 25 held samples of an exactly 480 kHz sine instead of 64 at 484 kHz | thd, sndr | 28 instead of 67 simulated us in the thd deck |
| The model run compiled by Verilator instead of run in Icarus | linearity, sndr, convert | 17 s to under 1 s a model run |
| Pin access reused from global routing, diode-only antenna repair, a looser floorplan | flow | 22 to 8 CPU-minutes |
| Three conversions before power-down instead of five, two after the release instead of three | wake | 3 of 9.9 simulated us |
| KLU in the settle deck; the offset search from +-7.5 mV on the same grid | settle, offset, linearity | a third of settle; one of 17 transients of offset |

The convert bench first runs the weights run on the same harness, core netlist, corner and seed.
A d_source drives the analog controls in place of the sequencer and steps each bit against the
bits below it at balance, which gives every weight, the calDAC step and the four terms by the
calibration engine's recursion. Those terms are loaded through the term port before the eight DC
conversions. The calDAC has then corrected each code, so inl8_lsb fits the codes as they are, and
inl8_raw_lsb counts the terms back out to show the array before calibration. Both runs print
every unit capacitance, and the bench fails if they differ. The wake and overload benches load
the fixed terms 3, -2, 5 and -6 quarter LSB.

The model (model/newt_core_model.sv) runs around the real sequencer, both compiled by Verilator.
A linearity seed's model run takes under 1 s of CPU on this machine, against about 20 s in Icarus
before, and the build takes about 24 s once. The linearity, sndr and convert benches first
simulate the blocks that it takes its parameters from (the top-plate node, the string taps, the
comparator's threshold and noise, the reset's injection, and for sndr the sampler's distortion)
through the corner's header and netlist, and then run it.
doc/architecture.rst lists every parameter and its deck.

