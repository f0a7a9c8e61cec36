# ==============================================================================
# adc.mk : comparator, clock-path and ADC benches
# ==============================================================================

PYTHON ?= python3
CORNER ?= tt

.PHONY: adc-cmp adc-timing adc-bench adc-bisection adc-compare adc-step-check

adc-cmp:
	$(PYTHON) -m benches.comparator --corner $(CORNER) --map build/adc/trim_map_$(CORNER).txt

adc-timing:
	$(PYTHON) -m benches.adc_timing --corner $(CORNER)

adc-bench:
	$(PYTHON) -m benches.adc --corner $(CORNER)

# The same seeds by bisection, 4 to 5 times the CPU, to judge the latch readout
adc-bisection:
	$(PYTHON) -m benches.adc --corner $(CORNER) --method bisection

adc-compare:
	$(PYTHON) -m benches.adc_compare --corner $(CORNER)

adc-step-check:
	$(PYTHON) -m benches.adc --corner $(CORNER) --seeds 1 --step-check
