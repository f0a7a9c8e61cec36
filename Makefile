# ==============================================================================
# Makefile : top-level targets of noachian-rx
# ==============================================================================

PYTHON ?= python3
CORNER ?= tt
export CORNER

.PHONY: all setup test lane-tt signoff pending

all: test

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------

build/.setup: requirements.txt
	$(PYTHON) -m pip install --quiet -r requirements.txt
	mkdir -p build && touch $@

setup: build/.setup rtl-harness

# ------------------------------------------------------------------------------
# The two commands of the README
# ------------------------------------------------------------------------------

test: setup
	$(PYTHON) -m pytest -q tests

lane-tt: setup
	CORNER=tt $(PYTHON) -m benches.lane --stage lane

# ------------------------------------------------------------------------------
# Sign-off
# ------------------------------------------------------------------------------

pending:
	@cat signoff/pending

signoff: setup pending
	signoff run signoff/lane.toml

include $(sort $(wildcard mk/*.mk))
