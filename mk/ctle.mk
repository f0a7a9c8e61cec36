# ==============================================================================
# ctle.mk : CTLE bench and its tests
# ==============================================================================

CORNER      ?= tt
CTLE_PULSE  ?= 3 5 7
PYTHON      ?= python3

.PHONY: ctle ctle-slow ctle-pulse ctle-test

# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

ctle:
	CORNER=$(CORNER) $(PYTHON) -m benches.ctle

# One corner after the other: the runs share their folders under build/.
ctle-slow:
	CORNER=ss_cold $(PYTHON) -m benches.ctle
	CORNER=ss_hot $(PYTHON) -m benches.ctle

ctle-pulse:
	CORNER=$(CORNER) $(PYTHON) -m benches.ctle --pulse $(CTLE_PULSE)

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

ctle-test:
	$(PYTHON) -m pytest -q tests/test_ctle_measure.py
