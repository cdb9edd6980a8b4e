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

Every figure below comes from one run of `.ci/run` on a clean clone of commit df1e230, whose
`signoff run signoff/newt.toml` ended SIGNOFF OPEN (every failing item is on the pending list).
All are schematic simulations in ngspice with every analog block on transistors, the kit's
junction areas and estimated wire loads. Nothing is drawn or extracted yet, and the real-number
model does not exist yet, so the rows that the specification judges on the model are not
measured.

| Figure | Limit | Result | Corners |
|---|---|---|---|
| Wake-up, pd release to the first code within 1 LSB | at most 2 us (stretch 1.5) | 1.09 us | all four |
| Power-down current, VDDA and VREF | at most 3 uA | 0.0095 uA | ff_hot |
| Active current, VDDA, VREF and boundary cells | at most 700 uA | 52.7 uA (logic not counted yet) | tt |
| Sampler THD, 0.9 V peak, 484 kHz | at most -66 dBc | -100.3 dBc worst (ss_cold), -102.5 at tt | all four |
| Eight DC codes against their best line, terms loaded | at most 1 LSB | 0.68 LSB at tt | tt |
| The same with mismatch, two seeds a corner | at most 1 LSB | 0.68 LSB worst (tt, seed 2) | all four |
| Codes at +-1.4 V, 1.0 V common mode | 1023 and 0 | 1023 and 0, no change of the next code | all four |
| Comparator offset, sigma of 20 seeds | reported | 1.94 mV | tt |
| Comparator noise, input referred, estimate from .noise | at most 250 uV (own row) | 121 uV at tt, 166 uV at ff_hot | all four |
| Sampling-charge residue | at most 0.25 LSB (own row) | 0.032 LSB worst | all four |
| String and driver settling in 28 ns | at most 0.1 LSB (own row) | 0.036 LSB worst (ss_cold) | all four |
| eta and full scale, from the convert bench's best line | reported | 0.961 and 1.892 V at tt, 0.954 and 1.879 V at ff_hot | all four |
| DNL, INL and SNDR after calibration, model agreement | see the specification | not measured: the model is not built | |

## Getting started

The project needs these tools on the machine: `signoff`, the sign-off command that judges every
row (only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed is
on the pending list), ngspice 45 with XSPICE and its vlnggen script, Verilator, Icarus Verilog,
Python 3 with numpy and pytest, and the SKY130 PDK under `$PDK_ROOT`. Two commands do all the
set-up on a fresh machine and run the work:

```
make convert    # builds the sequencer and runs the whole converter on eight DC inputs at tt
make test       # unit tests of the measurement code, lint, logic testbench and reset test
```

`make BENCH CORNER=ss_cold` runs any bench (wake, convert, overload, thd, charge, offset, settle) at one
corner, and `make signoff` runs the whole sign-off. `.ci/run` builds everything from source,
runs `make test`, then `signoff run` on every configuration in signoff/ and fails on SIGNOFF FAIL.
What is not met or not built yet is listed, with its reason, in signoff/pending.

## Contents

| Folder | Contents |
|---|---|
| analog/ | one leaf cell a file, and newt_core.spice, which wires them with the boundary cells and wire loads |
| rtl/ | the sequencer (newt_seq), its term registers and correction adder, and the d_cosim wrapper |
| tb/ | the sequencer's self-checking testbench and its reset test (Icarus) |
| benches/ | ngspice decks of the benches |
| meas/ | measurement and bench-generation code (host vectors, codes, best line, THD, wake time) |
| tests/ | pytest tests of meas/, and tests/faults/ with the planted faults |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design description, the design review and the design failures |

## Benches

| Bench | What it runs | Run time at tt |
|---|---|---|
| wake | whole converter: terms written, five conversions, pd for 1 us with the clock stopped, release | 318 s |
| convert | whole converter: eight DC inputs, one conversion each, terms loaded | 399 s |
| overload | whole converter at 1.0 V common mode: +-0.1 V around inputs of +-1.4 V, then +-0.88 V | 288 s |
| thd | sampler, both arrays, drivers, strings and the parked preamp: 64 held samples | 253 s |
| charge | sampler, arrays, drivers, strings and the real preamp: 11 inputs, each brought to balance | 81 s |
| offset | preamp and latch on the arrays: binary search at 0.9 V and 1.0 V common mode, .noise | 26 s |
| settle | strings, selectors, drivers and unit loads: 45 code steps | 119 s |

The run times are wall times of single-threaded ngspice runs in that CI run, with eight runs
sharing eight cores, so they vary by a minute from run to run. The whole CI run took about
24 minutes.

The convert bench loads nonzero terms (3, -2, 5, -6 quarter LSB for bits 6 to 9) through the term
port. The array on the schematic has no weight error, so those terms bend the raw codes by up to
1.5 LSB. The bench therefore prints two figures: inl8_raw_lsb, the raw codes against their best
line, and inl8_lsb, where each code stands for the input that it represents once the terms of its
set bits are counted. A small inl8_lsb with a large inl8_raw_lsb shows that the terms were
applied, and applied with the right sign.
