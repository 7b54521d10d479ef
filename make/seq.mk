# ==============================================================================
# seq.mk  Make rules of the wake-up sequencer
# ==============================================================================

SEQ_PYTHON ?= python3

.PHONY: seq-bench seq-flow

# ---------------------------------------------------------------- transistor netlist and event-driven model
build/wake_seq.spice build/wake_seq_model.spice &: rtl/wake_seq.sv scripts/synth_seq.py
	$(SEQ_PYTHON) scripts/synth_seq.py --out build/wake_seq.spice

# ---------------------------------------------------------------- cocotb testbench and reset test
seq-bench:
	$(SEQ_PYTHON) tests/seq/run.py

# ---------------------------------------------------------------- stock OpenROAD flow
seq-flow:
	$(SEQ_PYTHON) flow/seq/run.py
