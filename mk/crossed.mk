# ==============================================================================
# crossed.mk : crossed corners and the wire-load sweep
# ==============================================================================

PYTHON       ?= python3
CROSSED_CPUS ?=
CPU_OPTION    = $(if $(CROSSED_CPUS),--cpus $(CROSSED_CPUS))

.PHONY: crossed crossed-table wire-load wire-load-table

# Each block's shortest bench at every crossing, one run at a time
crossed: rtl-loop
	$(PYTHON) -m benches.crossed run $(CPU_OPTION)

crossed-table:
	$(PYTHON) -m benches.crossed table

# Every bench of the sign-off configuration at cwire 0.30 fF, at its rows' corners
wire-load: rtl-loop rtl-harness
	$(PYTHON) -m benches.wireload run $(CPU_OPTION)

wire-load-table:
	$(PYTHON) -m benches.wireload table
