# Kusari-Ring logic: lint, unit tests, the d_cosim demonstration, synthesis check.
#
#   make -C rtl test    lint, every unit test in tests/logic and the d_cosim demonstration;
#                       exits non-zero when any of them fails or cannot run
#   make -C rtl lint    Verilator lint, all warnings
#   make -C rtl synth   Yosys synthesis of kusari_logic (read_slang)
#   make -C rtl cosim   the d_cosim library alone, in $(BUILD)/cosim
#
# Build products go to $(BUILD) (default build/rtl at the root of the work tree, which is not
# committed); set BUILD=DIR to put them elsewhere.

ROOT      := $(abspath $(CURDIR)/..)
BUILD     ?= $(ROOT)/build/rtl
TESTDIR   := $(ROOT)/tests/logic

# Sources in dependency order; kusari_logic is the product's top, kusari_cosim its wrapper
# for ngspice's d_cosim.
LOGIC     := tdc_decode phase_unwrap loop_filter div_count kusari_logic
LOGIC_SV  := $(addprefix $(CURDIR)/,$(addsuffix .sv,$(LOGIC)))
COSIM_SV  := $(CURDIR)/kusari_cosim.sv
UNITS     := tb_tdc_decode tb_phase_unwrap tb_loop_filter tb_div_count tb_kusari_logic

IVERILOG  := iverilog -g2012 -Wall -Wno-sensitivity-entire-vector -Wno-timescale
VERILATOR := verilator
YOSYS     := yosys

.PHONY: test lint units cosim-demo cosim synth clean

test: lint units cosim-demo

lint:
	$(VERILATOR) --lint-only -Wall --top-module kusari_cosim $(LOGIC_SV) $(COSIM_SV)

$(BUILD):
	mkdir -p $@

# Runs every unit test even after a failure, then fails if any failed or did not run.
# Icarus's notes that an always_comb block is sensitive to a whole vector are left out of the
# output (they only cost simulation time).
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

cosim-demo: | $(BUILD)
	bash $(TESTDIR)/run_cosim_demo.sh $(BUILD)/cosim

cosim: | $(BUILD)
	bash $(ROOT)/scripts/build_cosim.sh $(BUILD)/cosim

synth: | $(BUILD)
	cd $(ROOT) && $(YOSYS) -q -l $(BUILD)/synth.log \
	    -p "read_slang --top kusari_logic $(LOGIC_SV) $(COSIM_SV); synth -top kusari_logic; check -assert; stat"
	@grep -A3 "Number of cells\|cells$$" $(BUILD)/synth.log | head -4

clean:
	rm -rf $(BUILD)
