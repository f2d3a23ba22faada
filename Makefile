# satref: trim at typical, layout, tests and sign-off

PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export PDK_ROOT KLAYOUT_PATH

CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))
DRAWN := core bias_ota error_amp
LAYOUTS := $(DRAWN:%=build/gds/%.gds)

.PHONY: setup trim layout model rules layout-png test pytest signoff pending datasheet sweep sweep-crossings yield crossings ripple clean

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
	$(PYTHON) -m layout.rules $(LAYOUTS)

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
	$(PYTHON) -m scripts.plots

# the model at every code over temperature at each corner, outside CI; the
# error budget's shares come from the last signoff run
sweep: setup model
	signoff sim signoff/satref.toml model --out build/sweep
	$(PYTHON) -m benches.sweep build/sweep/spec/model build/signoff/satref/spec/values.csv build/sweep

# the same prediction at the two crossings whose TC is largest, fast devices
# with weak passives and slow devices with strong passives
sweep-crossings: setup model
	signoff sim benches/crossings.toml model --corner ff_wcs_hot,ss_bcs_cold --out build/sweep_crossings
	$(PYTHON) -m benches.sweep build/sweep_crossings/spec/model build/signoff/satref/spec/values.csv build/sweep_crossings

# Records outside CI, each ending in the tables that scripts/records.py writes
# into doc/. The error budget's yield record gives the time per sample
# behind the sample counts.
JOBS ?= $(shell nproc)
RANGE_SAMPLES ?= 300
START_SAMPLES ?= 300
RAMP_SAMPLES ?= 40
YIELD_CORNERS := tt,slow,fast,slow_hot

# signoff sim exits 1 when a sample misses a row of the sign-off
# configuration, which the record counts rather than stops at; a run that
# gave no value leaves its row out, and scripts/records.py fails on that.
RECORD_SIM = signoff sim benches/yield.toml -j $(JOBS)
MISSED_ROWS = || [ $$? -eq 1 ]

yield: setup layout model
	$(RECORD_SIM) range --samples $(RANGE_SAMPLES) --corner $(YIELD_CORNERS) --at vdd=1.1 --at temp=27 --out build/yield/range $(MISSED_ROWS)
	$(RECORD_SIM) startup --samples $(START_SAMPLES) --corner slow_hot --at vdd=1.1 --at temp=-20,85 --out build/yield/startup $(MISSED_ROWS)
	$(RECORD_SIM) ramp_10ms --samples $(RAMP_SAMPLES) --corner slow_hot --at vdd=1.1 --at temp=-20,85 --out build/yield/ramp_10ms $(MISSED_ROWS)
	$(PYTHON) -m scripts.records yield --range-samples $(RANGE_SAMPLES) --start-samples $(START_SAMPLES) --ramp-samples $(RAMP_SAMPLES)

# each block's shortest benches at the crossings of the ranges, nominal devices
crossings: setup layout
	signoff sim benches/crossings.toml trim tc loops psrr startup line settle -j $(JOBS) --out build/crossings
	$(PYTHON) -m scripts.records crossings

# mean output shift under 2.4 GHz supply ripple at every corner, outside CI
ripple: setup layout model
	signoff sim benches/ripple.toml rf_ripple -j $(JOBS) --out build/ripple

clean:
	rm -rf build
