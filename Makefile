# satref: trim at typical, layout, tests and sign-off

PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export PDK_ROOT KLAYOUT_PATH

CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))
DRAWN := core bias_ota error_amp
LAYOUTS := $(DRAWN:%=build/gds/%.gds)

.PHONY: setup trim layout rules layout-png test pytest signoff pending plots yield crossings clean

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# trim search and VREF at tt, 1.2 V, 27 C
trim: setup
	signoff sim signoff/satref.toml trim --corner tt --samples 0

layout:
	klayout -zz -r layout/draw.py

rules: layout
	$(PYTHON) -m satref.rules $(LAYOUTS)

layout-png: layout
	klayout -zz -r layout/png.py

test: setup pytest rules signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@for config in $(RUNS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

pending:
	@cat signoff/pending

plots: setup
	$(PYTHON) -m doc.plots

# 300 fixed-seed samples, outside CI
yield: setup
	signoff sim signoff/satref.toml trim --samples 300 --out build/yield/trim
	signoff sim signoff/satref.toml startup --samples 300 --corner slow --at temp=85 --out build/yield/startup

# each block's shortest benches at the crossings of the ranges, outside CI
crossings: setup
	signoff sim benches/crossings.toml trim tc loops psrr startup --out build/crossings

clean:
	rm -rf build
