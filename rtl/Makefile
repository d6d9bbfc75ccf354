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

# The suites run side by side under make -j. Each one's output is held in its log and printed
# in order at the end, and the target fails if any suite failed or left no status.
SUITES    := lint units patched timing-test cosim-demo
SUITE_RUNS := $(addprefix suite-,$(SUITES))
.PHONY: $(SUITE_RUNS)

test: $(SUITE_RUNS)
	@failed=""; \
	for s in $(SUITES); do \
	    echo "== $$s"; \
	    cat $(BUILD)/suite-$$s.log 2>/dev/null; \
	    if [ "$$(cat $(BUILD)/suite-$$s.status 2>/dev/null)" != 0 ]; then failed="$$failed $$s"; fi; \
	done; \
	if [ -n "$$failed" ]; then echo "rtl suites failed:$$failed"; exit 1; fi; \
	echo "all rtl suites passed"

$(SUITE_RUNS): suite-%: | $(BUILD)
	@rm -f $(BUILD)/suite-$*.status
	+@$(MAKE) --no-print-directory $* > $(BUILD)/suite-$*.log 2>&1; echo $$? > $(BUILD)/suite-$*.status

lint:
	$(VERILATOR) --lint-only -Wall --top-module kusari_cosim $(LOGIC_SV) $(COSIM_SV)

$(BUILD):
	mkdir -p $@

# Every unit test runs even after a failure, side by side under make -j, and `units` fails at
# the end if any test failed or did not run. Icarus's notes on always_comb blocks sensitive to a
# whole vector are filtered out because they only cost simulation time.
UNIT_RUNS := $(addprefix unit-,$(UNITS))
.PHONY: $(UNIT_RUNS)

units: $(UNIT_RUNS)
	@failed=""; \
	for t in $(UNITS); do \
	    echo "== $$t"; \
	    status=$$(cat $(BUILD)/$$t.status 2>/dev/null); \
	    if [ "$$status" = build ]; then \
	        cat $(BUILD)/$$t.build.log; echo "$$t: build failed"; failed="$$failed $$t"; continue; \
	    fi; \
	    grep -v 'sorry: constant selects in always_' $(BUILD)/$$t.build.log; \
	    grep -v '^VCD info' $(BUILD)/$$t.log | grep -E 'FAIL|listed miss|passed,'; \
	    if [ "$$status" != 0 ] || ! tail -n 1 $(BUILD)/$$t.log | grep -Eq '^[0-9]+ passed, 0 failed$$'; then \
	        failed="$$failed $$t"; \
	    fi; \
	done; \
	if [ -n "$$failed" ]; then echo "failed:$$failed"; exit 1; fi; \
	echo "all unit tests passed"

$(UNIT_RUNS): unit-%: | $(BUILD)
	@rm -f $(BUILD)/$*.status $(BUILD)/$*.log
	@if $(IVERILOG) -I $(TESTDIR) -o $(BUILD)/$*.vvp -s $* $(LOGIC_SV) $(TESTDIR)/$*.sv \
	        > $(BUILD)/$*.build.log 2>&1; then \
	    vvp -n -N $(BUILD)/$*.vvp > $(BUILD)/$*.log 2>&1; echo $$? > $(BUILD)/$*.status; \
	else \
	    echo build > $(BUILD)/$*.status; \
	fi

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
