# ==============================================================================
# loop.mk : cocotb simulator of rx_top with the plant in the loop
# ==============================================================================

PYTHON       ?= python3
VERILATOR    ?= verilator
LOOP_BUILD   := build/rtl/loop
LOOP_SIM     := $(LOOP_BUILD)/rx_loop_tb
COCOTB_SHARE  = $(shell cocotb-config --share)
COCOTB_LIBS   = $(shell cocotb-config --lib-dir)

.PHONY: rtl-loop logic

setup: rtl-loop

rtl-loop: $(LOOP_SIM)

# RTL_SOURCES is set in rtl.mk, which is read after this file. Only the
# wrapper's ports are public (rx_loop_tb.vlt), so Verilator optimises the core
# as it does for the lane harness.
.SECONDEXPANSION:
$(LOOP_SIM): $$(RTL_SOURCES) tb/rx_loop_tb.sv tb/rx_loop_tb.vlt mk/loop.mk
	@test -n "$(COCOTB_SHARE)" || { echo "cocotb-config not found (pip install -r requirements.txt)"; exit 1; }
	@mkdir -p $(LOOP_BUILD)
	$(VERILATOR) --cc --exe --build -j 2 --vpi --top-module rx_loop_tb --prefix Vtop \
	    --timescale 1ps/1ps -Mdir $(LOOP_BUILD)/obj -o $(abspath $(LOOP_SIM)) \
	    -LDFLAGS "-Wl,-rpath,$(COCOTB_LIBS) -L$(COCOTB_LIBS) -lcocotbvpi_verilator" \
	    tb/rx_loop_tb.vlt $(COCOTB_SHARE)/lib/verilator/verilator.cpp $(RTL_SOURCES) tb/rx_loop_tb.sv \
	    > $(LOOP_BUILD)/build.log 2>&1 || { cat $(LOOP_BUILD)/build.log; exit 1; }

# ------------------------------------------------------------------------------
# Logic bench
# ------------------------------------------------------------------------------

logic: rtl-loop
	$(PYTHON) -m benches.logic
