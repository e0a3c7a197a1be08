PYTHON ?= python3
SIGNOFF ?= signoff
CORNER ?= typical
CODE ?= 523
export PYTHONPATH := $(CURDIR)/python

rtl_vvp := build/rtl/adc_control.vvp

.PHONY: all deps rtl convert test signoff tables clean

all: rtl

# python packages the project imports, installed only where they are missing
deps:
	$(PYTHON) -c "import numpy, pytest, gdstk" 2>/dev/null || $(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest gdstk

rtl: $(rtl_vvp)

$(rtl_vvp): rtl/adc_control.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $<

convert: deps rtl
	$(SIGNOFF) sim signoff/oshcyc.toml convert --corner $(CORNER) --at dc_code=$(CODE)

test: deps rtl
	$(PYTHON) -m pytest -q tests

signoff: deps rtl
	$(SIGNOFF) run signoff/oshcyc.toml

tables:
	$(PYTHON) -m oshcyc.gmid

clean:
	rm -rf build
