# ----------------------------------------------------------------------------
# Makefile  --  build, tests and sign-off of the Dalreso converter
# ----------------------------------------------------------------------------
PYTHON ?= python3
SIGNOFF ?= signoff

# Array sizing: gain of every bit and the top-plate parasitic in units,
# from the measured typical C_T of 1169.6 fF (make tone prints it).
GAIN      = 0.985
PARASITIC = 27

RTL_SIM = build/rtl/sar_ctrl

.PHONY: all rtl array tone test typical signoff pending clean

all: rtl test

# ---- logic, compiled for d_cosim
rtl: $(RTL_SIM)

$(RTL_SIM): rtl/sar_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# ---- generated parts
# Reservoir sizes into the array schematic, then the test tone from the
# typical top plate.
array:
	$(PYTHON) -m dalreso.closed_form --gain $(GAIN) --parasitic $(PARASITIC) --write spice/cap_array.spice

tone:
	$(PYTHON) -m dalreso.tone

# ---- tests
test:
	$(PYTHON) -m pytest -q tests

# ---- the converter at the typical corner
typical: rtl
	$(SIGNOFF) sim signoff/dalreso.toml adc_dc --corner tt

# ---- sign-off of every configuration
signoff: rtl
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

pending:
	@cat signoff/pending

clean:
	rm -rf build
