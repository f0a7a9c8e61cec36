# ==============================================================================
# ladder.mk : ladder kickback and ADC common-mode benches
# ==============================================================================

PYTHON ?= python3
CORNER ?= tt

.PHONY: kickback common-mode

kickback:
	$(PYTHON) -m benches.kickback --corner $(CORNER)

# Locked corners and the supply, temperature and rfac crossings, one at a time
common-mode:
	$(PYTHON) -m benches.common_mode
