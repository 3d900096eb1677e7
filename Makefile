# ----------------------------------------------------------------------------
# Makefile  --  build, tests and sign-off of the Dalreso converter
# ----------------------------------------------------------------------------
PYTHON ?= python3
SIGNOFF ?= signoff

# Cores as nproc counts them. Every job count below follows them, and so
# do the converter benches, which start at most one ngspice a core in all
# (dalreso/ngspice.py).
CORES ?= $(shell nproc)

# Array sizing at the gain of dalreso/closed_form.py, from the drawn array as
# the block runs of adc_dc measure it at tt on its extraction: the weight of
# one unit (C_8/256,
# TopMetal1 coupling included) in fF, the top-plate parasitic beside the 512
# units of a side in those units, and each bit's bottom-plate load in fF,
# MSB first. The loads were measured before the crossbar PMOS were drawn at
# 0.26 um; they now measure 0.1 to 0.6 fF more, which moves no bit's step
# by more than 0.006 LSB in the per-bit form, so the array was not resized.
# The parasitic of 89 units was measured with the 80 um comparator pair; with
# the 30 um pair it is 59 at tt, which moves no bit's gain against bit 8 by
# more than 0.0006 in the per-bit form (doc/failures.rst 2.9), so the array
# was not resized for that either.
UNIT      = 2.3236
PARASITIC = 89.0
LOADS     = 30.7,18.9,13.5,9.8,4.6,4.4,3.8,4.2,5.9

# Each bit's step in the transistors falls short of the per-bit form by
# charge that its switches put on the plates, nearly the same in volts for
# every bit, so a larger share of the small bits' steps. The figures, in %
# and MSB first, are from the steps run of the model's block runs at tt with
# mismatch off (dalreso/converter.py, then one deck of three conversions
# from power-up), on the array drawn before this correction and with the
# 80 um comparator pair. Bit 8 keeps G and bit k is sized for
# G (1 - s_8) / (1 - s_k).
SHORTFALL = 0.11,0.17,0.20,0.64,0.75,1.55,1.63,1.23,-0.71

RTL_SIM = build/rtl/sar_ctrl
MODEL_SOURCES = rtl/sar_ctrl.sv model/dalreso_adc.sv model/model_tb.sv

.PHONY: all rtl model logic flow array idle layout layout-png plots test typical signoff pending clean

all: rtl model test

# ---- logic, compiled for d_cosim
rtl: $(RTL_SIM)

$(RTL_SIM): rtl/sar_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# ---- real-number model in both simulators
model: build/model/verilator/model_tb build/model/model_tb.vvp

build/model/verilator/model_tb: $(MODEL_SOURCES)
	mkdir -p build/model
	verilator --binary --build-jobs $(CORES) --timing -O2 -Wno-fatal -Wno-lint -Wno-style --top-module model_tb \
	  -Mdir build/model/verilator -o model_tb $(MODEL_SOURCES) > build/model/verilator.log 2>&1 \
	  || { cat build/model/verilator.log; exit 1; }

build/model/model_tb.vvp: $(MODEL_SOURCES)
	mkdir -p build/model
	iverilog -g2012 -o $@ $(MODEL_SOURCES)

# ---- logic bench, reset test and the stock OpenROAD flow, as signoff runs them
logic:
	$(PYTHON) bench/logic.py

flow:
	$(PYTHON) flow/run.py

# ---- generated parts
# Reservoir sizes into the array schematic
array:
	$(PYTHON) -m dalreso.array --unit $(UNIT) --parasitic $(PARASITIC) \
	  --loads $(LOADS) --shortfall $(SHORTFALL) --write spice/cap_array.spice

# Idle states that the converter decks start from (bench/idle), written
# from the header and netlist of an adc_dc run at each corner. They must be
# written again after any change in spice/, which the decks refuse otherwise.
IDLE_RUN ?= build/signoff/dalreso.sim.adc_dc/spec/adc_dc

idle:
	for corner in tt slow_cold fast_hot; do \
	  $(PYTHON) -m dalreso.converter $$corner $(IDLE_RUN)/$$corner/header.spice \
	    $(IDLE_RUN)/$$corner/cells.spice build/idle/$$corner || exit 1; \
	done

# The drawn array, from the tables that make array writes
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout:
	mkdir -p build/cap_array
	rm -f build/cap_array/cap_array.gds
	$(MAGIC) layout/cap_array.tcl < /dev/null > build/cap_array/draw.log 2>&1
	test -s build/cap_array/cap_array.gds

layout-png: layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/cap_array_png.py \
	  -rd gds=build/cap_array/cap_array.gds -rd png=doc/cap_array.png

# ---- datasheet plots from a run of signoff/dalreso.toml
RUNS ?= build/signoff/dalreso

plots:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) -m dalreso.plots --runs $(RUNS) --out doc

# ---- tests
test:
	$(PYTHON) -m pytest -q tests

# ---- the converter at the typical corner
typical: rtl
	$(SIGNOFF) sim signoff/dalreso.toml adc_dc --corner tt

# ---- sign-off of every configuration
# The configurations run side by side, each into a log of its own, which is
# printed once all have ended. dalreso takes a run a core, and its converter
# benches share one ngspice a core between them, so the comparator samples
# fill the cores that the converter leaves. The short block runs take a
# quarter of the cores and the drawn array one, since its tools run alone.
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS_dalreso   = $(CORES)
JOBS_blocks    = $(shell echo $$(( ($(CORES) + 3) / 4 )))
JOBS_cap_array = 1

signoff: rtl model layout
	@mkdir -p build/logs; status=0; pids=""; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  case $$name in dalreso) jobs=$(JOBS_dalreso);; blocks) jobs=$(JOBS_blocks);; *) jobs=$(JOBS_cap_array);; esac; \
	  ( start=$$(date +%s); $(SIGNOFF) run $$config -j $$jobs > build/logs/$$name.log 2>&1; code=$$?; \
	    echo "$$name: exit $$code after $$(( $$(date +%s) - start )) s" >> build/logs/$$name.log; \
	    exit $$code ) & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
	  echo "==== $$config"; cat build/logs/$$(basename $$config .toml).log; \
	done; \
	exit $$status

pending:
	@cat signoff/pending

clean:
	rm -rf build
