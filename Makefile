# Pilot-tone band-pass biquad

PYTHON ?= python3
CONFIG := signoff/biquad.toml
BENCH ?= trim
CORNER ?= tt

.PHONY: all build tables caps test response sim signoff check clean

all: build

# generated sources
build: tables caps

tables:
	$(PYTHON) scripts/tables.py

caps:
	$(PYTHON) scripts/caps.py

# measurement and model tests
test:
	$(PYTHON) -m pytest -v tests

# the filter at typical, untrimmed and trimmed
response:
	signoff sim $(CONFIG) trim --corner tt

# one bench at one corner
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# every configuration, whole
signoff:
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

check: build test signoff

clean:
	rm -rf build
