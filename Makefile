# ============================================================================
# Makefile   HOORF build, benches and sign-off
# ============================================================================

PYTHON   ?= python3
VENV     := .venv
PY       := $(VENV)/bin/python
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

.PHONY: all env tables cycle test unit signoff pending layout layout-png isobody crossings arrival results datasheet lock clean

# ----------------------------------------------------------------------------
# Main job
# ----------------------------------------------------------------------------

all: tables cycle

env: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test,plot]'
	touch $@

tables: env
	$(PY) -m hoorf.gmid --out build/tables

cycle: layout
	signoff sim signoff/hoorf.toml cycle --corner tt

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: unit signoff pending

unit: env
	$(PY) -m pytest -q tests

# Every configuration runs, and the target fails at the end if any failed.
signoff: layout
	@failed=""; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || failed="$$failed $$config"; \
	done; \
	if [ -n "$$failed" ]; then echo "== signoff failed:$$failed"; exit 1; fi

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

lock:
	signoff lock

# ----------------------------------------------------------------------------
# Layout and long sweeps
# ----------------------------------------------------------------------------

# Every target that simulates a configuration with the drawn rectifier
# needs its GDS, so it depends on this one.
layout: build/layout/rectifier.gds

build/layout/rectifier.gds: layout/rectifier.py
	mkdir -p build/layout
	klayout -zz -r layout/rectifier.py -rd out=$@

layout-png:
	mkdir -p build/layout doc
	klayout -zz -r layout/rectifier.py -rd out=build/layout/rectifier.gds -rd png=doc/rectifier_layout.png

isobody:
	mkdir -p build/layout
	klayout -zz -r layout/iso_nmos.py -rd out=build/layout/iso_nmos.gds
	signoff extract layout/iso_nmos.toml iso_nmos
	cat build/extracted/iso_nmos.spice

# A failing row still gives its figure, so the verdict is recorded in the
# table rather than stopping the target. A run without a report still fails.
crossings: env layout
	-signoff run signoff/crossings/crossings.toml --out build/crossings/crossings
	$(PY) -m hoorf.results build/crossings --rst --title "HOORF crossings" \
		--run "signoff run signoff/crossings/crossings.toml on commit $$(git rev-parse --short HEAD)" \
		> doc/crossings.rst

# The maximum input power arriving on empty and charged nodes, and one
# arrival with the rectifier on transistors, recorded like the crossings.
arrival: env layout
	-signoff run signoff/arrival/arrival.toml --out build/arrival/arrival
	$(PY) -m hoorf.results build/arrival --rst --title "HOORF RF arrival" \
		--run "signoff run signoff/arrival/arrival.toml on commit $$(git rev-parse --short HEAD)" \
		> doc/arrival.rst

results: env
	$(PY) -m hoorf.results build/signoff \
		--run "signoff run of every configuration in signoff/ on commit $$(git rev-parse --short HEAD)" \
		> doc/results.md

# Reads the reports and run folders of the last make test
datasheet: env
	$(PY) -m hoorf.datasheet build/signoff \
		--run "signoff run of every configuration in signoff/ on commit $$(git rev-parse --short HEAD)" \
		--out doc

clean:
	rm -rf build
