# satref: trim at typical, tests and sign-off

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: setup trim test pytest signoff pending plots clean

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# trim search and VREF at tt, 1.2 V, 27 C
trim: setup
	signoff sim signoff/satref.toml trim --corner tt --samples 0

test: setup pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(RUNS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

pending:
	@cat signoff/pending

plots: setup
	$(PYTHON) -m doc.plots

clean:
	rm -rf build
