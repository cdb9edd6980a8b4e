Design failures
===============

Each entry gives what failed, its cause and its fix. They are in the order they were met.

Sequencer in ngspice
--------------------

Icarus through d_cosim stopped advancing
  The first wake run was stopped by its 30-minute time-out with no time point past the start,
  and a 1 ns run of the sequencer alone, with resistors as loads, never finished either. The
  stall happens at time zero, while every register is still unknown: ngspice's main thread stays
  in ivlng's step() and the Icarus thread waits in its next-advance callback, so the two never
  agree on the outputs of the first time point. It does not depend on the reset edge. A
  flip-flop or the correction adder alone ran through ivlng in milliseconds, and the full
  sequencer ran normally in Icarus on its own. Removing the correction adder's use inside the
  sequencer made the stall go away, but rewriting it without unpacked arrays or generate loops
  did not. The sequencer now runs through Verilator (vlnggen), which is two-state and starts every
  register at zero, and runs the whole converter normally. Icarus still runs the logic testbench
  and the reset test, which fails on any unknown output.

Whole-converter run too slow
  With Verilator the wake run at tt finished but took 10.5 minutes of CPU with a 1 ns print step
  and the default sparse solver, against the 5-minute target. The whole-converter decks now use
  the KLU solver and let the time step grow to 5 ns between edges (the same codes as at 1 ns),
  and each drops one conversion that measured nothing. A run now takes about 5 minutes at tt
  (288 to 399 s in CI, with eight runs on eight cores). Most of the time goes into the two
  strings' selectors and decoders, about 570 of the 810 transistors.

Power-down current at ff_hot
  The first wake run at ff_hot drew 5.1 uA from VDDA and VREF in power-down, against the 3 uA
  limit. A static run of the blocks, each on its own supply, put 2.5 uA in the sampler and
  2.4 uA in the string decoders and driver pre-drivers. In the sampler, the lvt PMOS that
  connects the boost capacitor to the switch gate leaked 1.2 uA a side at Vgs = 0, through the
  gate discharge path. The decoders and pre-drivers were 0.15 um standard-Vt devices. The boost
  PMOS is now standard Vt (it still has 1.6 V of gate drive when it turns on) and the logic
  devices of the strings and drivers are 0.35 um long. The same static run then reads about
  5 nA in all. Settling (0.036 LSB at ss_cold) and THD (-100 dBc at ss_cold) were run again
  after the change.

Comparator
----------

Latch hysteresis
  The first SR latch was two NAND gates hung directly on the StrongARM outputs. Their load
  depends on the held state, so decisions near the threshold followed the previous decision.
  The latch outputs are now buffered by minimum inverters into a NOR latch, and decisions are
  monotonic in the input.

False offset from the integration method
  With trapezoidal integration, or a 1 ns step at ff_hot, the offset bench saw decisions flip at
  inputs of a few millivolts and reported -2.3 mV at ff_hot. The offset deck uses Gear
  integration with a 0.5 ns step, which agrees with a 0.1 ns reference run.

Preamp noise over budget
  The first preamp had about 600 MHz of bandwidth and 283 uV of input-referred noise (an estimate
  from .noise). Two opposed 20 fF MIM capacitors between the outputs set the time constant to
  about 2 ns, and the estimate fell to 121 uV at tt. Settling into the array stays within 2 uV
  after 28 ns.

Latch leakage in power-down
  The latch's static gates with 0.15 um PMOS devices leaked 0.36 uA at ff_hot. At L = 0.35 um the
  three comparator blocks together leak about 1 nA.

Preamp enable too early
  The first enable delay after samp falls was 0.45 ns, too short to be sure that the sampler had
  opened before the input pair turned on. A weak long-channel middle stage with a MOS capacitor
  gives 3 to 4.25 ns.

Strings and drivers
-------------------

Binary-tree selectors missed settling
  The first selectors were binary trees of transmission gates. The 63 closed gates on each side
  hung about 2 pF on the calDAC string, and the worst step (31 to 32) was still 0.145 LSB off
  after 28 ns. Two levels of one-hot gates, with small leaf gates, bring it to 0.016 LSB at tt.

Integration error in the settle bench
  At the default reltol the bench saw 0.24 LSB of error on bit 9 from integration alone (0.1 LSB
  of bit 9 is 0.2 mV). The settle deck sets reltol = 1e-4.

False power-down reading
  The tree selectors discharged slowly after PD rose, and the power-down window caught 0.33 uA of
  that. With the one-hot selectors the reading is 0.004 uA.

Coarse tree and lone pfets missed settling
  To cut the strings' transistor count, the calDAC string's one-hot group gates were replaced by
  a three-level tree driven by C3 to C5, with a single pfet for every tap from 56 (0.875 V). The
  settle bench at ss_cold then read 0.119 LSB, against 0.038 LSB before and the 0.1 LSB limit,
  with the worst steps on taps 52 to 57. A probe of tap 52 showed it pulled 120 mV down when the
  output and the tree's inner nodes connected, and recovering along the string with a time
  constant of about 9 ns. Transmission gates up to tap 59 brought it to 0.066 LSB. Wider tree
  gates made it worse (0.19 LSB), and larger drivers of the code complements or wider leaf pfets
  changed little. One-hot group gates with single-device leaves read 0.041 LSB. The fix kept the
  tree and shortened the string's segments from 4.5 to 3.0 um (170 to 124 kohm, 5.9 to 8 uA),
  which speeds up the string's own recovery: 0.037 LSB at ss_cold.

Drawn strings missed settling
  The first drawn strings (layout/newt_strings.py) pass DRC and LVS, but their extracted
  netlists settle far slower than the schematics. In the strings deck at tt the worst error
  28 ns after a code change was 0.16 LSB on the calDAC string and 0.079 LSB on the SUB string,
  against 0.011 and 0.0067 LSB on the schematics, and at ss_cold 0.36 and 0.22 LSB. The settle
  bench of the whole DAC read 0.194 LSB at tt. The worst step is again 31 to 32: the newly
  connected group and tree nodes carry a stale level (PI1 sat at 0.97 V), pull tap 32 down by
  70 mV and recover along the string with a time constant of about 12 ns. Deleting the extracted
  capacitors of the group, tree and output nodes alone brought the calDAC string back to 0.046
  LSB, while deleting those of the taps changed almost nothing. The group nodes carry 12 to 31
  fF (PG7 31 fF, 20 of them coupling to the leaf gate lines FS and FB, whose lanes run beside the
  group lanes and cross the group tracks). Shielding the path tracks from the gate tracks with a
  VSSA track, placing each tree gate over its groups, doubling the path track pitch and labelling
  the outputs at the tree kept the calDAC figure between 0.12 and 0.18 LSB.

  We then tried circuit changes on the extracted netlist at ss_cold, where the calDAC string
  read 0.37 LSB. Segments twice as wide (1.41 um at the same length) brought it to 0.22 LSB and
  segments four times as wide only to 0.19 LSB, so the string was not the whole story. The worst
  steps were then 1 to 52 and 5 to 57: the tree switched at once, but the new leaf turned on
  about 10 ns later, because each leaf gate line carries about 140 fF of wiring and the first
  decoders were sized for the schematic. In the meantime the output settled through the old
  leaf of the new group. Decoders three times as strong and selector gates twice as wide,
  together with the 1.41 um segments, gave 0.089 LSB. The worst step was again 31 to 32.

  Next we moved the leaf gate lines into their own channel between the string and the leaves.
  The gates are now contacted on the string side and the drains on the tree side, so no gate
  line runs beside or across a group, tree or output net. The group nodes fell from 16 to 21 fF
  to 8 to 10 fF, PI1 from 30 to 19 fF and BPCAL from 24 to 17 fF, and most steps got faster, but
  31 to 32 stayed at 0.09 LSB. There both sides connect to tap 32 at once, and the charge
  of their stale paths (about 45 fF each, PI1 still at 0.97 V) lifts the middle of the string by
  60 mV. The string then recovers with a time constant of about 9 ns. Note that the tap lanes now
  cross the gate channel, which adds about 200 fF between the taps and the gate lines. This
  coupling did not set the worst step.

  The fix is a lower string resistance at the same matching. The calDAC segments are now
  1.41 um by 1.5 um. That is the area of the first 0.69 um by 3.0 um segments, so their mismatch
  is unchanged, and it is a third of their resistance (0.62 kohm, 25 uA through the string at
  tt). The SUB segments are 1.41 um by 21.5 um (12 uA), and both headers grew with their
  strings. The strings configuration now reads 0.026 LSB (calDAC) and 0.022 LSB (SUB) at
  ss_cold, extracted, and the settle bench of the whole DAC reads 0.019 LSB at tt and 0.024 LSB
  at ss_cold with both strings extracted.

Sampler
-------

THD bench with the preamp switching on
  With the preamp enabled after the sampling edge, the held differential voltage read -46 dBc,
  because the input pair takes a charge that depends on the held input. In a conversion that
  charge returns at balance, where both devices carry half the tail, and the charge bench checks
  that the residue stays under 0.25 LSB. The THD bench therefore keeps the preamp parked (its
  samp input high, both input devices off) as the load, and measures the sampled charge alone.

Top-plate reset at ss_cold
  A 4 um reset PMOS left the N top plate 0.078 mV short of VREF after one clock at ss_cold,
  too close to the 0.1 mV bound. It is 5 um wide now.

Bench run time
  The THD and charge decks first ran about 150,000 time points, because ngspice caps the step at
  the print step. Larger print steps and the KLU solver halved the run time with the same
  figures.

Whole-converter benches
-----------------------

First term write lost in the reset synchroniser
  The host model wrote the four terms from the first clock after rst_n rose. rst_n is released
  through two flops, so the first write (the bit-6 term) landed while the term registers were
  still in reset, and terms_valid never rose. Every earlier convert and wake run therefore had
  e_6 = 0 while its figures counted the bench's e_6 = 3. An RTL run of the calibration-null
  host vectors in Icarus showed it. The host now waits two clocks after rst_n before writing,
  and the writes still land before the first sampling edge.

Status outputs of the cosimulation read wrong
  The first calibration-null run read cal_aborted low right after reset, where the RTL in
  Icarus and in a Verilator binary has it high. ngspice's Verilator shim tests every output bit
  with a 32-bit int mask (1 << i), so bit 31 of an output port reads as the OR of all higher
  bits and bits 32 and up read bits 0 and up again. Our single 43-bit output vector put the
  status flags and the term read-back there, while the analog controls and the result sat in
  bits 0 to 30 and were unaffected. The wrapper now has two output ports of 31 and 12 bits.
  Their order in ngspice's vector is the one in vlnggen's generated outputs.h, which the
  Makefile compares with rtl/newt_cosim.ports. A second sequencer instance in another d_cosim
  was tried first and crashed ngspice, because both libraries define the same Verilated model.

Planted preamp fault crashed the charge post
  Dividing the charge residue by the fitted DAC step first came with a guard that refused any
  step outside half to twice the nominal LSB. With the preamp enable tied off, the sampled charge
  bends the fit so far that the step falls to 0.43 to 1.42 mV, so the post raised an error, and
  the sign-off counts a crash as no catch. The guard now refuses only a step under 1 percent of
  an LSB (nulls that do not follow the code), and the faulty runs read 3.4 to 5.3 LSB of residue
  against the 0.25 LSB limit.

Real-number model
-----------------

Model gain taken with the preamp turned on
  The first sampler-gain measurement held +0.2 V and -0.2 V with the preamp turned on, as in
  conversion, and read a gain 1.3 percent above the ratio of the small-signal transfers. The
  model's LSB would then have been 1.5 percent small, 8 codes at 0.85 V. The preamp at 0.2 V
  off balance loads the top plates with its large-signal capacitance, which plays no part at the
  decisions, because the SAR decides at balance where the preamp's charge is the same for every
  code. The gain is now taken with the preamp parked (0.9986 at tt, the sampler's own charge), and
  the model's codes of the convert bench's eight inputs match the transistors' at tt.

Model LSB without the sampler's gain
  The first model took its weights from the parked transfers alone. Its LSB came out 0.24
  percent small, and two of the eight codes of the convert bench differed by one (model_error_lsb
  1 at tt, the row's limit). Dividing by the sampler's gain brought the difference to zero.

Floating calDAC code input in the tap deck
  One string's code input was written as {vdd} on the instance line. ngspice took that as a
  node named {vdd}, left floating, and the half-driven decoder loaded the lower half of the
  calDAC string, so tap 32 read 0.37 V instead of 0.46 V. The input is now tied to the supply
  node, and the model fails on taps that do not rise from VSSA.

Parked state never reached in the topnode deck
  The control loop switched the preamp to its parked state under `if $state eq parked`, which
  ngspice reads as a comparison of vectors, so the parked transfers repeated the hold ones to
  six digits. The switch now sits at the end of the first pass of the loop.

SystemVerilog features missing in Icarus
  A case statement on a string and an associative array with string keys compiled but failed
  at run time with VVP errors, so no model parameter was set. The parameter loader uses an
  if-chain and a queue of names, and fails on an unknown, repeated or missing name.

Clock gating and the routed sequencer
-------------------------------------

A term written on the sampling edge missed the conversion
  Capturing the term port on the free-running clock puts every write one clock later. The
  convert bench's last term write lands exactly on the 593.75 ns sampling edge, so its first
  conversion would have used the old term 3. A write that lands on a sampling edge is now
  forwarded into that conversion, because the host gave it before the edge.

Gated engine moved the calibration schedule
  With the calibration engine behind its own gate, its first edge after cal_start came one clock
  late, which would have moved every null that meas/calnull.py and meas/calibrate.py read by
  clock count. busy and rst_top now stay on the free-running clock, and the idle engine holds the
  state of the first calibration clock, so the schedule is as before.

Gated registers without a reset in Verilator
  Verilator starts every register at zero, so rst_n makes no falling edge at time zero and the
  gated engine and term registers were never reset in the whole-converter runs. Their gates now
  also open while rst_n is low.

Instance named cell
  slang rejected the clock gate's instance because `cell` is a SystemVerilog keyword. It is now
  latch_gate.

DRC on met3 side pins
  The kit's KLayout deck found 12 m3.6 (minimum area) items on the routed sequencer. The GDS
  carries pin shapes only on the pin layer, and some routes stopped short of a met3 side pin.
  Every pin now sits on the top or bottom edge in met2, at 0.03 ns of setup slack on the analog
  outputs in a trial.

Clock tree that toggles in power-down
  The first gated layout still drew 26.7 uA in power-down with the clock running. Clock-tree
  synthesis had used clkbuf_8 as root and sink buffer and added 12 to 13 delay buffers to balance
  the free-running branch against the gated ones, and those buffers toggle in power-down. A
  clkbuf_4 root and no latency balancing brought it to 14.2 uA; hold buffers on the data paths
  cover the remaining skew.

Clock-gate delay hidden from the analog outputs
  The SDC timed the 3 ns of dac, sub and cal from the launching flop's clock pin, so the delay
  of the gate and the tree behind it was never checked against the 28 ns that the strings and
  drivers need before latch. With clkbuf_2 throughout the true window was 27.92 ns. Each analog
  control is now checked against the latch output with the clock latency counted (0.43 ns of
  slack at the slow corner).

A failed power run passed
  The stock flow's make run pipes openroad through tee, which hid a failed power analysis. The
  power runs call openroad directly.

Offset deck's latch clock in power-down
  After the offset deck's search was shortened, its latch clock ran on into the power-down
  transient, and comparator_pd_current read 450 nA instead of 0.05 nA. The clock now stops
  before power-down.

Flow bench's CPU time
  The flow bench took 22 to 23 CPU-minutes on this machine, 15 to 16 of them in detailed routing.
  Pin access ran three times, at 3 to 4 CPU-minutes each: in global routing, again at the start of
  detailed routing, and once more after the antenna check of the routed design had placed a diode.
  That net's antenna had been fixed in global routing with a jumper, which the detailed router did
  not keep. The placement (55 % utilisation, density 0.70) also left 506 violations after the
  router's first pass, and each pass took about 100 s of CPU. Detailed routing now reuses the
  access points of global routing, which on the old layout gave the same violations on every pass
  and the same 28384 um of wire and 8637 vias. Global routing repairs antennas with diodes only,
  the core is at 40 % with one free site beside every cell, and global routing leaves 70 % of met1
  free. The bench now takes 8 to 9 CPU-minutes, about 2 of them in detailed routing (two runs each
  way on this machine). The core grew from 21021 to 28858 um2 and the three logic currents rose by
  1.0, 1.7 and 0.2 uA.

Sampler layout
--------------

Crossing stubs in the channel
  Every source, drain and gate rises on its own met1 stub into the channel between the rows, and
  the layout script refuses to write a GDS where stubs of two nets touch. Its first placement
  put the X strip of the SAMP-driven lvt device 0.1 um from the turn-on pfet's drain (GP), which
  came down from the boost row to the track just above X. Swapping the X and G tracks only moved
  the clash to the XXH drain. The lvt device now has its source and drain strips the other way
  round, so its X stub lands clear of the boost row.

Same-net stubs on one track
  The first GDS that passed the script's check failed m1.2 and via.2 in both DRC decks. The reset
  pfet's drain and the dummy's drain, and the turn-on pfet's gate and the X strip, came from the
  two rows onto the same track 0.2 um apart, each with its own via. The check only compared
  different nets. Stubs of one net that land within 0.6 um of each other now share one via and
  are joined by a met1 patch across the track.

Unequal coupling into the two top plates
  The first extraction coupled 0.08 fF of RST_TOP into TOPN and none into TOPP, because RST_TOP
  shared the TOP track in the unmirrored centre, and SAMPB coupled 0.17 fF into TOPP against
  0.08 fF into TOPN. The top_reset bench at tt read 0.096 mV of differential reset injection,
  against none with the schematic sampler. The input stubs were also unequal, because each half's
  own input ran on a different track and TOP lay between them. RST_TOP now has a track away from
  TOP, a grounded met1 line separates the centre from each half, and TOP runs below both input
  tracks, with every input stub reaching the upper one. SAMPB now couples 0.179 and 0.178 fF into
  the two top plates and RST_TOP no longer reaches either.

Comparator layout
-----------------

Latch clock shorted to VSSA
  The first extraction of the latch merged CLK with the substrate. The clock tap sat on the gate
  of a 0.15 um finger, and its via pad reached the VSSA strap of the strip beside it, which is
  only 0.27 um from the gate centre. The tap now sits on the axis between the two clock fingers,
  where the TAIL strip runs upwards and leaves room.

Enable delay input shorted to its output
  In the preamp's delay chain the first inverter's output run left its drain strap at the height
  of its own gate tap, 0.27 um away, and SAMP and DELAY1 became one net. Each inverter now takes
  its input to met1 0.6 um to the left of its gate, on the source side, whose straps run away
  from the channel.

Input-pair dummies kept by LVS
  The pair's end dummies first had their gates on VSSA and their diffusion on SOURCE, so LVS
  counted them as a third lvt device. Their gates are now tied to their own outer strip, which is
  on SOURCE, so each dummy is shorted and dropped.

Rules missed in the first drawings
  KLayout and Magic found a few spacing faults: li and met3 notches between a via pad and a
  narrower line of the same net, the p+ implant left 0.34 um apart between two guard rings,
  adjacent implants of the logic devices 0.1 um apart, and the poly contacts of PMOS gates
  0.19 um from p diffusion where 0.235 um is needed. The pads now match the line widths, the
  implant is closed between the rings and along each logic row, and PMOS gate contacts sit
  0.32 um from the diffusion.

Simulation cost of the drawn blocks
-----------------------------------

CI over its CPU budget with the drawn blocks
  The first clean-clone CI run with the comparator, the sampler and both strings extracted took
  220.2 CPU-minutes, against 164.0 before and a budget of 180. Every bench that holds a drawn
  block grew by 30 to 70 percent. A profile of the wake deck at tt (one thread, KLU) gave 100 s
  with every drawn leaf on its schematic, 117 s with only the strings on their schematic and
  150 s with all of them extracted. The extracted strings add about 2800 capacitors (2.8 pF of
  wiring on the calDAC string), and a run without them took 121 s, while dropping only those
  under 0.1 fF saved 5 percent. Three attempts at the cost in the layout and the benches did not
  pay. A VSSA shield over the strings' gate channel cut the calDAC string's capacitors from
  2290 to 1720 but added 15 to 30 fF to every leaf gate line, and settling at ss_cold grew from
  0.026 to 0.035 LSB. Fewer, wider header fingers saved nine MOSFETs and no measurable time.
  Bypass in the offset deck took 18 percent off a run but moved the ff_hot offset by four bins
  of the search (0.28 to 0.16 mV). What did pay is xtrtol=3 in the conversion decks in place of
  2: about 15 percent off each whole-converter run, with the same codes in the convert and
  wake runs at tt.
