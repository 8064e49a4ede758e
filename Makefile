# golref

# the environment that .ci/run installs, where there is one
PYTHON ?= $(if $(wildcard build/venv/bin/python),build/venv/bin/python,python3)
CONFIG := signoff/golref.toml
CORE_CONFIG := signoff/golref_dac_core.toml
CODE ?= 32
PDK_ROOT ?= /opt/pdk
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: all rtl gds layout layout-picture unit signoff test convert convert-code convergence calibration oscillator trim trim-model sndr logic flow plots crossed crossed-oscillator clean

all: rtl layout

rtl: build/golref_ctrl.vvp

build/golref_ctrl.vvp: rtl/golref_ctrl.sv
	mkdir -p build
	iverilog -g2012 -s golref_ctrl_cosim -o $@ $<

# DAC core layout, and its extracted netlist without the shorted dummies
gds: build/layout/golref_dac_core.gds

build/layout/golref_dac_core.gds: layout/golref_dac_core.py
	mkdir -p build/layout
	$(KLAYOUT) -r $< -rd out=build/layout

layout: build/layout/golref_dac_core.extracted.spice

# The sign-off configurations name the project's netlist, so Magic's comes from a configuration
# of its own.
build/layout/golref_dac_core.extracted.spice: build/layout/golref_dac_core.gds spice/golref_dac_core.spice golref/extracted.py
	signoff extract layout/magic_extract.toml golref_dac_core
	$(PYTHON) -m golref.extracted build/extracted/golref_dac_core.spice $@

# the committed picture of the layout
layout-picture:
	$(KLAYOUT) -r layout/golref_dac_core.py -rd out=build/layout -rd picture=doc/golref_dac_core_layout.png

unit: rtl
	$(PYTHON) -m pytest -q

# Both configurations run side by side; the drawn core's log is printed once both have ended.
signoff: rtl layout
	signoff run $(CORE_CONFIG) > build/core_signoff.log 2>&1 & core=$$!; \
	status=0; signoff run $(CONFIG) || status=1; \
	wait $$core || status=1; cat build/core_signoff.log; exit $$status

test: unit signoff

# one conversion at typical: code search, reference, frame (CYCLES stops the frame early)
CYCLES ?= 256
convert: rtl
	SIGNOFF_DIR=build/convert $(PYTHON) -m golref.conversion --cycles $(CYCLES)

# the same with the search skipped and CODE loaded
convert-code: rtl
	SIGNOFF_DIR=build/convert_$(CODE) $(PYTHON) -m golref.conversion --code $(CODE) --cycles $(CYCLES)

# the first 20 frame cycles at reltol 1e-4 and 1e-5
convergence: rtl
	SIGNOFF_DIR=build/convergence $(PYTHON) -m golref.convergence --code $(CODE)

# oscillator-mode cycles, then the first conversion cycles
calibration: rtl
	SIGNOFF_DIR=build/calibration $(PYTHON) -m golref.calibration --code $(CODE)

# t at CODE from a short oscillator transient
oscillator:
	SIGNOFF_DIR=build/oscillator $(PYTHON) -m golref.oscillator $(CODE)

trim: rtl
	SIGNOFF_DIR=build/trim $(PYTHON) -m golref.trim

# the model's trim search and SNDR at typical, with their block runs
trim-model: rtl
	SIGNOFF_DIR=build/trim_model $(PYTHON) -m golref.trim_model

sndr: rtl
	SIGNOFF_DIR=build/sndr $(PYTHON) -m golref.sndr

# the controller's testbench around the model, and its reset test
logic:
	SIGNOFF_DIR=build/logic $(PYTHON) -m golref.logic bench
	SIGNOFF_DIR=build/logic_reset $(PYTHON) -m golref.logic reset

# the controller routed by the stock flow, timed at the slow and fast corners
flow:
	SIGNOFF_DIR=build/flow $(PYTHON) -m golref.flow

# datasheet plots from the last signoff run of signoff/golref.toml
plots:
	$(PYTHON) tools/plots.py build/signoff/golref --out doc

# BENCH at each crossed corner of tests/cases/crossed_corners.toml, not a sign-off
CROSSED := slow_hot fast_cold fast_hot_low slow_cold_high slow_passives_bcs fast_passives_wcs
BENCH ?= ota1_loop
crossed: rtl
	status=0; for corner in $(CROSSED); do \
	  signoff sim tests/cases/crossed_corners.toml $(BENCH) --corner $$corner --samples 0 || status=1; \
	done; exit $$status

# t at codes 0 and 63 at each crossed corner
crossed-oscillator:
	SIGNOFF_DIR=build/crossed $(PYTHON) -m golref.crossed 0 63

clean:
	rm -rf build
