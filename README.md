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

Every figure below comes from a schematic simulation of this revision in ngspice, with every
analog block on transistors, the kit's junction areas and estimated wire loads. Nothing is drawn
or extracted yet, and the real-number model does not exist yet. The run column names the make
target (one bench at one corner); the whole set runs in CI through `signoff run`.

| Figure | Limit | Result | Corner | Run |
|---|---|---|---|---|
| Wake-up, pd release to the first settled code | at most 2 us (stretch 1.5) | 1.09 us | all four | `make wake CORNER=...` |
| Power-down current, VDDA and VREF | at most 3 uA | see below | ff_hot | `make wake CORNER=ff_hot` |
| Active current, VDDA, VREF and boundary cells | at most 700 uA | see below | tt | `make wake` |
| Sampler THD, 0.9 V peak, 484 kHz | at most -66 dBc | -107.9 dBc (worst -93.7 at ss_cold) | all four | `make thd CORNER=...` |
| Eight DC codes against their best line, terms loaded | at most 1 LSB | see below | tt | `make convert` |
| Sampling-charge residue (own row) | at most 0.25 LSB | 0.036 LSB (worst of four) | all four | `make charge CORNER=...` |
| String and driver settling in 28 ns (own row) | at most 0.1 LSB | 0.036 LSB (worst, ss_cold) | all four | `make settle CORNER=...` |
| Comparator offset, sigma of 20 seeds | reported | 1.94 mV | tt | `signoff sim signoff/newt.toml offset --samples 20` |
| Comparator noise, estimate from .noise | at most 250 uV (own row) | 121 uV | tt | `make offset` |
| eta and full scale | reported | see below | tt | `make convert` |
| DNL, INL, SNDR after calibration | plan: model | not built | | |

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

| Bench | What it runs | CPU of one run at tt |
|---|---|---|
| wake | whole converter: terms written, five conversions, pd for 1 us with the clock stopped, release | 372 s |
| convert | whole converter: eight DC inputs, one conversion each, terms loaded | 361 s |
| overload | whole converter at 1.0 V common mode: +-0.1 V around inputs of +-1.4 V, then +-0.88 V | 350 s (ss_hot) |
| thd | sampler, both arrays, drivers, strings and the parked preamp: 64 held samples | 230 s |
| charge | sampler, arrays, drivers, strings and the real preamp: 11 inputs, each brought to balance | 83 s |
| offset | preamp and latch on the arrays: binary search at 0.9 V and 1.0 V common mode, .noise | 32 s |
| settle | strings, selectors, drivers and unit loads: 45 code steps | 110 s |

The convert bench loads nonzero terms (3, -2, 5, -6 quarter LSB for bits 6 to 9) through the term
port. The array on the schematic has no weight error, so those terms bend the raw codes by up to
1.5 LSB. The bench therefore prints two figures: inl8_raw_lsb, the raw codes against their best
line, and inl8_lsb, where each code stands for the input that it represents once the terms of its
set bits are counted. A small inl8_lsb with a large inl8_raw_lsb shows that the terms were
applied, and applied with the right sign.
