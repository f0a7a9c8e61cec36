# ==============================================================================
# ladder.mk : ladder kickback and ADC common-mode benches
# ==============================================================================

PYTHON ?= python3
CORNER ?= tt

.PHONY: kickback common-mode servo-step

kickback:
	$(PYTHON) -m benches.kickback --corner $(CORNER)

# Locked corners and the supply, temperature and rfac crossings, one at a time
common-mode:
	$(PYTHON) -m benches.common_mode

# Ladder servo: a common-mode step on the ADC input at the locked corners
servo-step:
	$(PYTHON) -m benches.common_mode --step
