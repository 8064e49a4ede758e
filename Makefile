# golref

PYTHON ?= python3
CONFIG := signoff/golref.toml

.PHONY: all rtl unit signoff test convert clean

all: rtl

rtl: build/golref_ctrl.vvp

build/golref_ctrl.vvp: rtl/golref_ctrl.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

unit:
	$(PYTHON) -m pytest -q

signoff: rtl
	signoff run $(CONFIG)

test: unit signoff

convert: rtl
	$(PYTHON) -m golref.conversion --print-code

clean:
	rm -rf build
