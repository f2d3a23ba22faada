# satref: trim at typical, layout, tests and sign-off

PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export PDK_ROOT KLAYOUT_PATH

CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))
DRAWN := core bias_ota error_amp
LAYOUTS := $(DRAWN:%=build/gds/%.gds)

.PHONY: setup trim layout model rules layout-png test pytest signoff pending datasheet sweep yield crossings clean

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# trim search and VREF at tt, 1.2 V, 27 C
trim: setup
	signoff sim signoff/satref.toml trim --corner tt --samples 0

layout:
	klayout -zz -r layout/draw.py

model: build/model/satref.osdi

build/model/satref.osdi: veriloga/satref.va
	mkdir -p build/model
	openvaf $< -o $@

rules: layout
	$(PYTHON) -m satref.rules $(LAYOUTS)

layout-png: layout
	klayout -zz -r layout/png.py

test: setup pytest rules signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: layout model
	@for config in $(RUNS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

pending:
	@cat signoff/pending

# datasheet plots from the logs of the last signoff run
datasheet: setup layout-png
	$(PYTHON) -m doc.plots

# the model at every code over temperature at each corner, outside CI; the
# error budget's shares come from the last signoff run
sweep: setup model
	signoff sim signoff/satref.toml model --out build/sweep
	$(PYTHON) -m benches.sweep build/sweep/spec/model build/signoff/satref/spec/values.csv build/sweep

# 300 fixed-seed samples, and the 10 ms ramp on 40 at the corner where the
# ramps settle latest, outside CI
yield: setup layout model
	signoff sim signoff/satref.toml trim --samples 300 --out build/yield/trim
	signoff sim signoff/satref.toml startup --samples 300 --corner slow --at temp=85 --out build/yield/startup
	signoff sim benches/yield.toml ramp_10ms --samples 40 --corner slow_hot --at vdd=1.1 --at temp=-20,85 --out build/yield/ramp_10ms

# each block's shortest benches at the crossings of the ranges, outside CI
crossings: setup
	signoff sim benches/crossings.toml trim tc loops psrr startup --out build/crossings

clean:
	rm -rf build
