# Pilot-tone band-pass biquad

CONFIG := signoff/biquad.toml
BENCH ?= trim
CORNER ?= tt
VENV := build/venv
PYTHON := $(VENV)/bin/python
RUN := PATH="$(CURDIR)/$(VENV)/bin:$$PATH"

.PHONY: all setup build tables caps gains test response sim crossings plot signoff check clean

all: build

# Python environment with the packages the project imports
setup: $(VENV)/ready

$(VENV)/ready:
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --upgrade pip
	$(PYTHON) -m pip install -q numpy pytest
	touch $@

# generated sources
build: tables caps

tables: setup
	$(PYTHON) scripts/tables.py

caps: setup
	$(PYTHON) scripts/caps.py

gains: setup
	$(RUN) $(PYTHON) scripts/gain_codes.py

# measurement and model tests
test: setup
	$(RUN) $(PYTHON) -m pytest -v tests

# the filter at typical, untrimmed and trimmed
response: setup
	$(RUN) signoff sim $(CONFIG) trim --corner tt

# one bench at one corner
sim: setup
	$(RUN) signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# every bench at the crossings of the ranges, outside CI
crossings: setup
	$(RUN) $(PYTHON) scripts/crossings.py

# datasheet plot from the typical trimmed run of the last sign-off
plot: setup
	$(PYTHON) -m pip install -q matplotlib
	$(PYTHON) scripts/plot_response.py build/signoff/biquad/spec/trim/tt doc/response_tt.png

# every configuration, whole
signoff: setup
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; \
	  $(RUN) signoff run $$config || status=1; \
	done; exit $$status

check: build test signoff

clean:
	rm -rf build
