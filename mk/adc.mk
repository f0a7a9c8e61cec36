# ==============================================================================
# adc.mk : comparator, clock buffer and clock-path benches
# ==============================================================================

PYTHON ?= python3
CORNER ?= tt

.PHONY: adc-cmp adc-timing adc-bench

adc-cmp:
	$(PYTHON) -m benches.comparator --corner $(CORNER) --map build/adc/trim_map_$(CORNER).txt

adc-timing:
	$(PYTHON) -m benches.adc_timing --corner $(CORNER)

adc-bench:
	$(PYTHON) -m benches.adc --corner $(CORNER)
