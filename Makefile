# ==============================================================================
# Makefile  Build, simulate and sign off prawakesigma
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/prawakesigma.toml
CORES   ?= $(shell nproc)
SIMJOBS ?= 2

.PHONY: all build tables loop typ corners model wake signoff datasheet test pending clean threshold-sigma

all: build

# ------------------------------------------------------------------ build
build: tables build/wake_seq.spice

tables: build/tables/inverter_delay.csv

build/tables/inverter_delay.csv: scripts/device_tables.py
	$(PYTHON) scripts/device_tables.py

loop:
	$(PYTHON) scripts/loop_design.py

include make/seq.mk

# ------------------------------------------------------------------ simulation
typ: build
	$(SIGNOFF) sim $(CONFIG) tone --corner tt --out build/typ
	$(PYTHON) scripts/plot_tone.py build/typ build/typ/tone.png

corners: build
	$(SIGNOFF) run $(CONFIG) -j $(CORES)

model:
	$(PYTHON) scripts/model_run.py

wake: seq-bench

# 20 fixed-seed mismatch samples of the quantizer bench at tt
threshold-sigma: build
	$(SIGNOFF) sim $(CONFIG) quantizer --corner tt --samples 20 -j $(SIMJOBS) --out build/threshold_sigma
	$(PYTHON) scripts/threshold_sigma.py build/threshold_sigma data/threshold_sigma.csv

signoff: build
	$(SIGNOFF) run $(CONFIG) -j $(CORES)

# RUN names the sign-off run whose figures the datasheet shows
RUN ?= the sign-off run in build/signoff/prawakesigma
datasheet:
	$(PYTHON) scripts/datasheet.py build/signoff/prawakesigma doc/datasheet.rst --run "$(RUN)"

# ------------------------------------------------------------------ tests
test:
	$(PYTHON) -m pytest -q tests

pending:
	@cat signoff/pending

clean:
	rm -rf build
