# ==============================================================================
# Makefile  Build, simulate and sign off prawakesigma
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/prawakesigma.toml
CORES   ?= $(shell nproc)
SIMJOBS ?= 2

.PHONY: all build tables gds core layout-plot loop corner-blocks centre threshold-sweep dac2-step idle-frozen typ corners crossings agreement tone-check threshold-sigma model wake signoff datasheet test pending clean

all: build

# ------------------------------------------------------------------ build
build: tables build/wake_seq.spice build/wake_seq_model.spice build/quantizer_servo.spice gds lvs-schematics

tables: build/tables/inverter_delay.csv

build/tables/inverter_delay.csv: scripts/device_tables.py
	$(PYTHON) scripts/device_tables.py

build/quantizer_servo.spice: scripts/quantizer_servo.py
	$(PYTHON) scripts/quantizer_servo.py

loop:
	$(PYTHON) scripts/loop_design.py

# ------------------------------------------------------------------ layout
QUANTIZER_GDS := build/gds/clkdly.gds build/gds/preamp.gds build/gds/comparator.gds build/gds/dac1.gds

gds: build/gds/ota.gds build/gds/int1_rc.gds $(QUANTIZER_GDS)

build/gds/ota.gds build/gds/int1_rc.gds &: layout/core.py cells/ota.spice cells/int1_rc.spice
	$(PYTHON) layout/core.py build/gds

core: gds
	$(SIGNOFF) run signoff/core.toml

.PHONY: quantizer-gds quantizer lvs-schematics
quantizer-gds: $(QUANTIZER_GDS)

# The drawn quantizer cells are still simulated from their schematics in the
# modulator's sign-off, with estimated wire loads. LVS takes copies without them,
# since the extraction holds the real ones.
LVS_SCHEMATICS := build/lvs/clkdly.spice build/lvs/comparator.spice build/lvs/dac1.spice
lvs-schematics: $(LVS_SCHEMATICS)

build/lvs/%.spice: cells/%.spice
	@mkdir -p build/lvs
	grep -v -i '^X[^ ]* .* cparasitic ' $< > $@

$(QUANTIZER_GDS) &: layout/quantizer.py layout/core.py cells/clkdly.spice cells/preamp.spice cells/comparator.spice cells/dac1.spice
	$(PYTHON) layout/quantizer.py build/gds

quantizer: gds
	$(SIGNOFF) run signoff/quantizer.toml

layout-plot: gds
	$(PYTHON) scripts/plot_layout.py build/gds/ota.gds build/gds/int1_rc.gds doc/core_layout.png
	$(PYTHON) scripts/plot_layout.py $(QUANTIZER_GDS) doc/quantizer_layout.png

# Model bench at each corner (one at a time, two simulator processes), then the centred values
corner-blocks: build
	$(PYTHON) scripts/corner_blocks.py

centre: corner-blocks
	$(PYTHON) scripts/loop_design.py --centre

# the loop model with each threshold moved by 2 mV and with both scaled, on the runs that
# make corner-blocks leaves in build/corners
threshold-sweep:
	$(PYTHON) review/threshold_sweep.py

include make/seq.mk

# ------------------------------------------------------------------ simulation
typ: build
	$(SIGNOFF) sim $(CONFIG) tone --corner tt --out build/typ
	$(PYTHON) scripts/plot_tone.py build/typ build/typ/tone.png

corners: build
	$(SIGNOFF) run $(CONFIG) -j $(CORES)

# the 65536-clock loop model at the worst corner, with parameters from its block runs
model: build
	$(PYTHON) scripts/model_run.py

# outside CI: dc, wake and the model at the corners where supply, temperature and passives cross
crossings: build
	$(PYTHON) review/crossings.py -j $(CORES)

# outside CI: model against transistors on the DC staircase at one corner
CORNER ?= tt
agreement: build
	$(PYTHON) review/agreement_run.py --corner $(CORNER)

# outside CI: the tone at tt with DAC1, virtual ground and references probed, reltol 3e-4 and 1e-4
tone-check: build
	$(PYTHON) review/tone_check.py

wake: seq-bench

# outside CI: a DAC2 unit step at tt, ss_cold and ff_hot, eight segments against lumped rppd
dac2-step:
	$(PYTHON) review/dac2_step.py

# outside CI: the idle bench at ff_hot with each quantizer code held by .ic
idle-frozen: build
	$(SIGNOFF) sim $(CONFIG) idle --corner ff_hot --samples 0 -j 1 --out build/idle_frozen/signoff
	$(PYTHON) review/idle_frozen.py build/idle_frozen/signoff --corner ff_hot

# 20 fixed-seed mismatch samples of the model bench's quantizer at tt
threshold-sigma: build
	$(SIGNOFF) sim $(CONFIG) model --corner tt --samples 20 -j $(SIMJOBS) --out build/threshold_sigma
	$(PYTHON) scripts/threshold_sigma.py build/threshold_sigma data/threshold_sigma.csv

signoff: build
	$(SIGNOFF) run $(CONFIG) -j $(CORES)

# RUN names the sign-off run whose figures the datasheet and the README show. The block
# runs are named outright, so that a missing one stops the datasheet.
RUN ?= the sign-off run in build/signoff/prawakesigma
BLOCK_RUNS = build/signoff/core build/signoff/quantizer
datasheet:
	$(PYTHON) scripts/datasheet_plots.py build/signoff/prawakesigma doc --run "$(RUN)"
	$(PYTHON) scripts/plot_tone.py build/signoff/prawakesigma/spec/tone doc/tone_tt.png
	$(PYTHON) scripts/datasheet.py build/signoff/prawakesigma doc/datasheet.rst --run "$(RUN)" --plots \
		--blocks $(BLOCK_RUNS) --readme README.md

# ------------------------------------------------------------------ tests
test:
	$(PYTHON) -m pytest -q tests

pending:
	@cat signoff/pending

clean:
	rm -rf build
