# kawa-tally
CONFIG := signoff/kawa_tally.toml
CROSSED := signoff/crossed.toml
DRAWN := signoff/integrator1.toml
PYTHON ?= python3
CORNER ?= typical

.PHONY: sim model sweep sine layout logic decimator flow test pytest signoff results

# Whole modulator at half of full scale, one corner
sim: layout
	signoff sim $(CONFIG) modulator --corner $(CORNER) --samples 0

# Loop model from the block runs, at the corners of its rows
model: layout
	signoff sim $(CONFIG) model --corner typical
	signoff sim $(CONFIG) model --corner slow

# Model SNDR against input level at typical and slow, and the model on the transistor sine's record
sweep: layout
	signoff sim $(CONFIG) model --corner typical,slow -j 2 --out build/model
	$(PYTHON) scripts/model_sweep.py build/model

# Transistor sine at -6 dBFS over 4096 cycles, about an hour a corner
sine: layout
	signoff sim $(CONFIG) sine --corner typical,slow -j 2

# Draw and extract integrator1, then match its netlist to the schematic
layout:
	$(PYTHON) layout/integrator1.py
	signoff extract $(DRAWN) integrator1

# Decimator RTL against its reference model
decimator:
	signoff sim $(CONFIG) decimator --corner typical

# Place and route the decimator, then time it at the slow and fast corners
flow:
	signoff sim $(CONFIG) decimator_flow --corner typical

# Logic: the decimator testbench and its routed flow
logic: decimator flow

# The layout, which the model tests simulate, then the measurement tests and the whole sign-off
test: layout pytest signoff

pytest:
	$(PYTHON) -m pytest -v tests

signoff:
	signoff run $(DRAWN)
	signoff run $(CONFIG)
	signoff run $(CROSSED)

# README results from the last sign-off run
results:
	$(PYTHON) scripts/results.py
