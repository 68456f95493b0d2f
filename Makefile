# maincompress build, tests and sign-off

PYTHON_VERSION_OK := $(shell python3 -c 'import sys; print(sys.version_info >= (3, 11))')
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CONFIG := signoff/maincompress.toml
CROSSING_BENCHES := stage frame loop reset_switch mirror ota_settle follower logic

.PHONY: all setup build bias check-bias layout pictures test channel logic signoff drift skew crossings flow datasheet linearity clean

all: build

setup: $(VENV)/stamp

$(VENV)/stamp: requirements.txt
	@test "$(PYTHON_VERSION_OK)" = True || { echo "python3 3.11 or newer is needed"; exit 1; }
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --upgrade pip
	$(VENV)/bin/python -m pip install --quiet -r requirements.txt
	touch $@

include mk/logic.mk

build: setup build/sequencer.vvp layout check-bias

# drawn blocks, from Magic and the kit's device generators
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := input_stage reset_switch subtract_mirror

layout: $(LAYOUTS:%=build/layout/%.gds)

# doc/layout_NAME.png of every layout built so far, through a Python that has the klayout module
pictures:
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE must name a Python with the klayout module"; exit 1; }
	$(PYTHON_EXE) layout/picture.py

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl < /dev/null > $*.log 2>&1 \
		|| { tail -20 $*.log; exit 1; }
	test -s $@ || { tail -20 build/layout/$*.log; echo "layout/$*.tcl wrote no GDS"; exit 1; }

# vrst for every corner, from the bias bench on nominal devices
bias: setup layout
	python3 benches/make_bias.py design/bias.csv

check-bias: setup layout
	python3 benches/make_bias.py build/bias.csv
	diff -u design/bias.csv build/bias.csv || { echo "design/bias.csv is stale: run make bias"; exit 1; }

test: setup
	python3 -m pytest -q tests

# the channel at tt: one photon and full scale from the transfer bench
channel: build
	signoff sim $(CONFIG) transfer --corner tt --samples 0

# long records of the channel model with noise, from the model bench's parameters of a sign-off run
linearity: setup
	python3 benches/linearity.py $(RUNS) $(if $(RUN_NAME),--name "$(RUN_NAME)")

# sequencer bench with the channel model, and the reset test, in Icarus (build/logic)
logic:
	python3 benches/logic/run.py

# each drawn block alone, and the drift points, beside the channel; every configuration runs even when one fails
# The block and drift runs are short, so they go in the background while the
# channel's benches take the cores, and their reports are printed after.
BLOCK_CONFIGS := $(LAYOUTS:%=signoff/%.toml) signoff/drift.toml

signoff: build
	mkdir -p build/signoff
	status=0; jobs=""; \
	for config in $(BLOCK_CONFIGS); do \
		signoff run $$config > build/signoff/$$(basename $$config .toml).out 2>&1 & jobs="$$jobs $$!"; \
	done; \
	signoff run $(CONFIG) || status=1; \
	for job in $$jobs; do wait $$job || status=1; done; \
	for config in $(BLOCK_CONFIGS); do cat build/signoff/$$(basename $$config .toml).out; done; \
	exit $$status

clean:
	rm -rf build spec

# datasheet curves and row table in doc/, from a channel sign-off run folder;
# RUN_NAME, if given, is how the outputs name that run (default: the folder)
RUNS := build/signoff/maincompress

datasheet: setup
	python3 doc/datasheet.py $(RUNS) $(if $(RUN_NAME),--name "$(RUN_NAME)")

# the sequencer through the stock OpenROAD flow, timed at the slow and fast corners (build/flow)
flow:
	flow/run

# every drift point of the table, outside CI (build/drift)
drift: build
	mkdir -p build/drift
	signoff sim benches/drift_all.toml drift -j 4 --out build/drift/runs > build/drift/summary.txt 2>&1; \
		status=$$?; cat build/drift/summary.txt; exit $$status

# every skew case of the skew bench at ss_cold and ff_cold, outside CI (build/skew)
# One corner at a time, because the bench runs two cases at once.
skew: build
	mkdir -p build/skew
	MAINCOMPRESS_SKEW_CASES=all signoff sim $(CONFIG) skew --corner ss_cold,ff_cold \
		-j 1 --out build/skew/runs > build/skew/summary.txt 2>&1; \
		status=$$?; cat build/skew/summary.txt; \
		for corner in ss_cold ff_cold; do \
			cp build/skew/runs/spec/skew/$$corner/skew_cases.csv build/skew/$$corner.csv || status=1; \
		done; exit $$status

# each block's shortest bench at the crossings of the ranges, outside CI
crossings: build
	mkdir -p build/crossings
	python3 benches/make_bias.py --config benches/crossings.toml build/crossings/bias.csv
	MAINCOMPRESS_BIAS_TABLE=build/crossings/bias.csv signoff sim benches/crossings.toml $(CROSSING_BENCHES) \
		-j 4 --out build/crossings/runs > build/crossings/summary.txt 2>&1; \
		status=$$?; cat build/crossings/summary.txt; exit $$status
