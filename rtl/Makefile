# ----------------------------------------------------------------------------
# Makefile   Lint, unit tests, d_cosim demonstration, synthesis
# ----------------------------------------------------------------------------

# ---- paths and sources -----------------------------------------------------

# Build products go to BUILD, outside the committed tree. It can be set on the command line.
ROOT      := $(abspath $(CURDIR)/..)
BUILD     ?= $(ROOT)/build/rtl
TESTDIR   := $(ROOT)/tests/logic

# dependency order, kusari_logic is the top
LOGIC     := tdc_decode phase_unwrap loop_filter div_count lock_det monitor regs seq band_search \
             kdco_cal kusari_logic
LOGIC_SV  := $(addprefix $(CURDIR)/,$(addsuffix .sv,$(LOGIC)))
COSIM_SV  := $(CURDIR)/kusari_cosim.sv
UNITS     := tb_tdc_decode tb_phase_unwrap tb_loop_filter tb_div_count tb_lock_det tb_monitor \
             tb_band_search tb_kdco_cal tb_kusari_logic

# ---- tools -----------------------------------------------------------------

IVERILOG  := iverilog -g2012 -Wall -Wno-sensitivity-entire-vector -Wno-timescale
VERILATOR := verilator
YOSYS     := yosys

# ---- targets ---------------------------------------------------------------

.PHONY: test lint units patched timing-test cosim-demo cosim synth logic-timing clean

test: lint units patched timing-test cosim-demo

lint:
	$(VERILATOR) --lint-only -Wall --top-module kusari_cosim $(LOGIC_SV) $(COSIM_SV)

$(BUILD):
	mkdir -p $@

# Every unit test runs even after a failure, and the target fails at the end if any test
# failed or did not run. Icarus's notes on always_comb blocks sensitive to a whole vector are
# filtered out because they only cost simulation time.
units: | $(BUILD)
	@failed=""; \
	for t in $(UNITS); do \
	    echo "== $$t"; \
	    if ! $(IVERILOG) -I $(TESTDIR) -o $(BUILD)/$$t.vvp -s $$t $(LOGIC_SV) $(TESTDIR)/$$t.sv \
	            > $(BUILD)/$$t.build.log 2>&1; then \
	        cat $(BUILD)/$$t.build.log; echo "$$t: build failed"; failed="$$failed $$t"; continue; \
	    fi; \
	    grep -v 'sorry: constant selects in always_' $(BUILD)/$$t.build.log; \
	    vvp -n -N $(BUILD)/$$t.vvp > $(BUILD)/$$t.log 2>&1; status=$$?; \
	    grep -v '^VCD info' $(BUILD)/$$t.log | grep -E 'FAIL|listed miss|passed,'; \
	    if [ $$status -ne 0 ] || ! tail -n 1 $(BUILD)/$$t.log | grep -Eq '^[0-9]+ passed, 0 failed$$'; then \
	        failed="$$failed $$t"; \
	    fi; \
	done; \
	if [ -n "$$failed" ]; then echo "failed:$$failed"; exit 1; fi; \
	echo "all unit tests passed"

# Every patch in tests/logic/patches plants a known bug in a copy of rtl/ and must make its own
# testbench fail.
patched: | $(BUILD)
	bash $(TESTDIR)/run_patched.sh $(BUILD)/patched

cosim-demo: | $(BUILD)
	bash $(TESTDIR)/run_cosim_demo.sh $(BUILD)/cosim

# d_cosim library alone
cosim: | $(BUILD)
	bash $(ROOT)/scripts/build_cosim.sh $(BUILD)/cosim

synth: | $(BUILD)
	cd $(ROOT) && $(YOSYS) -q -l $(BUILD)/synth.log \
	    -p "read_slang --top kusari_logic $(LOGIC_SV) $(COSIM_SV); synth -top kusari_logic; check -assert; stat"
	@grep -A3 "Number of cells\|cells$$" $(BUILD)/synth.log | head -4

# slack at the slowest and fastest hd libraries
timing-test: | $(BUILD)
	bash $(CURDIR)/timing/test_timing.sh $(BUILD)/timing-test

logic-timing: | $(BUILD)
	bash $(CURDIR)/timing/run_timing.sh $(BUILD)/timing $(LOGIC_SV)

clean:
	rm -rf $(BUILD)
