PYTHON ?= python3
SIGNOFF ?= signoff
KLAYOUT ?= klayout
PDK_ROOT ?= /opt/pdk
CORNER ?= typical
CODE ?= 523
export PYTHONPATH := $(CURDIR)/python

rtl_vvp := build/rtl/adc_control.vvp
layout_gds := build/layout/mdac_core.gds

.PHONY: all deps rtl layout picture convert test signoff tables clean

all: rtl

# python packages the project imports, installed only where they are missing
deps:
	$(PYTHON) -c "import numpy, pytest, gdstk" 2>/dev/null || $(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest gdstk

rtl: $(rtl_vvp)

$(rtl_vvp): rtl/adc_control.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $<

# device cells from the kit's PCells, then the drawn cell from them
layout: deps $(layout_gds)

build/layout/devices.txt: layout/mdac_core.py
	mkdir -p $(dir $@)
	$(PYTHON) layout/mdac_core.py --devices > $@

build/layout/devices.done: build/layout/devices.txt layout/devices.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -rd devices=$< -r layout/devices.py
	touch $@

$(layout_gds): build/layout/devices.done layout/mdac_core.py
	$(PYTHON) layout/mdac_core.py

# the committed picture of the drawn cell
picture: layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -rd gds=$(layout_gds) \
		-rd png=doc/mdac_core.png -r layout/picture.py

convert: deps rtl
	$(PYTHON) -m oshcyc.convert --corner $(CORNER) --code $(CODE)

test: deps rtl
	$(PYTHON) -m pytest -q tests

signoff: deps rtl
	$(SIGNOFF) run signoff/oshcyc.toml

tables:
	$(PYTHON) -m oshcyc.gmid

clean:
	rm -rf build
