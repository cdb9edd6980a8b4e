# NEWT build, benches and tests

PYTHON   ?= python3
CORNER   ?= tt
CONFIG   := signoff/newt.toml
RTL      := rtl/newt_seq.sv rtl/newt_cal.sv rtl/newt_terms.sv rtl/newt_correct.sv rtl/newt_clock_gate.sv
MODEL    := model/newt_model_run.sv model/newt_core_model.sv
BENCHES  := wake convert overload calnull thd charge offset settle top_reset linearity sndr

.PHONY: all deps rtl model benches gds layout-picture test lint logic reset unit signoff crossings calibrate \
        linearity-yield mim-margin $(BENCHES) clean

all: deps rtl model benches gds

# Python packages that the measurement code and its tests import
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest numpy

# Sequencer for d_cosim, through Verilator: vlnggen names the library after the first .v file
rtl: build/rtl/newt_cosim.so

build/rtl/newt_cosim.so: rtl/newt_cosim.sv rtl/newt_cosim.ports $(RTL)
	@mkdir -p $(@D)
	cp rtl/newt_cosim.sv build/rtl/newt_cosim.v
	cd build/rtl && ngspice vlnggen newt_cosim.v $(addprefix ../../,$(RTL)) > vlnggen.log 2>&1 \
	  || { tail -20 vlnggen.log; exit 1; }
	@test -f $@ || { tail -20 build/rtl/vlnggen.log; exit 1; }
	@grep VL_DATA build/rtl/newt_cosim_obj_dir/outputs.h | tr -d ' ' \
	  | cmp -s - rtl/newt_cosim.ports || { echo "vlnggen changed the output port order"; rm -f $@; exit 1; }

# Real-number model around the sequencer, through Verilator, for the linearity, sndr and convert
# benches. WIDTHEXPAND is off because the model indexes its 17 and 65 string taps with the 4- and
# 6-bit codes.
model: build/model/newt_model_run

build/model/newt_model_run: $(MODEL) $(RTL)
	@mkdir -p $(@D)
	verilator --binary --timing -O3 -Wno-WIDTHEXPAND -j 2 --top-module newt_model_run \
	  -Mdir build/model/obj -o newt_model_run $(MODEL) $(RTL) > build/model/verilator.log 2>&1 \
	  || { tail -20 build/model/verilator.log; exit 1; }
	cp build/model/obj/newt_model_run $@

# Host vectors and sequence times of the wake deck
benches: build/benches/wake_host.vec build/benches/wake_times.spice

build/benches/wake_host.vec build/benches/wake_times.spice &: meas/hostvec.py
	@mkdir -p $(@D)
	$(PYTHON) -m meas.hostvec wake $(@D)

# Drawn leaves, through KLayout's Python module
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))

DRAWN := newt_cdac newt_sampler newt_preamp newt_latch newt_bias \
         newt_substring newt_calstring

gds: $(DRAWN:%=build/gds/%.gds)

$(DRAWN:%=build/gds/%.gds): layout/sky130.py

build/gds/newt_cdac.gds: layout/newt_cdac.py
	@mkdir -p $(@D)
	$(LAYOUT_PYTHON) layout/newt_cdac.py $@

build/gds/newt_sampler.gds: layout/newt_sampler.py
	@mkdir -p $(@D)
	$(LAYOUT_PYTHON) layout/newt_sampler.py $(@D)

build/gds/newt_preamp.gds build/gds/newt_latch.gds build/gds/newt_bias.gds &: layout/newt_comparator.py
	@mkdir -p $(@D)
	$(LAYOUT_PYTHON) layout/newt_comparator.py $(@D)

build/gds/newt_substring.gds build/gds/newt_calstring.gds &: layout/newt_strings.py analog/newt_substring.spice analog/newt_calstring.spice
	@mkdir -p $(@D)
	$(LAYOUT_PYTHON) layout/newt_strings.py $(@D)

# The layout pictures in doc/, made from the GDS and committed
layout-picture: $(DRAWN:%=build/gds/%.gds)
	for cell in $(DRAWN); do $(LAYOUT_PYTHON) layout/picture.py build/gds/$$cell.gds doc/$${cell}_layout.png; done

# One bench at one corner: make wake CORNER=ss_cold
$(BENCHES): all
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# Tests: measurement code, logic bench and reset test
test: unit lint logic reset

lint:
	verilator --lint-only -Wall --top-module newt_seq $(RTL)

unit: deps model
	$(PYTHON) -m pytest -q tests

build/rtl/newt_seq_tb.vvp: tb/newt_seq_tb.sv model/newt_core_model.sv $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ tb/newt_seq_tb.sv model/newt_core_model.sv $(RTL)

build/rtl/newt_reset_tb.vvp: tb/newt_reset_tb.sv $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ tb/newt_reset_tb.sv $(RTL)

logic: build/rtl/newt_seq_tb.vvp
	vvp -n $< | tee build/rtl/logic.log
	@grep -q '^failures = 0$$' build/rtl/logic.log

reset: build/rtl/newt_reset_tb.vvp
	vvp -n $< | tee build/rtl/reset.log
	@grep -q '^unknown_outputs = 0$$' build/rtl/reset.log

# The whole sign-off
signoff: all
	signoff run $(CONFIG)

# One full calibration on transistors at tt, mismatch seeds 1 and 2 (outside CI)
calibrate: all
	signoff sim records/calibrate.toml calibrate --corner tt --samples 2

# Linearity over 200 mismatch seeds at tt and ss_hot (outside CI). --seed 1 draws seeds 10001 to
# 10200, which CI never uses; the histogram needs matplotlib.
RECORD_JOBS ?= 6

linearity-yield: all
	signoff sim $(CONFIG) linearity --corner tt,ss_hot --samples 200 --seed 1 -j $(RECORD_JOBS) \
	  --out build/records/yield > build/records-yield.log 2>&1 || true
	$(PYTHON) -m meas.linearity_record build/records/yield/spec/linearity --png doc/newt_mid_edge.png

# The same at tt with the MIM matching of the kit's reference cap_mim_m3_1 model (outside CI)
mim-margin: all
	signoff sim $(CONFIG) linearity --corner tt --samples 20 --at sw_mm_cmim=0.028 -j $(RECORD_JOBS) \
	  --out build/records/mim > build/records-mim.log 2>&1 || true
	$(PYTHON) -m meas.linearity_record build/records/mim/spec/linearity

# Block benches at the crossings of supply, temperature, transistors and passives (outside CI)
crossings: all
	signoff run crossings/crossings.toml

clean:
	rm -rf build

# Sequencer through the stock OpenROAD flow, in build/flow
.PHONY: flow
flow:
	bash flow/run.sh build/flow
