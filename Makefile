# kawa-tally
CONFIG := signoff/kawa_tally.toml
CROSSED := signoff/crossed.toml
PYTHON ?= python3
CORNER ?= typical

.PHONY: sim test pytest signoff results

# Whole modulator at half of full scale, one corner
sim:
	signoff sim $(CONFIG) modulator --corner $(CORNER) --samples 0

# Measurement tests, then the whole sign-off
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -v tests

signoff:
	signoff run $(CONFIG)
	signoff run $(CROSSED)

# README results from the last sign-off run
results:
	$(PYTHON) scripts/results.py
