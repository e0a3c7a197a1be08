PYTHON ?= python3
SIGNOFF ?= signoff
CORNER ?= typical
CODE ?= 523
export PYTHONPATH := $(CURDIR)/python

rtl_vvp := build/rtl/adc_control.vvp

.PHONY: all rtl convert test signoff tables clean

all: rtl

rtl: $(rtl_vvp)

$(rtl_vvp): rtl/adc_control.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $<

convert: rtl
	$(SIGNOFF) sim signoff/oshcyc.toml convert --corner $(CORNER) --at dc_code=$(CODE)

test: rtl
	$(PYTHON) -m pytest -q tests

signoff: rtl
	$(SIGNOFF) run signoff/oshcyc.toml

tables:
	$(PYTHON) -m oshcyc.gmid

clean:
	rm -rf build
