# ==============================================================================
# ctle.mk : CTLE bench, lf_gain sweep and their tests
# ==============================================================================

CORNER      ?= tt
PYTHON      ?= python3

.PHONY: ctle ctle-slow lf-sweep ctle-test

# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

ctle:
	CORNER=$(CORNER) $(PYTHON) -m benches.ctle

# One corner after the other: the runs share their folders under build/.
ctle-slow:
	CORNER=ss_cold $(PYTHON) -m benches.ctle
	CORNER=ss_hot $(PYTHON) -m benches.ctle

# AGC pk_gain, cursor-2 null and residual ISI through the channel, one corner
lf-sweep:
	CORNER=$(CORNER) $(PYTHON) -m benches.lf_sweep

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

ctle-test:
	$(PYTHON) -m pytest -q tests/test_ctle_measure.py tests/test_lf_sweep.py
