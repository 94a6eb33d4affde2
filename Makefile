# kawa-tally
CONFIG := signoff/kawa_tally.toml
CROSSED := signoff/crossed.toml
DRAWN := signoff/integrator1.toml
PYTHON ?= python3
CORNER ?= typical

.PHONY: sim model layout test pytest signoff results

# Whole modulator at half of full scale, one corner
sim: layout
	signoff sim $(CONFIG) modulator --corner $(CORNER) --samples 0

# Loop model from the block runs, at the corners of its rows
model: layout
	signoff sim $(CONFIG) model --corner typical
	signoff sim $(CONFIG) model --corner slow

# Draw and extract integrator1, then match its netlist to the schematic
layout:
	$(PYTHON) layout/integrator1.py
	signoff extract $(DRAWN) integrator1

# Measurement tests, the layout, then the whole sign-off
test: pytest layout signoff

pytest:
	$(PYTHON) -m pytest -v tests

signoff:
	signoff run $(DRAWN)
	signoff run $(CONFIG)
	signoff run $(CROSSED)

# README results from the last sign-off run
results:
	$(PYTHON) scripts/results.py
