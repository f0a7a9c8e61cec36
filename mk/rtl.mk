# ==============================================================================
# rtl.mk : RTL lint, synthesis check, lane harness and tests
# ==============================================================================

RTL_SOURCES   := rtl/rx_reset_sync.sv rtl/rx_deser.sv rtl/rx_encode.sv rtl/rx_ffe.sv \
                 rtl/rx_dfe.sv rtl/rx_prbs.sv rtl/rx_signal.sv rtl/rx_settle.sv rtl/rx_search.sv \
                 rtl/rx_trim.sv rtl/rx_offset.sv rtl/rx_adapt.sv rtl/rx_seq.sv \
                 rtl/rx_regs.sv rtl/rx_core.sv rtl/rx_top.sv
RTL_BUILD     := build/rtl
RTL_HARNESS   := $(RTL_BUILD)/lane_harness
RTL_TOP_BENCH := $(RTL_BUILD)/rx_top_tb
RTL_SEQ_BENCH := $(RTL_BUILD)/rx_seq_tb
VERILATOR     ?= verilator
YOSYS         ?= yosys
PYTHON        ?= python3

.PHONY: rtl-harness rtl-benches rtl-lint rtl-synth rtl-test reset

# ------------------------------------------------------------------------------
# Lane harness
# ------------------------------------------------------------------------------

rtl-harness: $(RTL_HARNESS)

# Verilator's own flags only: the gcc on this machine miscompiles under
# -march=native, so no host tuning is added.
$(RTL_HARNESS): $(RTL_SOURCES) tb/lane_harness.cpp mk/rtl.mk
	@mkdir -p $(RTL_BUILD)
	$(VERILATOR) --cc --exe --build -j 2 -Wall --top-module rx_top \
	    -Mdir $(RTL_BUILD)/obj -o $(abspath $(RTL_HARNESS)) \
	    $(RTL_SOURCES) $(abspath tb/lane_harness.cpp) > $(RTL_BUILD)/harness_build.log 2>&1 \
	    || { cat $(RTL_BUILD)/harness_build.log; exit 1; }

# ------------------------------------------------------------------------------
# Directed testbenches
# ------------------------------------------------------------------------------

rtl-benches: $(RTL_TOP_BENCH) $(RTL_SEQ_BENCH)

$(RTL_TOP_BENCH): $(RTL_SOURCES) tb/rx_top_tb.sv mk/rtl.mk
	@mkdir -p $(RTL_BUILD)
	$(VERILATOR) --binary --timing -j 2 -Wno-fatal --top-module rx_top_tb \
	    -Mdir $(RTL_BUILD)/top_bench -o $(abspath $@) \
	    tb/rx_top_tb.sv $(RTL_SOURCES) > $(RTL_BUILD)/top_bench_build.log 2>&1 \
	    || { cat $(RTL_BUILD)/top_bench_build.log; exit 1; }

$(RTL_SEQ_BENCH): rtl/rx_seq.sv tb/rx_seq_tb.sv mk/rtl.mk
	@mkdir -p $(RTL_BUILD)
	$(VERILATOR) --binary --timing -j 2 -Wno-fatal --top-module rx_seq_tb \
	    -Mdir $(RTL_BUILD)/seq_bench -o $(abspath $@) \
	    tb/rx_seq_tb.sv rtl/rx_seq.sv > $(RTL_BUILD)/seq_bench_build.log 2>&1 \
	    || { cat $(RTL_BUILD)/seq_bench_build.log; exit 1; }

# ------------------------------------------------------------------------------
# Lint and synthesis
# ------------------------------------------------------------------------------

rtl-lint:
	$(VERILATOR) --lint-only -Wall --top-module rx_top $(RTL_SOURCES)

rtl-synth:
	@mkdir -p $(RTL_BUILD)
	$(YOSYS) -q -l $(RTL_BUILD)/synth.log \
	    -p 'read_slang --top rx_top $(RTL_SOURCES); synth -top rx_top; tee -q -o $(RTL_BUILD)/synth_stat.txt stat'
	@awk '/ cells$$/ { print "rtl_cells = " $$1; found = 1 } END { exit !found }' $(RTL_BUILD)/synth_stat.txt
	@awk '/\$$_DFF/ { flops += $$1 } END { print "rtl_flops = " flops; exit !flops }' $(RTL_BUILD)/synth_stat.txt

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

rtl-test: $(RTL_HARNESS) rtl-benches
	$(PYTHON) -m pytest -q tests/test_rtl_*.py

# ------------------------------------------------------------------------------
# Reset test (Icarus, four-state)
# ------------------------------------------------------------------------------

reset:
	$(PYTHON) -m benches.reset
