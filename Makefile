SHELL := /bin/bash
PYTHON ?= python3
SIGNOFF ?= signoff
KLAYOUT ?= klayout
# the kit's PCell library writes its preprocessed modules to the temporary folder under
# fixed names, so two builds side by side (the fault copies) race on them: each build
# runs KLayout with its own temporary folder
klayout_run = mkdir -p build/layout/tmp && TMPDIR=$(abspath build/layout/tmp) \
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz
PDK_ROOT ?= /opt/pdk
CORNER ?= typical
CODE ?= 523
export PYTHONPATH := $(CURDIR)/python

rtl_vvp := build/rtl/adc_control.vvp
layout_gds := build/layout/mdac_core.gds
magic_netlist := build/magic/mdac_core.spice
core_netlist := build/folded/mdac_core.spice

crossings_config := signoff/crossings/oshcyc_crossings.toml
CROSSINGS ?= slow_cold_high,fast_hot_low,slow_bcs_passives,fast_wcs_passives
CROSSING_BENCHES ?= loop noise comparator phases residue convert
SAMPLES ?= 5
MISMATCH_BENCHES ?= residue convert
MISMATCH_JOBS ?= 2
MISMATCH_CODES ?= 8,150,383,500,523,640,873,1015

.PHONY: all deps rtl layout extracted picture convert test signoff tables crossings mismatch records clean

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
	$(klayout_run) -rd devices=$< -r layout/devices.py
	touch $@

$(layout_gds): build/layout/devices.done layout/mdac_core.py
	$(PYTHON) layout/mdac_core.py

# the netlist that the sign-off simulates: Magic's extraction of the drawn core, which
# signoff matches against the schematic, with its parallel fingers folded
extracted: layout $(core_netlist)

$(magic_netlist): $(layout_gds) spice/mdac_core.sp spice/opamp.sp spice/capacitor_array.sp
	$(SIGNOFF) extract signoff/mdac_core.toml mdac_core -D core_netlist= --to $(dir $@) --out build/signoff/magic

$(core_netlist): $(magic_netlist) python/oshcyc/fold.py
	$(PYTHON) -m oshcyc.fold $< $@

# the committed picture of the drawn cell
picture: layout
	$(klayout_run) -rd gds=$(layout_gds) -rd png=doc/mdac_core.png -r layout/picture.py

convert: deps rtl
	$(PYTHON) -m oshcyc.convert --corner $(CORNER) --code $(CODE)

test: deps rtl
	$(PYTHON) -m pytest -q tests

signoff: deps rtl extracted
	$(SIGNOFF) run signoff/oshcyc.toml

tables:
	$(PYTHON) -m oshcyc.gmid

# a judged signoff sim into build/OUT, with its log, and its commit and command in OUT.run
judged = run() { out=$$1; shift; \
	printf '%s\n%s\n' "$$(git describe --always --dirty)" "signoff sim $$* --out build/$$out" > build/$$out.run; \
	$(SIGNOFF) sim "$$@" --out build/$$out 2>&1 | tee build/$$out.log; \
	[ $${PIPESTATUS[0]} -eq 0 ] || status=1; }

# Not part of CI. Each block's shortest bench once at every crossing, judged by the rows
# of the crossings configuration, which CI never reads. cmstart runs two decks at once
# itself, so it runs alone to keep two simulations at a time. The loop and noise benches
# run once more on the schematic, whose device names the saturation check can report.
crossings: deps rtl extracted
	mkdir -p build/crossings
	status=0; $(judged); \
	run crossings/blocks $(crossings_config) $(CROSSING_BENCHES) --corner $(CROSSINGS) -j 2; \
	run crossings/cmstart $(crossings_config) cmstart --corner $(CROSSINGS) -j 1; \
	run crossings/schematic $(crossings_config) loop noise --corner $(CROSSINGS) -j 2 --schematic; \
	exit $$status

# Not part of CI. Fixed-seed mismatch at typical, SAMPLES seeds and the run without
# mismatch: residue gains and input-referred offset, and the eight conversions. signoff
# sim leaves a row's at values out of its mismatch samples, so convert names its codes.
mismatch: deps rtl extracted
	mkdir -p build/mismatch
	status=0; $(judged); \
	for bench in $(MISMATCH_BENCHES); do \
		sweep=; [ $$bench = convert ] && sweep="--at dc_code=$(MISMATCH_CODES)"; \
		run mismatch/$$bench signoff/oshcyc.toml $$bench --corner typical --samples $(SAMPLES) $$sweep -j $(MISMATCH_JOBS); \
	done; \
	exit $$status

# tables of the verification record from the crossings and mismatch run folders
records:
	$(PYTHON) -m oshcyc.records build/crossings build/mismatch

clean:
	rm -rf build
