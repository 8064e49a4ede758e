# golref

PYTHON ?= python3
CONFIG := signoff/golref.toml
CODE ?= 32

.PHONY: all rtl unit signoff test convert convert-search trim clean

all: rtl

rtl: build/golref_ctrl.vvp

build/golref_ctrl.vvp: rtl/golref_ctrl.sv
	mkdir -p build
	iverilog -g2012 -s golref_ctrl_cosim -o $@ $<

unit: rtl
	$(PYTHON) -m pytest -q

signoff: rtl
	signoff run $(CONFIG)

test: unit signoff

# one conversion at typical with the trim code loaded by override
convert: rtl
	SIGNOFF_DIR=build/convert $(PYTHON) -m golref.conversion --code $(CODE)

# the same with the co-simulated trim search first
convert-search: rtl
	SIGNOFF_DIR=build/convert $(PYTHON) -m golref.conversion

trim: rtl
	SIGNOFF_DIR=build/trim $(PYTHON) -m golref.trim

clean:
	rm -rf build
