# sawgrass-ppm: everything is driven from here. `make help` lists the targets.
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: help all gmid stim rtl unit test demo signoff clean

help:
	@echo "make gmid    gm/ID sizing tables and plots into build/gmid/"
	@echo "make stim    bench stimuli into build/stim/"
	@echo "make rtl     the phase generator for d_cosim (build/rtl/phasegen.vvp)"
	@echo "make unit    the project's unit tests (pytest)"
	@echo "make demo    decode 16 symbols at typical; bits and a plot into build/demo/"
	@echo "make test    what CI runs: build, unit tests, signoff run on every configuration"

all: stim rtl

gmid: build/gmid/README.txt

build/gmid/README.txt: gmid/sweep.py
	$(PYTHON) gmid/sweep.py --out build/gmid
	$(PYTHON) gmid/plot.py build/gmid

stim: build/stim/README.txt

build/stim/README.txt: stim/gen.py
	$(PYTHON) stim/gen.py --out build/stim

rtl: build/rtl/phasegen.vvp

build/rtl/phasegen.vvp: rtl/phasegen.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/phasegen.sv

demo: all
	$(SIGNOFF) sim signoff/sawgrass.toml decode --corner tt
	$(PYTHON) scripts/demo.py build/signoff/sawgrass.sim.decode/spec/decode/tt build/demo

unit:
	$(PYTHON) -m pytest -q tests

signoff: all
	@echo "== signoff/pending: what is not met or not built yet"; cat signoff/pending
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; $(SIGNOFF) run $$c; done

test: all unit signoff

clean:
	rm -rf build
