# ============================================================================
# Makefile   HOORF build, benches and sign-off
# ============================================================================

PYTHON   ?= python3
VENV     := .venv
PY       := $(VENV)/bin/python
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

.PHONY: all env tables cycle test unit signoff pending isobody crossings lock clean

# ----------------------------------------------------------------------------
# Main job
# ----------------------------------------------------------------------------

all: tables cycle

env: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

tables: env
	$(PY) -m hoorf.gmid --out build/tables

cycle:
	signoff sim signoff/hoorf.toml cycle --corner tt

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: unit signoff pending

unit: env
	$(PY) -m pytest -q tests

signoff:
	@set -e; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

lock:
	signoff lock

# ----------------------------------------------------------------------------
# Layout and long sweeps
# ----------------------------------------------------------------------------

isobody:
	mkdir -p build/layout
	klayout -zz -r layout/iso_nmos.py -rd out=build/layout/iso_nmos.gds
	signoff extract layout/iso_nmos.toml iso_nmos
	cat build/extracted/iso_nmos.spice

crossings:
	@echo "crossings: not built yet, see signoff/pending" >&2
	@exit 1

clean:
	rm -rf build
