# Pilot-tone band-pass biquad

CONFIG := signoff/biquad.toml
BENCH ?= trim
CORNER ?= tt
VENV := build/venv
PYTHON := $(VENV)/bin/python
RUN := PATH="$(CURDIR)/$(VENV)/bin:$$PATH"
PYTHON_EXE ?= /opt/eda/bin/python3
PYLIB := build/pylib
LAYOUT := build/layout/core.gds
SIM_RUN = build/signoff/$(basename $(notdir $(CONFIG))).sim
RESPONSE_PLOT := build/response/response_tt.png
MISMATCH_CORNERS ?= slow,fast,slow_hot,fast_low
MISMATCH_SAMPLES ?= 8
comma := ,

.PHONY: all setup build tables caps layout leaves extract gains trim-map corner start-state test response sim mismatch crossings datasheet signoff check clean

all: build

# Python environment with the packages the project imports
setup: $(VENV)/ready

$(VENV)/ready:
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --upgrade pip
	$(PYTHON) -m pip install -q numpy==2.4.6 pytest matplotlib
	touch $@

# generated sources and the core layout
build: tables caps extract trim-map

tables: setup
	$(PYTHON) scripts/tables.py

caps: setup
	$(PYTHON) scripts/caps.py
	$(PYTHON) scripts/ideal_corner.py

# gdstk for the layout script, beside the kit's KLayout Python (which has numpy)
$(PYLIB)/gdstk:
	$(PYTHON_EXE) -m pip install -q --no-deps --target $(PYLIB) gdstk==1.0.2

# every drawn leaf, then the filter assembled from them
DRAWN := build/layout
leaves: $(PYLIB)/gdstk
	PYTHONPATH=$(PYLIB) $(PYTHON_EXE) layout/core.py $(LAYOUT)
	PYTHONPATH=$(PYLIB) $(PYTHON_EXE) layout/switches.py $(DRAWN)
	PYTHONPATH=$(PYLIB) $(PYTHON_EXE) layout/clkgen.py $(DRAWN)/clkgen.gds
	PYTHONPATH=$(PYLIB) $(PYTHON_EXE) layout/arrays.py $(DRAWN)/arrays.gds
	PYTHONPATH=$(PYLIB) $(PYTHON_EXE) layout/plates.py $(DRAWN)

layout: leaves
	PYTHONPATH=$(PYLIB) $(PYTHON_EXE) layout/biquad.py $(DRAWN)/biquad.gds

# Magic's netlists of the core and the filter, their fingers and capacitor units merged for the benches
extract: layout
	signoff extract signoff/core.toml core
	$(PYTHON_EXE) scripts/merge_fingers.py build/extracted/core.spice build/pex/core.spice
	signoff extract signoff/filter.toml biquad
	$(PYTHON_EXE) scripts/merge_fingers.py build/extracted/biquad.spice build/pex/biquad.spice

gains: setup
	$(RUN) $(PYTHON) scripts/gain_codes.py

# the published trim map, from the corner files of the filter's limits
trim-map: setup
	$(PYTHON) scripts/trim_map.py

# the corner files, from the model bench's block simulations at every corner, then the map
MAP_CORNERS := tt,slow,fast,slow_hot,fast_low
corner: setup
	$(RUN) signoff sim $(CONFIG) model --corner $(MAP_CORNERS) --samples 0 --out build/corner
	for name in $(subst $(comma), ,$(MAP_CORNERS)); do cp build/corner/spec/model/$$name/corner.json model/corner_$$name.json; done
	$(PYTHON) scripts/trim_map.py

# the trim bench's start values, from its untrimmed runs at the five corners
start-state: setup extract
	$(RUN) signoff sim $(CONFIG) trim --corner $(MAP_CORNERS) --samples 0 --out build/start
	$(PYTHON) scripts/start_state.py build/start/spec/trim --corners $(MAP_CORNERS)

# measurement and model tests
test: setup leaves
	$(RUN) $(PYTHON) -m pytest -v tests

# the filter at typical, untrimmed and trimmed, then its figures and its gain plot
response: setup extract
	@status=0; $(RUN) signoff sim $(CONFIG) trim --corner tt --samples 0 || status=$$?; \
	echo "response: figures in $(SIM_RUN).trim/spec/trim/tt/command.log"; \
	grep -E '^[a-z0-9_]+ = ' $(SIM_RUN).trim/spec/trim/tt/command.log || status=1; \
	$(PYTHON) scripts/response_plot.py $(SIM_RUN).trim/spec/trim/tt $(RESPONSE_PLOT) || status=1; \
	exit $$status

# one bench at one corner
sim: setup
	$(RUN) signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

# the trim bench over mismatch at the extreme corners, outside CI
# The table is written even when a row is missed, and the target still fails then.
mismatch: setup
	@status=0; $(RUN) signoff sim $(CONFIG) trim --corner $(MISMATCH_CORNERS) --samples $(MISMATCH_SAMPLES) || status=$$?; \
	$(PYTHON) scripts/mismatch.py $(SIM_RUN).trim --corners $(MISMATCH_CORNERS) \
	  --samples $(MISMATCH_SAMPLES) --output doc/mismatch.md || exit 1; \
	exit $$status

# every bench at the crossings of the ranges, outside CI
crossings: setup
	$(RUN) $(PYTHON) scripts/crossings.py

# datasheet and its plots from the last sign-off run and the recorded runs
datasheet: setup
	$(PYTHON) scripts/datasheet.py --klayout-python $(PYTHON_EXE)

# every configuration, whole
signoff: setup extract
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; \
	  $(RUN) signoff run $$config || status=1; \
	done; exit $$status

check: build test signoff

clean:
	rm -rf build
