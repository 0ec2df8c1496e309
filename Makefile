# sawgrass-ppm: everything is driven from here. `make help` lists the targets.
VENV := build/venv
PYTHON := $(VENV)/bin/python
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

JOBS ?= $(shell nproc)

.PHONY: help all venv gmid stim rtl unit test demo signoff layout crossings offset-200 decode-mismatch datasheet clean

help:
	@echo "make gmid    gm/ID sizing tables and plots into build/gmid/"
	@echo "make stim    bench stimuli into build/stim/"
	@echo "make rtl     the phase generator for d_cosim (build/rtl/phasegen.vvp)"
	@echo "make unit    the project's unit tests (pytest)"
	@echo "make demo    decode 16 symbols at typical; bits and a plot into build/demo/"
	@echo "make test    what CI runs: build, unit tests, signoff run on every configuration"
	@echo "make layout  the drawn core: build/layout/bpi_core.gds and a PNG of it"
	@echo "make crossings   each block's shortest bench at the crossings of the ranges (outside CI)"
	@echo "make offset-200  the offset benches over 200 mismatch samples at tt (outside CI)"
	@echo "make decode-mismatch  the decode over 10 mismatch samples at every corner (outside CI)"
	@echo "make datasheet   doc/datasheet.md and its plots from the runs in build/signoff/"

all: stim rtl

# The Python packages the scripts and tests import, in a venv of the project's own, so that
# every target works on a fresh clone with an empty HOME.
venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --no-cache-dir -r requirements.txt
	touch $@

gmid: build/gmid/README.txt

build/gmid/README.txt: gmid/sweep.py $(VENV)/.installed
	$(PYTHON) gmid/sweep.py --out build/gmid
	$(PYTHON) gmid/plot.py build/gmid

stim: build/stim/README.txt

build/stim/README.txt: stim/gen.py $(VENV)/.installed
	$(PYTHON) stim/gen.py --out build/stim

rtl: build/rtl/phasegen.vvp

build/rtl/phasegen.vvp: rtl/phasegen.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/phasegen.sv

# The drawn core: Magic draws it from layout/*.tcl, KLayout makes the PNG for the documents.
PDK_ROOT ?= /opt/pdk
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/bpi_core.gds doc/img/bpi_core.png

build/layout/bpi_core.gds: $(wildcard layout/*.tcl)
	@mkdir -p build/layout
	$(MAGIC) layout/bpi_core.tcl > build/layout/magic.log 2>&1 </dev/null
	@grep -q "bpi_core: written" build/layout/magic.log || { tail -20 build/layout/magic.log; exit 1; }

doc/img/bpi_core.png: build/layout/bpi_core.gds scripts/layout_png.py
	klayout -zz -r scripts/layout_png.py -rd gds=$< -rd png=$@ -rd width=900

demo: all layout
	$(SIGNOFF) sim signoff/sawgrass.toml decode --corner tt
	$(PYTHON) scripts/demo.py build/signoff/sawgrass.sim.decode/spec/decode/tt build/demo

unit: $(VENV)/.installed
	$(PYTHON) -m pytest -q tests

signoff: all layout $(VENV)/.installed
	@echo "== signoff/pending: what is not met or not built yet"; cat signoff/pending
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; $(SIGNOFF) run $$c; done

test: all layout unit signoff

# Each block's shortest bench at the crossings of the ranges, into doc/crossings.md.
CROSSING_CORNERS := ff_hot_low,ss_cold_high,tt_rc_high,tt_rc_low,ss_cold_rc_low,ff_cold_rc_high
crossings: all
	@for b in bias gm switches comparator; do \
	  $(SIGNOFF) sim signoff/crossings/crossings.toml $$b --corner $(CROSSING_CORNERS) -j $(JOBS) \
	    --out build/crossings/$$b || echo "crossings: $$b did not finish"; done
	-$(SIGNOFF) sim signoff/crossings/crossings.toml decode --corner ff_hot_low,ss_cold_high -j 2 --out build/crossings/decode
	$(PYTHON) scripts/crossings.py build/crossings doc/crossings.md

# Offset over 200 fixed-seed samples at tt: the core as configured (extracted once drawn)
# and its schematic. A sample took about 1.8 min extracted and 0.45 min schematic (wall time
# in the clean-clone CI run of commit 14053e5, with the machine full).
offset-200: all
	$(SIGNOFF) sim signoff/sawgrass.toml offset offset_sch --corner tt --samples 200 -j $(JOBS) --out build/offset200
	@echo "== offset (signoff/sawgrass.toml)"; $(PYTHON) scripts/offset_stats.py build/offset200/spec/offset
	@echo "== offset_sch (schematic)"; $(PYTHON) scripts/offset_stats.py build/offset200/spec/offset_sch

# The decode on the nominal part and on 10 fixed-seed mismatch samples at each corner, into
# doc/decode_mismatch.md. Without --samples, signoff sim would take the row's 10 samples, so the
# nominal run asks for none. A sample that misses the row can end signoff sim non-zero, so its
# status is ignored here, and the script fails on a run that left no figures. The commit is
# taken before the runs, so that the page names the sources they were made from.
DECODE_CORNERS := tt,ss_cold,ss_hot,ff_cold
DECODE_NOMINAL := $(SIGNOFF) sim signoff/mismatch/decode.toml decode --corner $(DECODE_CORNERS) --samples 0 -j $(JOBS) --out build/decode_mismatch/nominal
DECODE_SAMPLES := $(SIGNOFF) sim signoff/mismatch/decode.toml decode --corner $(DECODE_CORNERS) --samples 10 -j $(JOBS) --out build/decode_mismatch/samples
decode-mismatch: all layout venv
	rm -rf build/decode_mismatch
	@mkdir -p build/decode_mismatch
	git describe --always --dirty > build/decode_mismatch/commit.txt
	-$(DECODE_NOMINAL)
	-$(DECODE_SAMPLES)
	$(PYTHON) scripts/decode_mismatch.py build/decode_mismatch doc/decode_mismatch.md \
	  --command "$(DECODE_NOMINAL)" --command "$(DECODE_SAMPLES)"

# The datasheet reads the sign-off runs as they stand and runs no simulation itself.
datasheet: $(VENV)/.installed
	$(PYTHON) scripts/datasheet.py --runs build/signoff --out doc

clean:
	rm -rf build
