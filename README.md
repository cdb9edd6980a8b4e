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

Every figure below comes from one run of `.ci/run` on a clean clone of commit b585317, whose
`signoff run` ended SIGNOFF PASS on all five configurations (signoff/newt.toml for the converter,
and cdac.toml, comparator.toml, sampler.toml and strings.toml for the drawn leaves), with all
five planted faults caught (four in newt.toml, the layout fault in cdac.toml). The commits after
it change the docs and move the layout scripts' layers and shape primitives into one module,
with the same shapes in every drawn cell (KLayout's layout diff of each GDS). "Extracted" means ngspice simulations with every drawn leaf (both capacitor
arrays, the preamp, latch and bias, the sampler and both strings) from its extracted layout
(capacitance only), the drivers and the boundary cells on their transistor netlists, and the
runs between the blocks estimated; "transistors" is a whole-converter run in that state.
"Model" is the real-number model around the real sequencer, whose parameters come from block
decks of the same corner and seed in the same run, on the same extracted leaves. The routed
sequencer is the stock OpenROAD flow's layout. The sign-off command's own table says "met on
the schematic" for the converter's rows because the drivers and the kit's logic cells are still
simulated from netlists; its notes list them, and every other leaf is extracted.
doc/datasheet.rst has the full tables, the curves and the layouts.

| Figure | Limit | Result | Corners | Source |
|---|---|---|---|---|
| Wake-up, pd release to the first code within 1 LSB | at most 2 us (stretch 1.5) | 1.09 us | all four | transistors |
| Power-down current, VDDA and VREF | at most 3 uA | 0.0094 uA | ff_hot | transistors |
| Active current, analog, VREF, boundary cells and logic | at most 700 uA | 146.0 uA (84.2 analog, 61.8 logic) | tt | transistors and the flow's power analysis |
| Sampler THD, 0.9 V peak, 480 kHz, into the DAC load | at most -66 dBc | -94.9 dBc worst (ss_cold); the schematic sampler gives -99.7 there | all four | extracted |
| DNL after calibration, 20 mismatch seeds | within +-0.5 LSB | 0.20 LSB worst (tt, seed 7) | all four | model |
| INL after calibration, 20 mismatch seeds | within +-1 LSB | 0.19 LSB worst (ss_cold, seed 15) | all four | model |
| INL before calibration | reported | 0.38 LSB worst | all four | model |
| SNDR after calibration, 0.9 V peak at 480.2 kHz, 4096 samples | at least 56 dB (stretch 59) | 61.1 dB worst (ff_hot); SFDR 83.1 dB, ENOB 9.86 | all four | model |
| Model against transistor codes, eight DC inputs, same terms | within +-1 LSB | 0 LSB at tt, 1 LSB at the other three | all four | model and transistors |
| Model weights against the transistors' weights run | at most 0.1 LSB (own row) | 0.0052 LSB | all four | model and transistors |
| Calibration with the offset at +-8.1 mV (3 x 2.7 mV): nearest null from a rail | at least 1 code (own row) | 8.65 codes (ff_hot, seed 16) | all four, 20 seeds | model |
| Eight DC codes against their best line, own terms loaded | at most 1 LSB | 0.30 LSB | tt | transistors |
| The same with mismatch, two seeds a corner | at most 1 LSB | 0.58 LSB worst (ff_hot, seed 2) | all four | transistors |
| Codes at +-1.4 V, 1.0 V common mode | 1023 and 0 | 1023 and 0, no change of the next code | all four | transistors |
| First calibration pair of bit 9 after +-0.88 V: null codes inside 0..63 | at least 4 codes from a rail (own row) | 24 codes | all four, two seeds | transistors |
| r_9 after +0.88 V against r_9 after -0.88 V | at most 1 quarter LSB (own row) | 0 | all four, two seeds | transistors |
| Comparator offset, sigma of 20 seeds | reported | 1.84 mV; from 20 samples the spread can be up to 1.37 times that (one-sided 95 percent bound) | tt | extracted |
| Comparator offset, sigma of 20 seeds | at most 2.7 mV (own row) | 1.86 mV worst (ff_hot) | ss_cold, ff_hot | extracted |
| Comparator noise, input referred, estimate from .noise | at most 250 uV (own row) | 155 uV worst (ff_hot) | all four | extracted |
| Sampling-charge residue | at most 0.25 LSB (own row) | 0.14 LSB worst (ff_hot) | all four | extracted |
| Sampling-charge step at 0 V | at most 0.15 LSB (own row) | 0.0047 LSB worst (ff_hot) | all four | extracted |
| String and driver settling in 28 ns | at most 0.1 LSB (own row) | 0.035 LSB worst (ss_hot) | all four | extracted |
| SUB string levels | at most 0.2 LSB (own row) | 0.033 LSB worst (ss_cold) | all four | extracted |
| Top-plate reset from 1.43 V and 0.31 V in one clock | at most 0.1 mV (own row) | 0.031 mV worst (ss_cold) | all four | extracted |
| Drawn array, uncorrected weights (bits 5, 4, SUB) | at most 0.2 LSB (own row, no mismatch) | 0.047 LSB worst (ff_hot) | tt, ss_cold, ff_hot | extracted |
| Drawn comparator, offset without mismatch | at most 0.4 mV (own row) | 0.28 mV worst (ff_hot); schematic 0.03 | tt, ss_cold, ff_hot | extracted |
| Drawn comparator, decision time at 1 mV | at most 10 ns (own row) | 2.13 ns worst (ss_cold); schematic 1.49 | tt, ss_cold, ff_hot | extracted |
| Drawn sampler alone, THD into capacitors for the arrays and the parked preamp | at most -66 dBc (own row) | -90.3 dBc worst (ss_cold); schematic -92.0 | tt, ss_cold, ff_hot | extracted |
| Drawn strings, tap errors (SUB, calDAC) | at most 0.2 and 0.125 LSB (own rows) | 0.033 and 0.0001 LSB; the same on the schematic | tt, ss_cold, ff_hot | extracted |
| Drawn strings, error 28 ns after a code change (SUB, calDAC) | at most 0.1 LSB (own rows) | 0.022 and 0.026 LSB worst (ss_cold); schematic 0.002 and 0.001 | tt, ss_cold, ff_hot | extracted |
| Drawn leaves, DRC (KLayout and Magic) and LVS | clean, match | clean, match for all seven cells | | layout |
| Logic testbench around the model | 0 failures | 0 of 341 checks failed | | RTL and model in Icarus |
| Reset test | 0 unknown outputs | 0 | | RTL in Icarus |
| Routed sequencer, slow and fast corners, 5% derate | setup and hold slack at least 0, no violations | 0.235 ns setup, 0.114 ns hold, 0 violations; 1236 cells, 28858 um2 core | | OpenROAD flow |
| Routed sequencer against the kit | 0 DRC items, 0 LVS mismatches (own rows) | 0 and 0 | | KLayout DRC deck, Magic and Netgen |
| Logic current converting, calibrating, and in power-down with the clock running | reported (aim 40 and 10 uA) | 61.8, 103.0 and 14.5 uA | | the flow's power analysis, tt Liberty |
| Walden figure of merit, P / (2^ENOB fs) | reported | 283 fJ per step | tt power, ff_hot ENOB | transistors, flow and model |
| eta and full scale, from the convert bench's line | reported | 0.959 and 1.888 V at tt, 0.951 and 1.872 V at ff_hot | all four | transistors |

The drawn leaves and their areas:

| Cell | Area (um2) | Configuration |
|---|---|---|
| newt_cdac, one side (two in the converter) | 4591 | signoff/cdac.toml |
| newt_preamp, newt_latch, newt_bias | 1641, 456, 456 | signoff/comparator.toml |
| newt_sampler | 1368 | signoff/sampler.toml |
| newt_substring, newt_calstring | 8803, 26735 | signoff/strings.toml |

Together with the second array they take 48641 um2. The drivers are not drawn yet, and the runs
between the blocks are estimated in analog/newt_core.spice: each estimate first stood for the
whole net, so a net that enters a drawn leaf now keeps only the estimate less what the leaves
extract on it, and never less than 2 fF.

![preamp](doc/newt_preamp_layout.png)
![sampler](doc/newt_sampler_layout.png)
![calDAC string](doc/newt_calstring_layout.png)

The sampler THD row of the specification is now judged on the extracted sampler (with the other
drawn leaves), which is the figure of the circuit as it will be built. The schematic sampler,
from `signoff sim signoff/newt.toml thd --schematic` at each corner, gives -98.1, -99.7, -108.6
and -104.2 dBc at tt, ss_cold, ss_hot and ff_hot, against -101.1, -94.9, -103.9 and -101.5 dBc
extracted. The locked row's own description still says "schematic".

Drawing the strings made them settle an order of magnitude slower: the wiring of a newly selected
path holds an old level and pulls the tap when it connects. Their segments are now a third of
their first resistance at the same area, so the strings draw 37 uA at tt instead of 14, and the
analog current rose from 54.9 to 84.2 uA. The figure of merit takes that current and the logic
current converting (61.8 uA, flow bench), both at 1.8 V, which counts the reference's share at
1.8 V rather than 1.0 V, and the ENOB of the worst SNDR (9.86 bits at ff_hot). The logic current
stays over the plan's aim of 40 and 10 uA: the 32 term_used and 10 data flops, which load once a
conversion, are clocked on every edge, and the 21 flops on the free-running clock and the clock
tree in front of the gates set the power-down figure.

ngspice's bypass option in the conversion decks (see Benches) can move a decision whose input
sits close to a code edge, so the model agreement reads 1 LSB at three corners
(doc/architecture.rst, "Simulation").

The whole CI took 184.8 CPU-minutes in that run, 27 minutes on eight cores. A second clean-clone
run, of commit 14d1ffd, which adds only these docs, the pending row and the layers table,
gave the same table, all five faults caught, and 196.8 CPU-minutes in 30 minutes. Both are over
the 180 that the project holds itself to, so the item stands in signoff/pending; a 2-core
machine still finishes either in under 100 minutes, inside CI's 120. The same work varies by
about 5 percent from run to run on this machine. The extracted leaves cost about half again in every bench that
holds them (doc/failures.rst, "Simulation cost of the drawn blocks"), and xtrtol=3 in the
conversion decks took back most of it: the first run with the drawn blocks took 220.2
CPU-minutes, with another job's runs on the machine beside it.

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
| layout/ | the klayout.db scripts that draw the drawn leaves (newt_cdac, newt_comparator for the preamp, latch and bias, newt_sampler, newt_strings for both strings), sky130.py with the layers and shape primitives that they share, and the script of their pictures |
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
| wake | whole converter: terms written, three conversions, pd for 1 us with the clock stopped, release, two conversions | 156 s |
| convert | weights run (1.06 us), then the whole converter on eight DC inputs with the terms that calibrate its netlist; at nominal runs also the model on the same inputs | 249 s |
| overload | whole converter at 1.0 V common mode: +-0.1 V around inputs of +-1.4 V, then +-0.88 V | 195 s |
| calnull | whole converter: +0.88 V, bit 9's first null pair, pd abort, -0.88 V, the pair again | 115 s |
| linearity | topnode (with the four charge-step conversions), taps, offset and top_reset decks at the seed, then the model: calibration, ramps after and before it, calibrations at +-8.1 mV | 27 s a seed |
| sndr | the same decks and the thd deck, then the model: calibration and 4096 samples of the sine | 123 s |
| thd | sampler, both arrays, drivers, strings and the parked preamp: 25 held samples of a 480 kHz sine | 114 s |
| charge | sampler, arrays, drivers, strings and the real preamp: 11 inputs brought to balance, and 4 nulled at the track code just either side of 0 V | 87 s |
| offset | preamp and latch on the arrays: threshold search at 0.9 V and 1.0 V common mode, .noise | 10 s |
| settle | strings, selectors, drivers and unit loads: 45 code steps | 83 s |
| top_reset | sampler, arrays and comparator: one clock of top-plate reset from both ends of the range | 2 s |
| logic | the sequencer's testbench around the model, in Icarus | 19 s |
| flow | the sequencer through the stock OpenROAD flow, the kit's DRC deck, LVS, and power in three activities | 305 s |
| cdac (signoff/cdac.toml) | the extracted array alone: small-signal transfers of every bit | under 1 s |
| comparator (signoff/comparator.toml) | the extracted preamp, latch and bias on 1.30 pF top plates: threshold search at both common modes, five decisions at +-1 mV | 17 s |
| sampler_thd (signoff/sampler.toml) | the extracted sampler alone into capacitors: 25 held samples of a 480 kHz sine | 3 s |
| strings (signoff/strings.toml) | both extracted strings, each output on one unit and its wiring: settled taps and code steps | 28 s |

The run times are wall times of single-threaded ngspice runs in that CI run (the flow runs on
three cores), with up to eight runs sharing eight cores. The whole CI run took 27 minutes and
184.8 CPU-minutes (user and sys, as .ci/run prints them). The run times summed over the runs
split as follows.

| Part | Runs | Minutes, summed |
|---|---|---|
| whole converter (wake, convert, overload, calnull) | 28 | 89 |
| linearity (model and its block decks) | 80 | 37 |
| offset | 64 | 11 |
| thd bench and sndr (thd deck, block decks and model) | 8 | 16 |
| charge, settle, top_reset | 12 | 12 |
| flow (three threads) | 1 | 5 |
| the planted faults' reruns (sndr and charge at four corners each) | 8 | about 13 |
| build, unit tests, logic bench, the four leaf configurations | | under 6 |

The CI run of 95587c2 took 320.6 CPU-minutes. These changes brought it down, each measured on
one bench at one corner beside a run without it:

| Change | Benches | Saving |
|---|---|---|
| String selectors of single nfets or pfets where the levels allow, and a tree of group gates: 361 string transistors instead of 566 | every deck with the strings | about 30 % of a whole-converter run |
| ngspice's bypass option and xtrtol=2 (doc/architecture.rst, "Simulation") | wake, convert, overload, calnull; bypass alone in charge, thd and topnode | about a third of a whole-converter run, a sixth of the others |
| xtrtol=3 in place of 2, with the drawn leaves extracted | wake, convert, overload, calnull | about 15 percent of a whole-converter run; the whole CI went from 220.2 CPU-minutes, with another job's runs on the machine, to 184.8 |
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

