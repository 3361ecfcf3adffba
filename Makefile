VENV := .venv
PYTHON := $(VENV)/bin/python
WORKERS ?= 8
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
PYTHON_EXE ?= /opt/eda/bin/python3
LAYOUTS := $(patsubst layout/%.py,build/gds/%.gds,$(filter-out layout/parts.py,$(wildcard layout/*.py)))
ABSTRACTS := build/lef/lna_top.lef

.PHONY: all test signoff check sim optimize crossings crossings-diff trim-samples trim-errors trim-errors-diff two-tone plots results results-diff layout clean

all: $(VENV)/done build/osdi/lna.osdi
	$(PYTHON) -m compileall -q lna benches
	mkdir -p build

# the behavioural model, compiled from its Verilog-A
build/osdi/lna.osdi: model/lna.va
	mkdir -p build/osdi
	openvaf $< -o $@

$(VENV)/done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# klayout.db scripts, one a block, each importing the cells it places
layout: $(LAYOUTS) $(ABSTRACTS)

build/gds/%.gds: layout/%.py $(wildcard layout/*.py)
	mkdir -p build/gds
	$(PYTHON_EXE) $< $@

# the hard macro's abstract, read back from its GDS
build/lef/%.lef: build/gds/%.gds spice/%.spice lna/lef.py | $(VENV)/done
	mkdir -p build/lef
	$(PYTHON) -m lna.lef $< spice/$*.spice $@

test: all
	$(PYTHON) -m pytest -q tests

signoff: all layout
	signoff run signoff/lna.toml

# one bench at one corner, as in make sim BENCH=trim CORNER=ss_cold, with the venv on PATH for scikit-rf
CONFIG ?= signoff/lna.toml
BENCH ?= trim
CORNER ?= tt
SAMPLES ?= 0
sim: all layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples $(SAMPLES) --out build/sim/$(BENCH)_$(CORNER)

# every configuration, then the open items
# The two model configurations run side by side, each into its own log, which ends with its time.
MODELS := signoff/lna.toml signoff/lna_diff.toml
check: test layout
	mkdir -p build/check
	status=0; \
	for config in $(MODELS); do \
	    name=$$(basename $$config .toml); \
	    ( start=$$(date +%s); signoff run $$config > build/check/$$name.log 2>&1; code=$$?; \
	      echo "$$name took $$(( $$(date +%s) - start )) s" >> build/check/$$name.log; exit $$code ) & \
	    eval pid_$$name=$$!; \
	done; \
	wait $$pid_lna || status=1; \
	wait $$pid_lna_diff || status=1; \
	for config in $(MODELS); do cat build/check/$$(basename $$config .toml).log; done; \
	for config in signoff/*.toml; do \
	    case " $(MODELS) " in *" $$config "*) continue ;; esac; \
	    case $$config in *.limits.toml) continue ;; esac; \
	    signoff run $$config || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

optimize: all
	$(PYTHON) -m lna.optimize --workers $(WORKERS)

# shortest benches at the crossings of the ranges, outside CI
crossings: all layout
	$(PYTHON) benches/crossings.py --workers $(WORKERS)

# the same for the differential blocks, on the schematic
crossings-diff: all
	$(PYTHON) benches/crossings.py --differential --workers $(WORKERS)

# the trim over five fixed-seed mismatch samples at tt, outside CI
trim-samples: all layout
	signoff sim signoff/lna.toml trim --corner tt --samples 5 --out build/trim_samples > runs/trim_samples.txt 2>&1

# the trim over the swept part shapes under reading errors, outside CI
trim-errors: all
	$(PYTHON) tests/trim_errors.py --workers $(WORKERS) --output runs/trim_reading_error.txt

# the differential part shapes from their own runs, then the trim over them under reading errors, outside CI
trim-errors-diff: all
	$(PYTHON) tests/cases/make_trim_shapes.py --differential --workers 2
	$(PYTHON) tests/trim_errors.py --design diff --workers $(WORKERS) --output runs/trim_reading_error_diff.txt

# the transistors' compression and two-tone runs beside the model's, outside CI
two-tone: all layout
	$(PYTHON) benches/two_tone.py

# the datasheet's curves, from the last make signoff
plots: all
	$(PYTHON) doc/plots.py

# the README's and the datasheet's tables of results, from the last make signoff
LABEL ?= $(shell git describe --always --dirty)
results: all
	$(PYTHON) doc/results.py --label "$(LABEL)"

# the README's differential table, from the last signoff run signoff/lna_diff.toml
results-diff: all
	$(PYTHON) doc/results.py --differential --label "$(LABEL)"

clean:
	rm -rf build
